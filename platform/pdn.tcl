# Power grid: the cells' Metal1 rails as followpins at their own width, a ring and straps on
# TopMetal1/TopMetal2 (the shape of ORFS's ihp-sg13g2 grid, whose 0.44 um followpins would cover
# our cells' Metal1 beside the 0.26 um rails: OpenROAD does not flag that, the kit DRC does).

# The one Metal1 rail width of every VDD/VSS pin of the loaded cells (lib/wr33.lef), in um
proc wardrow_rail_width {} {
  set widths {}
  foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
      foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] ni {POWER GROUND}} continue
        foreach mpin [$mterm getMPins] {
          foreach box [$mpin getGeometry] {
            if {[[$box getTechLayer] getName] == "Metal1"} { lappend widths [$box getDY] }
          }
        }
      }
    }
  }
  set widths [lsort -unique -integer $widths]
  if {[llength $widths] != 1} {
    utl::error FLW 901 "wardrow pdn: expected one Metal1 rail width over the cells, found [llength $widths]"
  }
  return [expr {double([lindex $widths 0]) / [[ord::get_db_tech] getDbUnitsPerMicron]}]
}

####################################
# global connections
####################################
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
####################################
# voltage domains
####################################
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
#####################################
# standard cell grid
####################################
set rail_width [wardrow_rail_width]
puts "wardrow pdn: followpins at the cells' rail width $rail_width um"
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width $rail_width -followpins -extend_to_core_ring
# Straps where the core holds a VDD/VSS pair of them (a small block is fed by the ring alone:
# pdngen stops with PDN-0185 otherwise)
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set core [[ord::get_db_block] getCoreArea]
set strap_span [expr {13.6 + 75.6 / 2 + 2.2}]
foreach {layer extent} [list TopMetal1 [expr {double([$core dx]) / $dbu}] \
                             TopMetal2 [expr {double([$core dy]) / $dbu}]] {
  if {$extent < $strap_span} {
    puts "wardrow pdn: no $layer straps: the core is [format %.2f $extent] um across, a pair needs $strap_span um"
    continue
  }
  add_pdn_stripe -grid {grid} -layer $layer -width {2.200} -pitch {75.6} -offset {13.600} \
    -extend_to_core_ring
}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
