# Routing tracks from the tech LEF (sourced by flow/pnr.tcl and platform/make_tracks.tcl): each
# routing layer at its own pitch and offset, both directions. The cells are drawn on this grid
# (row 14 x the Metal1 pitch 0.42, site = the Metal2 pitch 0.48), so every pin lies on a track;
# ORFS's own ihp-sg13g2 make_tracks.tcl swaps the Metal1/Metal2 pitches and routes far worse.
proc wardrow_make_tracks {} {
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  foreach layer [[ord::get_db_tech] getLayers] {
    if {[$layer getType] != "ROUTING"} continue
    set p [expr {double([$layer getPitch]) / $dbu}]
    set o [expr {double([$layer getOffset]) / $dbu}]
    make_tracks [$layer getName] -x_pitch $p -y_pitch $p -x_offset $o -y_offset $o
  }
}
