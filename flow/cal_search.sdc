# ==================================================================================================
# cal_search.sdc : timing constraints of the search logic
# ==================================================================================================

source /opt/signoff/sdc.tcl

# ---- clock ----------------------------------------------------------------------------------------
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers and loads ----------------------------------------------------------------------------
set tester_inputs [get_ports {rst_n cal_start force_en force_code[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $tester_inputs
# det_logic's output NOR2 (1u/2u devices) is about a unit-size gate
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports settled]

# idac4's switch gates (1.3 fF/um at L = 0.13 um), its wiring and the nets across the stage
set_load 0.020 [get_ports {code[0]}]
set_load 0.030 [get_ports {code[1]}]
set_load 0.050 [get_ports {code[2]}]
set_load 0.100 [get_ports {code[3]}]
# the replica group switch XSRE (384 um) and the phase gates
set_load 0.560 [get_ports rep_en]
set_load 0.020 [get_ports {done fail settled_o}]

# ---- port budgets ---------------------------------------------------------------------------------
set outside [at_mean_arrival clk]

# The tester drives its pins on the CLK rise and holds them for at least 1 ns.
set_input_delay {*}$outside -max 8.0 $tester_inputs
set_input_delay {*}$outside -min 1.0 $tester_inputs

# SETTLED can change from DSTB's rise (3T/4 - tadv + tdsep, sample.inc and strobe.inc), when the flag latch opens, until the second
# decision has resolved and passed the latch: 2.5 ns at ss_cold for 0.5 mV at a comparator's input
# (the detector bench's det_delay_ps), 0.3 to 0.8 ns at the other corners, and 0.1 ns of latch.
# The clear on a fall of rep_en comes sooner, but the logic ignores the flag from that edge on.
proc bench_lib_ns {file name} {
    set handle [open $::env(CAL_ROOT)/benches/lib/$file r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.param $name=(\[0-9.\]+)n\$" $text -> ns]} { error "no .param $name=...n in $file" }
    return $ns
}
set tdsep [bench_lib_ns strobe.inc tdsep]
set tadv  [bench_lib_ns sample.inc tadv]
set_input_delay {*}$outside -max [expr {0.75 * $period - $tadv + $tdsep + 2.6}] [get_ports settled]
set_input_delay {*}$outside -min [expr {0.75 * $period - $tadv + $tdsep}] [get_ports settled]

# The code and rep_en must reach idac4 within 2 ns of the CLK rise, early in PH1.
set_output_delay {*}$outside -max [expr {$period - 2.0}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
