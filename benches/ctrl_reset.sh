#!/usr/bin/env bash
# Controller reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

kit="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
work="${SIGNOFF_DIR:-build/ctrl_reset}"
mkdir -p "$work"

# Compile with the kit's functional cell models
echo "compiling the reset test"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o "$work/reset.vvp" \
  tb/wf_ctrl_reset_tb.sv rtl/wf_ctrl.sv "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v"

# Run it and pass on its figure, which it prints only when done rose
vvp -n "$work/reset.vvp" | tee "$work/reset.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$work/reset.log" || { echo "reset test gave no figure" >&2; exit 1; }
