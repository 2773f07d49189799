TINV_X1 EN to Y disable, by the current into a source that holds Y
.include header.sp
.param slew=0.174n load=0.039p
.param ramp='slew/0.6'

vdd vdd 0 'vdd'
vlo lo 0 0
vhi hi 0 'vdd'
ven en 0 pwl(0 'vdd' 1n 'vdd' '1n+ramp' 0)

* A high, so the driver holds Y low and Y goes from 0 to Z (rise tables)
xahi hi en y_ahi vdd 0 TINV_X1
vyahi y_ahi 0 '0.1*vdd'
cahi y_ahi 0 'load'

* A low, so the driver holds Y high and Y goes from 1 to Z (fall tables)
xalo lo en y_alo vdd 0 TINV_X1
vyalo y_alo 0 '0.9*vdd'
calo y_alo 0 'load'

.csparam half='vdd/2'

* The thresholds come from the current held before the edge, so the measurements run in the control block.
* The delay and the transition run to the last 10% crossing, as the characteriser takes them.
.control
tran 1p 5n
meas tran held_ahi find i(vyahi) at=1n
let high_ahi = 0.9*held_ahi
let low_ahi = 0.1*held_ahi
meas tran delay_rise_ahi trig v(en) val=$&half fall=1 targ i(vyahi) val=$&low_ahi cross=last td=1n
meas tran slew_rise_ahi trig i(vyahi) val=$&high_ahi cross=last td=1n targ i(vyahi) val=$&low_ahi cross=last td=1n
meas tran held_alo find i(vyalo) at=1n
let high_alo = 0.9*held_alo
let low_alo = 0.1*held_alo
meas tran delay_fall_alo trig v(en) val=$&half fall=1 targ i(vyalo) val=$&low_alo cross=last td=1n
meas tran slew_fall_alo trig i(vyalo) val=$&high_alo cross=last td=1n targ i(vyalo) val=$&low_alo cross=last td=1n
.endc

.end
