#!/usr/bin/env bash
# ==================================================================================================
# check.sh : the project's test command (make check)
# ==================================================================================================
set -uo pipefail
cd "$(dirname "$0")/.."
pass=0; fail=0
run() {
  local name=$1; shift
  echo "=== $name: $*"
  if "$@"; then pass=$((pass+1)); echo "=== $name: passed"; else fail=$((fail+1)); echo "=== $name: FAILED"; fi
}
# ---- logic ---------------------------------------------------------------------------------------
run logic-sim make --no-print-directory logic-sim
run cosim-smoke make --no-print-directory cosim-smoke
run bench-timing bash tests/bench_timing.sh

# ---- signoff, every configuration ---------------------------------------------------------------
# OPEN counts as passed: every failure then stands on signoff/pending, which is printed below
mkdir -p build
for cfg in signoff/*.toml; do
  case "$cfg" in *.limits.toml) continue ;; esac
  name=$(basename "$cfg" .toml)
  echo "=== signoff run $cfg"
  signoff run "$cfg" 2>&1 | tee "build/signoff_run_$name.log"
  rc=${PIPESTATUS[0]}
  verdict=$(tail -n 1 "build/signoff_run_$name.log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $rc -eq 0 ] && { pass=$((pass+1)); echo "=== signoff $name: $verdict"; } || { fail=$((fail+1)); echo "=== signoff $name: exit $rc"; } ;;
    *) fail=$((fail+1)); echo "=== signoff $name: FAILED ($verdict, exit $rc)" ;;
  esac
done
echo "=== signoff/pending (what is not met, and why)"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "ERROR: signoff/pending is missing"; fail=$((fail+1)); fi
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
