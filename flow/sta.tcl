# ==================================================================================================
# sta.tcl : slack of the routed logic at one corner
# ==================================================================================================
# openroad -exit flow/sta.tcl, with CAL_ROOT, CAL_RESULTS, CAL_LIB and CAL_CORNER in the environment.

read_liberty $::env(CAL_LIB)
read_db      $::env(CAL_RESULTS)/6_final.odb
read_spef    $::env(CAL_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(CAL_ROOT)/flow/cal_search.sdc

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -from [get_ports settled] -path_delay min_max -format full_clock_expanded -digits 3
report_checks -to [get_ports rep_en] -path_delay min_max -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

check_setup -verbose

# ---- figures --------------------------------------------------------------------------------------
set corner $::env(CAL_CORNER)
puts [format "setup_slack_%s_ns = %.4f" $corner [worst_slack -max]]
puts [format "hold_slack_%s_ns = %.4f"  $corner [worst_slack -min]]
puts [format "electrical_violations_%s = %d" $corner [expr {[sta::max_slew_violation_count] \
  + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]]
