# ==================================================================================================
# run.tcl : layout/core.tcl in Magic, failing on any error
# ==================================================================================================
if {[catch {source layout/core.tcl} err]} {
    puts stderr "layout/core.tcl failed: $err\n$::errorInfo"
    exit 1
}
