#!/usr/bin/env bash
# ==================================================================================================
# logic.sh : the search logic's reset test and self-checks in Icarus
# ==================================================================================================
# A failed check is a figure; a failed compile or a run without its figures exits non-zero.

set -uo pipefail
dir=${SIGNOFF_DIR:?run this bench through signoff}

# ---- the RTL's own bench ----------------------------------------------------------------------------
iverilog -g2012 -Wall -I tests/cases -o "$dir/cal_search_tb.vvp" tests/cases/cal_search_tb.sv rtl/cal_search.sv \
  > "$dir/iverilog.log" 2>&1 || { echo "ERROR: iverilog failed"; cat "$dir/iverilog.log"; exit 1; }
( cd "$dir" && vvp -N cal_search_tb.vvp > cal_search_tb.log 2>&1 )
ru=$(sed -n 's/^reset_unknown = \([0-9][0-9]*\)$/\1/p' "$dir/cal_search_tb.log" | tail -1)
fl=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$dir/cal_search_tb.log" | tail -1)
[ -n "$ru" ] && [ -n "$fl" ] || { echo "ERROR: the bench printed no reset_unknown or failures line"; tail -20 "$dir/cal_search_tb.log"; exit 1; }
echo "reset_unknown = $ru"
echo "rtl_failures = $fl"

# ---- the logic around the model -------------------------------------------------------------------
# parameter file and die temperatures (C); the first two temperatures also serve the force and
# restart sequences
cases=(
  "cal_model_temps.txt -40 27 125 80"
  "cal_model_late.txt 27 125"
  "cal_model_early.txt -40 27"
)
iverilog -g2012 -Wall -I tests/cases -o "$dir/cal_search_model_tb.vvp" tests/cases/cal_search_model_tb.sv \
  model/rubringamp_model.sv rtl/cal_search.sv > "$dir/iverilog_model.log" 2>&1 \
  || { echo "ERROR: iverilog failed"; cat "$dir/iverilog_model.log"; exit 1; }
total=0
for entry in "${cases[@]}"; do
  read -r params temps <<< "$entry"
  args=()
  i=0
  for t in $temps; do args+=("+temp$i=$t"); i=$((i + 1)); done
  log="$dir/${params%.txt}.log"
  ( cd "$dir" && vvp -N cal_search_model_tb.vvp "+model_params=$OLDPWD/tests/cases/$params" "${args[@]}" > "$log" 2>&1 )
  n=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -1)
  [ -n "$n" ] || { echo "ERROR: $params: the bench printed no failures line"; tail -20 "$log"; exit 1; }
  grep "^case" "$log" | sed "s/^/${params%.txt}: /"
  [ "$n" -eq 0 ] || echo "${params%.txt}: $n failed checks, see $log"
  total=$((total + n))
done
echo "failures = $total"
