#!/usr/bin/env bash
# logic bench: the search logic's reset test and self-check in Icarus (no circuit corner).
# Compiles tests/cases/cal_search_tb.sv with rtl/cal_search.sv into $SIGNOFF_DIR, runs it, and prints
#   reset_unknown = outputs still unknown (x or z) after reset (locked row logic_reset)
#   rtl_failures  = failed checks of the self-checking bench against its reference model of the search
# Exits non-zero when the compile or the run fails, or a figure is missing.
set -uo pipefail
dir=${SIGNOFF_DIR:?run this bench through signoff}
iverilog -g2012 -Wall -o "$dir/cal_search_tb.vvp" tests/cases/cal_search_tb.sv rtl/cal_search.sv \
  > "$dir/iverilog.log" 2>&1 || { echo "ERROR: iverilog failed"; cat "$dir/iverilog.log"; exit 1; }
( cd "$dir" && vvp -N cal_search_tb.vvp > cal_search_tb.log 2>&1 ) || { echo "ERROR: vvp exited non-zero"; tail -20 "$dir/cal_search_tb.log"; exit 1; }
ru=$(sed -n 's/^reset_unknown = \([0-9][0-9]*\)$/\1/p' "$dir/cal_search_tb.log" | tail -1)
fl=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$dir/cal_search_tb.log" | tail -1)
[ -n "$ru" ] && [ -n "$fl" ] || { echo "ERROR: the bench printed no reset_unknown or failures line"; exit 1; }
echo "reset_unknown = $ru"
echo "rtl_failures = $fl"
