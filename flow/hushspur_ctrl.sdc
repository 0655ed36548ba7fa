# hushspur_ctrl timing constraints (times in ns, loads in pF)

# clocks
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name fb_cnt -period 4.0 [get_ports fb_cnt]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The flow sets propagated clocks itself from routing on, and the post-CTS
# hook sets clock_tree_built before it reads this file again.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % derate on cells and nets, early and late
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# electrical limits and port conditions
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# APB3 master and the fcount bits, both launched from clk
set clocked_inputs [get_ports {psel penable pwrite paddr* pwdata* fc_q*}]
set_input_delay -clock clk -max 3.0 $clocked_inputs
set_input_delay -clock clk -min 0.5 $clocked_inputs

# APB read data and every analog control, captured on clk or held static
# until the next one
set clocked_outputs [all_outputs]
set_output_delay -clock clk -max 3.0 $clocked_outputs
set_output_delay -clock clk -min 0.0 $clocked_outputs

# The reset and the phmon window flags are asynchronous to both clocks and go
# straight into two-flop synchronisers (the reset into the release flops of
# each domain), so only their wires to the first flops are bounded.
set async_inputs [get_ports {rst_n lock_early lock_late mon_early mon_late}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 2.0
set_false_path -hold -from $async_inputs

# Gray hand-off of the feedback edge counts, bounded to half a feedback period
# so that the bits of one count arrive together at the synchronisers.
set_max_delay -ignore_clock_latency -from [get_clocks fb_cnt] -to [get_clocks clk] 2.0
set_false_path -hold -from [get_clocks fb_cnt] -to [get_clocks clk]
