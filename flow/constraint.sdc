# whelkmux_seq constraints

current_design whelkmux_seq

set clk_period 20.0
set clk_io_pct 0.2

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Give each side of the block 20 % of the period. The inputs come from registers on clk
# (rst_n too, whose release is synchronised inside), and every output is a flop whose wire
# runs to the channel's buffers, so neither side needs more.
set inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk $inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derate every delay by 5 %, early and late, so that the flow repairs against the
# same numbers that the routed design is timed with.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
