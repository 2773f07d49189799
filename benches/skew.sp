Skew of the select and enable paths against the data paths of MUX2I_X1, TINV_X1 and TBUF_X8
* One instance a side state, 10 fF on every Y of an X1 cell and 80 fF on every Y of TBUF_X8, inputs
* with 50 ps (20-80%) straight ramps. The
* switching input rises at 100 ps and toggles every 1 ns. The select and data delays are taken at its
* fourth and fifth edges, after a whole period of toggling, and the enable delays at its first edge,
* with Y set to the other rail by .ic.

.param ramp={50p/0.6}
.param first_at=100p fall_at=3100p rise_at=4100p
.csparam first_at={first_at} fall_at={fall_at} rise_at={rise_at}

vdd vdd 0 {vdd}
vedge edge 0 pulse(0 {vdd} {first_at} {ramp} {ramp} {1n-ramp} 2n)

* MUX2I_X1, S with D0 != D1
xmux_s01 0 vdd edge y_mux_s01 vdd 0 MUX2I_X1
cmux_s01 y_mux_s01 0 10f
xmux_s10 vdd 0 edge y_mux_s10 vdd 0 MUX2I_X1
cmux_s10 y_mux_s10 0 10f

* MUX2I_X1, D0 with S=0 and D1 low or high
xmux_d0_l edge 0 0 y_mux_d0_l vdd 0 MUX2I_X1
cmux_d0_l y_mux_d0_l 0 10f
xmux_d0_h edge vdd 0 y_mux_d0_h vdd 0 MUX2I_X1
cmux_d0_h y_mux_d0_h 0 10f

* MUX2I_X1, D1 with S=1 and D0 low or high
xmux_d1_l 0 edge vdd y_mux_d1_l vdd 0 MUX2I_X1
cmux_d1_l y_mux_d1_l 0 10f
xmux_d1_h vdd edge vdd y_mux_d1_h vdd 0 MUX2I_X1
cmux_d1_h y_mux_d1_h 0 10f

* TINV_X1, A with EN=1
xtinv_a edge vdd y_tinv_a vdd 0 TINV_X1
ctinv_a y_tinv_a 0 10f

* TINV_X1, EN with A low or high, Y starting at the other rail
xtinv_en_l 0 edge y_tinv_en_l vdd 0 TINV_X1
ctinv_en_l y_tinv_en_l 0 10f
xtinv_en_h vdd edge y_tinv_en_h vdd 0 TINV_X1
ctinv_en_h y_tinv_en_h 0 10f
.ic v(y_tinv_en_l)=0 v(y_tinv_en_h)={vdd}

* TBUF_X8, A with EN=1
xtbuf_a edge vdd y_tbuf_a vdd 0 TBUF_X8
ctbuf_a y_tbuf_a 0 80f

* TBUF_X8, EN with A low or high, Y starting at the other rail
xtbuf_en_l 0 edge y_tbuf_en_l vdd 0 TBUF_X8
ctbuf_en_l y_tbuf_en_l 0 80f
xtbuf_en_h vdd edge y_tbuf_en_h vdd 0 TBUF_X8
ctbuf_en_h y_tbuf_en_h 0 80f
.ic v(y_tbuf_en_l)={vdd} v(y_tbuf_en_h)=0

.control
set num_threads=1
tran 0.2p 5.2n 0 1p

* Each crossing is searched from the start of its input ramp. The measures go to measures.txt,
* so that only the figures below print as name = number.
let half = v(vdd)[0]/2

* MUX2I_X1
meas tran mux_s_rise_y_fall trig v(edge) val=$&half td=$&rise_at rise=1 targ v(y_mux_s01) val=$&half fall=1 td=$&rise_at >> measures.txt
meas tran mux_s_fall_y_rise trig v(edge) val=$&half td=$&fall_at fall=1 targ v(y_mux_s01) val=$&half rise=1 td=$&fall_at >> measures.txt
meas tran mux_s_rise_y_rise trig v(edge) val=$&half td=$&rise_at rise=1 targ v(y_mux_s10) val=$&half rise=1 td=$&rise_at >> measures.txt
meas tran mux_s_fall_y_fall trig v(edge) val=$&half td=$&fall_at fall=1 targ v(y_mux_s10) val=$&half fall=1 td=$&fall_at >> measures.txt
meas tran mux_d0_rise_y_fall_d1_low trig v(edge) val=$&half td=$&rise_at rise=1 targ v(y_mux_d0_l) val=$&half fall=1 td=$&rise_at >> measures.txt
meas tran mux_d0_fall_y_rise_d1_low trig v(edge) val=$&half td=$&fall_at fall=1 targ v(y_mux_d0_l) val=$&half rise=1 td=$&fall_at >> measures.txt
meas tran mux_d0_rise_y_fall_d1_high trig v(edge) val=$&half td=$&rise_at rise=1 targ v(y_mux_d0_h) val=$&half fall=1 td=$&rise_at >> measures.txt
meas tran mux_d0_fall_y_rise_d1_high trig v(edge) val=$&half td=$&fall_at fall=1 targ v(y_mux_d0_h) val=$&half rise=1 td=$&fall_at >> measures.txt
meas tran mux_d1_rise_y_fall_d0_low trig v(edge) val=$&half td=$&rise_at rise=1 targ v(y_mux_d1_l) val=$&half fall=1 td=$&rise_at >> measures.txt
meas tran mux_d1_fall_y_rise_d0_low trig v(edge) val=$&half td=$&fall_at fall=1 targ v(y_mux_d1_l) val=$&half rise=1 td=$&fall_at >> measures.txt
meas tran mux_d1_rise_y_fall_d0_high trig v(edge) val=$&half td=$&rise_at rise=1 targ v(y_mux_d1_h) val=$&half fall=1 td=$&rise_at >> measures.txt
meas tran mux_d1_fall_y_rise_d0_high trig v(edge) val=$&half td=$&fall_at fall=1 targ v(y_mux_d1_h) val=$&half rise=1 td=$&fall_at >> measures.txt

* TINV_X1
meas tran tinv_en_rise_y_rise trig v(edge) val=$&half td=$&first_at rise=1 targ v(y_tinv_en_l) val=$&half rise=1 td=$&first_at >> measures.txt
meas tran tinv_en_rise_y_fall trig v(edge) val=$&half td=$&first_at rise=1 targ v(y_tinv_en_h) val=$&half fall=1 td=$&first_at >> measures.txt
meas tran tinv_a_rise_y_fall trig v(edge) val=$&half td=$&rise_at rise=1 targ v(y_tinv_a) val=$&half fall=1 td=$&rise_at >> measures.txt
meas tran tinv_a_fall_y_rise trig v(edge) val=$&half td=$&fall_at fall=1 targ v(y_tinv_a) val=$&half rise=1 td=$&fall_at >> measures.txt

* TBUF_X8
meas tran tbuf_en_rise_y_rise trig v(edge) val=$&half td=$&first_at rise=1 targ v(y_tbuf_en_h) val=$&half rise=1 td=$&first_at >> measures.txt
meas tran tbuf_en_rise_y_fall trig v(edge) val=$&half td=$&first_at rise=1 targ v(y_tbuf_en_l) val=$&half fall=1 td=$&first_at >> measures.txt
meas tran tbuf_a_rise_y_rise trig v(edge) val=$&half td=$&rise_at rise=1 targ v(y_tbuf_a) val=$&half rise=1 td=$&rise_at >> measures.txt
meas tran tbuf_a_fall_y_fall trig v(edge) val=$&half td=$&fall_at fall=1 targ v(y_tbuf_a) val=$&half fall=1 td=$&fall_at >> measures.txt

* MUX2I_X1 delays in ps
let mux_s_rise_y_fall_ps = 1e12*mux_s_rise_y_fall
echo "MUX2I_X1_s_rise_y_fall_ps = $&mux_s_rise_y_fall_ps"
let mux_s_fall_y_rise_ps = 1e12*mux_s_fall_y_rise
echo "MUX2I_X1_s_fall_y_rise_ps = $&mux_s_fall_y_rise_ps"
let mux_s_rise_y_rise_ps = 1e12*mux_s_rise_y_rise
echo "MUX2I_X1_s_rise_y_rise_ps = $&mux_s_rise_y_rise_ps"
let mux_s_fall_y_fall_ps = 1e12*mux_s_fall_y_fall
echo "MUX2I_X1_s_fall_y_fall_ps = $&mux_s_fall_y_fall_ps"
let mux_d0_rise_y_fall_d1_low_ps = 1e12*mux_d0_rise_y_fall_d1_low
echo "MUX2I_X1_d0_rise_y_fall_d1_low_ps = $&mux_d0_rise_y_fall_d1_low_ps"
let mux_d0_fall_y_rise_d1_low_ps = 1e12*mux_d0_fall_y_rise_d1_low
echo "MUX2I_X1_d0_fall_y_rise_d1_low_ps = $&mux_d0_fall_y_rise_d1_low_ps"
let mux_d0_rise_y_fall_d1_high_ps = 1e12*mux_d0_rise_y_fall_d1_high
echo "MUX2I_X1_d0_rise_y_fall_d1_high_ps = $&mux_d0_rise_y_fall_d1_high_ps"
let mux_d0_fall_y_rise_d1_high_ps = 1e12*mux_d0_fall_y_rise_d1_high
echo "MUX2I_X1_d0_fall_y_rise_d1_high_ps = $&mux_d0_fall_y_rise_d1_high_ps"
let mux_d1_rise_y_fall_d0_low_ps = 1e12*mux_d1_rise_y_fall_d0_low
echo "MUX2I_X1_d1_rise_y_fall_d0_low_ps = $&mux_d1_rise_y_fall_d0_low_ps"
let mux_d1_fall_y_rise_d0_low_ps = 1e12*mux_d1_fall_y_rise_d0_low
echo "MUX2I_X1_d1_fall_y_rise_d0_low_ps = $&mux_d1_fall_y_rise_d0_low_ps"
let mux_d1_rise_y_fall_d0_high_ps = 1e12*mux_d1_rise_y_fall_d0_high
echo "MUX2I_X1_d1_rise_y_fall_d0_high_ps = $&mux_d1_rise_y_fall_d0_high_ps"
let mux_d1_fall_y_rise_d0_high_ps = 1e12*mux_d1_fall_y_rise_d0_high
echo "MUX2I_X1_d1_fall_y_rise_d0_high_ps = $&mux_d1_fall_y_rise_d0_high_ps"

let mux_select = vector(4)
let mux_select[0] = mux_s_rise_y_fall_ps
let mux_select[1] = mux_s_fall_y_rise_ps
let mux_select[2] = mux_s_rise_y_rise_ps
let mux_select[3] = mux_s_fall_y_fall_ps
let mux_data = vector(8)
let mux_data[0] = mux_d0_rise_y_fall_d1_low_ps
let mux_data[1] = mux_d0_fall_y_rise_d1_low_ps
let mux_data[2] = mux_d0_rise_y_fall_d1_high_ps
let mux_data[3] = mux_d0_fall_y_rise_d1_high_ps
let mux_data[4] = mux_d1_rise_y_fall_d0_low_ps
let mux_data[5] = mux_d1_fall_y_rise_d0_low_ps
let mux_data[6] = mux_d1_rise_y_fall_d0_high_ps
let mux_data[7] = mux_d1_fall_y_rise_d0_high_ps
let mux_skew_ps = vecmax(mux_select) - vecmax(mux_data)
echo "MUX2I_X1_ps = $&mux_skew_ps"
echo "MUX2I_X1_load_ff = 10"

* TINV_X1 delays in ps
let tinv_en_rise_y_rise_ps = 1e12*tinv_en_rise_y_rise
echo "TINV_X1_en_rise_y_rise_ps = $&tinv_en_rise_y_rise_ps"
let tinv_en_rise_y_fall_ps = 1e12*tinv_en_rise_y_fall
echo "TINV_X1_en_rise_y_fall_ps = $&tinv_en_rise_y_fall_ps"
let tinv_a_rise_y_fall_ps = 1e12*tinv_a_rise_y_fall
echo "TINV_X1_a_rise_y_fall_ps = $&tinv_a_rise_y_fall_ps"
let tinv_a_fall_y_rise_ps = 1e12*tinv_a_fall_y_rise
echo "TINV_X1_a_fall_y_rise_ps = $&tinv_a_fall_y_rise_ps"

let tinv_select = vector(2)
let tinv_select[0] = tinv_en_rise_y_rise_ps
let tinv_select[1] = tinv_en_rise_y_fall_ps
let tinv_data = vector(2)
let tinv_data[0] = tinv_a_rise_y_fall_ps
let tinv_data[1] = tinv_a_fall_y_rise_ps
let tinv_skew_ps = vecmax(tinv_select) - vecmax(tinv_data)
echo "TINV_X1_ps = $&tinv_skew_ps"
echo "TINV_X1_load_ff = 10"

* TBUF_X8 delays in ps
let tbuf_en_rise_y_rise_ps = 1e12*tbuf_en_rise_y_rise
echo "TBUF_X8_en_rise_y_rise_ps = $&tbuf_en_rise_y_rise_ps"
let tbuf_en_rise_y_fall_ps = 1e12*tbuf_en_rise_y_fall
echo "TBUF_X8_en_rise_y_fall_ps = $&tbuf_en_rise_y_fall_ps"
let tbuf_a_rise_y_rise_ps = 1e12*tbuf_a_rise_y_rise
echo "TBUF_X8_a_rise_y_rise_ps = $&tbuf_a_rise_y_rise_ps"
let tbuf_a_fall_y_fall_ps = 1e12*tbuf_a_fall_y_fall
echo "TBUF_X8_a_fall_y_fall_ps = $&tbuf_a_fall_y_fall_ps"

let tbuf_select = vector(2)
let tbuf_select[0] = tbuf_en_rise_y_rise_ps
let tbuf_select[1] = tbuf_en_rise_y_fall_ps
let tbuf_data = vector(2)
let tbuf_data[0] = tbuf_a_rise_y_rise_ps
let tbuf_data[1] = tbuf_a_fall_y_fall_ps
let tbuf_skew_ps = vecmax(tbuf_select) - vecmax(tbuf_data)
echo "TBUF_X8_ps = $&tbuf_skew_ps"
echo "TBUF_X8_load_ff = 80"

.endc

.end
