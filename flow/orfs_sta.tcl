# OpenSTA on an ORFS final result at one corner: run as `sta -no_init -no_splash -exit
# flow/orfs_sta.tcl` with, in the environment,
#   WR_LIBS     Liberty files of the corner   WR_NETLIST  6_final.v    WR_TOP  top module
#   WR_SDC      6_final.sdc                   WR_SPEF     6_final.spef (OpenRCX on the detailed routes)
#   WR_REPORT   output: worst setup slack, total negative slack, the worst path
# The clocks are propagated through the routed clock tree, as ORFS's own final report does.
foreach v {WR_LIBS WR_NETLIST WR_TOP WR_SDC WR_SPEF WR_REPORT} {
  if {![info exists ::env($v)]} { puts "wardrow: error: $v not set"; exit 2 }
}
foreach lib $::env(WR_LIBS) { read_liberty $lib }
read_verilog $::env(WR_NETLIST)
link_design $::env(WR_TOP)
read_sdc $::env(WR_SDC)
read_spef $::env(WR_SPEF)
set_propagated_clock [all_clocks]

set out [open $::env(WR_REPORT) w]
foreach clk [all_clocks] {
  puts $out "clock [get_name $clk] period [format %.3f [get_property $clk period]]"
}
close $out
report_worst_slack -max -digits 3 >> $::env(WR_REPORT)
report_tns -digits 3 >> $::env(WR_REPORT)
report_checks -path_delay max -fields {slew cap} -digits 3 -format full_clock_expanded >> $::env(WR_REPORT)
