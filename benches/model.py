#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py  characterise the blocks and run the model
# ------------------------------------------------------------------

import os
import pathlib
import re
import sys

import numpy

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import apc as loop                                                 # noqa: E402
import mon_deck                                                    # noqa: E402
from measure import model                                          # noqa: E402
from measure.stimulus import BIT_PS, LAUNCH_PS, START_PS           # noqa: E402
from measure.waveform import MeasureError, crossings, read, run, sample  # noqa: E402

# ------------------------------------------------------------------
# Operating point and pattern
# ------------------------------------------------------------------
REFERENCE_UA = 120.0
CODE = mon_deck.STAGES[1][0]
REFERENCES_UA = (60.0, 120.0, 180.0, 240.0)
PRESET_BELOW = 4

# Seven zeros, a run of seven read at bit 13 and an isolated one read at
# bit 16, as the model's threshold runs send them.
BITS = [0] * 7 + [1] * 7 + [0, 0, 1, 0, 0, 0]
READS = {"run": 13, "isolated": 16}
ZERO_BIT = 6.5
STEADY_BIT = 3
ONE_BIT = 12.5

# The bracket runs from 25% below to 50% above the reference, so that a
# hold ten times too slow still reads, and closes to 0.15% of it
# (0.18 uA) in nine steps.
LOW_SHARE, HIGH_SHARE, STEPS = 0.75, 1.5, 9

# DEC is read 1.75 ns after the hold. The poles are read at 300 MHz, above the
# slow pole-zero pairs of the bias nodes (VG and VGC with their MIM
# capacitors), which would take the phase at MON near zero below 30 MHz.
READ_S = 1.75e-9
AC_HZ = 300e6

# Bursts of the model runs: enough after the first step down to average
# the dither of a settled loop.
SETTLE_BURSTS = 10
DENSITY_BURSTS = 24

BIT = BIT_PS * 1e-12


def bit_time(index):
    """Launch of bit index, 100 ps after its clock edge."""
    return (START_PS + index * BIT_PS + LAUNCH_PS) * 1e-12


def clock_edge(index):
    return (START_PS + index * BIT_PS) * 1e-12


# ------------------------------------------------------------------
# Monitor poles
# ------------------------------------------------------------------
def monitor_bias():
    return """Ibias   vdd     ibn     20u
Xbiasd  ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"""


def poles_deck(env):
    return f"""* model bench, monitor poles at the threshold
.include {env['header']}
.include {env['netlist']}

Vdd      vdd   0 {{vdd}}
Vddl     vddl  0 {{vddl}}

* photodiode at the threshold, with its own capacitance
Iph      vddl  mon   dc {REFERENCE_UA}u ac 1
Cpd      mon   vddl  0.3p
Iref     vdd   iref  {REFERENCE_UA}u
{monitor_bias()}
Xsink    ibm ibn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xfront   mon iref ibm vx vr vdd 0 mon_fe
Xlatch   vx vr track dec vdd 0 mon_latch

* latch tracking, TRACK high through its driver's resistance
Vtrack   tracks 0     {vdd}
Rtrack   tracks track 100
Ctrack   track 0     10f
Cdec     dec   0     15f

.control
op
let vxr = v(vx) - v(vr)
echo "op vx_minus_vr $&vxr"
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let mr = real(v(mon))
let mi = imag(v(mon))
let xr = real(v(vx))
let xi = imag(v(vx))
let hr = real(v(xlatch.hx))
let hi = imag(v(xlatch.hx))
echo "ac mon $&mr $&mi"
echo "ac vx $&xr $&xi"
echo "ac hold $&hr $&hi"
.endc
.end
"""


def poles_from_log(log):
    """Time constants from the operating point and AC lines of the pole run."""
    found = {name: complex(float(real), float(imaginary))
             for name, real, imaginary in re.findall(r"^ac (\w+) (\S+) (\S+)$", log, re.M)}
    levels = dict(re.findall(r"^op (\w+) (\S+)$", log, re.M))
    if sorted(found) != ["hold", "mon", "vx"] or sorted(levels) != ["vx_minus_vr"]:
        raise MeasureError(f"the pole run printed {sorted(found)} and {sorted(levels)}")
    difference = float(levels["vx_minus_vr"])
    if not abs(difference) < 0.05:
        raise MeasureError(f"VX sits {difference:.3f} V from VR at the threshold")
    return {"mon_tau_ps": model.pole_ps(AC_HZ, found["mon"]),
            "vx_tau_ps": model.pole_ps(AC_HZ, found["vx"] / found["mon"]),
            "hold_tau_ps": model.pole_ps(AC_HZ, found["hold"] / found["vx"])}


def monitor_poles(env, folder):
    return poles_from_log(loop.simulate(folder, "poles", poles_deck(env)))


# ------------------------------------------------------------------
# Laser current of the output stage
# ------------------------------------------------------------------
def laser_deck(env):
    stop_ns = bit_time(len(BITS)) * 1e9
    return f"""* model bench, laser current at code {CODE}
.include {env['header']}
.include {env['netlist']}
.include {ROOT}/benches/models/laser.sp

Vdd     vdd     0       {{vdd}}
Vddl    vddl    0       {{vddl}}

Vtxp    txps    0       pwl(
{mon_deck.data_pwl(BITS, "{vdd}", "0")})
Rtxp    txps    txp     100
Vtxn    txns    0       pwl(
{mon_deck.data_pwl(BITS, "0", "{vdd}")})
Rtxn    txns    txn     100
Vben    bens    0       pwl(0 0 {mon_deck.BEN_PS - 50:.0f}p 0 {mon_deck.BEN_PS + 50:.0f}p {{vdd}})
Rben    bens    ben     100

{mon_deck.output_stage(1)}
.tran 5p {stop_ns:.3f}n 0 10p

.control
save v(li_1) v(pd_1)
run
set wr_singlescale
set wr_vecnames
wrdata laser.txt v(li_1) v(pd_1)
.endc
.end
"""


def zero_start(time, photo):
    """Photocurrent held at its zero level until the third bit.

    The pre-bias turns on up to 1.7 ns after BEN, and mon_fe oscillates
    at ff_hot while the monitor current is near zero, so the threshold
    runs start from the zero level instead of from a laser that is off.
    """
    start = bit_time(STEADY_BIT)
    level = sample(time, photo, start)
    return numpy.where(time < start, level, photo)


def laser(env, folder):
    """Laser pole, falling edge after the isolated one and the photocurrent."""
    loop.simulate(folder, "laser", laser_deck(env))
    table = read(folder / "laser.txt", ["v(li_1)", "v(pd_1)"])
    time, current = table["time"], table["v(li_1)"]
    zero = sample(time, current, bit_time(ZERO_BIT))
    one = sample(time, current, bit_time(ONE_BIT))
    rise = model.edge(time, current, bit_time(6.5), zero, one)
    fall = model.edge(time, current, bit_time(13.5), one, zero)
    isolated = model.edge(time, current, bit_time(16.5), one, zero)
    tau = (model.edge_tau_ps(rise) + model.edge_tau_ps(fall)) / 2
    return {
        "laser_tau_ps": tau,
        "fall": isolated[1],
        "one_ma": one * 1e3,
        "zero_ma": zero * 1e3,
        "photo": (time, zero_start(time, table["v(pd_1)"])),
        "photo_one": sample(time, table["v(pd_1)"], bit_time(ONE_BIT)),
    }


# ------------------------------------------------------------------
# Transistor thresholds
# ------------------------------------------------------------------
def monitor_copy(name, gain):
    return f"""* {name}
G{name}    vddl  mon{name}  pd 0 {gain:.9g}
C{name}    mon{name}  vddl  0.3p
Iref{name} vdd   iref{name} {REFERENCE_UA}u
Xsink{name}   ibm{name} ibn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfront{name}  mon{name} iref{name} ibm{name} vx{name} vr{name} vdd 0 mon_fe
Xlatch{name}  vx{name} vr{name} track{name} dec{name} vdd 0 mon_latch
Xstrobe{name} clk txp txn arm rst{name} track{name} wclk{name} fired{name} vdd 0 strobe_gen
Ctrack{name}  track{name} 0     10f
Cdec{name}    dec{name}   0     15f
Vrst{name}    rsts{name}  0     pwl(0 0 {reset_release(name) - 50:.0f}p 0 {reset_release(name) + 50:.0f}p {{vdd}})
Rrst{name}    rsts{name}  rst{name}  100
"""


def reset_release(name):
    """Half a bit before the clock edge that ends the read bit, so the
    first strobe falls at the end of that bit."""
    return mon_deck.RESET_PS + (READS[name] + 1) * BIT_PS


def photo_pwl(photo):
    time, value = model.simplify(*photo, tolerance=2e-9)
    words = [f"{t * 1e12:.3f}p {v:.6e}" for t, v in zip(time, value)]
    return "\n".join("+ " + " ".join(words[i:i + 4]) for i in range(0, len(words), 4))


def threshold_deck(env, photo, gains):
    stop_ns = (clock_edge(max(READS.values()) + 1) + READ_S) * 1e9 + 0.4
    copies = "\n".join(monitor_copy(name, gains[name]) for name in READS)
    saved = " ".join(f"v(track{name}) v(dec{name})" for name in READS)
    return f"""* model bench, monitor thresholds
.include {env['header']}
.include {env['netlist']}
.include {ROOT}/benches/stimulus/prbs7.inc

Vdd     vdd     0       {{vdd}}
Vddl    vddl    0       {{vddl}}

* The data feeds the strobe gates alone, and the photocurrent of the
* output stage's own run stands for the laser, 1 V per A.
Vtxp    txps    0       pwl(
{mon_deck.data_pwl(BITS, "{vdd}", "0")})
Rtxp    txps    txp     100
Vtxn    txns    0       pwl(
{mon_deck.data_pwl(BITS, "0", "{vdd}")})
Rtxn    txns    txn     100
Vpd     pd      0       pwl(
{photo_pwl(photo)})
Xclock  clk     prbs7_clock
Varm    arms    0       {{vdd}}
Rarm    arms    arm     100
{monitor_bias()}

{copies}
.tran 10p {stop_ns:.3f}n 0 50p

.control
save {saved}
run
set wr_singlescale
set wr_vecnames
wrdata threshold.txt {saved}
.endc
.end
"""


def decisions(table, vdd):
    """Decision of each copy after its hold, and the hold instant of
    the isolated one's copy."""
    time = table["time"]
    found, hold = {}, None
    for name, bit in READS.items():
        edge = clock_edge(bit + 1)
        falls = [t for t, _ in crossings(time, table[f"v(track{name})"], vdd / 2, -1)
                 if t > edge - BIT / 2]
        if not falls:
            raise MeasureError(f"copy {name} gave no hold")
        level = sample(time, table[f"v(dec{name})"], falls[0] + READ_S)
        # A latch left undecided this close to its threshold counts as below.
        found[name] = level > 0.8 * vdd
        if name == "isolated":
            hold = falls[0]
    return found, hold


def transistor_thresholds(env, folder, photo, photo_one):
    vdd = float(env["vdd"])
    names = list(READS)
    brackets = [model.Bracket(LOW_SHARE * REFERENCE_UA * 1e-6 / photo_one,
                              HIGH_SHARE * REFERENCE_UA * 1e-6 / photo_one) for _ in names]
    holds = []

    def decide(gains):
        step = len(holds)
        (folder / "threshold.txt").unlink(missing_ok=True)
        loop.simulate(folder, f"threshold_{step}", threshold_deck(env, photo, dict(zip(names, gains))))
        table = read(folder / "threshold.txt",
                     [f"v({kind}{name})" for name in names for kind in ("track", "dec")])
        found, hold = decisions(table, vdd)
        holds.append(hold)
        return [found[name] for name in names]

    gains = model.bisect(decide, brackets, STEPS)
    if max(holds) - min(holds) > 2e-12:
        raise MeasureError(f"the hold instant moved with the photocurrent: {holds}")
    return {name: gain * photo_one * 1e6 for name, gain in zip(names, gains)}, holds[0]


# ------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------
def run_model(folder, program, params, name, **arguments):
    return model.run_model(program, params, folder / f"{name}.log", **arguments)


def model_threshold(folder, program, params, name):
    output = run_model(folder, program, params, f"threshold_{name}", mode="threshold",
                       code=CODE, read=name)
    return model.parse_threshold(output)


def main():
    env = loop.environment()
    figures = []
    folder = pathlib.Path(env["dir"])
    (folder / ".spiceinit").write_text(loop.SPICEINIT)

    # DAC and pre-bias from operating points
    currents = loop.laser_currents(env, folder, [0] + [1 << bit for bit in range(model.CODE_BITS)])
    prebias_ma, units = model.dac_units(currents)

    # poles and hold instant
    poles = monitor_poles(env, folder)
    laser_record = laser(env, folder)
    thresholds, hold = transistor_thresholds(env, folder, laser_record["photo"],
                                             laser_record["photo_one"])
    hold_ps = (hold - laser_record["fall"]) * 1e12

    values = {f"unit_ua_{bit}": unit for bit, unit in enumerate(units)}
    values.update(poles)
    values.update(prebias_ma=prebias_ma, laser_tau_ps=laser_record["laser_tau_ps"],
                  hold_ps=hold_ps, offset_ua=0.0)
    params = folder / "model.params"
    comment = f"block simulations at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}"
    program = model.compile_model(folder / "model_tb.vvp")

    # The offset is the shift that brings the model's run of seven onto
    # the transistors'. Taken as the transistors' threshold less the
    # reference, it would count the end of the run, which the model
    # already sees through its own poles and hold, a second time.
    model.write_params(params, values, comment)
    unshifted = model_threshold(folder, program, params, "run")
    values["offset_ua"] = thresholds["run"] - unshifted
    model.write_params(params, values, comment)
    found = {name: model_threshold(folder, program, params, name) for name in READS}

    for name in model.NAMES:
        figures.append(f"{name} = {values[name]:.4f}")
    for name in READS:
        figures.append(f"transistor_{name}_ua = {thresholds[name]:.3f}")
        figures.append(f"model_{name}_ua = {found[name]:.3f}")

    # settling over the reference span
    worst = 0
    for reference in REFERENCES_UA:
        preset = model.setpoint_code(units, prebias_ma, reference) - PRESET_BELOW
        if preset < 0:
            raise MeasureError(f"the set-point code at {reference:g} uA is below {PRESET_BELOW}")
        output = run_model(folder, program, params, f"settle_{reference:.0f}", mode="bursts",
                           iref=reference, code=preset, bursts=SETTLE_BURSTS)
        codes, _ = model.parse_bursts(output)
        settled = model.settle_bursts(codes)
        figures.append(f"settle_{reference:.0f}_bursts = {settled}")
        worst = max(worst, settled)

    # set-point against mark density
    preset = model.setpoint_code(units, prebias_ma, REFERENCE_UA) - PRESET_BELOW
    setpoints = {}
    for pattern in ("sparse", "dense"):
        output = run_model(folder, program, params, f"density_{pattern}", mode="bursts",
                           iref=REFERENCE_UA, code=preset, bursts=DENSITY_BURSTS, pattern=pattern)
        setpoints[pattern] = model.settled_one_ua(*model.parse_bursts(output))
        figures.append(f"setpoint_{pattern}_ua = {setpoints[pattern]:.3f}")

    figures.append(f"settle_bursts = {worst}")
    figures.append(f"density_pct = {model.density_pct(setpoints['sparse'], setpoints['dense']):.3f}")
    figures.append(f"threshold_err_ua = {model.threshold_error_ua(found, thresholds):.3f}")

    # nothing is printed unless every step gave its figure
    print("\n".join(figures))


if __name__ == "__main__":
    run("model", main)
