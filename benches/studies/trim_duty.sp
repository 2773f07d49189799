Clock inverter duty cycle with zero, one and two TINV_X1 trim legs on the clock
* ngspice binds the kit's devices only to X cards, so the CDL is copied with X cards first. The kit's
* .spiceinit finds the models and cells through PDK_ROOT and PDK. Run from the project's root:
* mkdir -p build/studies && sed 's/^M/XM/' build/cdl/TINV_X1.cdl > build/studies/TINV_X1.spice
* cd build/studies && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b ../../benches/studies/trim_duty.sp

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../build/studies/TINV_X1.spice

.param vdd=1.2
.param period=800p edge=50p
* 45% duty at the 50% crossings
.param high_time={0.45*period-edge}
.temp 25

vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 100p {edge} {edge} {high_time} {period})

* main inverter alone
xmain_bare y_bare ck vdd 0 sg13g2_inv_1
cload_bare y_bare 0 10f

* two legs, both disabled
xmain_off y_off ck vdd 0 sg13g2_inv_1
xleg_off_1 ck 0 y_off vdd 0 TINV_X1
xleg_off_2 ck 0 y_off vdd 0 TINV_X1
cload_off y_off 0 10f

* two legs, one enabled
xmain_one y_one ck vdd 0 sg13g2_inv_1
xleg_one_1 ck vdd y_one vdd 0 TINV_X1
xleg_one_2 ck 0 y_one vdd 0 TINV_X1
cload_one y_one 0 10f

* two legs, both enabled
xmain_two y_two ck vdd 0 sg13g2_inv_1
xleg_two_1 ck vdd y_two vdd 0 TINV_X1
xleg_two_2 ck vdd y_two vdd 0 TINV_X1
cload_two y_two 0 10f

.control
set num_threads=1
tran 0.5p 4.5n

meas tran ck_high trig v(ck) val=0.6 rise=3 targ v(ck) val=0.6 fall=3
meas tran ck_period trig v(ck) val=0.6 rise=3 targ v(ck) val=0.6 rise=4
let ck_duty_pct = 100*ck_high/ck_period
print ck_duty_pct

* Y starts high, so its fall n+1 follows its rise n.
foreach case bare off one two
  meas tran high_$case trig v(y_$case) val=0.6 rise=3 targ v(y_$case) val=0.6 fall=4
  meas tran period_$case trig v(y_$case) val=0.6 rise=3 targ v(y_$case) val=0.6 rise=4
  meas tran tphl_$case trig v(ck) val=0.6 rise=4 targ v(y_$case) val=0.6 fall=4
  meas tran tplh_$case trig v(ck) val=0.6 fall=3 targ v(y_$case) val=0.6 rise=3
  let duty_pct_$case = 100*high_$case/period_$case
  let tphl_ps_$case = 1e12*tphl_$case
  let tplh_ps_$case = 1e12*tplh_$case
  print duty_pct_$case tphl_ps_$case tplh_ps_$case
end
.endc

.end
