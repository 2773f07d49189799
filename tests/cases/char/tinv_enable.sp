TINV_X1 EN to Y enable, with Y starting at the other rail
.include header.sp
.param slew=0.174n load=0.039p
.param ramp='slew/0.6'

vdd vdd 0 'vdd'
vlo lo 0 0
vhi hi 0 'vdd'
ven en 0 pwl(0 0 1n 0 '1n+ramp' 'vdd')

* A low, so Y rises from ground
xalo lo en y_alo vdd 0 TINV_X1
calo y_alo 0 'load'

* A high, so Y falls from VDD
xahi hi en y_ahi vdd 0 TINV_X1
cahi y_ahi 0 'load'

* Y floats with EN low and starts at the rail opposite to the one it is driven to
.ic v(y_alo)=0 v(y_ahi)='vdd'

.tran 1p 5n

.meas tran delay_rise_alo trig v(en) val='vdd/2' rise=1 targ v(y_alo) val='vdd/2' rise=1
.meas tran slew_rise_alo trig v(y_alo) val='0.2*vdd' rise=1 targ v(y_alo) val='0.8*vdd' rise=1
.meas tran delay_fall_ahi trig v(en) val='vdd/2' rise=1 targ v(y_ahi) val='vdd/2' fall=1
.meas tran slew_fall_ahi trig v(y_ahi) val='0.8*vdd' fall=1 targ v(y_ahi) val='0.2*vdd' fall=1

.end
