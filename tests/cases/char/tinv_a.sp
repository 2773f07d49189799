TINV_X1 A to Y with EN high
.include header.sp
.param slew=0.174n load=0.039p
.param ramp='slew/0.6'

vdd vdd 0 'vdd'
ven en 0 'vdd'
va a 0 pulse(0 'vdd' 1n 'ramp' 'ramp' 3n)

xenhi a en y vdd 0 TINV_X1
cload y 0 'load'

.tran 1p 9n

* A rises, so Y falls
.meas tran delay_fall_enhi trig v(a) val='vdd/2' rise=1 targ v(y) val='vdd/2' fall=1
.meas tran slew_fall_enhi trig v(y) val='0.8*vdd' fall=1 targ v(y) val='0.2*vdd' fall=1

* A falls, so Y rises
.meas tran delay_rise_enhi trig v(a) val='vdd/2' fall=1 targ v(y) val='vdd/2' rise=1
.meas tran slew_rise_enhi trig v(y) val='0.2*vdd' rise=1 targ v(y) val='0.8*vdd' rise=1

.end
