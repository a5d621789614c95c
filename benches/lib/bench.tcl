# bench.tcl: shared procedures of the command benches (cal, loop). Each bench writes its decks into
# $SIGNOFF_DIR, includes $SIGNOFF_HEADER (models, corner, parameters) and $SIGNOFF_NETLIST (the cells),
# runs ngspice there, reads the "name = value" lines it prints, and exits non-zero on any failure:
# a missing environment variable, an ngspice error, a run that did not finish, or a missing figure.

proc bench_fail {msg} {
    puts stderr "ERROR: $msg"
    puts "ERROR: $msg"
    exit 1
}

proc bench_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        bench_fail "environment variable $name is not set (run this bench through signoff)"
    }
    return $::env($name)
}

# The corner's parameters as signoff sets them (SIGNOFF_VDD, SIGNOFF_FS, ...)
proc bench_param {name} {
    set v [bench_env SIGNOFF_[string toupper $name]]
    if {![string is double -strict $v]} { bench_fail "SIGNOFF_[string toupper $name] = '$v' is not a number" }
    return $v
}

proc bench_write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Run one deck in $SIGNOFF_DIR; return a dict of every "name = number" line. Fails on an ngspice
# error, a non-zero exit, a missing end-of-run marker (the deck echoes "run_complete = 1"), or a
# line "ERROR: ..." printed by the deck's own checks.
proc bench_run {dir deck} {
    set log [file join $dir [file rootname [file tail $deck]].log]
    set root [pwd]
    set ::env(ROOT) $root
    set rc [catch {exec ngspice -b $deck > $log 2>@1} msg opts]
    set f [open $log r]; set text [read $f]; close $f
    set figs [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^ERROR: (.*)$} $line -> what]} { bench_fail "[file tail $deck]: $what (see $log)" }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v]} {
            if {[string is double -strict $v]} { dict set figs $k $v }
        }
    }
    foreach pat {{^Error:} {Transient solution failed} {timestep too small} {could not be simulated} {Cannot open shared library}} {
        if {[regexp -line -- $pat $text m]} { bench_fail "[file tail $deck]: ngspice said '$m' (see $log)" }
    }
    if {$rc} {
        set code [dict get $opts -errorcode]
        bench_fail "[file tail $deck]: ngspice exited abnormally ($code) (see $log)"
    }
    if {![dict exists $figs run_complete]} { bench_fail "[file tail $deck]: the run did not finish (see $log)" }
    return $figs
}

proc bench_get {figs name deck} {
    if {![dict exists $figs $name]} { bench_fail "$deck printed no '$name'" }
    return [dict get $figs $name]
}

# The include lines every deck starts with: corner header, cells, parents, and the logic's bench include
proc bench_includes {parents {logic 1}} {
    set root [pwd]
    set s ".include [bench_env SIGNOFF_HEADER]\n.include [bench_env SIGNOFF_NETLIST]\n"
    foreach p $parents { append s ".include $root/cells/$p.spice\n" }
    if {$logic} { append s ".include $root/benches/lib/cal_logic.inc\n" }
    return $s
}
