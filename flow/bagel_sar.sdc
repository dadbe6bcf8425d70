# bagel_sar timing, 10 MHz calibration clock
current_design bagel_sar

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# bench clock and reset edges
set_input_transition 0.5 [get_ports {clk rst_n}]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# cmp
# The comparator fires on the rising edge of clk (through the AND gate with comp_en) and its
# SR latch holds the decision until the next firing, so cmp must be final within the high
# half of clk. Its earliest change is taken as the clock edge itself (min 0), because the
# comparator's shortest clock-to-cmp delay has not been measured; hold repair covers the rest.
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports cmp]
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# rst_n
# rst_n is asynchronous to clk and reaches only the two-flop synchroniser, whose release of
# the other registers is timed as usual, so no timing relation to clk exists at the port.
set_false_path -from [get_ports rst_n]

# outputs, each into one kit cell and its wire
set_load 0.01 [all_outputs]

# d and done
# The code drives the trim DAC through kit buffers, and the IF must settle on it for the
# rest of the cycle before the next decision, so the logic gets 10 ns of the period.
set_output_delay -clock clk -max [expr {$clk_period - 10.0}] [get_ports {d[*] done}]
set_output_delay -clock clk -min 0.0 [get_ports {d[*] done}]

# comp_en
# comp_en is launched on the falling edge and meets clk in the comparator's AND gate. It must
# settle before the next rising edge (10 ns left for the wire and the gate) and must not
# change before clk has fallen at the gate, which the falling-edge hold check below states.
set_output_delay -clock clk -max 10.0 [get_ports comp_en]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [get_ports comp_en]
