BAGEL trim DAC step, reach, shift and settling
.include /tmp/bagel_hdr/tt.spice
.include sg13g2_stdcell.spice
.include spice/bagel_trimdac.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}

* nbias as bagel_gm makes it
Ibias vdd nbias 20u
XMREF nbias nbias 0 0 sg13_lv_nmos w=20u l=2u ng=20

* IF loads: rppd of about 600 ohm, 11 pF across, 2 pF to ground, 0.5 mA of mixer current a side
XRP vdd if_p 0 rppd w=4u l=9u
XRN vdd if_n 0 rppd w=4u l=9u
XCD1 if_p if_n cap_cmim w=60u l=60u
XCD2 if_n if_p cap_cmim w=60u l=60u
Cbb_p if_p 0 2p
Cbb_n if_n 0 2p
Imix_p if_p 0 0.5m
Imix_n if_n 0 0.5m

* Code source: the DC value of vcode is the code, and vstep (0 to 1) forces every bit high.
Vcode code 0 0
Vstep step 0 pwl(0 0 100n 0 100.5n 1)
Bc0 c0 0 v = {vdd}*((floor(v(code)+0.5)     - 2*floor((v(code)+0.5)/2))*(1-v(step))  + v(step))
Bc1 c1 0 v = {vdd}*((floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))*(1-v(step))  + v(step))
Bc2 c2 0 v = {vdd}*((floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))*(1-v(step))  + v(step))
Bc3 c3 0 v = {vdd}*((floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))*(1-v(step)) + v(step))
Bc4 c4 0 v = {vdd}*((floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))*(1-v(step)) + v(step))
Bc5 c5 0 v = {vdd}*((floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))*(1-v(step)) + v(step))
Vdone cdone 0 {vdd}

* code buffers
Xb0 d0 c0 vdd 0 sg13g2_buf_1
Xb1 d1 c1 vdd 0 sg13g2_buf_1
Xb2 d2 c2 vdd 0 sg13g2_buf_1
Xb3 d3 c3 vdd 0 sg13g2_buf_1
Xb4 d4 c4 vdd 0 sg13g2_buf_1
Xb5 d5 c5 vdd 0 sg13g2_buf_1
Xbd done cdone vdd 0 sg13g2_buf_1

Xdac if_p if_n d0 d1 d2 d3 d4 d5 done nbias vdd 0 bagel_trimdac

.control
set num_threads=1

* all codes after the search (done = 1)
dc vcode 0 63 1
let vd = v(if_p) - v(if_n)
let vd_end = vd
let lsb = (vd[0] - vd[63])/63
let mid = (vd[0] + vd[63])/2
let dnl = (vd[0,62] - vd[1,63])/lsb - 1
let dnl_worst = vecmax(abs(dnl))

* the same codes during the search (done = 0)
alter vdone dc = 0
dc vcode 0 63 1
let vd_search = v(if_p) - v(if_n)
let shift = vd_search[31] - dc1.vd_end[31]
let cm0 = (v(if_p)[0] + v(if_n)[0])/2
let cm63 = (v(if_p)[63] + v(if_n)[63])/2
let low0 = v(if_p)[0]
let low63 = v(if_p)[63]

* full-scale step, code 0 to 63 at 100 ns
alter vcode dc = 0
tran 0.1n 600n
meas tran p_after find v(if_p) at=200n
meas tran n_after find v(if_n) at=200n
meas tran p_final find v(if_p) at=590n
meas tran n_final find v(if_n) at=590n
meas tran p_start find v(if_p) at=99n
meas tran n_start find v(if_n) at=99n
let settle = abs((p_after - n_after) - (p_final - n_final))
let fs_step = (p_final - n_final) - (p_start - n_start)

let lsb_mv = dc1.lsb*1e3
let pos_mv = (dc1.vd_end[0] - dc1.mid)*1e3
let neg_mv = (dc1.vd_end[63] - dc1.mid)*1e3
let dnl_lsb = dc1.dnl_worst
let shift_mv = dc2.shift*1e3
let cm0_v = dc2.cm0
let cm63_v = dc2.cm63
let settle_mv = settle*1e3
let step_mv = fs_step*1e3
echo "dac_lsb_mv = $&lsb_mv"
echo "dac_reach_pos_mv = $&pos_mv"
echo "dac_reach_neg_mv = $&neg_mv"
echo "dac_dnl_lsb = $&dnl_lsb"
echo "shift_mv = $&shift_mv"
echo "if_cm_code0_v = $&cm0_v"
echo "if_cm_code63_v = $&cm63_v"
echo "dac_step_mv = $&step_mv"
echo "dac_settle_mv = $&settle_mv"
.endc
.end
