#!/usr/bin/env bash
# ------------------------------------------------------------------
# ctrl.sh  reset test of apc_ctrl in Icarus
# ------------------------------------------------------------------
set -euo pipefail
folder="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

iverilog -g2012 -o "$folder/ctrl_reset.vvp" rtl/apc_ctrl.sv benches/ctrl_reset_tb.sv
vvp -n "$folder/ctrl_reset.vvp" | tee "$folder/ctrl_reset.log"
grep -q '^unknowns = [0-9]*$' "$folder/ctrl_reset.log"
