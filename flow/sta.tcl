# wardrow timing: run as `sta -no_init -exit flow/sta.tcl` with, in the environment,
#   WR_CORNERS  "name liberty name liberty ..."   WR_NETLIST  routed Verilog   WR_TOP  top module
#   WR_SPEFS    "name spef ...": each corner's parasitics (OpenRCX on the detailed routes with
#               that corner's rules)                          WR_PERIOD  clock period in ns
#   WR_REPORT   output file   WR_INPUT_TRAN  input transition in ns   WR_LOAD  output load in pF
#   WR_CLOCK    clock port of a registered block ("" for a block between registers elsewhere)
#   WR_APPLIED  file prefix of what OpenSTA applied, per corner (below)
# Constraints: flow/block.sdc. Writes into WR_REPORT, per corner, a line
# `wardrow-section: <corner> <kind>` and then the worst path of that kind: `max` (setup, every
# path); for a registered block also `reg` (setup, flop to flop: clock-to-output + logic + setup,
# the clock tree propagated), `min` (hold) and `pulse` (the clock's narrowest pulse at a flop
# against the flop's minimum pulse width).
foreach v {WR_CORNERS WR_NETLIST WR_TOP WR_SPEFS WR_PERIOD WR_REPORT WR_INPUT_TRAN WR_LOAD WR_CLOCK WR_APPLIED} {
  if {![info exists ::env($v)]} { puts "wardrow: error: $v not set"; exit 2 }
}
set names {}
foreach {name lib} $::env(WR_CORNERS) { lappend names $name }
define_corners {*}$names
foreach {name lib} $::env(WR_CORNERS) { read_liberty -corner $name $lib }
read_verilog $::env(WR_NETLIST)
link_design $::env(WR_TOP)
foreach {name spef} $::env(WR_SPEFS) { read_spef -corner $name $spef }

source [file join [file dirname [info script]] block.sdc]
set registered [expr {$::env(WR_CLOCK) != ""}]
if {$registered} { set_propagated_clock [all_clocks] }

# What OpenSTA holds, read back for the check against the specification (wardrow.flow.applied):
# per corner the constraints (its own write_sdc) in <WR_APPLIED>.<corner>.sdc, and every net's
# wire capacitance (F, max and min) from the parasitics read for that corner in .wires
foreach name $names {
  set scene [sta::find_scene $name]
  sta::set_cmd_scene $scene
  write_sdc -no_timestamp -digits 9 $::env(WR_APPLIED).$name.sdc
  set f [open $::env(WR_APPLIED).$name.wires w]
  foreach net [get_nets -hierarchical *] {
    puts $f "[get_full_name $net] [$net wire_capacitance $scene max] [$net wire_capacitance $scene min]"
  }
  close $f
}

set rpt $::env(WR_REPORT)
file delete $rpt
proc section {corner kind} {
  set f [open $::rpt a]
  puts $f "wardrow-section: $corner $kind"
  close $f
}
foreach name $names {
  section $name max
  report_checks -path_delay max -corner $name -fields {slew cap} -digits 3 -format full >> $rpt
  if {$registered} {
    section $name reg
    report_checks -path_delay max -corner $name -from [all_registers -clock_pins] \
      -to [all_registers -data_pins] -fields {slew cap} -digits 3 -format full >> $rpt
    section $name min
    report_checks -path_delay min -corner $name -fields {slew cap} -digits 3 -format full >> $rpt
    section $name pulse
    report_check_types -min_pulse_width -verbose -corner $name -digits 3 >> $rpt
  }
}
