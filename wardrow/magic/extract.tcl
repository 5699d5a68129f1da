# Parasitic extraction of one cell (wardrow.verify.extract). The caller defines
# wr_gds, wr_cell and wr_out, and runs Magic in the run folder (all .ext/.sim/.nodes land there).
# On any failure one line "WARDROW-ERROR: <reason>" is printed and Magic exits 1.
proc wr_fail {msg} { puts "WARDROW-ERROR: $msg"; exit 1 }

if {[catch {
    gds read $wr_gds
    if {[lsearch -exact [cellname list allcells] $wr_cell] < 0} { wr_fail "cell not in $wr_gds" }
    load $wr_cell
    select top cell
    port makeall                   ;# every label (A, Y, VDD, VSS ...) becomes a subckt port
    extract path .                 ;# relative: the folder path is no input of the result
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim                        ;# .sim/.nodes, the input of extresist
    extresist tolerance 1
    extresist all                  ;# writes <cell>.res.ext: every net split into R networks
    ext2spice format ngspice
    ext2spice subcircuit top on    ;# .subckt header with the ports even for a top cell
    ext2spice cthresh 0            ;# keep every ground and coupling capacitance
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -o $wr_out
} msg]} { wr_fail [lindex [split $msg "\n"] 0] }
quit -noprompt
