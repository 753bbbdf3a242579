current_design visnel_seq

# CLOCK
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Each enable drives a few switch gates in the analog blocks, well under
# 20 fF, over up to 400 um of route at 0.2 fF/um, so 0.1 pF covers both.
set_load 0.1 [all_outputs]

# ASYNCHRONOUS INPUTS
# en and bias_ok have no phase relation to clk, and rst_n is an asynchronous
# reset. en and rst_n reach the clear of every flip-flop, and en and bias_ok
# reach a synchroniser and the clock gate's enable, so none has a clock edge
# to be timed against. The input delay only gives each a clock, and the
# maximum delay replaces that relation with 10 ns (4% of the cycle) from the
# port to every load. No state depends on that bound, because at the release
# every flip-flop but the synchronisers' first stages has its cleared value
# at D, and the latch closes on either value of bias_ok at a rising edge.
set_input_delay 0 -clock clk [get_ports {en bias_ok rst_n}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {en bias_ok rst_n}]

# The hold and removal sides of the same paths have no edge to hold against.
set_false_path -hold -from [get_ports {en bias_ok rst_n}]

# OUTPUTS
# The analog blocks take the enables without a clock and each phase lasts at
# least 12 cycles, so an edge only has to land within half a cycle of its
# clock edge. Nothing is sampled on the other side, so the hold budget is zero.
set_output_delay -max 125 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# en_bias, vcm_track and fb_short follow en and rst_n, and ready follows
# bias_ok, through gates alone. The output delay is subtracted from a maximum
# delay too, so 135 ns keeps those paths to the same 10 ns as every other load
# of the three ports.
set_max_delay 135 -ignore_clock_latency -from [get_ports {en rst_n}] -to [get_ports {en_bias vcm_track fb_short}]
set_max_delay 135 -ignore_clock_latency -from [get_ports bias_ok] -to [get_ports ready]
