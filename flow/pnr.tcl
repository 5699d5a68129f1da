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
#   WR_MAX_FANOUT fanout limit for repair_design (slew and capacitance limits: the Liberty's)
#   WR_SETUP_MARGIN  ns of setup slack repair_timing aims beyond zero: the estimated wires of a
#                 placement or a global route are lighter than the detailed routes OpenRCX reads
#   WR_THREADS    threads for the router       WR_PAD        global placement padding in sites (each side)
#   WR_DONT_USE   cells the resizer must not use (taps, fillers, ties)
#   WR_RCX        "name rules ...": the kit's OpenRCX rules the timing corners use: parasitics of
#                 the detailed routes -> <top>.<name>.spef
#   WR_CLOCK      clock port of a registered block ("" for none: no clock tree, a virtual clock)
#   WR_CTS_BUFS   buffer masters clock-tree synthesis may use   WR_CTS_ROOT  its root buffer
#   WR_HOLD_MARGIN  ns of hold slack repair_timing -hold aims beyond zero (after the clock tree)
#   WR_STAGE      trial: floorplan, place and repair, write the repaired netlist <top>.trial.v, stop;
#                 final: the whole flow (on that netlist when repairing)
# Timing is repaired and reported on the one Liberty given (the slow corner); the resizer may use
# every cell of it but WR_DONT_USE. Core sizing: WR_UTIL is the utilisation global placement
# sees (its uniform density: cells + padding over core less taps). With repair, a trial
# floorplan and placement first lets the resizer add its buffers and upsize; then the core is
# sized for the repaired netlist, the padding on every instance and the taps tapcell inserts.

foreach v {WR_TECH_LEF WR_LEF WR_LIB WR_NETLIST WR_TOP WR_OUT WR_SITE WR_RAIL_W WR_UTIL WR_CDL
           WR_TAP WR_FILL WR_TAP_DIST WR_STRAP_PITCH WR_PERIOD WR_INPUT_TRAN WR_LOAD
           WR_REPAIR WR_MAX_FANOUT WR_SETUP_MARGIN WR_THREADS WR_PAD WR_DONT_USE WR_RCX
           WR_STAGE WR_CLOCK WR_CTS_BUFS WR_CTS_ROOT WR_HOLD_MARGIN} {
  if {![info exists ::env($v)]} { puts "wardrow: error: $v not set"; exit 2 }
  set $v $::env($v)
}
if {!($WR_UTIL > 0 && $WR_UTIL < 1)} { puts "wardrow: error: WR_UTIL $WR_UTIL outside (0, 1)"; exit 2 }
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
source [file join [file dirname [info script]] tracks.tcl]
set_dont_use $WR_DONT_USE
set_max_fanout $WR_MAX_FANOUT [current_design]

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

# {area count} of the instances of masters other than the tap (um2)
proc inst_area {{tap 0}} {
  set area 0.0
  set n 0
  foreach inst [$::block getInsts] {
    set m [$inst getMaster]
    if {([$m getName] == $::WR_TAP) != $tap} continue
    set area [expr {$area + double([$m getWidth]) * [$m getHeight] / $::dbu / $::dbu}]
    incr n
  }
  return [list $area $n]
}

proc remove_taps {} {
  foreach inst [$::block getInsts] {
    if {[[$inst getMaster] getName] == $::WR_TAP} { odb::dbInst_destroy $inst }
  }
}

# One floorplan of a core of nrows x nsites, margins of whole sites and rows; tracks, taps.
proc floorplan_core {nrows nsites} {
  set mx [expr {10 * $::sw}]
  set my [expr {2 * $::sh}]
  set cw [expr {$nsites * $::sw}]
  set ch [expr {$nrows * $::sh}]
  initialize_floorplan -site $::WR_SITE \
    -die_area [list 0 0 [expr {$cw + 2 * $mx}] [expr {$ch + 2 * $my}]] \
    -core_area [list $mx $my [expr {$mx + $cw}] [expr {$my + $ch}]]
  wardrow_make_tracks
  tapcell -tapcell_master $::WR_TAP -distance $::WR_TAP_DIST
  return [expr {$cw * $ch}]
}

# Size the core so that global placement sees a utilisation of at most WR_UTIL: its uniform
# density, (cells + padding + its pin-density adjustment) / (core - taps), which OpenROAD gives
# rounded up to 0.01. The taps depend on the core, so start from a near-square core for cells
# + padding alone and widen it, a site column at a time near the end, until it holds.
proc size_core {what} {
  lassign [inst_area] area n
  set padded [expr {$area + $n * 2 * $::WR_PAD * $::sw * $::sh}]
  set nrows [expr {max(2, int(ceil(sqrt($padded / $::WR_UTIL) / $::sh)))}]
  set nsites [expr {max(40, int(ceil($padded / $::WR_UTIL / ($nrows * $::sh) / $::sw)))}]
  for {set round 0} {$round < 20} {incr round} {
    if {$round > 0} { remove_taps }
    set core [floorplan_core $nrows $nsites]
    place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -min_distance_in_tracks
    set seen [gpl::get_global_placement_uniform_density -pad_left $::WR_PAD -pad_right $::WR_PAD]
    if {$seen <= $::WR_UTIL + 1e-6} break   ;# GPL rounds it up to 0.01, in single precision
    incr nsites [expr {max(1, int($nsites * ($seen / $::WR_UTIL - 1)))}]
  }
  if {$seen > $::WR_UTIL + 1e-6} { puts "wardrow: error: core sizing did not reach utilisation $::WR_UTIL"; exit 3 }
  lassign [inst_area 1] taps ntaps
  step [format "%s: %d cells %.1f um2 + padding %.1f um2, %d taps %.1f um2; %d rows x %d sites,\
 core %.1f um2, placement utilisation %.3f (asked %.3f, %d rounds)" $what $n $area [expr {$padded - $area}] \
    $ntaps $taps $nrows $nsites $core $seen $::WR_UTIL [expr {$round + 1}]]
}

proc place_global {} {
  set lb [gpl::get_global_placement_uniform_density -pad_left $::WR_PAD -pad_right $::WR_PAD]
  set density [expr {min(1.0, $lb + 0.1 * (1.0 - $lb) + 0.01)}]
  step [format "global placement: target density %.3f" $density]
  global_placement -density $density -pad_left $::WR_PAD -pad_right $::WR_PAD
}

proc repair {} {
  estimate_parasitics -placement
  repair_design
  repair_timing -setup -setup_margin $::WR_SETUP_MARGIN
}

if {$WR_STAGE == "trial"} {
  size_core "trial floorplan"
  place_global
  repair
  remove_taps
  write_verilog $WR_OUT/$WR_TOP.trial.v
  step "trial: repaired netlist written"
  exit 0
}
size_core "floorplan"

# ---- pins, power ---------------------------------------------------------------------------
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
place_global
if {$WR_REPAIR} { repair }
detailed_placement
check_placement -verbose

# ---- clock tree (registered blocks): our buffers only, then hold repair on the real tree ------
if {$WR_CLOCK != ""} {
  step "clock tree synthesis ([llength [all_registers]] flops)"
  clock_tree_synthesis -buf_list $WR_CTS_BUFS -root_buf $WR_CTS_ROOT -sink_clustering_enable
  set_propagated_clock [all_clocks]
  repair_clock_nets
  detailed_placement
  global_connect
  estimate_parasitics -placement
  set nbuf 0
  foreach inst [$block getInsts] {
    if {[string match clkbuf* [$inst getName]]} { incr nbuf }
  }
  step [format "clock tree: %d buffers; worst hold slack %.3f ns, setup %.3f ns" \
    $nbuf [sta::worst_slack -min] [sta::worst_slack -max]]
  if {$WR_REPAIR} {
    repair_timing -hold -hold_margin $WR_HOLD_MARGIN
    detailed_placement
    global_connect
    step [format "hold repair: worst hold slack %.3f ns" [sta::worst_slack -min]]
  }
  check_placement -verbose
}

# ---- routing -------------------------------------------------------------------------------
step "global routing"
set_routing_layers -signal Metal2-Metal4
global_route
estimate_parasitics -global_routing
if {$WR_REPAIR} {
  # timing repair on the global routes' parasitics, then the legalised cells routed again
  # (incremental global routing overflowed an edge counter, GRT-0229 usage 65535, on flow_util)
  step "repair on the global routes: worst slack [format %.3f [sta::worst_slack -max]] ns"
  repair_timing -setup -setup_margin $WR_SETUP_MARGIN
  detailed_placement
  global_route
  estimate_parasitics -global_routing
}
if {$WR_CLOCK != "" && $WR_REPAIR} {
  # the global routes' parasitics can undo the placement's hold margin: repair once more
  repair_timing -hold -hold_margin $WR_HOLD_MARGIN
  detailed_placement
  global_connect
  global_route
  estimate_parasitics -global_routing
}
step "worst slack from global routing: [format %.3f [sta::worst_slack -max]] ns"
step "detailed routing"
# One access point per pin is enough: every pin pad of ours sits on a Metal1 and a Metal2 track
# and offers one on-grid via; asked for three (the default), the router makes hundreds of
# off-grid candidates and a pattern search quadratic in them (allcells: 258 s of pin access for
# 62 unique instances, 7.6 s with one). What it routes is checked as before: no DRT violation,
# kit DRC, kit LVS.
detailed_route -output_drc $WR_OUT/route_drc.rpt -droute_end_iter 30 -verbose 0 -min_access_points 1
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

# ---- parasitics of the routed wires (OpenRCX, the kit's rules) -------------------------------
# Last, after every output is written: extract_parasitics rewrites the nets' wires and drops the
# router's min-area patches, so a DEF written after it fails the kit DRC (M2.d).
# One extraction per rules file the timing corners use (WR_RCX: name rules ...) -> <top>.<name>.spef;
# the first is read back for the step below.
define_process_corner -ext_model_index 0 X
foreach {wr_name wr_rules} $WR_RCX {
  extract_parasitics -ext_model_file $wr_rules
  write_spef $WR_OUT/$WR_TOP.$wr_name.spef
}
read_spef $WR_OUT/$WR_TOP.[lindex $WR_RCX 0].spef
step "worst slack from the routed wires: [format %.3f [sta::worst_slack -max]] ns (setup),\
 [format %.3f [sta::worst_slack -min]] ns (hold)"
step "done"
