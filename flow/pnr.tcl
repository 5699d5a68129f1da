# wardrow place and route: run as `openroad -exit flow/pnr.tcl` with the WR_* variables below set
# in the environment (wardrow/flow sets them; every one is required).
#   WR_TECH_LEF   kit sg13g2_tech.lef          WR_LEF      lib/wr33.lef
#   WR_LIB        Liberty (one corner)         WR_NETLIST  synthesised Verilog
#   WR_TOP        top module                   WR_OUT      output folder
#   WR_SITE       our SITE (wr33site)          WR_RAIL_W   followpin width in um (the LEF rail)
#   WR_UTIL       core utilisation (0..1)      WR_CDL      space-separated CDL masters
#   WR_TAP        tap cell master              WR_FILL     filler masters, space-separated
#   WR_TAP_DIST   tap cell distance in um      WR_STRAP_PITCH  Metal4 power strap pitch in um
#   WR_PERIOD, WR_INPUT_TRAN, WR_LOAD          constraints (flow/block.sdc)
#   WR_REPAIR     1: repair_design and repair_timing after global placement (0 keeps every cell)
#   WR_THREADS    threads for the router

foreach v {WR_TECH_LEF WR_LEF WR_LIB WR_NETLIST WR_TOP WR_OUT WR_SITE WR_RAIL_W WR_UTIL WR_CDL
           WR_TAP WR_FILL WR_TAP_DIST WR_STRAP_PITCH WR_PERIOD WR_INPUT_TRAN WR_LOAD
           WR_REPAIR WR_THREADS} {
  if {![info exists ::env($v)]} { puts "wardrow: error: $v not set"; exit 2 }
  set $v $::env($v)
}
set t0 [clock milliseconds]
proc step {msg} {
  puts "wardrow-flow: $msg ([format %.0f [expr {([clock milliseconds] - $::t0) / 1000.0}]] s)"
  flush stdout
}

set_thread_count $WR_THREADS
read_lef $WR_TECH_LEF
read_lef $WR_LEF
read_liberty $WR_LIB
read_verilog $WR_NETLIST
link_design $WR_TOP
source [file join [file dirname [info script]] block.sdc]
source [file join [file dirname [info script]] rc.tcl]

# ---- floorplan: core on the site grid (0.48 x 5.04), margins of whole sites and rows -------
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set site "NULL"
foreach lib [[ord::get_db] getLibs] {
  set s [$lib findSite $WR_SITE]
  if {$s != "NULL"} { set site $s }
}
if {$site == "NULL"} { puts "wardrow: error: site $WR_SITE not in the LEF"; exit 2 }
set sw [expr {double([$site getWidth]) / $dbu}]
set sh [expr {double([$site getHeight]) / $dbu}]
set area 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set area [expr {$area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
set side [expr {sqrt($area / $WR_UTIL)}]
set nrows [expr {max(2, int(ceil($side / $sh)))}]
set nsites [expr {max(40, int(ceil($area / $WR_UTIL / ($nrows * $sh) / $sw)))}]
set mx [expr {10 * $sw}]
set my [expr {2 * $sh}]
set cw [expr {$nsites * $sw}]
set ch [expr {$nrows * $sh}]
step "floorplan: cell area [format %.1f $area] um2, $nrows rows x $nsites sites"
initialize_floorplan -site $WR_SITE \
  -die_area [list 0 0 [expr {$cw + 2 * $mx}] [expr {$ch + 2 * $my}]] \
  -core_area [list $mx $my [expr {$mx + $cw}] [expr {$my + $ch}]]

# tracks from the tech LEF: each routing layer at its own pitch, offset 0, both directions
foreach layer [[ord::get_db_tech] getLayers] {
  if {[$layer getType] != "ROUTING"} continue
  set p [expr {double([$layer getPitch]) / $dbu}]
  set o [expr {double([$layer getOffset]) / $dbu}]
  make_tracks [$layer getName] -x_pitch $p -y_pitch $p -x_offset $o -y_offset $o
}

# ---- taps, pins, power ---------------------------------------------------------------------
tapcell -tapcell_master $WR_TAP -distance $WR_TAP_DIST
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -min_distance_in_tracks

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $WR_RAIL_W -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch $WR_STRAP_PITCH -offset [expr {$WR_STRAP_PITCH / 4.0}] \
  -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# ---- placement -----------------------------------------------------------------------------
step "placement"
global_placement -pad_left 1 -pad_right 1
if {$WR_REPAIR} {
  estimate_parasitics -placement
  repair_design
  repair_timing -setup
}
detailed_placement
check_placement -verbose

# ---- routing -------------------------------------------------------------------------------
step "global routing"
set_routing_layers -signal Metal2-Metal4
global_route
estimate_parasitics -global_routing -spef_file $WR_OUT/$WR_TOP.spef
report_worst_slack -max
step "detailed routing"
detailed_route -output_drc $WR_OUT/route_drc.rpt -droute_end_iter 30 -verbose 0
set ndrc [detailed_route_num_drvs]
step "detailed routing: $ndrc violations"
if {$ndrc != 0} { puts "wardrow: error: detailed routing left $ndrc violations"; exit 3 }

# ---- fillers, connections, outputs ---------------------------------------------------------
filler_placement $WR_FILL
global_connect
check_placement
write_def $WR_OUT/$WR_TOP.def
write_db $WR_OUT/$WR_TOP.odb
write_verilog $WR_OUT/$WR_TOP.routed.v
write_cdl -include_fillers -masters $WR_CDL $WR_OUT/$WR_TOP.cdl
step "done"
