MUX2I_X1 D0 to Y energy with S low, in both states of D1, at the top load
.include header.sp
.param slew=0.174n load=0.3p start=1n stop=20n
.param ramp='slew/0.6'

vs s 0 0
vlo lo 0 0
vhi hi 0 'vdd'
vd0rise d0rise 0 pwl(0 0 'start' 0 'start+ramp' 'vdd')
vd0fall d0fall 0 pwl(0 'vdd' 'start' 'vdd' 'start+ramp' 0)

* Every cell has its own VDD source, so that each supply current is the current of one cell.

* D0 rises, so Y falls
vddfall_d1lo vddfall_d1lo 0 'vdd'
xfall_d1lo d0rise lo s yfall_d1lo vddfall_d1lo 0 MUX2I_X1
cfall_d1lo yfall_d1lo 0 'load'
vddfall_d1hi vddfall_d1hi 0 'vdd'
xfall_d1hi d0rise hi s yfall_d1hi vddfall_d1hi 0 MUX2I_X1
cfall_d1hi yfall_d1hi 0 'load'

* D0 falls, so Y rises
vddrise_d1lo vddrise_d1lo 0 'vdd'
xrise_d1lo d0fall lo s yrise_d1lo vddrise_d1lo 0 MUX2I_X1
crise_d1lo yrise_d1lo 0 'load'
vddrise_d1hi vddrise_d1hi 0 'vdd'
xrise_d1hi d0fall hi s yrise_d1hi vddrise_d1hi 0 MUX2I_X1
crise_d1hi yrise_d1hi 0 'load'

* the states before and after the edges, held for their VDD leakage
vddd0lo_d1lo vddd0lo_d1lo 0 'vdd'
xd0lo_d1lo lo lo s yd0lo_d1lo vddd0lo_d1lo 0 MUX2I_X1
vddd0lo_d1hi vddd0lo_d1hi 0 'vdd'
xd0lo_d1hi lo hi s yd0lo_d1hi vddd0lo_d1hi 0 MUX2I_X1
vddd0hi_d1lo vddd0hi_d1lo 0 'vdd'
xd0hi_d1lo hi lo s yd0hi_d1lo vddd0hi_d1lo 0 MUX2I_X1
vddd0hi_d1hi vddd0hi_d1hi 0 'vdd'
xd0hi_d1hi hi hi s yd0hi_d1hi vddd0hi_d1hi 0 MUX2I_X1

.csparam half='vdd/2'
.csparam stop='stop'

* The leakage currents come from an operating point before the transient, so both run in the control block.
.control
op
let leak_before_fall_d1lo = -i(vddd0lo_d1lo)
let leak_after_fall_d1lo = -i(vddd0hi_d1lo)
let leak_before_fall_d1hi = -i(vddd0lo_d1hi)
let leak_after_fall_d1hi = -i(vddd0hi_d1hi)
let leak_before_rise_d1lo = -i(vddd0hi_d1lo)
let leak_after_rise_d1lo = -i(vddd0lo_d1lo)
let leak_before_rise_d1hi = -i(vddd0hi_d1hi)
let leak_after_rise_d1hi = -i(vddd0lo_d1hi)
print leak_before_fall_d1lo leak_after_fall_d1lo leak_before_fall_d1hi leak_after_fall_d1hi
print leak_before_rise_d1lo leak_after_rise_d1lo leak_before_rise_d1hi leak_after_rise_d1hi

* Y settles within 0.1% of its rail by 15 ns at the ss corner.
tran 10p $&stop

* D0 rises, so Y falls
meas tran delay_fall_d1lo trig v(d0rise) val=$&half rise=1 targ v(yfall_d1lo) val=$&half fall=1
meas tran charge_fall_d1lo integ i(vddfall_d1lo) from=0 to=$&stop
let y_fall_d1lo = v(yfall_d1lo)[length(time) - 1]
meas tran delay_fall_d1hi trig v(d0rise) val=$&half rise=1 targ v(yfall_d1hi) val=$&half fall=1
meas tran charge_fall_d1hi integ i(vddfall_d1hi) from=0 to=$&stop
let y_fall_d1hi = v(yfall_d1hi)[length(time) - 1]

* D0 falls, so Y rises
meas tran delay_rise_d1lo trig v(d0fall) val=$&half fall=1 targ v(yrise_d1lo) val=$&half rise=1
meas tran charge_rise_d1lo integ i(vddrise_d1lo) from=0 to=$&stop
let y_rise_d1lo = v(yrise_d1lo)[length(time) - 1]
meas tran delay_rise_d1hi trig v(d0fall) val=$&half fall=1 targ v(yrise_d1hi) val=$&half rise=1
meas tran charge_rise_d1hi integ i(vddrise_d1hi) from=0 to=$&stop
let y_rise_d1hi = v(yrise_d1hi)[length(time) - 1]

print y_fall_d1lo y_fall_d1hi y_rise_d1lo y_rise_d1hi
.endc

.end
