TINV_X1 EN to Y disable at the first slew, by the first and the last 10% crossing of the held current
.include header.sp
.param slew=0.0186n load=0.001p
.param ramp='slew/0.6'

vdd vdd 0 'vdd'
vlo lo 0 0
vhi hi 0 'vdd'
ven en 0 pwl(0 'vdd' 1n 'vdd' '1n+ramp' 0)

* A high, so the driver holds Y low and Y goes from 0 to Z (rise tables)
xahi hi en y_ahi vdd 0 TINV_X1
vyahi y_ahi 0 '0.1*vdd'

* A low, so the driver holds Y high and Y goes from 1 to Z (fall tables)
xalo lo en y_alo vdd 0 TINV_X1
vyalo y_alo 0 '0.9*vdd'

.csparam half='vdd/2'

* The EN edge couples into Y and can reverse the held current before the driver lets go, so the
* delay runs to the last 10% crossing and the transition from the last 90% crossing. The first
* crossing is printed beside them.
.control
tran 0.2p 2n 0 0.2p
meas tran held_rise_ahi find i(vyahi) at=1n
let high_ahi = 0.9*held_rise_ahi
let low_ahi = 0.1*held_rise_ahi
meas tran delay_rise_ahi trig v(en) val=$&half fall=1 targ i(vyahi) val=$&low_ahi cross=last
meas tran slew_rise_ahi trig i(vyahi) val=$&high_ahi cross=last targ i(vyahi) val=$&low_ahi cross=last
meas tran first_rise_ahi trig v(en) val=$&half fall=1 targ i(vyahi) val=$&low_ahi cross=1
meas tran end_rise_ahi find i(vyahi) at=1.99n
meas tran held_fall_alo find i(vyalo) at=1n
let high_alo = 0.9*held_fall_alo
let low_alo = 0.1*held_fall_alo
meas tran delay_fall_alo trig v(en) val=$&half fall=1 targ i(vyalo) val=$&low_alo cross=last
meas tran slew_fall_alo trig i(vyalo) val=$&high_alo cross=last targ i(vyalo) val=$&low_alo cross=last
meas tran first_fall_alo trig v(en) val=$&half fall=1 targ i(vyalo) val=$&low_alo cross=1
meas tran end_fall_alo find i(vyalo) at=1.99n
.endc

.end
