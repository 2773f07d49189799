Clock inverter duty cycle with TINV_X1 trim legs driven from a static direction bit
* ngspice binds the kit's devices only to X cards, so the CDL is copied with X cards first. The kit's
* .spiceinit finds the models and cells through PDK_ROOT and PDK. Run from the project's root:
* mkdir -p build/studies && sed 's/^M/XM/' build/cdl/TINV_X1.cdl > build/studies/TINV_X1.spice
* cd build/studies && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b ../../benches/studies/trim_direction.sp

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

* A low pulls Y up while a leg is enabled, A high pulls it down.
.subckt stage_inv_1 ck y vdd vss en1 en2 dir
xmain y ck vdd vss sg13g2_inv_1
xleg_1 dir en1 y vdd vss TINV_X1
xleg_2 dir en2 y vdd vss TINV_X1
cload y vss 10f
.ends

.subckt stage_inv_4 ck y vdd vss en1 en2 dir
xmain y ck vdd vss sg13g2_inv_4
xleg_1 dir en1 y vdd vss TINV_X1
xleg_2 dir en2 y vdd vss TINV_X1
cload y vss 10f
.ends

* main sg13g2_inv_1
xoff ck y_off vdd 0 0 0 0 stage_inv_1
xup_1 ck y_up_1 vdd 0 vdd 0 0 stage_inv_1
xup_2 ck y_up_2 vdd 0 vdd vdd 0 stage_inv_1
xdown_1 ck y_down_1 vdd 0 vdd 0 vdd stage_inv_1
xdown_2 ck y_down_2 vdd 0 vdd vdd vdd stage_inv_1

* main sg13g2_inv_4
xoff_x4 ck y_off_x4 vdd 0 0 0 0 stage_inv_4
xup_1_x4 ck y_up_1_x4 vdd 0 vdd 0 0 stage_inv_4
xup_2_x4 ck y_up_2_x4 vdd 0 vdd vdd 0 stage_inv_4
xdown_1_x4 ck y_down_1_x4 vdd 0 vdd 0 vdd stage_inv_4
xdown_2_x4 ck y_down_2_x4 vdd 0 vdd vdd vdd stage_inv_4

.control
set num_threads=1
tran 0.5p 4.5n

meas tran ck_high trig v(ck) val=0.6 rise=3 targ v(ck) val=0.6 fall=3
meas tran ck_period trig v(ck) val=0.6 rise=3 targ v(ck) val=0.6 rise=4
let ck_duty_pct = 100*ck_high/ck_period
print ck_duty_pct

* Y starts high, so its fall n+1 follows its rise n. Two legs pulling down keep Y of down_2 under
* half VDD, so its duty measures fail and its levels show why.
foreach case off up_1 up_2 down_1 down_2 off_x4 up_1_x4 up_2_x4 down_1_x4 down_2_x4
  meas tran high_$case trig v(y_$case) val=0.6 rise=3 targ v(y_$case) val=0.6 fall=4
  meas tran period_$case trig v(y_$case) val=0.6 rise=3 targ v(y_$case) val=0.6 rise=4
  meas tran top_$case max v(y_$case) from=2.4n to=3.2n
  meas tran bottom_$case min v(y_$case) from=2.4n to=3.2n
  let duty_pct_$case = 100*high_$case/period_$case
  let top_pct_$case = 100*top_$case/1.2
  let bottom_pct_$case = 100*bottom_$case/1.2
  print top_pct_$case bottom_pct_$case
  print duty_pct_$case
end
.endc

.end
