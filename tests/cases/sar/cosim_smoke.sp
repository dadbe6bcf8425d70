BAGEL SAR co-simulation smoke test
.include sg13g2_stdcell.spice
.include $ROOT/benches/include/bagel_sar_io.spice

* The stand-in comparator decides if_p - if_n = offset - step (code - 31.5) > 0,
* so offset 10 mV at 1.25 mV a step ends at code 39.
.param offset_mv=10 step_mv=1.25

* supply, clock and reset
Vdvdd dvdd 0 {dvdd}
Vclk  clk_emf 0 pulse(0 {dvdd} 50n 0.5n 0.5n 49.5n 100n)
Rclk  clk_emf clk 50
Vrst  rst_emf 0 pwl(0 0 199.75n 0 200.25n {dvdd})
Rrst  rst_emf rst_n 50

Xsar clk rst_n cmp comp_clk d0 d1 d2 d3 d4 d5 done dvdd 0 bagel_sar_io

* loads: DAC switch gates and comparator clock
Cd0   d0 0 5f
Cd1   d1 0 5f
Cd2   d2 0 10f
Cd3   d3 0 20f
Cd4   d4 0 40f
Cd5   d5 0 80f
Cdone done 0 5f
Ccomp comp_clk 0 15f

* stand-in comparator, latched on the rising edge of comp_clk
Bresidual residual 0 V = offset_mv*1m - step_mv*1m*(u(v(d0)-dvdd/2) + 2*u(v(d1)-dvdd/2)
+ + 4*u(v(d2)-dvdd/2) + 8*u(v(d3)-dvdd/2) + 16*u(v(d4)-dvdd/2) + 32*u(v(d5)-dvdd/2) - 31.5)
adecide [residual comp_clk] [decision_d comp_clk_d] decide_bridge
.model decide_bridge adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
alatch decision_d comp_clk_d null null cmp_d null latch
.model latch d_dff clk_delay=2n set_delay=2n reset_delay=2n
acmp [cmp_d] [cmp] cmp_bridge
.model cmp_bridge dac_bridge out_low=0 out_high={dvdd} t_rise=100p t_fall=100p

.options method=gear reltol=1e-4
.tran 0.2n 2.4u
.meas tran t_done when v(done)={dvdd/2} rise=1
.meas tran done_us param='(t_done - 200n) * 1e6'
.meas tran comp_clk_area integ v(comp_clk) from=0 to=2.4u
.meas tran comp_clk_pulses param='comp_clk_area / (50n * dvdd)'
.meas tran comp_clk_late integ v(comp_clk) from=1.8u to=2.4u
.meas tran comp_clk_after_done param='comp_clk_late / (50n * dvdd)'
* reset code from reset until just before the first decision (clk edge at 550 ns)
.meas tran t_first_decision when v(comp_clk)={dvdd/2} rise=1
.meas tran first_decision_ns param='t_first_decision * 1e9'
.meas tran before_d5_min min v(d5) from=20n to=545n
.meas tran before_d4_max max v(d4) from=20n to=545n
.meas tran before_d3_max max v(d3) from=20n to=545n
.meas tran before_d2_max max v(d2) from=20n to=545n
.meas tran before_d1_max max v(d1) from=20n to=545n
.meas tran before_d0_max max v(d0) from=20n to=545n
.meas tran v_d0 find v(d0) at=2.4u
.meas tran v_d1 find v(d1) at=2.4u
.meas tran v_d2 find v(d2) at=2.4u
.meas tran v_d3 find v(d3) at=2.4u
.meas tran v_d4 find v(d4) at=2.4u
.meas tran v_d5 find v(d5) at=2.4u
.meas tran code param='(v_d0 > dvdd/2 ? 1 : 0) + (v_d1 > dvdd/2 ? 2 : 0) + (v_d2 > dvdd/2 ? 4 : 0) + (v_d3 > dvdd/2 ? 8 : 0) + (v_d4 > dvdd/2 ? 16 : 0) + (v_d5 > dvdd/2 ? 32 : 0)'
.end
