# Wire and via RC for OpenROAD's parasitic estimates, from the tech LEF: the project's own block
# flow's (flow/rc.tcl; signal wires as Metal2, clock wires as Metal3).
source [file join $::env(PLATFORM_DIR) .. flow rc.tcl]
