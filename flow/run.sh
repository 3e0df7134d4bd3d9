#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh  apc_ctrl through the stock OpenROAD flow
# ------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
folder="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$folder"
folder="$(cd "$folder" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# ------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------

# Every file of the run goes under WORK_HOME, outside the flow's tree.
# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp
export PROJECT_ROOT="$root"
status=0
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$folder" \
    NUM_CORES=2 finish > "$folder/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 30 "$folder/flow.log"
    echo "error: the flow stopped with status $status; see $folder/flow.log" >&2
fi

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

reports="$folder/reports/sky130hd/apc_ctrl/base"
python3 "$root/flow/reports.py" "$reports/6_corner_slack.rpt" "$reports/5_route_drc.rpt" \
    || status=1

times > "$folder/times.txt"
cpu=$(sed -n 2p "$folder/times.txt" | awk '{
    total = 0
    for (field = 1; field <= 2; field++) {
        split($field, part, "m"); sub("s", "", part[2])
        total += part[1] * 60 + part[2]
    }
    printf "%.2f", total / 60 }')
echo "cpu_minutes = $cpu"
exit "$status"
