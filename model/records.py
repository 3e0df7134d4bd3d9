#!/usr/bin/env python3
# ------------------------------------------------------------------
# records.py  long runs of the model at one corner
# ------------------------------------------------------------------

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model                                          # noqa: E402
from measure.waveform import MeasureError, run                     # noqa: E402

REFERENCE_UA = 120.0
PRESET_BELOW = 4
GPON_WORDS = 19000
START_CODES = (0, 127)
START_BURSTS = 80
DENSITY_BURSTS = 20
REFERENCE_BURSTS = 20
REFERENCES_UA = range(60, 241, 20)
LAST_BURSTS = 10

# An ageing laser: its slope falls from 0.3 to 0.15 W/A over the run, with
# the alarm threshold of the closed-loop bench
AGEING_BURSTS = 400
AGEING_SLOPE = 0.15
AGEING_THRESHOLD = 100

# Fast start: the search in a first burst of 1,024 bits, then the loop
FAST_FIRST_BITS = 1024
FAST_BURSTS = 6


class Model:
    def __init__(self, program, params, folder):
        self.program, self.params, self.folder = program, params, folder

    def bursts(self, name, **arguments):
        return model.run_model(self.program, self.params, self.folder / f"{name}.log",
                               mode="bursts", **arguments)


def write(path, header, rows):
    path.write_text(header + "\n" + "\n".join(",".join(str(value) for value in row) for row in rows) + "\n")


def gpon(runs, units, prebias, folder):
    """One burst of a whole GPON frame from four codes low."""
    preset = model.setpoint_code(units, prebias, REFERENCE_UA) - PRESET_BELOW
    output = runs.bursts("gpon", code=preset, bursts=1, length=GPON_WORDS * 8)
    codes, ones = model.parse_bursts(output)
    votes = [line.split()[2] for line in output.splitlines() if line.startswith("votes ")]
    if len(votes) != 1:
        raise MeasureError("the GPON run printed no vote count")
    write(folder / "model_gpon.csv", "code_before,code_after,votes_at_burst_end,one_ua",
          [(codes[0], codes[1], votes[0], f"{ones[0]:.3f}")])


def starts(runs, folder):
    """Codes burst by burst from either end of the counter."""
    rows = []
    for start in START_CODES:
        codes, _ = model.parse_bursts(runs.bursts(f"start_{start}", code=start, bursts=START_BURSTS))
        rows += [(start, burst, code) for burst, code in enumerate(codes)]
    write(folder / "model_starts.csv", "start_code,burst,code", rows)


def settled(codes, ones):
    """First step down, or "none" where the votes tie at one code for
    good, and the mean one level of the last bursts."""
    try:
        step = model.settle_bursts(codes)
    except MeasureError:
        step = "none"
    return step, float(sum(ones[-LAST_BURSTS:]) / LAST_BURSTS)


def densities(runs, units, prebias, folder):
    """Settled one level against the share of ones, 1/16 to 15/16."""
    preset = model.setpoint_code(units, prebias, REFERENCE_UA) - PRESET_BELOW
    rows = []
    for ones in range(1, 16):
        output = runs.bursts(f"density_{ones}", code=preset, bursts=DENSITY_BURSTS,
                             pattern="ones", ones=ones)
        step, level = settled(*model.parse_bursts(output))
        rows.append((ones, step, f"{level:.3f}", f"{(level - REFERENCE_UA) / REFERENCE_UA * 100:.3f}"))
    write(folder / "model_density.csv", "ones_in_16,first_step_down,setpoint_ua,error_pct", rows)


def references(runs, units, prebias, folder):
    """Settled one level against the reference, PRBS7 bursts."""
    rows = []
    for reference in REFERENCES_UA:
        preset = model.setpoint_code(units, prebias, reference) - PRESET_BELOW
        output = runs.bursts(f"reference_{reference}", code=preset, iref=reference,
                             bursts=REFERENCE_BURSTS)
        step, level = settled(*model.parse_bursts(output))
        rows.append((reference, step, f"{level:.3f}", f"{(level - reference) / reference * 100:.3f}"))
    write(folder / "model_reference.csv", "iref_ua,first_step_down,setpoint_ua,error_pct", rows)


def ageing(runs, units, prebias, folder):
    """Code and alarm burst by burst while the laser's slope falls."""
    preset = model.setpoint_code(units, prebias, REFERENCE_UA) - PRESET_BELOW
    output = runs.bursts("ageing", code=preset, bursts=AGEING_BURSTS,
                         slope_end=AGEING_SLOPE, eol_th=AGEING_THRESHOLD)
    codes, ones = model.parse_bursts(output)
    alarms = model.parse_alarms(output, AGEING_BURSTS)
    predicted = model.alarm_burst(codes, AGEING_THRESHOLD)
    observed = alarms.index(1) if 1 in alarms else None
    print(f"ageing: EOL predicted after burst {predicted}, asserted after burst {observed}")
    rows = []
    for burst in range(AGEING_BURSTS):
        slope = 0.3 + (AGEING_SLOPE - 0.3) * burst / (AGEING_BURSTS - 1)
        rows.append((burst, f"{slope:.5f}", codes[burst], f"{ones[burst]:.3f}", alarms[burst]))
    write(folder / "model_ageing.csv", "burst,slope_w_a,code,one_ua,eol", rows)
    write(folder / "model_ageing_alarm.csv", "eol_th,predicted_burst,asserted_burst",
          [(AGEING_THRESHOLD, predicted, observed)])
    if predicted is None or predicted != observed:
        raise MeasureError(f"EOL asserted after burst {observed}, the definition gives {predicted}")


def fast(runs, units, prebias, folder):
    """Fast start from either end of the counter at every reference."""
    rows = []
    for reference in REFERENCES_UA:
        setpoint = model.setpoint_code(units, prebias, reference)
        for start in START_CODES:
            output = runs.bursts(f"fast_{reference}_{start}", code=start, iref=reference,
                                 bursts=FAST_BURSTS, first=FAST_FIRST_BITS, fast=1)
            codes, _ = model.parse_bursts(output)
            try:
                within = model.fast_settle_bursts(codes, setpoint)
            except MeasureError:
                within = "none"
            rows.append((reference, start, setpoint, within, " ".join(str(code) for code in codes)))
    write(folder / "model_fast.csv", "iref_ua,start_code,setpoint_code,bursts_within_one,codes", rows)


def main():
    parser = argparse.ArgumentParser(description="long runs of the model at one corner")
    parser.add_argument("record", choices=["gpon", "starts", "density", "reference", "ageing",
                                           "fast"])
    parser.add_argument("params")
    parser.add_argument("folder")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = model.read_params(args.params)
    units = [values[f"unit_ua_{bit}"] for bit in range(model.CODE_BITS)]
    prebias = values["prebias_ma"]

    program = model.compile_model(folder / f"model_tb_{args.record}.vvp")
    runs = Model(program.resolve(), pathlib.Path(args.params).resolve(), folder)

    if args.record == "gpon":
        gpon(runs, units, prebias, folder)
    elif args.record == "starts":
        starts(runs, folder)
    elif args.record == "density":
        densities(runs, units, prebias, folder)
    elif args.record == "reference":
        references(runs, units, prebias, folder)
    elif args.record == "ageing":
        ageing(runs, units, prebias, folder)
    else:
        fast(runs, units, prebias, folder)


if __name__ == "__main__":
    run("records", main)
