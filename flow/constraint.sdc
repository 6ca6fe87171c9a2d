# Ctrl constraints (their assumptions: README, The routed ctrl)

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
# after the tree is built (POST_CTS_TCL sets ::clock_tree_built), latencies are the tree's
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5 % on every delay: late paths slower, early ones faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# az, gain: timing generator flops, 0.5 ns (its clock-to-output) to 10 ns after the edge
set sync_in [get_ports {az gain[*]}]
set_input_delay -max 10.0 -clock clk $sync_in
set_input_delay -min 0.5 -clock clk $sync_in
# cmp: strobe rises at an edge and cmp is sampled at the next; 60 ns covers strobe's
# clock-to-output, ls_up, the decision (comp_tdec row, 40 ns) and ls_dn
set_input_delay -max 60.0 -clock clk [get_ports cmp]
set_input_delay -min 0.5 -clock clk [get_ports cmp]
# en: synchronised in two flops; rst_n: asynchronous assert, release through two flops
set_false_path -from [get_ports {en rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {az gain[*] cmp en rst_n}]

# outputs settle within 20 ns of the clk edge that moves them, rising or falling (own, cal, dh
# and az_i change on the falling edge; the held code[4:0], codeh, sat and ready on the rising)
set out_settle 20.0
set_output_delay [expr {$period / 2 - $out_settle}] -clock clk [all_outputs]
set_output_delay [expr {$period / 2 - $out_settle}] -clock clk -clock_fall -add_delay [all_outputs]
# a shifter's input and its wire
set_load 0.02 [all_outputs]
