* The .vvp is found as $ROOT/build/rtl/bagel_sar_cosim.vvp: signoff replaces $ROOT by the project root, and any other runner must write the path in before ngspice reads this file.
.subckt bagel_sar_io clk rst_n cmp comp_clk d0 d1 d2 d3 d4 d5 done dvdd vss

* inputs
* One threshold, with no band between: an input between in_low and in_high becomes X,
* and 0-X-1 gives Verilog two rising edges, so the SAR would step twice a cycle.
asar_in [cmp rst_n clk] [cmp_d rst_n_d clk_d] sar_in_bridge
.model sar_in_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p

* SAR in Icarus
* The first net of each vector is its MSB: inputs = {cmp, rst_n, clk}, outputs = {done, comp_en, d}.
asar [cmp_d rst_n_d clk_d] [done_d comp_en_d d5_d d4_d d3_d d2_d d1_d d0_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bagel_sar_cosim.vvp"] delay=10p

* outputs
asar_out [done_d comp_en_d d5_d d4_d d3_d d2_d d1_d d0_d] [done_l comp_en_l d5_l d4_l d3_l d2_l d1_l d0_l] sar_out_bridge
.model sar_out_bridge dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=50p t_fall=50p

* kit cells to the analog side
Xbuf_d0   d0   d0_l   dvdd vss sg13g2_buf_1
Xbuf_d1   d1   d1_l   dvdd vss sg13g2_buf_1
Xbuf_d2   d2   d2_l   dvdd vss sg13g2_buf_1
Xbuf_d3   d3   d3_l   dvdd vss sg13g2_buf_1
Xbuf_d4   d4   d4_l   dvdd vss sg13g2_buf_1
Xbuf_d5   d5   d5_l   dvdd vss sg13g2_buf_1
Xbuf_done done done_l dvdd vss sg13g2_buf_1
Xcomp_clk comp_clk clk comp_en_l dvdd vss sg13g2_and2_1
.ends bagel_sar_io
