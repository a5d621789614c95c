# run.tcl: runs layout/core.tcl in Magic and exits non-zero if it fails (used by make layout)
if {[catch {source layout/core.tcl} err]} {
    puts stderr "layout/core.tcl failed: $err\n$::errorInfo"
    exit 1
}
