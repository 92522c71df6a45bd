# jamrect controller constraints

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

# port environment
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# asynchronous inputs
# Every input but clk is asynchronous to it. en, force_mode, force_parallel
# and ready enter two-flop synchronisers, decision the falling-edge sampler
# and rst_n the asynchronous resets. None has a launching clock, so each is
# bounded from its port to its first register by a max delay instead of an
# input delay, and has no hold check. abort is left out because it only
# clocks the trial flags through a gate, where the timer sees no path.
set async_inputs [get_ports {rst_n en force_mode force_parallel decision ready}]
set_max_delay 20.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# outputs
# The outputs drive level shifters into the switches and the comparator, which
# sample nothing. Bound the clock to output time well inside the 500 ns that
# the comparator gets between the strobe and the decision sample.
set_max_delay 50.0 -to [all_outputs]
set_false_path -hold -to [all_outputs]
