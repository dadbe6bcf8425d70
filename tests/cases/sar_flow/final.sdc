###############################################################################
# Created by write_sdc
###############################################################################
current_design bagel_sar
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {cmp}]
set_input_delay 50.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {cmp}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -rise -max -add_delay [get_ports {comp_en}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -fall -max -add_delay [get_ports {comp_en}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -rise -min -add_delay [get_ports {comp_en}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -fall -min -add_delay [get_ports {comp_en}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {d[0]}]
set_output_delay 90.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {d[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {d[1]}]
set_output_delay 90.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {d[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {d[2]}]
set_output_delay 90.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {d[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {d[3]}]
set_output_delay 90.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {d[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {d[4]}]
set_output_delay 90.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {d[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {d[5]}]
set_output_delay 90.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {d[5]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {done}]
set_output_delay 90.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {done}]
set_false_path\
    -from [get_ports {rst_n}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {comp_en}]
set_load -pin_load 0.0100 [get_ports {done}]
set_load -pin_load 0.0100 [get_ports {d[5]}]
set_load -pin_load 0.0100 [get_ports {d[4]}]
set_load -pin_load 0.0100 [get_ports {d[3]}]
set_load -pin_load 0.0100 [get_ports {d[2]}]
set_load -pin_load 0.0100 [get_ports {d[1]}]
set_load -pin_load 0.0100 [get_ports {d[0]}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {cmp}]
set_input_transition 0.5000 [get_ports {clk}]
set_input_transition 0.5000 [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
