# coltrim_ctrl: readout power
set res $::env(FLOW_RESULTS)
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $res/6_final.odb
read_spef $res/6_final.spef                 ;# the flow's extraction
set ::clock_tree_built 1
read_sdc $::env(FLOW_SRC)/constraint.sdc
# activity of tb_power's readout rows
sta::redirect_string_begin
read_vcd -scope tb_power/dut $::env(FLOW_VCD)
set ann [sta::redirect_string_end]
puts $ann
# a VCD whose names miss the design would leave the default activity: fail instead
if {![regexp {Annotated (\d+) pin activities} $ann -> n] || $n < 100} {
  puts stderr "power: the VCD annotated too few pins"
  exit 1
}
sta::redirect_string_begin
report_power -digits 6
set rpt [sta::redirect_string_end]
puts $rpt
report_power -instances [get_cells *] -digits 3
if {![regexp {\nTotal\s+\S+\s+\S+\s+\S+\s+(\S+)} $rpt -> total]} {
  puts stderr "power: no total in report_power"
  exit 1
}
puts [format "p_readout_uw = %.6g" [expr {$total * 1e6}]]
