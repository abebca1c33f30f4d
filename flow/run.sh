#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
work=$root/build/flow
results=$work/results/sky130hd/keisrmod_ctrl/base

fail() { echo "flow: $*" >&2; exit 1; }

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  PDK_ROOT="$pdk_root" NUM_CORES=2 finish > "$work/make.log" 2>&1 \
  || { tail -n 30 "$work/make.log" >&2; fail "make failed, see $work/make.log"; }

for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "no $file"
done

# ROUTING VIOLATIONS
metrics=$work/logs/sky130hd/keisrmod_ctrl/base/5_2_route.json
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$metrics") \
  || fail "no route violation count in $metrics"

# SLACK AT EACH CORNER
setup=""
hold=""
for corner in ss_100C_1v60 ff_n40C_1v95; do
  log=$work/sta_$corner.log
  RESULTS=$results SDC=$root/flow/constraint.sdc \
    LIBERTY=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$log" 2>&1 \
    || { cat "$log" >&2; fail "timing failed at $corner"; }
  setup="$setup $(awk '$1 == "setup" {print $2}' "$log")"
  hold="$hold $(awk '$1 == "hold" {print $2}' "$log")"
done

# The worst of both corners, refused if a corner is missing or not a finite number.
worst() {
  echo "$1" | awk '{
    if (NF != 2) exit 1
    for (i = 1; i <= NF; i++) {
      if ($i !~ /^-?[0-9.]+(e-?[0-9]+)?$/ || $i > 1e6 || $i < -1e6) exit 1
      if (i == 1 || $i < low) low = $i
    }
    printf "%.3f\n", low
  }'
}
setup_worst=$(worst "$setup") || fail "setup slack unreadable:$setup"
hold_worst=$(worst "$hold") || fail "hold slack unreadable:$hold"

echo "route_violations = $violations"
echo "setup_slack_ns = $setup_worst"
echo "hold_slack_ns = $hold_worst"
