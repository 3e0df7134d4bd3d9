# ------------------------------------------------------------------
# model.py  parameters and figures of the real-number model
# ------------------------------------------------------------------

import cmath
import math
import pathlib
import re
import subprocess

import numpy

from measure.apc import first_step_down
from measure.waveform import MeasureError, crossings

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "apc_ctrl.sv", ROOT / "model" / "rodapc_model.sv",
           ROOT / "model" / "model_tb.sv"]

# ------------------------------------------------------------------
# Laser and photodiode of the specification
# ------------------------------------------------------------------
THRESHOLD_MA = 1.0
SLOPE_W_A = 0.3
RESPONSIVITY = 0.08
CODE_BITS = 7

NAMES = ([f"unit_ua_{bit}" for bit in range(CODE_BITS)]
         + ["prebias_ma", "laser_tau_ps", "mon_tau_ps", "vx_tau_ps", "hold_tau_ps",
            "laser_delay_ps", "monitor_delay_ps", "late_ps", "hold_ps", "offset_ua"])
TIMES = ("laser_tau_ps", "mon_tau_ps", "vx_tau_ps", "hold_tau_ps", "laser_delay_ps",
         "monitor_delay_ps", "late_ps")


def monitor_ua(laser_ma):
    """Monitor current of a settled laser current."""
    return RESPONSIVITY * SLOPE_W_A * max(laser_ma - THRESHOLD_MA, 0.0) * 1000.0


# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------
def check_params(values):
    names = set(values)
    if names != set(NAMES):
        missing = sorted(set(NAMES) - names)
        unknown = sorted(names - set(NAMES))
        raise MeasureError(f"parameters missing {missing}, unknown {unknown}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is {value}")
    for bit in range(CODE_BITS):
        if values[f"unit_ua_{bit}"] <= 0:
            raise MeasureError(f"unit_ua_{bit} is not positive")
    for name in TIMES:
        if values[name] < 0:
            raise MeasureError(f"{name} is negative")


def write_params(path, values, comment):
    check_params(values)
    lines = [f"# {comment}"]
    lines += [f"{name:<18}{values[name]:.6g}" for name in NAMES]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: not a name and a value")
        name, text = words
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {text} is not a number") from None
    check_params(values)
    return values


# ------------------------------------------------------------------
# DAC
# ------------------------------------------------------------------
def dac_units(currents):
    """Pre-bias in mA and the unit current of each bit in uA.

    currents maps codes 0 and 2**bit to the laser current in A with the
    data at one.
    """
    wanted = [0] + [1 << bit for bit in range(CODE_BITS)]
    missing = [code for code in wanted if code not in currents]
    if missing:
        raise MeasureError(f"the DAC run lacks codes {missing}")
    zero = currents[0]
    if zero <= 0:
        raise MeasureError(f"the pre-bias current is {zero:.4g} A")
    units = [(currents[1 << bit] - zero) * 1e6 for bit in range(CODE_BITS)]
    for bit, unit in enumerate(units):
        if unit <= 0:
            raise MeasureError(f"bit {bit} adds {unit:.4g} uA")
    return zero * 1e3, units


def one_level_ua(units_ua, prebias_ma, code):
    modulation = sum(unit for bit, unit in enumerate(units_ua) if code >> bit & 1)
    return monitor_ua(prebias_ma + modulation / 1000.0)


def setpoint_code(units_ua, prebias_ma, reference_ua):
    """Lowest code whose one level reaches the reference."""
    for code in range(1 << CODE_BITS):
        if one_level_ua(units_ua, prebias_ma, code) >= reference_ua:
            return code
    raise MeasureError(f"no code reaches {reference_ua:g} uA")


# ------------------------------------------------------------------
# Poles and edges
# ------------------------------------------------------------------
def pole_ps(frequency, ratio):
    """Time constant of a transfer with one dominant pole, in ps.

    ratio is the complex output over input, and its phase is taken from
    the sign that it has at DC. tan(-phase) / omega is exact for a
    single pole at any frequency, and near the sum of the time constants
    for a chain of poles well above the frequency.
    """
    if not (frequency > 0 and ratio != 0 and cmath.isfinite(ratio)):
        raise MeasureError(f"no transfer at {frequency:g} Hz: {ratio}")
    if ratio.real < 0:
        ratio = -ratio
    phase = cmath.phase(ratio)
    if not -math.pi / 2 < phase <= 0.0:
        raise MeasureError(f"phase {phase:.4f} rad at {frequency:g} Hz is no lag of one pole")
    return math.tan(-phase) / (2 * math.pi * frequency) * 1e12


def edge(time, value, start, low, high):
    """20%, 50% and 80% times of the first edge after start, from low to high.

    low and high are the settled levels before and after the edge, so a
    falling edge has low above high.
    """
    if low == high:
        raise MeasureError("the edge has no swing")
    direction = 1 if high > low else -1
    times = []
    for share in (0.2, 0.5, 0.8):
        level = low + share * (high - low)
        later = [at for at, _ in crossings(time, value, level, direction) if at >= start]
        if not later:
            raise MeasureError(f"no crossing of {level:.4g} after {start:.4g} s")
        times.append(float(later[0]))
    return tuple(times)


def edge_tau_ps(times):
    """Time constant of a single pole with the edge's 20-80% time."""
    early, _, late = times
    if late <= early:
        raise MeasureError("the edge's 80% point comes before its 20% point")
    return (late - early) / math.log(4) * 1e12


def laser_delay_ps(data_time, fall_time, tau_ps):
    """Start of a single laser pole after the data edge, such that its 50%
    crossing falls where the laser's own does."""
    delay = (fall_time - data_time) * 1e12 - math.log(2) * tau_ps
    if not delay >= 0:
        raise MeasureError(f"the laser crosses 50% {delay:.1f} ps before a pole started at the data edge")
    return delay


def simplify(time, value, tolerance):
    """Corners of a piecewise-linear curve within tolerance of every sample."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value):
        raise MeasureError("a waveform needs two samples or more")
    kept = [0]
    anchor = 0
    index = 1
    while index < len(time) - 1:
        span = slice(anchor + 1, index + 2)
        line = numpy.interp(time[span], [time[anchor], time[index + 1]],
                            [value[anchor], value[index + 1]])
        if numpy.max(numpy.abs(line - value[span])) > tolerance:
            kept.append(index)
            anchor = index
        index += 1
    kept.append(len(time) - 1)
    return time[kept], value[kept]


# ------------------------------------------------------------------
# Threshold search
# ------------------------------------------------------------------
class Bracket:
    """Bisection of a level between a low end read below and a high end read above."""

    def __init__(self, low, high):
        if not low < high:
            raise MeasureError(f"bracket {low:g} to {high:g} is empty")
        self.low, self.high = low, high
        self.start = (low, high)

    @property
    def middle(self):
        return (self.low + self.high) / 2

    def update(self, above):
        if above:
            self.high = self.middle
        else:
            self.low = self.middle

    def result(self):
        """The middle of the closed bracket; an end that never moved fails."""
        if self.low == self.start[0] or self.high == self.start[1]:
            raise MeasureError(f"the threshold lies outside {self.start[0]:g} to {self.start[1]:g}")
        return self.middle


def bisect(decide, brackets, steps):
    """Close several brackets at once. decide takes their middles and
    returns one "above" decision for each."""
    for _ in range(steps):
        decisions = decide([bracket.middle for bracket in brackets])
        if len(decisions) != len(brackets):
            raise MeasureError(f"{len(decisions)} decisions for {len(brackets)} brackets")
        for bracket, above in zip(brackets, decisions):
            bracket.update(above)
    return [bracket.result() for bracket in brackets]


# ------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------
def parse_bursts(text):
    """Codes before each burst and after the last, and each burst's one level."""
    codes, ones = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("code", "one"):
            continue
        if len(words) != 3:
            raise MeasureError(f"model output: cannot read '{line}'")
        try:
            index = int(words[1])
            value = int(words[2]) if words[0] == "code" else float(words[2])
        except ValueError:
            raise MeasureError(f"model output: cannot read '{line}'") from None
        (codes if words[0] == "code" else ones)[index] = value
    count = len(ones)
    if count == 0 or sorted(ones) != list(range(count)) or sorted(codes) != list(range(count + 1)):
        raise MeasureError(f"model output holds {len(codes)} codes and {count} one levels")
    return [codes[index] for index in range(count + 1)], [ones[index] for index in range(count)]


def parse_alarms(text, count):
    """EOL after each burst, from the model's "eol" lines."""
    alarms = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "eol":
            continue
        if len(words) != 3 or words[2] not in ("0", "1") or not words[1].isdigit():
            raise MeasureError(f"model output: cannot read '{line}'")
        alarms[int(words[1])] = int(words[2])
    if sorted(alarms) != list(range(count)):
        raise MeasureError(f"model output holds {len(alarms)} alarm levels for {count} bursts")
    return [alarms[index] for index in range(count)]


def alarm_burst(codes, threshold, bursts=4):
    """Burst after which the end-of-life alarm asserts by its definition.

    codes[n] is the code that burst n runs at, and codes[n + 1] the code
    after its step. A burst counts once the code has stepped down since
    the start of the run, or at once at code 127. None if it never asserts.
    """
    settled, count = False, 0
    for burst in range(len(codes) - 1):
        code = codes[burst]
        count = count + 1 if (settled and code >= threshold) or code == 127 else 0
        if count == bursts:
            return burst
        if codes[burst + 1] < code:
            settled = True
    return None


def parse_threshold(text):
    found = re.findall(r"^threshold_ua (\S+)$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"model output holds {len(found)} thresholds")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"model threshold {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"model threshold is {value}")
    return value


def settle_bursts(codes):
    """Bursts until the code first steps down."""
    return first_step_down(codes)


def settled_one_ua(codes, ones, least=4):
    """Mean one level of the bursts after the first step down."""
    settled = first_step_down(codes)
    after = ones[settled:]
    if len(after) < least:
        raise MeasureError(f"{len(after)} bursts follow the first step down, fewer than {least}")
    return float(numpy.mean(after))


def settled_code(codes, least=3):
    """Mean code from the first step down to the end of a run."""
    settled = first_step_down(codes)
    after = codes[settled:]
    if len(after) < least:
        raise MeasureError(f"{len(after)} codes follow the first step down, fewer than {least}")
    return float(numpy.mean(after))


def fast_settle_bursts(codes, settled):
    """Bursts until the code comes within one of the settled code and stays.

    codes holds the code before the first burst and after each burst. A
    run that ends away from the settled code gives one burst more than
    it ran, because it settles later than any burst it holds.
    """
    if len(codes) < 2:
        raise MeasureError("a fast start needs the code after one burst at least")
    near = [abs(code - settled) <= 1 for code in codes]
    if not near[-1]:
        return len(codes)
    burst = len(codes) - 1
    while burst > 1 and near[burst - 1]:
        burst -= 1
    return burst


def fast_setpoint_codes(codes, settle, settled):
    """Mean code from the settling burst on against the settled code of
    normal mode, in codes. A run that never settled is judged by its last
    code."""
    if not 1 <= settle <= len(codes):
        raise MeasureError(f"burst {settle} is outside a run of {len(codes) - 1} bursts")
    return abs(float(numpy.mean(codes[min(settle, len(codes) - 1):])) - settled)


def density_pct(sparse_ua, dense_ua):
    """Set-point at density 1/8 against 7/8, in percent of the latter."""
    if dense_ua <= 0:
        raise MeasureError(f"the dense set-point is {dense_ua:g} uA")
    return abs(sparse_ua - dense_ua) / dense_ua * 100


def threshold_error_ua(model, transistors):
    """Worse absolute difference over the reads both give."""
    if set(model) != set(transistors) or not model:
        raise MeasureError(f"model reads {sorted(model)} and transistors {sorted(transistors)}")
    return max(abs(model[read] - transistors[read]) for read in model)


# ------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------
def compile_model(program):
    program = pathlib.Path(program)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(s) for s in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return program


def run_model(program, params, log, **arguments):
    """Output of one model run, kept in log; a fatal or error message fails."""
    log = pathlib.Path(log)
    command = ["vvp", "-n", str(program), f"+params={params}"]
    command += [f"+{key}={value}" for key, value in arguments.items()]
    result = subprocess.run(command, cwd=log.parent, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", result.stdout + result.stderr):
        raise MeasureError(f"the model run failed; see {log}")
    return result.stdout
