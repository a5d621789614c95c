#!/usr/bin/env bash
# ==================================================================================================
# bench_timing.sh : the benches' search timing against the logic
# ==================================================================================================
# benches/stage.sp sets t0, nrst and nwait itself, and benches/lib/bench.tcl sets t0 and nrst and reads
# nwait from the RTL. A difference would make a bench count cycles that the logic does not.
set -uo pipefail
cd "$(dirname "$0")/.."
get() { sed -n "$2" "$1" | head -n 1; }
rtl=$(get rtl/cal_search.sv 's/.*parameter int NWAIT *= *\([0-9][0-9]*\).*/\1/p')
st_w=$(get benches/stage.sp 's/^\.param nwait=\([0-9][0-9]*\).*/\1/p')
st_r=$(get benches/stage.sp 's/^\.param nrst=\([0-9][0-9]*\).*/\1/p')
st_t=$(get benches/stage.sp 's/^\.param t0=\([0-9.eu-]*\).*/\1/p')
tc_r=$(get benches/lib/bench.tcl 's/^ *set nrst *\([0-9][0-9]*\).*/\1/p')
tc_t=$(get benches/lib/bench.tcl 's/^ *set t0 *\([0-9.e-]*\).*/\1/p')
for v in rtl st_w st_r st_t tc_r tc_t; do
  [ -n "${!v}" ] || { echo "ERROR: could not read $v"; exit 1; }
done
[ "$rtl" = "$st_w" ] || { echo "ERROR: NWAIT = $rtl in rtl/cal_search.sv, nwait = $st_w in benches/stage.sp"; exit 1; }
[ "$tc_r" = "$st_r" ] || { echo "ERROR: nrst = $tc_r in bench.tcl, $st_r in benches/stage.sp"; exit 1; }
t_tcl=$(awk -v a="$tc_t" 'BEGIN{printf "%.3e", a}')
t_sp=$(awk -v a="${st_t%u}" 'BEGIN{printf "%.3e", a*1e-6}')
[ "$t_tcl" = "$t_sp" ] || { echo "ERROR: t0 = $tc_t in bench.tcl, $st_t in benches/stage.sp"; exit 1; }
echo "search timing agrees: t0 = $st_t, nrst = $st_r, nwait = $st_w (NWAIT in the logic)"
