# Routed akiden_sar with one Liberty corner loaded, as sign-off times it

set platform $::env(FLOW_HOME)/platforms/sky130hd

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
foreach lib $::env(AKIDEN_LIBS) {
  read_liberty $lib
}
read_db $::env(AKIDEN_RESULTS)/6_final.odb

# parasitics afresh from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
set spef [file rootname $::env(AKIDEN_REPORT)].spef
write_spef $spef
read_spef $spef

set ::clock_tree_built 1
source $::env(AKIDEN_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e4 || abs($hold) > 1e4} {
  error "no constrained path: worst slacks $setup and $hold"
}

set report [open $::env(AKIDEN_REPORT) w]
puts $report "setup_slack_ns = [format %.4f $setup]"
puts $report "hold_slack_ns = [format %.4f $hold]"
puts $report "antenna_nets = [check_antennas]"
close $report
