#!/usr/bin/env tclsh
# ==================================================================================================
# model.tcl : the model's parameters from block runs, and its check
# ==================================================================================================
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib model_fit.tcl]

set dir   [bench_env SIGNOFF_DIR]
set vdd   [bench_param vdd]
set temp  [bench_param temp]
set vref  [expr {[bench_param vrefp] - [bench_param vrefn]}]
set root  [pwd]
set params [bench_timing]

# ---- what is simulated --------------------------------------------------------------------------
set vfs        0.595
set step_codes {0 2 8 12 15}
set rep_codes  {0 8 15}
set code_cmp   8
set fit_points {{-0.595 -1} {-0.21 -1} {-0.14 0} {0.14 0} {0.21 1} {0.595 1}}
set cmp_inputs {-0.59 -0.17 -0.13 0.13 0.17 0.59}
set window_mv  60.0
# the sub-ADC ramps: 5 mV steps from 5 mV inside each threshold to 55 mV outside, 0.3 mV off the
# ideal one (the MDAC's kick moves the thresholds outward only)
set ramp_steps 13
set ramp_step  5e-3
set ramp_from  [expr {0.150 - $ramp_step + 0.3e-3}]
set sim_cycles 0

proc fmt {x} { return [format %.6e $x] }

# PWL source text from a list of {time value} pairs
proc pwl {name node points} {
    set s "$name $node 0 PWL("
    foreach p $points { append s "\n+ [fmt [lindex $p 0]] [fmt [lindex $p 1]]" }
    return "$s)\n"
}

# Cycle schedule: one entry a sampled cycle {code vin d held}; a held entry keeps PH2 high through
# the two cycles after it, whose PH1 is skipped. Returns the entries' cycle numbers and the end.
proc schedule_cycles {entries} {
    set n 0
    set at {}
    foreach e $entries {
        lappend at $n
        incr n [expr {[lindex $e 3] ? 3 : 1}]
    }
    return [list $at $n]
}

# Bench sources of a schedule: code bits, input, hold, and (with drive_d) the sub-ADC's outputs
proc schedule_sources {entries at {drive_d 0} {tdv 0}} {
    global T vdd
    set code0 [lindex $entries 0 0]
    set bits {3 {} 2 {} 1 {} 0 {}}
    foreach b {3 2 1 0} { dict set bits $b [list [list 0 [expr {(($code0 >> $b) & 1) * $vdd}]]] }
    set vin  [list [list 0 [lindex $entries 0 1]]]
    set hold [list {0 0}]
    set dv   [list {0 0}]
    set dp   [list {0 0}]
    set dn   [list {0 0}]
    foreach e $entries n $at {
        lassign $e code v d held
        set tc [expr {[tat $n] + 0.2e-9}]
        foreach b {3 2 1 0} {
            set l [dict get $bits $b]
            set old [lindex $l end 1]
            lappend l [list $tc $old] [list [expr {$tc + 50e-12}] [expr {(($code >> $b) & 1) * $vdd}]]
            dict set bits $b $l
        }
        set ti [expr {[tat $n] + 0.3e-9}]
        lappend vin [list $ti [lindex $vin end 1]] [list [expr {$ti + 0.5e-9}] $v]
        set next [expr {$n + ($held ? 3 : 1)}]
        if {$held} {
            set h0 [tat $n [expr {0.5 + 0.1e-9/$T}]]
            set h1 [tat [expr {$n + 2}] [expr {0.5 + 0.1e-9/$T}]]
            lappend hold [list $h0 0] [list [expr {$h0 + 20e-12}] 1] [list $h1 1] [list [expr {$h1 + 20e-12}] 0]
        }
        # DV rises tdv after PS falls and returns to zero as the next PS rises (R10)
        set r0 [tat $n [expr {0.5 + ($tdv - [bench_ps_lead])/$T}]]
        set r1 [expr {[tat $next] + 0.1e-9}]
        foreach name {dv dp dn} want {1 1 -1} {
            set on [expr {$name eq "dv" || $d == $want}]
            lappend $name [list $r0 0] [list [expr {$r0 + 50e-12}] [expr {$on * $vdd}]] \
                [list $r1 [expr {$on * $vdd}]] [list [expr {$r1 + 50e-12}] 0]
        }
    }
    set s ""
    foreach b {3 2 1 0} { append s [pwl VC$b code$b [dict get $bits $b]] }
    append s [pwl VVD vdr $vin] "RVD vdr vds 1k\nCVD vds 0 0.1p\n"
    append s [bench_input {{vcm} + 0.5*v(vds)} {{vcm} - 0.5*v(vds)}]
    append s [pwl VHLD hld $hold]
    if {$drive_d} {
        foreach name {dv dp dn} {
            append s [pwl VD[string toupper $name] ${name}r [set $name]] "RD[string toupper $name] ${name}r $name {rdrv}\n"
        }
    }
    return $s
}

# ---- 0. the model's own check --------------------------------------------------------------------
# Known answers for the fit procedures and for the model (tests/cases/model_tb_params.txt), then a garbled
# parameter file, which must stop the model.
if {[catch {exec tclsh [file join $root tests cases model_fit_test.tcl] 2>@1} out] || ![regexp -line {^fit_failures = 0$} $out]} {
    bench_fail "the fit procedures' check failed:\n$out"
}
set tbv [file join $dir model_tb.vvp]
if {[catch {exec iverilog -g2012 -o $tbv [file join $root tests cases model_tb.sv] [file join $root model rubringamp_model.sv] 2>@1} msg]} {
    bench_fail "iverilog failed on the model's check: $msg"
}
if {[catch {exec vvp -N $tbv +model_params=[file join $root tests cases model_tb_params.txt] 2>@1} out]} {
    bench_fail "the model's check stopped: $out"
}
if {![regexp -line {^failures = ([0-9]+)$} $out -> nfail]} { bench_fail "the model's check printed no failures line" }
if {$nfail != 0} { bench_fail "the model's check failed $nfail times:\n$out" }
bench_write [file join $dir model_garbled.txt] "vref_v 27 0.6\nvth_hi_mv 27\n"
if {![catch {exec vvp -N $tbv +model_params=[file join $dir model_garbled.txt] 2>@1} out]} {
    bench_fail "the model read a garbled parameter file without stopping"
}

# ---- 1. sub-ADC thresholds ------------------------------------------------------------------------
# Two sub-ADCs, each at the input of its own MDAC (no amplifier) and on its own ladder, one ramped up
# across +150 mV and one down across -150 mV, a step a cycle through 50 Ohm a side. Each is clocked by its
# MDAC's PE as in the main path. Note that the MDAC's input switches turn off while the comparators
# decide, and their kick moves the thresholds outward (some 30 mV at ff_cold), so the sub-ADC alone
# does not give the thresholds of the main path.
set nramp [expr {$ramp_steps + 2}]
set deck "* model bench, sub-ADC thresholds (generated by benches/model.tcl)\n"
append deck [bench_includes {subadc} 0] [bench_supplies] $params [bench_clock {VPH1 VPS VPH2}]
append deck [bench_phase_pins {ph1 ps ph2}] "
BNR  nr 0 V = max(0, floor((time-{t0}-0.3n)/{tper}) - 1)
BRH  rh 0 V = v(nr) < [expr {$ramp_steps - 0.5}] ? [expr {$ramp_from}] + [expr {$ramp_step}]*v(nr) : $vfs
RRH  rh rhs 1k
CRH  rhs 0 0.1p
"
foreach side {h l} sign {{} -} {
    append deck "XLD$side vrefp vrefn ${side}t75p ${side}t75n ${side}t285p ${side}t285n ${side}t240p ${side}t240n vdd 0 ref_ladder
B${side}P ${side}p 0 V = {vcm} + 0.5*(${sign}v(rhs))
B${side}N ${side}n 0 V = {vcm} - 0.5*(${sign}v(rhs))
R${side}P ${side}p ${side}inp 50
R${side}N ${side}n ${side}inn 50
XS$side  ${side}inp ${side}inn ${side}t75p ${side}t75n ${side}pe ${side}dp ${side}dn ${side}dv vdd 0 subadc
XM$side  ${side}inp ${side}inn ${side}sump ${side}sumn ${side}outp ${side}outn vrefp vcm vrefn ${side}dp ${side}dn ${side}dv
+ ph1 ps ph2 ${side}pe vdd 0 mdac
* the amplifier's place: 200 fF loads, and 1 MOhm so that no node floats
XL${side}P ${side}outp 0 cap_cmim w=11.55u l=11.55u
XL${side}N ${side}outn 0 cap_cmim w=11.55u l=11.55u
RO${side}P ${side}outp vcm 1meg
RO${side}N ${side}outn vcm 1meg
RS${side}P ${side}sump vrefn 1meg
RS${side}N ${side}sumn vrefn 1meg
"
}
append deck ".tran 0.5n [tat [expr {$nramp + 1}]] 0 {tmax} uic
.control
save v(hdp) v(ldn) v(hdv) v(ldv) v(ps)
run
"
# cycle k + 1 carries ramp point k, and cycle steps + 1 a full-scale input; a decision is read 3 ns
# after PS falls
for {set k 0} {$k < $ramp_steps} {incr k} {
    set ts [tat [expr {$k + 1}] [expr {0.5 + (3e-9 - [bench_ps_lead])/$T}]]
    append deck "meas tran hd$k find v(hdp) at=$ts\nmeas tran ld$k find v(ldn) at=$ts\n"
    append deck "echo \"hdp$k = \$&hd$k\"\necho \"ldn$k = \$&ld$k\"\n"
}
# decision delay from PS's fall at the pin, on a full-scale input after the ramp
set kl [expr {$ramp_steps + 1}]
append deck "meas tran dvh trig v(ps) val=[expr {$vdd/2}] fall=1 td=[tat $kl] targ v(hdv) val=[expr {$vdd/2}] rise=1 td=[tat $kl]
meas tran dvl trig v(ps) val=[expr {$vdd/2}] fall=1 td=[tat $kl] targ v(ldv) val=[expr {$vdd/2}] rise=1 td=[tat $kl]
let dv_delay_ps = 1e12*max(dvh, dvl)
echo \"dv_delay_ps = \$&dv_delay_ps\"
echo \"run_complete = 1\"
.endc
.end
"
bench_write [file join $dir model_subadc.sp] $deck
set rs [bench_run $dir [file join $dir model_subadc.sp]]

proc ramp_decisions {figs prefix deck} {
    global ramp_steps vdd
    set l {}
    for {set k 0} {$k < $ramp_steps} {incr k} { lappend l [expr {[bench_get $figs $prefix$k $deck] > $vdd/2}] }
    return $l
}
foreach name {vth_hi vth_lo} prefix {hdp ldn} sign {1 -1} {
    if {[catch {ramp_threshold [ramp_decisions $rs $prefix model_subadc.sp] $ramp_from $ramp_step 1} v]} {
        bench_fail "model_subadc.sp: $prefix: $v (the ramp spans -5..+55 mV about its ideal threshold)"
    }
    set $name [expr {$sign*$v}]
}
set tdv    [expr {1e-12*[bench_get $rs dv_delay_ps model_subadc.sp]}]
incr sim_cycles [expr {$nramp + 1}]

# ---- 2. the MDAC around the main ringamp, D from the bench -----------------------------------------
# One deck a code, since the CMFB takes several cycles to follow a change of code while the bias
# settles before the first phase edge (t0). Each deck: a cycle at 0 V, a -0.595 V step and a +0.595 V
# step whose PH2 is held 2.5 T. D is valid the sub-ADC's delay after PS falls, as measured at the
# MDAC's input.
proc loop_deck {name entries} {
    global dir params tdv T sim_cycles
    lassign [schedule_cycles $entries] at nend
    set deck "* model bench, the MDAC loop with D from the bench (generated by benches/model.tcl)\n"
    append deck [bench_includes {} 0] [bench_supplies] $params [bench_clock {VPH1 VPS VPH2}]
    append deck [bench_phase_pins {ph1 ps ph2} 1] [schedule_sources $entries $at 1 $tdv]
    append deck "XLAD vrefp vrefn t75p t75n t285p t285n t240p t240n vdd 0 ref_ladder
XBIA iref vb3n vb3p vb3nr vb3pr vdd 0 cgm_bias
XDAC code3 code2 code1 code0 0 iref ib1m ib2m vbcm_m ib1r ib2r vbcm_r vdd 0 idac4
VTR1 ib1r 0 {vdd-0.5}
VTR2 ib2r 0 {vdd-0.5}
XMD  vinp vinn sump sumn outp outn vrefp vcm vrefn dp dn dv ph1 ps ph2 pe vdd 0 mdac
XRA  sump sumn outp outn ph2 ph1 code3 code2 code1 code0 vcmfb ib1m ib2m vb3n vb3p o1p o1n xp xn vdd 0 ringamp
XCM  outp outn vcmfb vcm vbcm_m ph1 ph2 vdd 0 cmfb
* wiring, estimated as in mainpath: 5 fF on every net that joins two blocks
CWVINP  vinp  0 5f
CWVINN  vinn  0 5f
CWPE    pe    0 5f
CWDP    dp    0 5f
CWDN    dn    0 5f
CWDV    dv    0 5f
CWSUMP  sump  0 5f
CWSUMN  sumn  0 5f
CWOUTP  outp  0 5f
CWOUTN  outn  0 5f
CWVCM   vcm   0 5f
CWVCMFB vcmfb 0 5f
CWPH1   ph1   0 5f
CWPH2   ph2   0 5f
XLDP outp 0 cap_cmim w=11.55u l=11.55u
XLDN outn 0 cap_cmim w=11.55u l=11.55u
.ic v(xbia.vbn)=0.42 v(xbia.vbp)=0.68 v(vcmfb)=0.44 v(outp)={vcm} v(outn)={vcm}
.tran 0.5n [tat $nend] 0 {tmax} uic
.control
save v(outp) v(outn) v(sump) v(sumn) v(code3) v(code2) v(code1) v(code0)
run
let vo = v(outp) - v(outn)
let vs = v(sump) - v(sumn)
"
    set i 0
    foreach e $entries n $at {
        if {[lindex $e 3]} {
            set te [bench_end_read [expr {$n + 1}]]
            set tf [bench_end_read [expr {$n + 3}]]
            append deck "meas tran ve$i find vo at=$te\nmeas tran vf$i find vo at=$tf\nmeas tran sf$i find vs at=$tf\n"
            append deck "echo \"end_v$i = \$&ve$i\"\necho \"final_v$i = \$&vf$i\"\necho \"sum_v$i = \$&sf$i\"\n"
            foreach b {3 2 1 0} { append deck "meas tran cb$b$i find v(code$b) at=$te\necho \"code${b}_$i = \$&cb$b$i\"\n" }
        }
        incr i
    }
    append deck "echo \"run_complete = 1\"\n.endc\n.end\n"
    bench_write [file join $dir $name.sp] $deck
    set r [bench_run $dir [file join $dir $name.sp]]
    incr sim_cycles $nend

    # held points {vin d end final sum}, after checking the code
    set held {}
    set i 0
    foreach e $entries {
        lassign $e c v d h
        if {$h} {
            if {[code_read $r $i $name.sp] != $c} { bench_fail "$name.sp: code $c was not set at entry $i" }
            lappend held [list $v $d [bench_get $r end_v$i $name.sp] [bench_get $r final_v$i $name.sp] [bench_get $r sum_v$i $name.sp]]
        }
        incr i
    }
    return $held
}

proc code_read {figs i deck} {
    global vdd
    set c 0
    foreach b {3 2 1 0} { if {[bench_get $figs code${b}_$i $deck] > $vdd/2} { incr c [expr {1 << $b}] } }
    return $c
}

# per-code settling (signed, end of PH2 against the held value)
set settle {}
set step_final {}
foreach c $step_codes {
    set pts [loop_deck model_loop_$c [list [list $c 0.0 0 0] [list $c [expr {-$vfs}] -1 0] [list $c $vfs 1 1]]]
    lassign [lindex $pts 0] - - ve vf
    dict set settle $c [expr {1000*($ve - $vf)}]
    dict set step_final $c $vf
}

# The held residue at code_cmp, the points in the order the main path's compared inputs take, since a
# held residue keeps some 0.1 to 0.3 mV of the one before it (tt, dev runs of the main path)
set entries [list [list $code_cmp 0.0 0 0] [list $code_cmp 0.0 0 0]]
foreach p $fit_points { lappend entries [list $code_cmp [lindex $p 0] [lindex $p 1] 1] }
set held [loop_deck model_loop_fit $entries]

# Least squares of residue = gin vin - gref d Vref + off over the held points, and of the output
# against the summing nodes' difference for the ringamp's DC gain
set points {}
set sums {}
set outs {}
foreach p $held {
    lassign $p v d - vf vs
    lappend points [list $v $d $vf]
    lappend sums $vs
    lappend outs $vf
}
if {[catch {fit_residue $points $vref} x]} { bench_fail "model_loop_fit.sp: $x" }
lassign $x gin gref off
if {[catch {fit_slope $sums $outs} x]} { bench_fail "model_loop_fit.sp: summing nodes: $x" }
set a0 [expr {abs($x)}]
set cs_cf [expr {$gref/($gin - $gref)}]
set kloop [expr {$gin - $gref}]
# beta = Cf/(Cs + Cf + Cp) from the loop factor k = A beta/(1 + A beta)
if {$kloop >= 1.0 || $kloop <= 0.0} { bench_fail "model_loop_fit.sp: loop factor $kloop outside (0, 1)" }
set cp_cf [expr {$a0*(1.0/$kloop - 1.0) - 1.0 - $cs_cf}]

# The DC gain at the other codes from each code's held full-scale residue, with the charge ratio,
# parasitics and offset of code_cmp: k = (residue - off)/((1 + Cs/Cf) vfs - (Cs/Cf) Vref)
set beta [expr {1.0/(1.0 + $cs_cf + $cp_cf)}]
set a0_code {}
foreach c $step_codes {
    if {$c == $code_cmp} { dict set a0_code $c $a0; continue }
    set k [expr {([dict get $step_final $c] - $off)/((1.0 + $cs_cf)*$vfs - $cs_cf*$vref)}]
    if {$k <= 0.0 || $k >= 1.0} {
        puts [format "note: code %d has not settled after 2.5 T (loop factor %.4f), so its DC gain comes from the codes beside it" $c $k]
        continue
    }
    dict set a0_code $c [expr {1.0/($beta*(1.0/$k - 1.0))}]
}

# ---- 3. the replica loop at a few codes ---------------------------------------------------------------
# One deck a code, for the same reason as the MDAC loop's: the replica, its CMFB and bias lines settle
# before t0 and in the first cycle; the code is read in cycle rep_read where the comparators' clock
# rises (as the cal bench reads it), and its flag just before the next cycle.
set rep_read 1
set rep {}
foreach c $rep_codes {
    set name model_replica_$c
    set deck "* model bench, the replica loop at code $c (generated by benches/model.tcl)\n"
    append deck [bench_includes {detector replica} 0] [bench_supplies] $params [bench_clock {VPH1 VPH1E VPH2 VDST VDST2}]
    append deck [bench_phase_pins {ph1 ph1e ph2 dstb dstb2}] "VREN  rep_en 0 {vdd}\n"
    foreach b {3 2 1 0} { append deck "VC$b code$b 0 [expr {(($c >> $b) & 1) * $vdd}]\n" }
    append deck [bench_replica_loop] "
.tran 0.5n [tat [expr {$rep_read + 1}]] 0 {tmax} uic
.control
save v(settled) v(xrep.routp) v(xrep.routn) v(xrep.xdet.ck)
run
meas tran fl find v(settled) at=[tat [expr {$rep_read + 1}] -0.005]
[bench_replica_reads $rep_read {}]echo \"rep_flag = \$&fl\"
echo \"rep_e1_mv = \$&rep_e1_mv\"
echo \"rep_e2_mv = \$&rep_e2_mv\"
echo \"run_complete = 1\"
.endc
.end
"
    bench_write [file join $dir $name.sp] $deck
    set r [bench_run $dir [file join $dir $name.sp]]
    incr sim_cycles [expr {$rep_read + 1}]
    dict set rep $c [list [bench_get $r rep_e1_mv $name.sp] [bench_get $r rep_e2_mv $name.sp] \
        [expr {[bench_get $r rep_flag $name.sp] > $vdd/2}]]
}

# ---- 4. the whole main path at the compared code ----------------------------------------------------
# Held residue at inputs near both thresholds and near full scale, in one transient.
set entries [list [list $code_cmp 0.0 0 0] [list $code_cmp 0.0 0 0]]
foreach v $cmp_inputs { lappend entries [list $code_cmp $v 0 1] }
lassign [schedule_cycles $entries] at nend
set deck "* model bench, the main path at code $code_cmp (generated by benches/model.tcl)\n"
append deck [bench_includes {subadc mainpath} 0] [bench_supplies] $params [bench_clock {VPH1 VPS VPH2}]
append deck [bench_phase_pins {ph1 ps ph2} 1] [schedule_sources $entries $at] [bench_main_path] "
.tran 0.5n [tat $nend] 0 {tmax} uic
.control
save v(outp) v(outn) v(dp) v(dn) v(dv) v(ps)
run
let vo = v(outp) - v(outn)
meas tran tdvm trig v(ps) val=[expr {$vdd/2}] fall=1 td=[tat [lindex $at 2]] targ v(dv) val=[expr {$vdd/2}] rise=1 td=[tat [lindex $at 2]]
let main_dv_ps = 1e12*tdvm
echo \"main_dv_ps = \$&main_dv_ps\"
"
set i 0
foreach e $entries n $at {
    if {[lindex $e 3]} {
        set tf [bench_end_read [expr {$n + 3}]]
        set td [bench_end_read [expr {$n + 1}]]
        append deck "meas tran vf$i find vo at=$tf\nmeas tran dp$i find v(dp) at=$td\nmeas tran dn$i find v(dn) at=$td\n"
        append deck "echo \"main_v$i = \$&vf$i\"\necho \"main_dp$i = \$&dp$i\"\necho \"main_dn$i = \$&dn$i\"\n"
    }
    incr i
}
append deck "echo \"run_complete = 1\"\n.endc\n.end\n"
bench_write [file join $dir model_main.sp] $deck
set rm [bench_run $dir [file join $dir model_main.sp]]
incr sim_cycles $nend

set main_res {}
set main_d {}
set i 0
foreach e $entries {
    if {[lindex $e 3]} {
        lappend main_res [bench_get $rm main_v$i model_main.sp]
        set dp [expr {[bench_get $rm main_dp$i model_main.sp] > $vdd/2}]
        set dn [expr {[bench_get $rm main_dn$i model_main.sp] > $vdd/2}]
        if {$dp && $dn} { bench_fail "model_main.sp: both sub-ADC decisions set at entry $i" }
        lappend main_d [expr {$dp - $dn}]
    }
    incr i
}

# ---- 5. the parameter file --------------------------------------------------------------------------
set t [format %g $temp]
set p "# rubringamp model parameters, corner [bench_env SIGNOFF_CORNER] (written by benches/model.tcl)\n"
append p [format "%-14s %6s %14.6g\n" vref_v $t $vref]
append p [format "%-14s %6s %14.6g\n" vth_hi_mv $t [expr {1000*$vth_hi}]]
append p [format "%-14s %6s %14.6g\n" vth_lo_mv $t [expr {1000*$vth_lo}]]
append p [format "%-14s %6s %14.8g\n" cs_cf $t $cs_cf]
append p [format "%-14s %6s %14.8g\n" cp_cf $t $cp_cf]
dict for {c a} $a0_code { append p [format "%-14s %6s %14.8g\n" a0_db_$c $t [expr {20*log10($a)}]] }
append p [format "%-14s %6s %14.6g\n" offset_mv $t [expr {1000*$off}]]
foreach c $step_codes { append p [format "%-14s %6s %14.6g\n" settle_mv_$c $t [dict get $settle $c]] }
foreach c $rep_codes {
    append p [format "%-14s %6s %14.6g\n" rep_e1_mv_$c $t [lindex [dict get $rep $c] 0]]
    append p [format "%-14s %6s %14.6g\n" rep_e2_mv_$c $t [lindex [dict get $rep $c] 1]]
}
append p [format "%-14s %6s %14.6g\n" window_lo_mv $t [expr {-$window_mv}]]
append p [format "%-14s %6s %14.6g\n" window_hi_mv $t $window_mv]
set pfile [file join $dir model_params.txt]
bench_write $pfile $p

# ---- 6. the model in Icarus -------------------------------------------------------------------------
set sv "module model_check;\n  rubringamp_model model();\n  initial begin\n"
set i 0
foreach v $cmp_inputs {
    append sv "    \$display(\"model_res_mv$i = %.6f\", 1000.0*model.residue_v($v, $code_cmp, $temp));\n"
    append sv "    \$display(\"model_d$i = %0d\", model.decision($v, $temp));\n"
    incr i
}
append sv "    for (int c = 0; c < 16; c++) \$display(\"code %2d  settle_err_mv %8.3f  gain_err_pct %8.3f  rep_err_mv %8.2f  flag %0d\", c,
      model.settle_err_mv(c, $temp), model.gain_err_pct(c, $temp), model.rep_err_mv(c, $temp), model.flag(c, $temp));
    \$display(\"model_gain_err_pct = %.6f\", model.gain_err_pct($code_cmp, $temp));
    \$display(\"model_settle_mv = %.6f\", model.settle_err_mv($code_cmp, $temp));
    \$display(\"model_best_code = %0d\", model.best_code($temp));
    \$display(\"model_cal_code = %0d\", model.cal_code($temp));
    \$display(\"model_gain_cal_pct = %.6f\", model.gain_err_pct(model.cal_code($temp), $temp));
    \$display(\"model_settle_cal_mv = %.6f\", model.settle_err_mv(model.cal_code($temp), $temp));
"
foreach c $rep_codes { append sv "    \$display(\"model_flag$c = %0d\", model.flag($c, $temp));\n" }
append sv "    \$display(\"model_complete = 1\");\n    \$finish;\n  end\nendmodule\n"
bench_write [file join $dir model_check.sv] $sv
set vvp [file join $dir model_check.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $dir model_check.sv] [file join $root model rubringamp_model.sv] 2>@1} msg]} {
    bench_fail "iverilog failed on the model: $msg"
}
if {[catch {exec vvp -N $vvp +model_params=$pfile 2>@1} out]} { bench_fail "the model stopped: $out" }
bench_write [file join $dir model_check.log] $out
set mf [dict create]
foreach line [split $out "\n"] {
    if {[regexp {^([a-z_0-9]+) = ([-+0-9.eE]+)$} $line -> k v]} { dict set mf $k $v }
}
if {![dict exists $mf model_complete]} { bench_fail "the model printed no end marker (see model_check.log)" }
foreach line [split $out "\n"] { if {[string match "code *" $line]} { puts "model $line" } }

# ---- figures ----------------------------------------------------------------------------------------
# residue_err_mv: the worst |model - transistors| over the compared inputs, none of them a fit point
set diffs {}
set i 0
foreach v $cmp_inputs r $main_res d $main_d {
    set m  [bench_get $mf model_res_mv$i model_check.log]
    set md [expr {int([bench_get $mf model_d$i model_check.log])}]
    set err [expr {$m - 1000*$r}]
    lappend diffs $err
    puts [format "vin %+7.3f V  d %+d (model %+d)  residue %+9.3f mV  model %+9.3f mV  difference %+7.3f mV" \
        $v $d $md [expr {1000*$r}] $m $err]
    incr i
}
set fd 0
foreach c $rep_codes {
    set ft [lindex [dict get $rep $c] 2]
    if {$ft != int([bench_get $mf model_flag$c model_check.log])} { incr fd }
}
lassign [worst_abs $diffs] worst at
set figures [list \
    residue_err_mv    %.4f $worst \
    residue_err_at_v  %.3f [lindex $cmp_inputs $at] \
    gain_err_pct      %.4f [bench_get $mf model_gain_err_pct model_check.log] \
    settle_err_mv     %.3f [bench_get $mf model_settle_mv model_check.log] \
    best_code         %d   [bench_get $mf model_best_code model_check.log] \
    cal_code          %d   [bench_get $mf model_cal_code model_check.log] \
    gain_err_cal_pct  %.4f [bench_get $mf model_gain_cal_pct model_check.log] \
    settle_err_cal_mv %.3f [bench_get $mf model_settle_cal_mv model_check.log] \
    flag_disagree     %d   $fd \
    vth_hi_mv         %.2f [expr {1000*$vth_hi}] \
    vth_lo_mv         %.2f [expr {1000*$vth_lo}] \
    dv_delay_ps       %.1f [expr {1e12*$tdv}] \
    main_dv_delay_ps  %.1f [bench_get $rm main_dv_ps model_main.sp] \
    cs_cf             %.6f $cs_cf \
    cp_cf             %.4f $cp_cf \
    a0_db             %.2f [expr {20*log10($a0)}] \
    offset_mv         %.4f [expr {1000*$off}] \
    sim_cycles        %d   $sim_cycles]
foreach {name form value} $figures { puts "$name = [format $form $value]" }
exit 0
