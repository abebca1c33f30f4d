#!/bin/bash
set -euo pipefail

cd "$(dirname "$0")/../.."
root=$PWD
gds=$root/build/gds/sr_integrator.gds
magicrc=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$SIGNOFF_DIR
  mkdir -p "$work"
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

[[ -f $gds ]] || { echo "no layout at $gds: run make layout" >&2; exit 1; }
[[ -f ${SIGNOFF_NETLIST:-} ]] || { echo "no netlist of the core in SIGNOFF_NETLIST" >&2; exit 1; }
[[ -f $magicrc ]] || { echo "no Magic set-up at $magicrc" >&2; exit 1; }

# FLAT EXTRACTION AND CHECK
# Magic writes flat.ext into the folder that it runs in.
cat > "$work/antenna.tcl" <<TCL
gds flatten true
gds read $gds
load sr_integrator
flatten flat
load flat
extract do local
extract no capacitance
extract no resistance
extract all
antennacheck
quit -noprompt
TCL
(cd "$work" && magic -dnull -noconsole -rcfile "$magicrc" antenna.tcl > antenna.log 2>&1 < /dev/null) \
  || { tail -20 "$work/antenna.log" >&2; echo "Magic failed" >&2; exit 1; }

# FIGURES
# Nothing is printed unless the check ran to its end over a netlist with nets in it.
grep -q "^antennacheck finished" "$work/antenna.log" \
  || { tail -20 "$work/antenna.log" >&2; echo "the antenna check did not finish" >&2; exit 1; }
nets=$(grep -c "^node " "$work/flat.ext" || true)
[[ $nets -gt 0 ]] || { echo "the flat extraction holds no nets" >&2; exit 1; }
# The GDS checked here must be the layout of the netlist being signed off, so
# both must hold the same number of devices.
netlist_devices=$(awk '/^\.subckt sr_integrator /{inside=1; next} /^\.ends/{inside=0} inside && /^[Xx]/{count++}
  END{print count+0}' "$SIGNOFF_NETLIST")
layout_devices=$(grep -c "^device " "$work/flat.ext" || true)
[[ $netlist_devices -gt 0 && $netlist_devices -eq $layout_devices ]] \
  || { echo "$layout_devices devices in the GDS against $netlist_devices in the netlist" >&2; exit 1; }
violations=$(grep -c "Antenna violation detected" "$work/antenna.log" || true)
grep -A3 "Antenna violation detected" "$work/antenna.log" || true
echo "nets_checked = $nets"
echo "violations = $violations"
