#!/usr/bin/env bash
# Controller bench around the model
set -euo pipefail

# Resolve the parameter file before leaving the caller's folder
params="${WF_MODEL_PARAMS:-}"
if [ -n "$params" ]; then
  params="$(realpath -m -- "$params")"
fi
cd "$(dirname "$0")/.."
params="${params:-tests/cases/model_params_nominal.txt}"

kit="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
work="${SIGNOFF_DIR:-build/ctrl}"
mkdir -p "$work"

# Compile with the kit's functional cell models
echo "compiling the controller bench"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s wf_ctrl_tb -o "$work/wf_ctrl_tb.vvp" \
  tb/wf_ctrl_tb.sv model/wispflash_model.sv rtl/wf_ctrl.sv "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v"

# Run it with the model's parameters
# A bench that finds failures still exits 0, because its figure is the count.
echo "running the controller bench with $params"
vvp -n "$work/wf_ctrl_tb.vvp" "+wf_model_params=$params" > "$work/wf_ctrl_tb.log" 2>&1 || true
grep -E '^(case [0-9]+: done|FAIL|wf_analog_model|checks = |failures = )' "$work/wf_ctrl_tb.log" || true
grep -q '^failures = [0-9][0-9]*$' "$work/wf_ctrl_tb.log" || { echo "controller bench gave no failures line" >&2; tail -5 "$work/wf_ctrl_tb.log" >&2; exit 1; }
