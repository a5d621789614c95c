# ==================================================================================================
# model_fit_test.tcl : known answers for model_fit.tcl
# ==================================================================================================
# Prints "fit_failures = N"; sourced by the model bench, runnable alone with tclsh.
source [file join [file dirname [info script]] .. .. benches lib model_fit.tcl]

set fit_failures 0

proc near {what got want tol} {
    global fit_failures
    if {abs($got - $want) > $tol} {
        puts "FAIL $what: $got, want $want"
        incr fit_failures
    }
}

proc must_fail {what script} {
    global fit_failures
    if {![catch {uplevel 1 $script}]} {
        puts "FAIL $what: accepted"
        incr fit_failures
    }
}

# ---- ramp thresholds: rising and falling, a factor of two in the step would show ----------------
near "rising ramp"  [ramp_threshold {0 0 0 1 1} 0.1 0.01 1] 0.125 1e-12
near "falling ramp" [ramp_threshold {1 1 0 0 0} 0.1 0.02 0] 0.130 1e-12
must_fail "ramp set at its start"  { ramp_threshold {1 1 1} 0.1 0.01 1 }
must_fail "ramp never crossing"    { ramp_threshold {0 0 0} 0.1 0.01 1 }
must_fail "ramp crossing twice"    { ramp_threshold {0 1 0 1} 0.1 0.01 1 }
must_fail "garbled decision"       { ramp_threshold {0 x 1} 0.1 0.01 1 }

# ---- residue fit: exact points of a known stage, in both orders ---------------------------------
set known {}
foreach p {{-0.595 -1} {-0.21 -1} {-0.14 0} {0.14 0} {0.21 1} {0.595 1}} {
    lassign $p v d
    lappend known [list $v $d [expr {1.996*$v - 0.998*$d*0.6 + 0.0003}]]
}
foreach order [list $known [lreverse $known]] name {forward reversed} {
    lassign [fit_residue $order 0.6] gin gref off
    near "gain, $name"           $gin  1.996  1e-9
    near "reference gain, $name" $gref 0.998  1e-9
    near "offset, $name"         $off  0.0003 1e-12
}
must_fail "fit without a reference point" { fit_residue {{0.1 0 0.2} {-0.1 0 -0.2} {0.2 0 0.4}} 0.6 }
must_fail "garbled fit point"             { fit_residue {{0.1 0 0.2} {-0.1 0} {0.2 1 x}} 0.6 }

# ---- slope, and the worst magnitude in both orders ----------------------------------------------
near "slope" [fit_slope {1e-4 -2e-4 3e-4} {-0.2 0.4 -0.6}] -2000.0 1e-6
must_fail "slope of a fixed x" { fit_slope {1 1} {2 3} }
lassign [worst_abs {0.1 -0.3 0.2}] w at
near "worst, negative largest" $w 0.3 1e-12
near "worst's place" $at 1 0
lassign [worst_abs {-0.1 0.3 -0.2}] w at
near "worst, positive largest" $w 0.3 1e-12
must_fail "worst of nothing" { worst_abs {} }
must_fail "worst of a word"  { worst_abs {0.1 nan?} }

puts "fit_failures = $fit_failures"
