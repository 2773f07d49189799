TBUF_X8 EN and A to Y rising energy at the first slew and the top load, with a fine time step
.include header.sp
.param slew=0.0186n load=2.4p start=1n stop=15n
.param ramp='slew/0.6'

vlo lo 0 0
vhi hi 0 'vdd'
vrise rise 0 pwl(0 0 'start' 0 'start+ramp' 'vdd')

* Every cell has its own VDD source, so that each supply current is the current of one cell.

* EN rises with A high, so Y leaves Z and rises from ground
vddrise_ahi vddrise_ahi 0 'vdd'
xrise_ahi hi rise yrise_ahi vddrise_ahi 0 TBUF_X8
crise_ahi yrise_ahi 0 'load'
.ic v(yrise_ahi)=0

* A rises with EN high, so Y rises
vddrise_enhi vddrise_enhi 0 'vdd'
xrise_enhi rise hi yrise_enhi vddrise_enhi 0 TBUF_X8
crise_enhi yrise_enhi 0 'load'

* the states before and after the edges, held for their VDD leakage, with a disabled Y held at 0 V
vdda1en0 vdda1en0 0 'vdd'
xa1en0 hi lo ya1en0 vdda1en0 0 TBUF_X8
vya1en0 ya1en0 0 0
vdda0en1 vdda0en1 0 'vdd'
xa0en1 lo hi ya0en1 vdda0en1 0 TBUF_X8
vdda1en1 vdda1en1 0 'vdd'
xa1en1 hi hi ya1en1 vdda1en1 0 TBUF_X8

.csparam half='vdd/2'
.csparam stop='stop'

* The leakage currents come from an operating point before the transient, so both run in the control block.
.control
op
let leak_before_rise_ahi = -i(vdda1en0)
let leak_after_rise_ahi = -i(vdda1en1)
let leak_before_rise_enhi = -i(vdda0en1)
let leak_after_rise_enhi = -i(vdda1en1)
print leak_before_rise_ahi leak_after_rise_ahi leak_before_rise_enhi leak_after_rise_enhi

* A fixed step of 2 ps, because at a step that grows with the run the trapezoid sum of the supply's
* charge drifts from the load's C*VDD*V(Y). Y settles within 0.1% of VDD by 15 ns.
tran 2p $&stop

meas tran delay_rise_ahi trig v(rise) val=$&half rise=1 targ v(yrise_ahi) val=$&half rise=1
meas tran charge_rise_ahi integ i(vddrise_ahi) from=0 to=$&stop
let y_rise_ahi = v(yrise_ahi)[length(time) - 1]
meas tran delay_rise_enhi trig v(rise) val=$&half rise=1 targ v(yrise_enhi) val=$&half rise=1
meas tran charge_rise_enhi integ i(vddrise_enhi) from=0 to=$&stop
let y_rise_enhi = v(yrise_enhi)[length(time) - 1]

print y_rise_ahi y_rise_enhi
.endc

.end
