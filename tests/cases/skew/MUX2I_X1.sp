MUX2I_X1 delay of one input edge
* The test writes the models, vdd, the temperature, the netlist and the levels (0 or 1) of D0, D1 and S
* and Y under the title line. Each input starts at its first level, toggles between its level before
* the edge and its first level three times from 200 ps and makes the edge at start. The switching
* input starts at its level after the edge, except on an enable edge, which starts with Y at the
* other rail.

.param start=3200p ramp={50p/0.6}

vdd vdd 0 {vdd}
vd0 d0 0 pwl(0 {d0_first*vdd} 200p {d0_first*vdd} {200p+ramp} {d0_from*vdd}
+ 1200p {d0_from*vdd} {1200p+ramp} {d0_first*vdd} 2200p {d0_first*vdd} {2200p+ramp} {d0_from*vdd}
+ {start} {d0_from*vdd} {start+ramp} {d0_to*vdd})
vd1 d1 0 pwl(0 {d1_first*vdd} 200p {d1_first*vdd} {200p+ramp} {d1_from*vdd}
+ 1200p {d1_from*vdd} {1200p+ramp} {d1_first*vdd} 2200p {d1_first*vdd} {2200p+ramp} {d1_from*vdd}
+ {start} {d1_from*vdd} {start+ramp} {d1_to*vdd})
vs s 0 pwl(0 {s_first*vdd} 200p {s_first*vdd} {200p+ramp} {s_from*vdd}
+ 1200p {s_from*vdd} {1200p+ramp} {s_first*vdd} 2200p {s_first*vdd} {2200p+ramp} {s_from*vdd}
+ {start} {s_from*vdd} {start+ramp} {s_to*vdd})
xdut d0 d1 s y vdd 0 MUX2I_X1
cload y 0 10f
.ic v(y)={y_first*vdd}

.tran 0.5p 4.2n 0 0.5p
.meas tran y_cross when v(y)={vdd/2} td={start} cross=1
.meas tran y_start find v(y) at={start}
.meas tran y_end find v(y) at=4.2n

* The straight ramp crosses 50% at its middle.
.meas tran in_cross param={start+ramp/2}
.meas tran delay_ps param='(y_cross-in_cross)*1e12'

.end
