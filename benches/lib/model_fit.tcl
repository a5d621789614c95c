# ==================================================================================================
# model_fit.tcl : the model bench's threshold, fit and worst-case procedures
# ==================================================================================================
# Each procedure raises an error on input it cannot judge, so the bench stops with the reason.

# ---- threshold from a ramp of decisions -------------------------------------------------------------
# decisions: one 0/1 a ramp point, the points at from + k*step; rising: the decision the ramp ends in.
# The threshold lies midway between the last point of one side and the first of the other.
proc ramp_threshold {decisions from step rising} {
    if {[llength $decisions] < 2} { error "fewer than two ramp points" }
    foreach b $decisions {
        if {$b ne "0" && $b ne "1"} { error "decision '$b' is neither 0 nor 1" }
    }
    if {[lindex $decisions 0] == $rising} { error "the decision is already set at the ramp's first point" }
    set cross -1
    set prev [lindex $decisions 0]
    for {set k 1} {$k < [llength $decisions]} {incr k} {
        set b [lindex $decisions $k]
        if {$b != $prev} {
            if {$cross >= 0} { error "the decision changes more than once along the ramp" }
            set cross $k
        }
        set prev $b
    }
    if {$cross < 0} { error "the decision never changes along the ramp" }
    return [expr {$from + ($cross - 0.5)*$step}]
}

# ---- least squares of residue = gin vin - gref d vref + off --------------------------------------
# points: {vin d residue} each; returns {gin gref off}
proc det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c; lassign $r1 d e f; lassign $r2 g h i
    return [expr {$a*($e*$i - $f*$h) - $b*($d*$i - $f*$g) + $c*($d*$h - $e*$g)}]
}

proc fit_residue {points vref} {
    set ata {{0 0 0} {0 0 0} {0 0 0}}
    set aty {0 0 0}
    foreach p $points {
        if {[llength $p] != 3} { error "point '$p' is not {vin d residue}" }
        lassign $p v d r
        foreach x [list $v $d $r] { if {![string is double -strict $x]} { error "'$x' in point '$p' is not a number" } }
        set row [list $v [expr {-$d*$vref}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            lset aty $i [expr {[lindex $aty $i] + [lindex $row $i]*$r}]
            for {set j 0} {$j < 3} {incr j} {
                lset ata $i $j [expr {[lindex $ata $i $j] + [lindex $row $i]*[lindex $row $j]}]
            }
        }
    }
    set det [det3 $ata]
    if {abs($det) < 1e-12} { error "the points do not decide gain, reference gain and offset" }
    set x {}
    for {set k 0} {$k < 3} {incr k} {
        set mk {}
        foreach row $ata y $aty { lappend mk [lreplace $row $k $k $y] }
        lappend x [expr {[det3 $mk]/$det}]
    }
    return $x
}

# ---- slope of y against x, least squares ------------------------------------------------------------
proc fit_slope {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} { error "slope needs two or more pairs" }
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]; set sxy [expr {$sxy + $x*$y}]
    }
    set var [expr {$n*$sxx - $sx*$sx}]
    if {$var <= 0.0} { error "x does not move" }
    return [expr {($n*$sxy - $sx*$sy)/$var}]
}

# ---- worst magnitude and where it is ------------------------------------------------------------
proc worst_abs {values} {
    if {[llength $values] == 0} { error "no values" }
    set worst 0.0
    set at -1
    set k 0
    foreach v $values {
        if {![string is double -strict $v]} { error "'$v' is not a number" }
        if {$at < 0 || abs($v) > $worst} { set worst [expr {abs($v)}]; set at $k }
        incr k
    }
    return [list $worst $at]
}
