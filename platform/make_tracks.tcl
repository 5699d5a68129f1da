# Routing tracks from the tech LEF, shared with the project's own block flow (flow/tracks.tcl).
source [file join $::env(PLATFORM_DIR) .. flow tracks.tcl]
wardrow_make_tracks
