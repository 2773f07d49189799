MUX2I_X1 D0 to Y with S low, in both states of D1
.include header.sp
.param slew=0.174n load=0.039p
.param ramp='slew/0.6'

vdd vdd 0 'vdd'
vs s 0 0
vd1lo d1lo 0 0
vd1hi d1hi 0 'vdd'
vd0 d0 0 pulse(0 'vdd' 1n 'ramp' 'ramp' 3n)

* side states
xd1lo d0 d1lo s y_d1lo vdd 0 MUX2I_X1
cd1lo y_d1lo 0 'load'
xd1hi d0 d1hi s y_d1hi vdd 0 MUX2I_X1
cd1hi y_d1hi 0 'load'

.tran 1p 9n

* D0 rises, so Y falls
.meas tran delay_fall_d1lo trig v(d0) val='vdd/2' rise=1 targ v(y_d1lo) val='vdd/2' fall=1
.meas tran slew_fall_d1lo trig v(y_d1lo) val='0.8*vdd' fall=1 targ v(y_d1lo) val='0.2*vdd' fall=1
.meas tran delay_fall_d1hi trig v(d0) val='vdd/2' rise=1 targ v(y_d1hi) val='vdd/2' fall=1
.meas tran slew_fall_d1hi trig v(y_d1hi) val='0.8*vdd' fall=1 targ v(y_d1hi) val='0.2*vdd' fall=1

* D0 falls, so Y rises
.meas tran delay_rise_d1lo trig v(d0) val='vdd/2' fall=1 targ v(y_d1lo) val='vdd/2' rise=1
.meas tran slew_rise_d1lo trig v(y_d1lo) val='0.2*vdd' rise=1 targ v(y_d1lo) val='0.8*vdd' rise=1
.meas tran delay_rise_d1hi trig v(d0) val='vdd/2' fall=1 targ v(y_d1hi) val='vdd/2' rise=1
.meas tran slew_rise_d1hi trig v(y_d1hi) val='0.2*vdd' rise=1 targ v(y_d1hi) val='0.8*vdd' rise=1

.end
