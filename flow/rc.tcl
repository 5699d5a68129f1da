# Wire and via RC for OpenROAD's parasitic estimates, from the tech LEF (sourced by flow/pnr.tcl):
# routing layer R = RPERSQ / min width, C = CPERSQDIST * min width + 2 * EDGECAPACITANCE per um;
# via R = RESISTANCE per cut. Units: kohm and pF per um (the Liberty's units).
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach layer [[ord::get_db_tech] getLayers] {
  set name [$layer getName]
  if {[$layer getType] == "ROUTING" && [$layer getResistance] > 0} {
    set w [expr {double([$layer getWidth]) / $dbu}]
    set r [expr {[$layer getResistance] / $w / 1000.0}]
    set c [expr {[$layer getCapacitance] * $w + 2 * [$layer getEdgeCapacitance]}]
    set_layer_rc -layer $name -resistance $r -capacitance $c
  } elseif {[$layer getType] == "CUT" && [$layer getResistance] > 0 && $name != "Cont"} {
    set_layer_rc -via $name -resistance [expr {[$layer getResistance] / 1000.0}]
  }
}
set_wire_rc -signal -layer Metal2
set_wire_rc -clock -layer Metal3
