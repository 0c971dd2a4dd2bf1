#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh  pa_ctrl through ORFS: violations, derated slack, power
# -----------------------------------------------------------------------------
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
rm -rf "$work" && mkdir -p "$work"
platform=$FLOW_HOME/platforms/ihp-sg13g2

# placed and routed block: 6_final.odb
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"; echo "flow: ORFS failed" >&2; exit 1
fi
results=$work/results/ihp-sg13g2/pa_ctrl/base
reports=$work/reports/ihp-sg13g2/pa_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.v" "$results/6_final.spef" \
            "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
  [[ -e $file ]] || { echo "flow: missing $file" >&2; exit 1; }
done

# violations: detailed-route DRC markers plus antenna nets, from the route
# stage's metrics (its two reports are empty when clean)
python3 - "$work/logs/ihp-sg13g2/pa_ctrl/base/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))   # the last antenna check wins
drc = metrics["detailedroute__route__drc_errors"]
antenna = metrics["detailedroute__antenna__violating__nets"]
print(f"route: {drc} DRC markers, {antenna} antenna nets\nviolations = {drc + antenna}")
PY

# worst slack at the slow and the fast corner, 5% derate
setup=() hold=()
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  lib=$platform/lib/sg13g2_stdcell_$corner.lib
  log=$work/sta_${corner%%_*}.log
  LIB=$lib NETLIST=$results/6_final.v SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$log" 2>&1 || { tail "$log"; exit 1; }
  s=$(sed -nE 's/^setup_slack (-?[0-9.]+)$/\1/p' "$log")
  h=$(sed -nE 's/^hold_slack (-?[0-9.]+)$/\1/p' "$log")
  [[ -n $s && -n $h ]] || { echo "flow: slack unreadable in $log" >&2; exit 1; }
  echo "${corner%%_*}: setup $s ns, hold $h ns"
  setup+=("$s") hold+=("$h")
done
min() { printf '%s\n' "$@" | sort -g | head -1; }
echo "setup_slack_ns = $(min "${setup[@]}")"
echo "hold_slack_ns = $(min "${hold[@]}")"

# the logic's power at the typical library: clocked at 50 MHz (the nominal
# control clock) and stopped (standby), inputs still; d_cosim draws nothing
typical=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
for mode in power:20 standby:0; do
  log=$work/power_${mode%%:*}.log
  LIB=$typical NETLIST=$results/6_final.v SPEF=$results/6_final.spef PERIOD=${mode##*:} \
    sta -no_init -no_splash -exit "$root/flow/power.tcl" > "$log" 2>&1 || { tail "$log"; exit 1; }
  p=$(sed -nE 's/^power_w ([0-9.eE+-]+)$/\1/p' "$log")
  [[ -n $p ]] || { echo "flow: power unreadable in $log" >&2; exit 1; }
  echo "logic_${mode%%:*}_uw = $(python3 -c "print(f'{$p*1e6:.4g}')")"
done
