TBUF_X8 delay of one input edge
* The test writes the models, vdd, the temperature, the netlist and the levels (0 or 1) of A and EN
* and Y under the title line. Each input starts at its first level, toggles between its level before
* the edge and its first level three times from 200 ps and makes the edge at start. The switching
* input starts at its level after the edge, except on an enable edge, which starts with Y at the
* other rail.

.param start=3200p ramp={50p/0.6}

vdd vdd 0 {vdd}
va a 0 pwl(0 {a_first*vdd} 200p {a_first*vdd} {200p+ramp} {a_from*vdd}
+ 1200p {a_from*vdd} {1200p+ramp} {a_first*vdd} 2200p {a_first*vdd} {2200p+ramp} {a_from*vdd}
+ {start} {a_from*vdd} {start+ramp} {a_to*vdd})
ven en 0 pwl(0 {en_first*vdd} 200p {en_first*vdd} {200p+ramp} {en_from*vdd}
+ 1200p {en_from*vdd} {1200p+ramp} {en_first*vdd} 2200p {en_first*vdd} {2200p+ramp} {en_from*vdd}
+ {start} {en_from*vdd} {start+ramp} {en_to*vdd})
xdut a en y vdd 0 TBUF_X8
cload y 0 80f
.ic v(y)={y_first*vdd}

.tran 0.5p 4.2n 0 0.5p
.meas tran y_cross when v(y)={vdd/2} td={start} cross=1
.meas tran y_start find v(y) at={start}
.meas tran y_end find v(y) at=4.2n

* The straight ramp crosses 50% at its middle.
.meas tran in_cross param={start+ramp/2}
.meas tran delay_ps param='(y_cross-in_cross)*1e12'

.end
