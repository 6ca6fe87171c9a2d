# coltrim_ctrl: sign-off timing and antennas
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
set res $::env(FLOW_RESULTS)
# the kit's files that bound 1.8 V +-10 %, -20 to 85 C: slow at 1.60 V cold and hot (its cells are
# slower cold at low supply), fast at its highest supply, 1.95 V (the SDC's early derate covers 1.98 V)
set corners {slow_cold ss_n40C_1v60 slow_hot ss_100C_1v60 fast_cold ff_n40C_1v95 fast_hot ff_100C_1v95}

define_corners {*}[dict keys $corners]
dict for {c f} $corners { read_liberty -corner $c ${lib}__$f.lib }
read_db $res/6_final.odb
read_spef $res/6_final.spef                 ;# the flow's extraction
set ::clock_tree_built 1
read_sdc $::env(FLOW_SRC)/constraint.sdc

# nothing untimed: every register clocked, no loop; the one endpoint left unconstrained is the
# first flop of the en synchroniser (en is asynchronous)
if {![check_setup -verbose -no_clock -loops -generated_clocks]} {
  puts stderr "signoff: registers without a clock, or a loop"
  exit 1
}
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints
set unc [lsearch -all -inline -regexp [split [sta::redirect_string_end] "\n"] {^\s+\S}]
set sync [get_full_name [get_cells -of_objects [get_pins -of_objects [get_nets en_s\[0\]] -filter "direction==output"]]]
foreach p $unc {
  if {[string trim $p] ne "$sync/D"} {
    puts stderr "signoff: unconstrained endpoint [string trim $p]"
    exit 1
  }
}

set setup 1e30
set hold 1e30
dict for {c f} $corners {
  set s [worst_slack -max -corner $c]
  set h [worst_slack -min -corner $c]
  puts [format "%-10s %-14s setup %8.3f ns  hold %7.3f ns" $c $f $s $h]
  set setup [expr {min($setup, $s)}]
  set hold [expr {min($hold, $h)}]
}
report_checks -path_delay max -corner slow_cold -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast_cold -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

# the Liberty's max_transition and max_capacitance over the four corners: a pin counts once
set slew_v [sta::max_slew_violation_count]
set cap_v [sta::max_capacitance_violation_count]

set ant [check_antennas]
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "slew_violations = $slew_v"
puts "cap_violations = $cap_v"
puts "antenna_violations = $ant"
