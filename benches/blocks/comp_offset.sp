BAGEL comparator offset by a slow differential ramp
.include /tmp/bagel_hdr/tt.spice
.include sg13g2_stdcell.spice
.include benches/include/bagel_bench.spice
.include spice/bagel_comp.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* 10 MHz clock through the comparator clock gate, rising edges at 50 ns + n x 100 ns
Xclk clk_src 0 calibration_clock high={vdd}
Xgate clk clk_src vdd vdd 0 sg13g2_and2_1

* IF source: 600 ohm a side with the IF capacitance
* The ramp moves 0.1 mV a clock period from -8 mV to +8 mV.
Vcm cm 0 0.7
Vdiff vd 0 pwl(0 -8m 300n -8m 16.3u 8m)
Bp emf_p 0 v = v(cm) + 0.5*v(vd)
Bn emf_n 0 v = v(cm) - 0.5*v(vd)
Rp emf_p in_p 600
Rn emf_n in_n 600
Cif in_p in_n 11p
Cbb_p in_p 0 2p
Cbb_n in_n 0 2p

Xcomp in_p in_n clk out vddc 0 bagel_comp
Xnext next out vdd 0 sg13g2_buf_1

.control
set num_threads=1
let figure = 0
foreach common 0.7 1.0
  alter vcm dc = $common
  tran 0.2n 16.4u 0 1n
  unlet t_flip t_edge vd_edge vd_before hi_before lo_after idle
  meas tran t_flip when v(out)=0.5 rise=1 from=200n
  let t_edge = 50n + 100n*floor((t_flip - 50n)/100n)
  let t_prev = t_edge - 100n
  let t_check = t_edge - 1n
  let t_settled = t_flip + 20n
    meas tran vd_edge find v(vd) at=$&t_edge
  meas tran vd_before find v(vd) at=$&t_prev
  meas tran hi_before max v(out) from=200n to=$&t_check
  meas tran lo_after min v(out) from=$&t_settled to=16.4u
  meas tran idle avg i(vddc) from=16.235u to=16.248u
  * The flip lies between the last 0 and the first 1 decision.
  let offset_mv = 500*(vd_edge + vd_before)
  let monotonic = (hi_before lt 0.5) * (lo_after gt 0.5)
  let idle_na = -1e9*idle
  if figure = 0
    echo "comp_offset_mv = $&offset_mv"
    echo "comp_monotonic = $&monotonic"
    echo "comp_idle_na = $&idle_na"
  else
    echo "comp_offset_hicm_mv = $&offset_mv"
    echo "comp_monotonic_hicm = $&monotonic"
  end
  let figure = figure + 1
end
.endc
.end
