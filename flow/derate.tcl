# ==================================================================================================
# derate.tcl : the SDC's 5 % derate, set again
# ==================================================================================================
# The SDC that ORFS writes after each step carries no derate, so the repair after global routing
# would time without it.

set_timing_derate -early 0.95
set_timing_derate -late  1.05
