# wardrow timing: run as `sta -no_init -exit flow/sta.tcl` with, in the environment,
#   WR_CORNERS  "name liberty name liberty ..."   WR_NETLIST  routed Verilog   WR_TOP  top module
#   WR_SPEF     parasitics (OpenRCX on the detailed routes)   WR_PERIOD  clock period in ns
#   WR_REPORT   output file   WR_INPUT_TRAN  input transition in ns   WR_LOAD  output load in pF
# Constraints: flow/block.sdc. Reports the worst max path of every corner into WR_REPORT.
foreach v {WR_CORNERS WR_NETLIST WR_TOP WR_SPEF WR_PERIOD WR_REPORT WR_INPUT_TRAN WR_LOAD} {
  if {![info exists ::env($v)]} { puts "wardrow: error: $v not set"; exit 2 }
}
set names {}
foreach {name lib} $::env(WR_CORNERS) { lappend names $name }
define_corners {*}$names
foreach {name lib} $::env(WR_CORNERS) { read_liberty -corner $name $lib }
read_verilog $::env(WR_NETLIST)
link_design $::env(WR_TOP)
read_spef $::env(WR_SPEF)

source [file join [file dirname [info script]] block.sdc]

file delete $::env(WR_REPORT)
foreach name $names {
  report_checks -path_delay max -corner $name -fields {slew cap} -digits 3 -format full >> $::env(WR_REPORT)
}
