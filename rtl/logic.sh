#!/usr/bin/env bash
# ============================================================================
# logic.sh  Control logic bench and reset test in Icarus
# ============================================================================

set -euo pipefail

root=$(pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$out"

# ----------------------------------------------------------------------------
# One bench: compile, run, keep its log
# ----------------------------------------------------------------------------

run_bench() {
  local bench=$1
  iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" \
    "$root/rtl/savor_ctrl.sv" "$root/rtl/tb/$bench.sv"
  (cd "$out" && vvp -n "$bench.vvp") > "$out/$bench.log"
}

# The figure line must appear exactly once, so a bench that stops early or
# prints garbage fails here rather than passing on a missing count.
figure() {
  local log=$1 name=$2 lines
  lines=$(grep -E "^$name = [0-9]+\$" "$log" || true)
  if [[ $(printf '%s' "$lines" | grep -c .) -ne 1 ]]; then
    echo "logic.sh: no single '$name = N' line in $log" >&2
    return 1
  fi
  echo "$lines"
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

run_bench tb_savor_ctrl
run_bench tb_savor_ctrl_reset

grep -E '^(case|covered|mismatch)' "$out/tb_savor_ctrl.log" || true
figure "$out/tb_savor_ctrl.log" failures
figure "$out/tb_savor_ctrl_reset.log" unknown_outputs
