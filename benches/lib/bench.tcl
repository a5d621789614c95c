# ==================================================================================================
# bench.tcl : shared procedures of the command benches
# ==================================================================================================

# ---- run, read, fail ------------------------------------------------------------------------------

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

# The search's timing, shared by the command benches: t0 (the first phase edge), nrst (the logic's first
# edge after reset) and nwait (the logic's start-up wait, read from rtl/cal_search.sv, so that a bench
# and the logic cannot disagree); sets them as globals with T and returns the decks' .param lines
proc bench_timing {} {
    global t0 nrst nwait T
    set T    [expr {1.0/[bench_param fs]}]
    set t0   0.3e-6
    set nrst 4
    set nwait [bench_rtl_nwait]
    return ".param tper={1/fs}\n.param t0=$t0\n.param nrst=$nrst\n.param nwait=$nwait\n"
}

proc bench_rtl_nwait {} {
    set path [file join [pwd] rtl cal_search.sv]
    if {[catch {set f [open $path r]} msg]} { bench_fail "cannot read $path: $msg" }
    set text [read $f]; close $f
    if {![regexp {parameter\s+int\s+NWAIT\s*=\s*([0-9]+)} $text -> n]} { bench_fail "no NWAIT parameter in $path" }
    return $n
}

# A time in seconds that a file in benches/lib gives the decks as .param NAME=...n
proc bench_lib_time {file name} {
    set path [file join [pwd] benches lib $file]
    if {[catch {set f [open $path r]} msg]} { bench_fail "cannot read $path: $msg" }
    set text [read $f]; close $f
    if {![regexp -line "^\\.param $name=(\[0-9.\]+)n\$" $text -> ns]} { bench_fail "no .param $name=...n in $path" }
    return [expr {$ns*1e-9}]
}
# the strobes' offset from their centre, PS's lead on PH2, and PH2's and the strobes' lead on T/2, 3T/4
proc bench_strobe_sep {} { return [bench_lib_time strobe.inc tdsep] }
proc bench_sample_lead {} { return [bench_lib_time sample.inc tsmp] }
proc bench_amp_lead {} { return [bench_lib_time sample.inc tadv] }
# PS's fall before T/2
proc bench_ps_lead {} { return [expr {[bench_sample_lead] + [bench_amp_lead]}] }

# A time n cycles (and a fraction) after t0, for the decks
proc tat {n {frac 0.0}} { global t0 T; return [format %.6e [expr {$t0 + ($n + $frac)*$T}]] }
# The residue's read time at the end of the amplify phase that ends with cycle n (clock.inc's tres)
proc bench_end_read {n} { global T; return [tat $n [expr {-[bench_lib_time clock.inc tres]/$T}]] }

# ---- deck pieces shared by the command benches --------------------------------------------------------
# Supplies and references, every one a source of its own (power counts each)
proc bench_supplies {} {
    return "VDD  vdd   0 {vdd}\nVRP  vrefp 0 {vrefp}\nVRN  vrefn 0 {vrefn}\nVCM  vcm   0 {vcm}\n"
}

# The input pins VINP/VINN, each driven through the driver's source resistance rsrc (source.inc)
# from a bench source: pos and neg are the two sources' values (B-source expressions)
proc bench_input {pos neg} {
    set root [pwd]
    return ".include $root/benches/lib/source.inc\nBIP  vsp  0 V = $pos\nBIN  vsn  0 V = $neg\nRSP  vsp  vinp {rsrc}\nRSN  vsn  vinn {rsrc}\n"
}

# The phase pins, each from a bench source through the phase driver's resistance rdrv (clock.inc):
# pins among ph1 ps ph1e ph2 dstb dstb2; held = 1 gates them with the node hld (PH2 held high)
proc bench_phase_pins {pins {held 0}} {
    set s ""
    foreach pin $pins {
        set src [dict get {ph1 ph1r ps psr ph1e ph1er ph2 ph2r dstb dstbr dstb2 dstb2r} $pin]
        if {!$held} {
            set e "v($src)"
        } elseif {$pin eq "ph2"} {
            set e "max(v($src), {vdd}*v(hld))"
        } else {
            set e "v($src)*(1-v(hld))"
        }
        set name [dict get {ph1 PH1 ps PS ph1e PH1E ph2 PH2 dstb DST dstb2 DST2} $pin]
        append s [format "%-6s %-7s 0 V = %s\n" B$name ${pin}d $e]
        append s [format "%-6s %-7s %-6s {rdrv}\n" R$name ${pin}d $pin]
    }
    return $s
}

# The bias and the replica loop: ladder, constant-Gm bias, DAC, replica. The DAC's main outputs go to
# bench sources at the levels the main ringamp's mirrors hold (the main path does not act here).
proc bench_replica_loop {} {
    return "XLAD vrefp vrefn t75p t75n t285p t285n t240p t240n vdd 0 ref_ladder
XBIA iref vb3n vb3p vb3nr vb3pr vdd 0 cgm_bias
XDAC code3 code2 code1 code0 rep_en iref ib1m ib2m vbcm_m ib1r ib2r vbcm_r vdd 0 idac4
VTB1 ib1m 0 {vdd-0.5}
VTB2 ib2m 0 {vdd-0.5}
XREP t285p t285n vrefp vcm vrefn ph1 ph1e ph2 dstb dstb2 rep_en
+ code3 code2 code1 code0 ib1r ib2r vbcm_r vb3nr vb3pr settled vdd 0 replica
.ic v(xbia.vbn)=0.42 v(xbia.vbp)=0.68 v(xrep.rvcmfb)=0.44
"
}

# The bias and the main path: ladder, constant-Gm bias, DAC (replica branches off), main path and the
# next stage's load
proc bench_main_path {} {
    return "XLAD vrefp vrefn t75p t75n t285p t285n t240p t240n vdd 0 ref_ladder
XBIA iref vb3n vb3p vb3nr vb3pr vdd 0 cgm_bias
XDAC code3 code2 code1 code0 0 iref ib1m ib2m vbcm_m ib1r ib2r vbcm_r vdd 0 idac4
VTR1 ib1r 0 {vdd-0.5}
VTR2 ib2r 0 {vdd-0.5}
XMP  vinp vinn outp outn vrefp vrefn vcm t75p t75n ph1 ps ph2
+ code3 code2 code1 code0 ib1m ib2m vbcm_m vb3n vb3p dp dn dv vdd 0 mainpath
XLDP outp 0 cap_cmim w=11.55u l=11.55u
XLDN outn 0 cap_cmim w=11.55u l=11.55u
.ic v(xbia.vbn)=0.42 v(xbia.vbp)=0.68 v(xmp.vcmfb)=0.44 v(outp)={vcm} v(outn)={vcm}
"
}

# Code bits from a B-source expression for the code (a node holding 0..15)
proc bench_code_bits {node} {
    set s ""
    foreach b {3 2 1 0} {
        set w [expr {1 << $b}]
        append s "BFC$b code$b 0 V = {vdd}*(floor(v($node)/$w) - 2*floor(v($node)/[expr {2*$w}]))\n"
    }
    return $s
}

# The search: the replica loop and the search logic (d_cosim) from reset to DONE. Writes and runs
# $name.sp in dir; returns its figures (cal_code, cycles, fail_at, the replica at the deciding vote,
# supply current after DONE) after checking REP_EN in reset and after DONE.
proc bench_search {dir name} {
    global vdd T t0 nrst nwait params
    set root [pwd]
    set ndone [expr {$nrst + $nwait + 48 + 4}]
    set deck "* $name: the replica loop and the search logic (generated by [file tail $::argv0])\n"
    append deck [bench_includes {detector replica}] [bench_supplies] $params [bench_clock {VPH1 VPH1E VPH2 VDST VDST2 VCLK VRST}]
    append deck [bench_phase_pins {ph1 ph1e ph2 dstb dstb2}] "
RCLK  clkr clk {rdrv}
XLOG  clk rstn 0 0 0 0 0 0 settled code3 code2 code1 code0 rep_en done fail settled_o vdd 0 cal_logic
[bench_replica_loop]
.tran 0.5n [tat $ndone] 0 {tmax} uic
.control
save v(done) v(fail) v(rep_en) v(code3) v(code2) v(code1) v(code0) v(settled)
+ v(xrep.routp) v(xrep.routn) i(vdd)
run
let vh = [expr {$vdd/2}]
let tz = $t0
let tp = $T
meas tran repen_rst find v(rep_en) at=[tat 1]
meas tran tdone when v(done)=[expr {$vdd/2}] rise=1 from=[tat $nrst] to=[tat [expr {$nrst + $nwait + 49}]]
let kd = floor((tdone - tz)/tp)
let cycles = kd - [expr {$nrst - 1}]
let tcc = tdone + 1e-9
meas tran c3 find v(code3) at=\$&tcc
meas tran c2 find v(code2) at=\$&tcc
meas tran c1 find v(code1) at=\$&tcc
meas tran c0 find v(code0) at=\$&tcc
meas tran fail_at find v(fail) at=\$&tcc
let cal_code = 8*(c3 gt vh) + 4*(c2 gt vh) + 2*(c1 gt vh) + (c0 gt vh)
* the replica at the strobe of each vote (R17)
let c = 0
while c le cal_code
  let tv = tz + ([expr {$nrst + $nwait + 1}] + 3*c)*tp + 0.75*tp - [bench_amp_lead] - 0.05e-9
  meas tran rcp find v(xrep.routp) at=\$&tv
  meas tran rcn find v(xrep.routn) at=\$&tv
  let rcm = 500*(rcp + rcn)
  let rer = 1000*(rcp - rcn) - 540
  echo \"vote at code \$&c: replica output CM \$&rcm mV, error \$&rer mV\"
  let c = c + 1
end
let rep_cm_vote_mv = rcm
let rep_err_vote_mv = rer
let trd = tz + (kd + 1.25)*tp
meas tran repen_done find v(rep_en) at=\$&trd
let ti0 = tz + (kd + 3)*tp
let ti1 = tz + (kd + 5)*tp
meas tran iafter avg i(vdd) from=\$&ti0 to=\$&ti1
let i_after_done_ua = -1e6*iafter
echo \"repen_rst = \$&repen_rst\"
echo \"repen_done = \$&repen_done\"
echo \"cal_code = \$&cal_code\"
echo \"cycles = \$&cycles\"
echo \"fail_at = \$&fail_at\"
echo \"rep_cm_vote_mv = \$&rep_cm_vote_mv\"
echo \"rep_err_vote_mv = \$&rep_err_vote_mv\"
echo \"i_after_done_ua = \$&i_after_done_ua\"
echo \"run_complete = 1\"
.endc
.end
"
    set f1 [file join $dir $name.sp]
    bench_write $f1 $deck
    set r [bench_run $dir $f1]
    set half [expr {$vdd/2}]
    if {[bench_get $r repen_rst $name.sp] < $half} { bench_fail "REP_EN low during reset: the logic did not load" }
    if {[bench_get $r repen_done $name.sp] > $half} { bench_fail "REP_EN still high after DONE (R14)" }
    return $r
}

# The replica's error at both decisions of cycle n, read where the comparators' clock rises (the phase
# gate and the detector delay it 0.2-0.4 ns past each strobe): ngspice lines that set rep_e1_mv<tag> and
# rep_e2_mv<tag> against the replica's 0.54 V target, and rp/rn/sp/sn<tag> at the two instants
proc bench_replica_reads {n tag} {
    global T
    set vdd [bench_param vdd]
    set sep [bench_strobe_sep]
    set adv [bench_amp_lead]
    set from1 [tat $n [expr {0.75 - ($adv + $sep + 0.1e-9)/$T}]]
    set from2 [tat $n [expr {0.75 - ($adv - $sep + 0.1e-9)/$T}]]
    return "meas tran ta$tag when v(xrep.xdet.ck)=[expr {$vdd/2}] rise=1 from=$from1
meas tran tb$tag when v(xrep.xdet.ck)=[expr {$vdd/2}] rise=1 from=$from2
meas tran rp$tag find v(xrep.routp) at=\$&ta$tag
meas tran rn$tag find v(xrep.routn) at=\$&ta$tag
meas tran sp$tag find v(xrep.routp) at=\$&tb$tag
meas tran sn$tag find v(xrep.routn) at=\$&tb$tag
let rep_e1_mv$tag = 1000*(rp$tag - rn$tag) - 540
let rep_e2_mv$tag = 1000*(sp$tag - sn$tag) - 540
"
}

# The phases of benches/lib/clock.inc, keeping only the sources named in keep (VPH1 VPH1E VPH2 VDST
# VDST2 VCLK VRST): a deck without the logic or the replica drops the clock's and the strobe's edges, each a
# pair of break points that costs the simulator some fifty time points
proc bench_clock {keep} {
    set f [open [file join [pwd] benches lib clock.inc] r]; set text [read $f]; close $f
    set out ""
    foreach line [split $text "\n"] {
        if {[regexp {^(V[A-Z0-9]+)\s} $line -> name] && [lsearch -exact $keep $name] < 0} continue
        append out $line "\n"
    }
    return $out
}
