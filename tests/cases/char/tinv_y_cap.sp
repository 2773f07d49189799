TINV_X1 Y capacitance with EN low, in both states of A
.include header.sp
.param ramp=50p

vdd vdd 0 'vdd'
ven en 0 0
vlo lo 0 0
vhi hi 0 'vdd'

* a 50 ps ramp on Y, up at 1 ns and down at 3 ns
xalo lo en y_alo vdd 0 TINV_X1
vyalo y_alo 0 pwl(0 0 1n 0 '1n+ramp' 'vdd' 3n 'vdd' '3n+ramp' 0)
xahi hi en y_ahi vdd 0 TINV_X1
vyahi y_ahi 0 pwl(0 0 1n 0 '1n+ramp' 'vdd' 3n 'vdd' '3n+ramp' 0)

.tran 1p 5n

* charge drawn from the source over the swing
.meas tran charge_rise_alo integ i(vyalo) from=1n to=3n
.meas tran charge_fall_alo integ i(vyalo) from=3n to=5n
.meas tran charge_rise_ahi integ i(vyahi) from=1n to=3n
.meas tran charge_fall_ahi integ i(vyahi) from=3n to=5n
.meas tran cap_rise_alo param='-charge_rise_alo/vdd'
.meas tran cap_fall_alo param='charge_fall_alo/vdd'
.meas tran cap_rise_ahi param='-charge_rise_ahi/vdd'
.meas tran cap_fall_ahi param='charge_fall_ahi/vdd'

.end
