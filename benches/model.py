#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py  characterise the blocks and run the model
# ------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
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
ONE_BIT = 12.5

# The bracket runs from 25% below to 50% above the reference, so that a
# hold ten times too slow still reads, and closes to 0.15% of it
# (0.18 uA) in nine steps.
LOW_SHARE, HIGH_SHARE, STEPS = 0.75, 1.5, 9

# The static threshold's bracket is 10% either side of the reference and
# closes to 0.04% of it (0.047 uA) in nine steps. Reset leaves before
# the first clock edge, so bit 0 is strobed and, the data being held at
# one, held on the falling edge in bit 1.
STATIC_SHARE, STATIC_STEPS = 0.10, 9
STATIC_RELEASE_S = 1.5e-9

# Operating point limits beyond the rails
RAIL_V = mon_deck.RAIL_V

# DEC is read 1.75 ns after the hold. The hold pole is read at 300 MHz,
# above the slow pole-zero pairs of the bias nodes with their MIM
# capacitors.
READ_S = 1.75e-9
AC_HZ = 300e6

# The step of the pole run, and the 50% point of its edge
STEP_UA = 10.0
STEP_S = 2.0e-9

# Fast start: a first burst of 1,024 bits with the search, then three
# bursts of the loop, from either end of the counter.
FAST_REFERENCES_UA = (60.0, 120.0, 240.0)
FAST_STARTS = (0, 127)
FAST_FIRST_BITS = 1024
FAST_BURSTS = 4

# Bursts of the model runs: enough after the first step down to average
# the dither of a settled loop. The density runs take 32, because with a
# hold ten times too slow the sparse pattern needs about 20 bursts before
# it first steps down.
SETTLE_BURSTS = 10
DENSITY_BURSTS = 32

BIT = BIT_PS * 1e-12


def bit_time(index):
    """Launch of bit index, 100 ps after its clock edge."""
    return (START_PS + index * BIT_PS + LAUNCH_PS) * 1e-12


def clock_edge(index):
    return (START_PS + index * BIT_PS) * 1e-12


# ------------------------------------------------------------------
# Bias and operating point
# ------------------------------------------------------------------
def monitor_bias(name=""):
    """ld_bias sinks 20 uA from IBM, as in the transmitter."""
    return f"""* VH tied to VDD, because only IBM of this ld_bias is used
Ibias{name}   vdd   ibias{name} 20u
Xbias{name}   ibias{name} vbd{name} vbp{name} vcas{name} vbn{name} ibm{name} vdd vdd vddl 0 ld_bias
Cibm{name}    ibm{name} 0 20f"""


def monitor_nodes(name=""):
    return [(f"{node}{name}", "vdd") for node in ("ibias", "ibm", "iref", "mon", "vx", "vr")]


def operating_point(nodes):
    """Print the operating point and stop the run when a node lies
    outside its rails."""
    return f"op\n{mon_deck.operating_check(nodes, 'op', bench='model')}"


def check_start(table, vdd, nodes):
    """Stop when a node lies outside its rails at the start of a
    transient, which is where a false operating point shows."""
    for node, _ in nodes:
        level = table[f"v({node})"][0]
        if not -RAIL_V <= level <= vdd + RAIL_V:
            raise MeasureError(f"{node} starts the transient at {level:.4g} V, outside the rails")


class Session:
    """One ngspice process that keeps a deck loaded, so that a search
    alters a source and runs again without parsing the deck anew.

    ngspice runs in pipe mode with its output line-buffered, and every
    command is followed by an echo of a mark that ends its output. The
    deck's own .control section runs once, when the deck is sourced.
    """

    MARK = "@@model_bench@@"
    FAILED = re.compile(r"^\s*(ngspice \d+ -> )?\s*(Error|.*fatal|.*aborted|.*too small)", re.I)

    def __init__(self, folder, name, text):
        self.folder = pathlib.Path(folder)
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command(f"source {deck.name}")

    def command(self, text):
        """Output of one command; an error or a dead process fails."""
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise MeasureError(f"ngspice stopped during '{text}'; see {self.log.name}")
            if line.strip().endswith(self.MARK) and not line.strip().startswith("ngspice"):
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        failed = [line for line in lines if self.FAILED.match(line)]
        if failed:
            raise MeasureError(f"ngspice failed on '{text}': {failed[0].strip()}; see {self.log.name}")
        return output

    def transient(self, name, saved):
        """Run the loaded transient and read the saved vectors back."""
        (self.folder / f"{name}.txt").unlink(missing_ok=True)
        self.command("run")
        self.command(f"wrdata {name}.txt {' '.join(saved)}")
        self.command("destroy all")
        return read(self.folder / f"{name}.txt", saved)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("set noaskquit\nquit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# ------------------------------------------------------------------
# Monitor poles
# ------------------------------------------------------------------
def poles_deck(env):
    return f"""* model bench, monitor poles at the threshold
.include {env['header']}
.include {env['netlist']}

Vdd      vdd   0 {{vdd}}
Vddl     vddl  0 {{vddl}}

* photodiode at the threshold, with its own capacitance, and a step of
* {STEP_UA:g} uA up to the threshold with a 60 ps edge
Iph      vddl  mon   dc {REFERENCE_UA}u ac 1
Istep    mon   vddl  pwl(0 0 0.1n 0 0.2n {STEP_UA:g}u {STEP_S * 1e9 - 0.05:g}n {STEP_UA:g}u {STEP_S * 1e9 + 0.05:g}n 0)
Cpd      mon   vddl  0.3p
Iref     vdd   iref  {REFERENCE_UA}u
{monitor_bias()}

Xfront   mon iref ibm vx vr vdd 0 mon_fe
Xlatch   vx vr track dec vdd 0 mon_latch

* latch tracking, TRACK high through its driver's resistance
Vtrack   tracks 0     {{vdd}}
Rtrack   tracks track 100
Ctrack   track 0     10f
Cdec     dec   0     15f
.ic v(xlatch.q)=0 v(xlatch.qb)={{vdd}}

.control
{operating_point(monitor_nodes())}
let vxr = v(vx) - v(vr)
echo "op vx_minus_vr $&vxr"
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let hr = real(v(xlatch.hx) / v(vx))
let hi = imag(v(xlatch.hx) / v(vx))
echo "ac hold $&hr $&hi"
tran 1p {STEP_S * 1e9 + 4:g}n 0 2p
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vx) v(vr)
.endc
.end
"""


def poles_from_log(log):
    """Hold-node pole from the operating point and AC lines of the pole run."""
    found = {name: complex(float(real), float(imaginary))
             for name, real, imaginary in re.findall(r"^ac (\w+) (\S+) (\S+)$", log, re.M)}
    levels = dict(re.findall(r"^op (\w+) (\S+)$", log, re.M))
    if sorted(found) != ["hold"] or "vx_minus_vr" not in levels:
        raise MeasureError(f"the pole run printed {sorted(found)} and {sorted(levels)}")
    difference = float(levels["vx_minus_vr"])
    if not abs(difference) < 0.05:
        raise MeasureError(f"VX sits {difference:.3f} V from VR at the threshold")
    return {"hold_tau_ps": model.pole_ps(AC_HZ, found["hold"])}


def step_poles(time, difference):
    """Two equal poles and a delay that fit the step of VX - VR.

    The front end settles like a chain of several similar poles, so its
    phase at any one frequency overstates its tail. Two poles of tau after
    a delay leave (1 + x) exp(-x) of the step at x = (t - delay) / tau,
    which is 10% at x = 3.890 and 1% at x = 6.638, and the fit is made at
    those two points, where the isolated one is read.
    """
    before = sample(time, difference, STEP_S - 0.1e-9)
    after = sample(time, difference, time[-1])
    if not after - before > 0:
        raise MeasureError("VX - VR did not rise with the photocurrent")
    if abs(after - sample(time, difference, time[-1] - 0.1e-9)) > 1e-3 * (after - before):
        raise MeasureError("VX - VR was still moving at the end of the step run")
    error = (after - difference) / (after - before)
    late = time > STEP_S
    marks = []
    for level in (0.10, 0.01):
        below = numpy.nonzero(late & (error < level))[0]
        if not len(below) or below[0] == 0 or not numpy.all(error[below[0]:] < level * 2):
            raise MeasureError(f"VX - VR never settled within {level:.0%} of its step")
        k = below[0]
        share = (error[k - 1] - level) / (error[k - 1] - error[k])
        marks.append(time[k - 1] + share * (time[k] - time[k - 1]))
    tau = (marks[1] - marks[0]) / (6.638 - 3.890)
    delay = marks[0] - 3.890 * tau - STEP_S
    if not (tau > 0 and delay >= 0):
        raise MeasureError(f"the step gives tau {tau:.3g} s and delay {delay:.3g} s")
    return {"mon_tau_ps": tau * 1e12, "vx_tau_ps": tau * 1e12, "monitor_delay_ps": delay * 1e12}


def monitor_poles(env, folder):
    (folder / "step.txt").unlink(missing_ok=True)
    poles = poles_from_log(loop.simulate(folder, "poles", poles_deck(env)))
    table = read(folder / "step.txt", ["v(vx)", "v(vr)"])
    poles.update(step_poles(table["time"], table["v(vx)"] - table["v(vr)"]))
    return poles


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
{operating_point(mon_deck.bias_nodes([1]))}
destroy all
save v(li_1) v(pd_1) v(txn)
run
set wr_singlescale
set wr_vecnames
wrdata laser.txt v(li_1) v(pd_1) v(txn)
.endc
.end
"""


def laser(env, folder):
    """Laser pole and delay, falling edge after the isolated one, and the
    photocurrent from the start of the run, laser off."""
    loop.simulate(folder, "laser", laser_deck(env))
    table = read(folder / "laser.txt", ["v(li_1)", "v(pd_1)", "v(txn)"])
    time, current = table["time"], table["v(li_1)"]
    zero = sample(time, current, bit_time(ZERO_BIT))
    one = sample(time, current, bit_time(ONE_BIT))
    rise = model.edge(time, current, bit_time(6.5), zero, one)
    fall = model.edge(time, current, bit_time(13.5), one, zero)
    isolated = model.edge(time, current, bit_time(16.5), one, zero)
    tau = (model.edge_tau_ps(rise) + model.edge_tau_ps(fall)) / 2
    vdd = float(env["vdd"])
    data = model.edge(time, table["v(txn)"], clock_edge(17), 0.0, vdd)
    return {
        "laser_tau_ps": tau,
        "laser_delay_ps": model.laser_delay_ps(data[1], isolated[1], tau),
        "fall": isolated[1],
        "fall_after_data_ps": (isolated[1] - data[1]) * 1e12,
        "one_ma": one * 1e3,
        "zero_ma": zero * 1e3,
        "photo": (time, table["v(pd_1)"]),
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
{monitor_bias(name)}
Xfront{name}  mon{name} iref{name} ibm{name} vx{name} vr{name} vdd 0 mon_fe
Xlatch{name}  vx{name} vr{name} track{name} dec{name} vdd 0 mon_latch
Xstrobe{name} clk txp txn arm rst{name} track{name} wclk{name} fired{name} vdd 0 strobe_gen
Ctrack{name}  track{name} 0     10f
Cdec{name}    dec{name}   0     15f
Cwclk{name}   wclk{name}  0     15f
Cfired{name}  fired{name} 0     15f
Vrst{name}    rsts{name}  0     pwl(0 0 {reset_release(name) - 50:.0f}p 0 {reset_release(name) + 50:.0f}p {{vdd}})
Rrst{name}    rsts{name}  rst{name}  100
"""


def reset_release(name):
    """In the bit before the read bit, so the read bit is the first strobed."""
    return mon_deck.reset_release(READS[name])


def photo_pwl(photo):
    time, value = model.simplify(*photo, tolerance=2e-9)
    words = [f"{t * 1e12:.3f}p {v:.6e}" for t, v in zip(time, value)]
    return "\n".join("+ " + " ".join(words[i:i + 4]) for i in range(0, len(words), 4))


def threshold_saved():
    return ([f"v({kind}{name})" for name in READS for kind in ("track", "dec")]
            + [f"v({node})" for name in READS for node, _ in monitor_nodes(name)])


def threshold_deck(env, photo, gains):
    stop_ns = (clock_edge(max(READS.values()) + 1) + READ_S) * 1e9 + 0.4
    copies = "\n".join(monitor_copy(name, gains[name]) for name in READS)
    saved = " ".join(threshold_saved())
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

{copies}
.tran 10p {stop_ns:.3f}n 0 50p

.control
{operating_point([node for name in READS for node in monitor_nodes(name)])}
destroy all
save {saved}
set wr_singlescale
set wr_vecnames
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
    middles = {name: bracket.middle for name, bracket in zip(names, brackets)}
    nodes = [node for name in names for node in monitor_nodes(name)]

    with Session(folder, "threshold", threshold_deck(env, photo, middles)) as spice:
        def decide(gains):
            for name, gain in zip(names, gains):
                spice.command(f"alter g{name} gain = {gain:.9g}")
            table = spice.transient("threshold", threshold_saved())
            check_start(table, vdd, nodes)
            found, hold = decisions(table, vdd)
            holds.append(hold)
            return [found[name] for name in names]

        gains = model.bisect(decide, brackets, STEPS)
    if max(holds) - min(holds) > 2e-12:
        raise MeasureError(f"the hold instant moved with the photocurrent: {holds}")
    return {name: gain * photo_one * 1e6 for name, gain in zip(names, gains)}, holds[0]


# ------------------------------------------------------------------
# Static threshold
# ------------------------------------------------------------------
def static_deck(env, photocurrent):
    stop_ns = (clock_edge(1.5) + 0.5e-9 + READ_S) * 1e9 + 0.2
    return f"""* model bench, static threshold on steady inputs
.include {env['header']}
.include {env['netlist']}
.include {ROOT}/benches/stimulus/prbs7.inc

Vdd     vdd     0       {{vdd}}
Vddl    vddl    0       {{vddl}}

* constant photocurrent with the photodiode's capacitance
Iph     vddl    mon     {photocurrent:.9g}
Cpd     mon     vddl    0.3p
Iref    vdd     iref    {REFERENCE_UA}u
{monitor_bias()}

Xfront  mon iref ibm vx vr vdd 0 mon_fe
Xlatch  vx vr track dec vdd 0 mon_latch
Xstrobe clk txp txn arm rst track wclk fired vdd 0 strobe_gen
Ctrack  track   0       10f
Cdec    dec     0       15f
Cwclk   wclk    0       15f
Cfired  fired   0       15f

* data held at one
Xclock  clk     prbs7_clock
Vtxp    txps    0       {{vdd}}
Rtxp    txps    txp     100
Vtxn    txns    0       0
Rtxn    txns    txn     100
Varm    arms    0       {{vdd}}
Rarm    arms    arm     100
Vrst    rsts    0       pwl(0 0 {STATIC_RELEASE_S * 1e12 - 50:.0f}p 0 {STATIC_RELEASE_S * 1e12 + 50:.0f}p {{vdd}})
Rrst    rsts    rst     100

.tran 10p {stop_ns:.3f}n 0 50p

.control
{operating_point(monitor_nodes())}
destroy all
save {" ".join(static_saved())}
set wr_singlescale
set wr_vecnames
.endc
.end
"""


def static_saved():
    return ["v(track)", "v(dec)", "v(clk)"] + [f"v({node})" for node, _ in monitor_nodes()]


def static_decision(table, vdd):
    """Decision of the static run, and the hold after the falling clock
    edge in the bit after the strobed one, in ps."""
    time = table["time"]
    falls = [t for t, _ in crossings(time, table["v(track)"], vdd / 2, -1) if t > clock_edge(0)]
    if not falls:
        raise MeasureError("the static run gave no hold")
    edges = [t for t, _ in crossings(time, table["v(clk)"], vdd / 2, -1) if t > clock_edge(1)]
    if not edges or edges[0] > clock_edge(2):
        raise MeasureError("the static run has no falling clock edge in bit 1")
    late_ps = (falls[0] - edges[0]) * 1e12
    if late_ps < 0:
        raise MeasureError(f"the hold came {-late_ps:.1f} ps before the falling clock edge")
    level = sample(time, table["v(dec)"], falls[0] + READ_S)
    return level > 0.8 * vdd, late_ps


def static_threshold(env, folder):
    """Photocurrent at which the latch decides above and below alike,
    strobed on steady inputs, in uA, and the hold after the falling edge."""
    vdd = float(env["vdd"])
    holds = []
    bracket = model.Bracket((1 - STATIC_SHARE) * REFERENCE_UA, (1 + STATIC_SHARE) * REFERENCE_UA)

    with Session(folder, "static", static_deck(env, bracket.middle * 1e-6)) as spice:
        def decide(currents):
            spice.command(f"alter iph dc = {currents[0] * 1e-6:.9g}")
            table = spice.transient("static", static_saved())
            check_start(table, vdd, monitor_nodes())
            above, late_ps = static_decision(table, vdd)
            holds.append(late_ps)
            return [above]

        threshold, = model.bisect(decide, [bracket], STATIC_STEPS)
    if max(holds) - min(holds) > 2:
        raise MeasureError(f"the late hold moved with the photocurrent: {holds}")
    return threshold, holds[0]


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

    # poles, laser, static threshold and hold instant
    poles = monitor_poles(env, folder)
    laser_record = laser(env, folder)
    static_ua, late_ps = static_threshold(env, folder)
    thresholds, hold = transistor_thresholds(env, folder, laser_record["photo"],
                                             laser_record["photo_one"])
    hold_ps = (hold - laser_record["fall"]) * 1e12

    # The offset is the static threshold's, from steady inputs, so that
    # neither threshold compared below has set it.
    values = {f"unit_ua_{bit}": unit for bit, unit in enumerate(units)}
    values.update(poles)
    values.update(prebias_ma=prebias_ma, laser_tau_ps=laser_record["laser_tau_ps"],
                  laser_delay_ps=laser_record["laser_delay_ps"], late_ps=late_ps,
                  hold_ps=hold_ps, offset_ua=static_ua - REFERENCE_UA)
    params = folder / "model.params"
    comment = f"block simulations at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}"
    program = model.compile_model(folder / "model_tb.vvp")
    model.write_params(params, values, comment)
    found = {name: model_threshold(folder, program, params, name) for name in READS}

    for name in model.NAMES:
        figures.append(f"{name} = {values[name]:.4f}")
    figures.append(f"laser_fall_ps = {laser_record['fall_after_data_ps']:.2f}")
    figures.append(f"static_threshold_ua = {static_ua:.3f}")
    for name in READS:
        figures.append(f"transistor_{name}_ua = {thresholds[name]:.3f}")
        figures.append(f"model_{name}_ua = {found[name]:.3f}")

    # settling over the reference span
    worst = 0
    settled_codes = {}
    for reference in REFERENCES_UA:
        preset = model.setpoint_code(units, prebias_ma, reference) - PRESET_BELOW
        if preset < 0:
            raise MeasureError(f"the set-point code at {reference:g} uA is below {PRESET_BELOW}")
        output = run_model(folder, program, params, f"settle_{reference:.0f}", mode="bursts",
                           iref=reference, code=preset, bursts=SETTLE_BURSTS)
        codes, _ = model.parse_bursts(output)
        settled = model.settle_bursts(codes)
        settled_codes[reference] = model.settled_code(codes)
        figures.append(f"settle_{reference:.0f}_bursts = {settled}")
        figures.append(f"settled_{reference:.0f}_code = {settled_codes[reference]:.2f}")
        worst = max(worst, settled)

    # fast start against the settled code of normal mode
    fast_bursts, fast_codes = 0, 0.0
    for reference in FAST_REFERENCES_UA:
        for start in FAST_STARTS:
            name = f"fast_{reference:.0f}_{start}"
            output = run_model(folder, program, params, name, mode="bursts", iref=reference,
                               code=start, bursts=FAST_BURSTS, first=FAST_FIRST_BITS, fast=1)
            codes, _ = model.parse_bursts(output)
            settle = model.fast_settle_bursts(codes, settled_codes[reference])
            error = model.fast_setpoint_codes(codes, settle, settled_codes[reference])
            figures.append(f"fast start at {reference:.0f} uA from {start}, codes: "
                           + " ".join(str(code) for code in codes))
            fast_bursts = max(fast_bursts, settle)
            fast_codes = max(fast_codes, error)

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
    figures.append(f"fast_settle_bursts = {fast_bursts}")
    figures.append(f"fast_setpoint_codes = {fast_codes:.2f}")

    # nothing is printed unless every step gave its figure
    print("\n".join(figures))


if __name__ == "__main__":
    run("model", main)
