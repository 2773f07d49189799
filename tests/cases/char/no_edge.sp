TINV_X1 A to Y with EN low, so that Y never crosses and the measurement fails
.include header.sp
.param slew=0.174n load=0.039p
.param ramp='slew/0.6'

vdd vdd 0 'vdd'
ven en 0 0
va a 0 pulse(0 'vdd' 1n 'ramp' 'ramp' 3n)

xenlo a en y vdd 0 TINV_X1
cload y 0 'load'
.ic v(y)=0

.tran 1p 6n

.meas tran delay_rise_enlo trig v(a) val='vdd/2' fall=1 targ v(y) val='vdd/2' rise=1

.end
