MUX2I_X1 S to Y, when !D0&D1 and when D0&!D1
.include header.sp
.param slew=0.174n load=0.039p
.param ramp='slew/0.6'

vdd vdd 0 'vdd'
vlo lo 0 0
vhi hi 0 'vdd'
vs s 0 pulse(0 'vdd' 1n 'ramp' 'ramp' 3n)

* when !D0&D1, Y follows S inverted from D0 to D1
xd0lo lo hi s y_d0lo vdd 0 MUX2I_X1
cd0lo y_d0lo 0 'load'

* when D0&!D1
xd0hi hi lo s y_d0hi vdd 0 MUX2I_X1
cd0hi y_d0hi 0 'load'

.tran 1p 9n

* S rises, Y falls when !D0&D1 and rises when D0&!D1
.meas tran delay_fall_d0lo trig v(s) val='vdd/2' rise=1 targ v(y_d0lo) val='vdd/2' fall=1
.meas tran slew_fall_d0lo trig v(y_d0lo) val='0.8*vdd' fall=1 targ v(y_d0lo) val='0.2*vdd' fall=1
.meas tran delay_rise_d0hi trig v(s) val='vdd/2' rise=1 targ v(y_d0hi) val='vdd/2' rise=1
.meas tran slew_rise_d0hi trig v(y_d0hi) val='0.2*vdd' rise=1 targ v(y_d0hi) val='0.8*vdd' rise=1

* S falls
.meas tran delay_rise_d0lo trig v(s) val='vdd/2' fall=1 targ v(y_d0lo) val='vdd/2' rise=1
.meas tran slew_rise_d0lo trig v(y_d0lo) val='0.2*vdd' rise=1 targ v(y_d0lo) val='0.8*vdd' rise=1
.meas tran delay_fall_d0hi trig v(s) val='vdd/2' fall=1 targ v(y_d0hi) val='vdd/2' fall=1
.meas tran slew_fall_d0hi trig v(y_d0hi) val='0.8*vdd' fall=1 targ v(y_d0hi) val='0.2*vdd' fall=1

.end
