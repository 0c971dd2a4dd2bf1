#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh  pa_ctrl reset test and model bench
# -----------------------------------------------------------------------------
set -euo pipefail
root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$run" && cd "$run"
vdd=${SIGNOFF_VDD:-1.2} vdrain=${SIGNOFF_VDRAIN:-0.8}

# the RTL and the model, compiled afresh into the run folder
iverilog -g2012 -o pa_ctrl.vvp "$root/rtl/pa_ctrl.sv"
iverilog -g2012 -o reset_tb.vvp "$root/benches/logic/pa_ctrl_reset_tb.sv" "$root/rtl/pa_ctrl.sv"
openvaf "$root/model/anaverra_pa.va" -o anaverra_pa.osdi > openvaf.log 2>&1 || { cat openvaf.log; exit 1; }

# reset test in Icarus
vvp -n reset_tb.vvp > reset.log
unknown=$(sed -nE 's/^unknown_outputs = ([0-9]+)$/\1/p' reset.log)
[[ -n $unknown ]] || { cat reset.log; echo "logic: reset test printed no count" >&2; exit 1; }

# self-checking bench: pa_ctrl in d_cosim around the model
sed "s/^\.param vdd=1.2 vdrain=0.8 /.param vdd=$vdd vdrain=$vdrain /" "$root/benches/logic/logic_model.sp" > logic_model.sp
ngspice -b logic_model.sp > model.log 2>&1 || { tail -20 model.log; echo "logic: ngspice failed" >&2; exit 1; }
grep -q '^Error' model.log && { grep '^Error' model.log; echo "logic: ngspice error" >&2; exit 1; }
grep -E '^(check failed|record):' model.log || true
failures=$(sed -nE 's/^failures = ([0-9]+)$/\1/p' model.log)
[[ -n $failures ]] || { tail -20 model.log; echo "logic: bench printed no count" >&2; exit 1; }

echo "unknown_outputs = $unknown"
echo "failures = $failures"
