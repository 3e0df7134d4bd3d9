#!/usr/bin/env bash
# ------------------------------------------------------------------
# ctrl.sh  reset test and self-checking testbench of apc_ctrl
# ------------------------------------------------------------------
set -euo pipefail
folder="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

checks=(
    settle_60 hold_60 settle_120 hold_120
    settle_180 hold_180 settle_240 hold_240
    sat_hi sat_lo
    load_between_bursts enable_between_bursts
    long_burst_above_first long_burst_below_first
    reset_mid_burst ben_glitch mon_open
    fast_from_0 fast_from_127 fast_six_steps fast_low_frozen
    eol_after_load eol_fourth eol_release eol_dither eol_mon_open eol_reset
)

# ------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------

iverilog -g2012 -o "$folder/ctrl_reset.vvp" rtl/apc_ctrl.sv benches/ctrl_reset_tb.sv
vvp -n "$folder/ctrl_reset.vvp" | tee "$folder/ctrl_reset.log"
grep -q '^unknowns = [0-9]*$' "$folder/ctrl_reset.log"

# ------------------------------------------------------------------
# Checks around the model
# ------------------------------------------------------------------

for file in model/rodapc_model.sv model/typical.params; do
    if [ ! -f "$file" ]; then
        echo "error: $file is missing" >&2
        exit 1
    fi
done

iverilog -g2012 -s ctrl_tb -o "$folder/ctrl.vvp" \
    rtl/apc_ctrl.sv model/rodapc_model.sv benches/ctrl_tb.sv
status=0
vvp -n "$folder/ctrl.vvp" +params=model/typical.params > "$folder/ctrl.log" 2>&1 || status=$?
cat "$folder/ctrl.log"
if [ "$status" -ne 0 ] || ! grep -q '^checks done, [0-9]* failed$' "$folder/ctrl.log"; then
    echo "error: the testbench did not finish (status $status); see $folder/ctrl.log" >&2
    exit 1
fi

# A check that printed nothing counts as failed. A check line that is
# not in the list, or is listed twice, stops the count.
awk -v names="${checks[*]}" '
    BEGIN { count = split(names, list, " "); for (i = 1; i <= count; i++) wanted[list[i]] = 1 }
    /^check / {
        if (!match($0, /^check [a-z0-9_]+: (pass|fail) \(/)) { print "error: unparsed line: " $0 > "/dev/stderr"; bad = 1; next }
        name = $2; sub(/:$/, "", name)
        if (!(name in wanted)) { print "error: unlisted check " name > "/dev/stderr"; bad = 1; next }
        if (name in seen) { print "error: check " name " reported twice" > "/dev/stderr"; bad = 1; next }
        seen[name] = $3
    }
    /^checks done, / { reported = $3 + 0 }
    END {
        if (bad) exit 1
        failures = failed = 0
        for (i = 1; i <= count; i++) {
            if (!(list[i] in seen)) { print "check " list[i] ": missing"; failures++ }
            else if (seen[list[i]] == "fail") { failures++; failed++ }
        }
        if (failed != reported) { print "error: the testbench counted " reported " failed checks, the log " failed > "/dev/stderr"; exit 1 }
        print "failures = " failures
    }
' "$folder/ctrl.log" | tee "$folder/ctrl_failures.log"
grep -q '^failures = [0-9]*$' "$folder/ctrl_failures.log"
