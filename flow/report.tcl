set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# slack at each corner
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  set setup [sta::format_time [sta::worst_slack_scene $scene max] 4]
  set hold [sta::format_time [sta::worst_slack_scene $scene min] 4]
  puts "corner $corner setup $setup hold $hold"
}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3

# electrical limits of the library
report_check_types -max_slew -max_capacitance -max_fanout -violators

# routing DRC from the last detailed-route pass, then antennas on the routed database
set drc_report $reports/5_route_drc.rpt
if { ![file exists $drc_report] } {
  error "no routing DRC report at $drc_report"
}
set drc 0
set stream [open $drc_report]
foreach line [split [read $stream] "\n"] {
  if { [string match "violation type:*" [string trim $line]] } {
    incr drc
  }
}
close $stream
puts "routing_drc $drc"
puts "antenna_nets [check_antennas -report_file $reports/final_antennas.log]"

# power and ground pins on, taps, decaps and fillers kept
write_verilog -include_pwr_gnd $::env(NETLIST)
report_cell_usage
