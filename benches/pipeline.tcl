#!/usr/bin/env tclsh
# ==================================================================================================
# pipeline.tcl : SNDR of a 10-bit pipeline built from the model
# ==================================================================================================
# The stage model's parameters come from the model bench's block runs, repeated here at this
# corner into a folder of this bench's own. The sampled noise is an estimate: ngspice has no
# periodic noise analysis, so the MDAC's sampling network (its input switches, capacitors and
# summing-node switch, held in the track phase) goes through .noise and its integrated noise is
# drawn per sample. The ringamp's noise during the amplify phase is not included.
source [file join [file dirname [info script]] lib bench.tcl]

set dir  [bench_env SIGNOFF_DIR]
set temp [bench_param temp]
set root [pwd]

# ---- pipeline in Icarus ---------------------------------------------------------------------------
set vvp [file join $dir pipeline_tb.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root benches pipeline_tb.sv] \
                 [file join $root model rubringamp_model.sv] 2>@1} msg]} {
    bench_fail "iverilog: $msg"
}

proc pipeline {params temp noise_uv seed} {
    global vvp
    if {[catch {exec vvp -N $vvp +model_params=$params +temp=$temp +noise_uv=$noise_uv +seed=$seed 2>@1} out]} {
        bench_fail "pipeline: $out"
    }
    foreach name {sndr_db cal_code} {
        if {![regexp -line "^$name = (\\S+)\$" $out -> value] || ![string is double -strict $value]} {
            bench_fail "pipeline printed no $name: $out"
        }
        dict set result $name $value
    }
    return $result
}

# ---- known answers --------------------------------------------------------------------------------
# An ideal stage gives a 10-bit quantizer: 6.02 x 10 + 1.76 dB less 0.15 dB for the 0.59 V amplitude.
# White noise equal to the quantization noise (1.17 mV / sqrt(12)) at stage 1's input adds, with
# stages 2 to 8 at their scaled noise, 1.833 times its power.
set ideal [file join $root tests cases pipeline_ideal.txt]
set sndr_ideal [dict get [pipeline $ideal 27 0 1] sndr_db]
if {abs($sndr_ideal - 61.81) > 0.6} { bench_fail "ideal pipeline: SNDR $sndr_ideal dB, expected 61.8 dB" }

set q_uv [expr {1e6 * 0.6 / 512 / sqrt(12)}]
set p_signal [expr {0.59 * 0.59 / 2}]
set p_quant [expr {$p_signal / pow(10, $sndr_ideal / 10)}]
set want [expr {10 * log10($p_signal / ($p_quant + 1.833252 * pow($q_uv * 1e-6, 2)))}]
set got [dict get [pipeline $ideal 27 $q_uv 1] sndr_db]
if {abs($got - $want) > 0.5} { bench_fail "pipeline with noise: SNDR $got dB, expected $want dB" }

set garbled [file join $dir pipeline_garbled.txt]
bench_write $garbled "vref_v 27\n"
if {![catch {exec vvp -N $vvp +model_params=$garbled +temp=27 +noise_uv=0 +seed=1 2>@1} out]
    && [regexp -line {^sndr_db = } $out]} {
    bench_fail "a garbled parameter file gave an SNDR"
}

# ---- the model's parameters at this corner ----------------------------------------------------------
set model_dir [file join $dir model]
file mkdir $model_dir
set saved $::env(SIGNOFF_DIR)
set ::env(SIGNOFF_DIR) $model_dir
set rc [catch {exec tclsh [file join $root benches model.tcl] > [file join $model_dir model.log] 2>@1}]
set ::env(SIGNOFF_DIR) $saved
set params [file join $model_dir model_params.txt]
if {$rc || ![file exists $params]} { bench_fail "the model's block runs failed (see $model_dir/model.log)" }

# ---- sampled noise: the MDAC's sampling network, one side, in the track phase ---------------------
# The three input switches (8 um each) and Cs + Cf (400 fF) merged; the gate at the bootstrapped level.
set deck [file join $dir pipeline_noise.sp]
bench_write $deck "* pipeline_noise: sampling network of the MDAC, one side, .noise
.include [bench_env SIGNOFF_HEADER]
VIN  vin   0 DC {vcm} AC 1
RS   vin   inp 50
VG   gate  0 {vcm + 0.9*vdd}
XS   bot gate inp 0 sg13_lv_nmos w=24u l=0.13u ng=12
XC   sum bot cap_cmim w=16.33u l=16.33u
XT   sum pe vrefn 0 sg13_lv_nmos w=12u l=0.13u ng=6
VPE  pe    0 {vdd}
VRN  vrefn 0 {vrefn}
.noise v(bot,sum) VIN dec 20 1e3 1e13
.control
run
setplot noise2
print onoise_total
echo run_complete = 1
.endc
.end
"
set figs [bench_run $dir $deck]
set side_v [bench_get $figs onoise_total pipeline_noise.sp]
set noise_uv [expr {sqrt(2) * $side_v * 1e6}]

# ---- the pipeline at this corner ------------------------------------------------------------------
set result [pipeline $params $temp $noise_uv 1]

puts "ideal_sndr_db = $sndr_ideal"
puts "sampled_noise_uv = [format %.2f $noise_uv]"
puts "cal_code = [dict get $result cal_code]"
puts "sndr_db = [dict get $result sndr_db]"
