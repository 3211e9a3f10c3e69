# Constraints of bgr_ctrl: CLK at 10 MHz on VDDL
current_design bgr_ctrl

set clock_period 100.0
create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]
set_max_fanout 8 [current_design]

# Ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Outputs feed the level shifters and the READY pin, which no clock samples
set_output_delay 20.0 -clock clk [all_outputs]

# TM and VOK are asynchronous and enter through two-flop synchronisers.
# We bound the path from each pin to its first flop to a tenth of the
# period with a max delay instead of a false path, so the two TM bits
# reach their synchronisers close together. Hold is not checked there.
set_max_delay 10.0 -from [get_ports {TM[0] TM[1] VOK}]

# RST_N asserts asynchronously and its release is not synchronised.
# After a release only the synchronisers' first stages and the gap
# counter's low bit can change on the first edge, and each tolerates
# taking that edge one clock late, so recovery and removal are false paths.
set_false_path -from [get_ports RST_N]
