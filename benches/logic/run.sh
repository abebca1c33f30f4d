#!/bin/bash
set -euo pipefail

cd "$(dirname "$0")/../.."

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$SIGNOFF_DIR
  mkdir -p "$work"
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

command -v iverilog > /dev/null || { echo "iverilog not found" >&2; exit 1; }
command -v vvp > /dev/null || { echo "vvp not found" >&2; exit 1; }

# The RTL has no delays, so it runs without a timescale of its own.
simulate() {
  local top=$1 source=$2
  iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" \
    rtl/keisrmod_ctrl.sv "$source" > "$work/$top.compile.log" 2>&1 \
    || { cat "$work/$top.compile.log" >&2; echo "$top failed to compile" >&2; exit 1; }
  vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1 \
    || { tail -20 "$work/$top.log" >&2; echo "$top failed in simulation" >&2; exit 1; }
}

# Exactly one line "NAME = integer" must be found in the log
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  if [[ $(grep -c . <<< "$lines") != 1 ]]; then
    echo "no single '$name' line in $log" >&2
    exit 1
  fi
  echo "${lines##* }"
}

# RUNS
simulate keisrmod_ctrl_tb benches/logic/keisrmod_ctrl_tb.sv
simulate keisrmod_ctrl_reset_tb benches/logic/keisrmod_ctrl_reset_tb.sv

# FIGURES
failures=$(figure failures "$work/keisrmod_ctrl_tb.log")
unknown=$(figure unknown_outputs "$work/keisrmod_ctrl_reset_tb.log")
echo "failures = $failures"
echo "unknown_outputs = $unknown"
