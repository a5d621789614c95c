#!/usr/bin/env tclsh
# cal bench: the calibration on transistors with the search logic (d_cosim), then every code forced.
#
# One transient of the whole stage (T = 1/fs, cycle n from t0 + nT, CLK rising at t0 + nT):
#   start        bias from initial conditions at its operating point (uic), phases from t0, reset held
#                to t0 + 8.75T (as the stage bench)
#   calibration  cycles = edges from the first after release (edge 9) to DONE
#   forced codes from cycle NF, one block of six cycles a code k = 0..15 (force_en high, force_code = k):
#                cycle a: main input 0; a+1: -0.595 V; a+2: +0.595 V diff with its PH2 held 3T longer,
#                the main's final value (a short hold: R13, checked against the stage bench's 20T hold
#                at tt); the replica's flag is read after the strobe of cycle a+2, the third after the
#                code change, as the search logic votes
#   leaving      force_en low at cycle NF + 96: REP_EN must fall, supply current read after (R14)
# Per code it prints main_err_mv<k> (settling error of the main), flag<k> and rep_err_mv<k> (replica
# output minus its 0.54 V target at the strobe). best_code = the lowest code whose main meets 1.2 mV;
# code_err = cal_code - best_code; force_disagree = codes more than one step from the best at which
# the flag disagrees with the main's own settling (settled = error <= 1.2 mV).
source [file join [file dirname [info script]] lib bench.tcl]

set dir  [bench_env SIGNOFF_DIR]
set vdd  [bench_param vdd]
set vcm  [bench_param vcm]
set fs   [bench_param fs]
set T    [expr {1.0/$fs}]
set t0   0.6e-6
set nrst 9
set nf   [expr {$nrst + 54}]
set nblk 6
set nfe  [expr {$nf + 16*$nblk}]
set nend [expr {$nfe + 6}]
set vfs  0.595
set lim  1.2

# ---- piecewise-linear schedules -------------------------------------------------------------------
proc tc {n {frac 0.0}} { global t0 T; return [expr {$t0 + ($n + $frac)*$T}] }
# a PWL from a list of (time value) breakpoints with 50 ps edges
proc pwl {pts} {
    set s "PWL(0 [lindex $pts 1]"
    set prev [lindex $pts 1]
    foreach {t v} $pts {
        if {$t <= 0} { set prev $v; continue }
        append s " [format %.6e $t] $prev [format %.6e [expr {$t + 50e-12}]] $v"
        set prev $v
    }
    return "$s)"
}
# force_en: high from cycle nf - 0.5 to nfe - 0.5 (registered at the next edge)
set fen [pwl [list 0 0 [tc [expr {$nf - 1}] 0.5] $vdd [tc [expr {$nfe - 1}] 0.5] 0]]
# force_code bits: code k from half a cycle before block k's first edge
foreach b {3 2 1 0} {
    set pts [list 0 0]
    for {set k 0} {$k < 16} {incr k} {
        lappend pts [tc [expr {$nf + $k*$nblk - 1}] 0.5] [expr {(($k >> $b) & 1) ? $vdd : 0}]
    }
    set fc($b) [pwl $pts]
}
# main input (differential), changed 0.3 ns into the cycle; hold windows for PH2
set vin [list 0 0]
set hold [list 0 0]
for {set k 0} {$k < 16} {incr k} {
    set a [expr {$nf + $k*$nblk}]
    lappend vin [tc [expr {$a + 1}] 0.015] [expr {-$vfs}] [tc [expr {$a + 2}] 0.015] $vfs [tc [expr {$a + 3}] 0.015] 0
    lappend hold [tc [expr {$a + 2}] 0.495] 1 [tc [expr {$a + 5}] 0.5] 0
}

# ---- the deck -------------------------------------------------------------------------------------
set tstop [tc $nend]
set deck "* cal bench: calibration, then codes 0..15 forced\n"
append deck [bench_includes {subadc detector replica stage}]
append deck "
VDD  vdd  0 {vdd}
VRP  vrefp 0 {vrefp}
VRN  vrefn 0 {vrefn}
VCM  vcm  0 {vcm}
.param tper={1/fs}
.param t0=$t0
VPH1  ph1r  0 PULSE({vdd} 0 {t0+tper/2-0.25n} 50p 50p {tper/2+0.25n-50p} {tper})
VPH1E ph1er 0 PULSE({vdd} 0 {t0+tper/2-0.40n} 50p 50p {tper/2+0.40n-50p} {tper})
VPH2  ph2r  0 PULSE(0 {vdd} {t0+tper/2} 50p 50p {tper/2-0.25n-50p} {tper})
VDST  dstbr 0 PULSE(0 {vdd} {t0+3*tper/4} 50p 50p {tper/4-0.25n-50p} {tper})
VCLK  clk   0 PULSE(0 {vdd} {t0} 50p 50p {tper/2-50p} {tper})
VHLD  hld   0 [pwl $hold]
BPH1  ph1  0 V = v(ph1r)*(1-v(hld))
BPH1E ph1e 0 V = v(ph1er)*(1-v(hld))
BPH2  ph2  0 V = max(v(ph2r), {vdd}*v(hld))
BDST  dstb 0 V = v(dstbr)*(1-v(hld))
VRST  rstn  0 PWL(0 0 {t0+[expr {$nrst - 0.25}]*tper} 0 {t0+[expr {$nrst - 0.25}]*tper+50p} {vdd})
VFEN  fen   0 $fen
VFC3  fc3   0 $fc(3)
VFC2  fc2   0 $fc(2)
VFC1  fc1   0 $fc(1)
VFC0  fc0   0 $fc(0)
XLOG  clk rstn 0 fen fc3 fc2 fc1 fc0 settled code3 code2 code1 code0 rep_en done fail settled_o vdd 0 cal_logic
VVD   vdr 0 [pwl $vin]
RVD   vdr vds 1k
CVD   vds 0 0.2p
BIP   vinp 0 V = {vcm} + 0.5*v(vds)
BIN   vinn 0 V = {vcm} - 0.5*v(vds)
XST   vinp vinn outp outn vrefp vrefn vcm ph1 ph1e ph2 dstb code3 code2 code1 code0 rep_en settled
+ dp dn dv vdd 0 stage
XLDP  outp 0 cap_cmim w=11.55u l=11.55u
XLDN  outn 0 cap_cmim w=11.55u l=11.55u
.ic v(xst.xbia.vbn)=0.42 v(xst.xbia.vbp)=0.68 v(xst.vcmfb)=0.44 v(xst.xrep.rvcmfb)=0.44
+ v(outp)=0.6 v(outn)=0.6 v(xst.vb3n)=0.9 v(xst.vb3p)=0.26
.tran 0.5n [format %.6e $tstop] uic
.control
save v(outp) v(outn) v(done) v(fail) v(rep_en) v(code3) v(code2) v(code1) v(code0) v(settled)
+ v(xst.xrep.routp) v(xst.xrep.routn) v(settled_o) i(vdd)
run
let vh = [expr {$vdd/2}]
let vo = v(outp) - v(outn)
let vr = v(xst.xrep.routp) - v(xst.xrep.routn)
"
# calibration figures
append deck "meas tran repen_rst find v(rep_en) at=[tc 1]\n"
append deck "meas tran tdone when v(done)=[expr {$vdd/2}] rise=1 from=[tc $nrst] to=[tc [expr {$nf - 1}]]\n"
append deck "let tcc = tdone + 1e-9
meas tran c3 find v(code3) at=\$&tcc
meas tran c2 find v(code2) at=\$&tcc
meas tran c1 find v(code1) at=\$&tcc
meas tran c0 find v(code0) at=\$&tcc
let cal_code = 8*(c3 gt vh) + 4*(c2 gt vh) + 2*(c1 gt vh) + (c0 gt vh)
let cycles = floor((tdone - [expr {$t0}])/[expr {$T}]) - [expr {$nrst - 1}]
meas tran fail_at find v(fail) at=\$&tcc
let tdr = tdone - [expr {0.25*$T}]
meas tran rdone find vr at=\$&tdr
let rep_err_done_mv = 1000*(rdone - 0.54)
meas tran repen_done find v(rep_en) at=[tc [expr {$nf - 1}] 0.25]
echo \"repen_rst = \$&repen_rst\"
echo \"repen_done = \$&repen_done\"
echo \"cal_code = \$&cal_code\"
echo \"cycles = \$&cycles\"
echo \"fail_at = \$&fail_at\"
echo \"rep_err_done_mv = \$&rep_err_done_mv\"
"
for {set k 0} {$k < 16} {incr k} {
    set a [expr {$nf + $k*$nblk}]
    append deck "meas tran ve$k find vo at=[tc [expr {$a + 3}] -0.0275]
meas tran vf$k find vo at=[tc [expr {$a + 5}] 0.4725]
meas tran fl$k find v(settled) at=[tc [expr {$a + 2}] 0.97]
meas tran rv$k find vr at=[tc [expr {$a + 2}] 0.7525]
meas tran cs$k find v(code0) at=[tc [expr {$a + 1}] 0.5]
let main_err_mv$k = 1000*abs(ve$k - vf$k)
let rep_err_mv$k = 1000*(rv$k - 0.54)
let flag$k = (fl$k gt vh)
echo \"main_err_mv$k = \$&main_err_mv$k\"
echo \"rep_err_mv$k = \$&rep_err_mv$k\"
echo \"flag$k = \$&flag$k\"
echo \"code0_at$k = \$&cs$k\"
"
}
append deck "meas tran repen_after find v(rep_en) at=[tc [expr {$nfe + 2}] 0.5]
meas tran iafter avg i(vdd) from=[tc [expr {$nfe + 2}]] to=[tc [expr {$nfe + 6}]]
let i_after_force_ua = -1e6*iafter
echo \"repen_after = \$&repen_after\"
echo \"i_after_force_ua = \$&i_after_force_ua\"
echo \"run_complete = 1\"
.endc
.end
"
set deckf [file join $dir cal.sp]
bench_write $deckf $deck
set r [bench_run $dir $deckf]

# ---- figures ----------------------------------------------------------------------------------------
set half [expr {$vdd/2}]
if {[bench_get $r repen_rst cal.sp] < $half} { bench_fail "REP_EN low during reset: the logic did not load" }
if {[bench_get $r repen_done cal.sp] > $half} { bench_fail "REP_EN still high after DONE (R14)" }
if {[bench_get $r repen_after cal.sp] > $half} { bench_fail "REP_EN still high after force mode ended (R14)" }
set cal_code [expr {int(round([bench_get $r cal_code cal.sp]))}]
set cycles [expr {int(round([bench_get $r cycles cal.sp]))}]
set best -1
set settled_main {}
for {set k 0} {$k < 16} {incr k} {
    set e [bench_get $r main_err_mv$k cal.sp]
    set f [expr {int(round([bench_get $r flag$k cal.sp]))}]
    set rep [bench_get $r rep_err_mv$k cal.sp]
    set ok [expr {$e <= $lim}]
    lappend settled_main $ok
    if {$ok && $best < 0} { set best $k }
    puts [format "code%-2d main_err_mv = %8.3f  rep_err_mv = %8.2f  flag = %d  main_settled = %d" $k $e $rep $f $ok]
    puts "main_err_mv$k = $e"
    puts "rep_err_mv$k = $rep"
    set flag($k) $f
}
if {$best < 0} {
    puts "best_code = 16"
    puts "note: no forced code met the residue limit; best_code is printed as 16"
    set best 16
} else {
    puts "best_code = $best"
}
set dis 0
for {set k 0} {$k < 16} {incr k} {
    if {abs($k - $best) <= 1} continue
    if {$flag($k) != [lindex $settled_main $k]} { incr dis }
}
puts "cal_code = $cal_code"
puts "cycles = $cycles"
puts "code_err = [expr {$cal_code - $best}]"
puts "force_disagree = $dis"
puts "rep_err_done_mv = [bench_get $r rep_err_done_mv cal.sp]"
puts "i_after_force_ua = [bench_get $r i_after_force_ua cal.sp]"
exit 0
