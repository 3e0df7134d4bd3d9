#!/usr/bin/env python3
# ------------------------------------------------------------------
# apc.py  whole-transmitter closed-loop APC bench
# ------------------------------------------------------------------
"""Run the transmitter with its controller through PRBS7 bursts.

The bench first finds, from the DAC's own currents at this corner, the
lowest code whose one-level monitor current reaches I_ref, loads the
counter four codes below it, and then runs the bursts of
benches/stimulus/bursts.inc with the controller acting.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import apc, stimulus                                  # noqa: E402
from measure.waveform import MeasureError, read, run               # noqa: E402

# ------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------
REFERENCE = 120e-6            # I_ref, A
PRE_CODE = 7                  # 1.4 mA pre-bias
MONITOR_GAIN = 0.08 * 0.3     # photodiode A/W times laser W/A
THRESHOLD = 1e-3              # laser threshold current, A
PRESET_BELOW = 4
SEARCH_CODES = 6              # codes either side of the full-scale estimate

# Input faults of the recorded runs outside CI, chosen by APC_INPUT_FAULT.
# Their preset sits four codes below full scale, so that the run of seven
# bursts shows whether the code saturates and raises SAT_HI.
FAULTS = ("mon_open", "ibias_absent")
FAULT_PRESET = 123

# End-of-life threshold of every run, above the code of the 120 uA
# set-point at every corner
EOL_THRESHOLD = 100

# The recorded runs at the top of the reference span outside CI, chosen
# by APC_REFERENCE_UA=240, take PRE from the application rule
# 5 + I_ref / 60 uA. Their end-of-life threshold is 127, above the
# set-point code at every corner, so that only a saturated code raises EOL.
HIGH_REFERENCE = 240e-6
HIGH_PRE_CODE = 9
HIGH_EOL_THRESHOLD = 127

# Fast start, chosen by APC_FAST_START=1 outside CI: a load of code 0 with
# FAST high, a first burst of 1,024 bits for the search, then two bursts
# of the loop.
FAST_PRESET = 0
FAST_BURSTS = (1024, 128, 128)

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def environment():
    try:
        return {name: os.environ["SIGNOFF_" + name.upper()]
                for name in ("dir", "header", "netlist", "vdd", "vddl")}
    except KeyError as missing:
        raise MeasureError(f"signoff variable {missing} is not set") from None


def input_fault():
    """The input fault of this run, or None for the normal run."""
    fault = os.environ.get("APC_INPUT_FAULT", "")
    if fault and fault not in FAULTS:
        raise MeasureError(f"APC_INPUT_FAULT={fault} is none of {', '.join(FAULTS)}")
    return fault or None


def operating_point():
    """I_ref (A), PRE and EOL_TH of this run."""
    value = os.environ.get("APC_REFERENCE_UA", "")
    if value in ("", "120"):
        return REFERENCE, PRE_CODE, EOL_THRESHOLD
    if value == "240":
        return HIGH_REFERENCE, HIGH_PRE_CODE, HIGH_EOL_THRESHOLD
    raise MeasureError(f"APC_REFERENCE_UA={value} is neither 120 nor 240")


def fast_start():
    """True for the fast-start run."""
    value = os.environ.get("APC_FAST_START", "")
    if value not in ("", "0", "1"):
        raise MeasureError(f"APC_FAST_START={value} is neither 0 nor 1")
    return value == "1"


def fast_pattern():
    """Data and BEN bit lists of the fast-start run, PRBS7 throughout."""
    lead, gap = 64, 32
    sequence = stimulus.prbs7(sum(FAST_BURSTS))
    data, enable = [0] * lead, [0] * lead
    used = 0
    for length in FAST_BURSTS:
        data += sequence[used:used + length] + [0] * gap
        enable += [1] * length + [0] * gap
        used += length
    return data, enable


def fast_stimulus(folder):
    """The run's own burst stimulus, written into its folder."""
    data, enable = fast_pattern()
    path = folder / "fast_bursts.inc"
    blocks = [stimulus.source("burst_data", data),
              stimulus.source("burst_enable", enable, delay_ps=0.0, complementary=False),
              stimulus.clock("burst_clock", len(data) + 8)]
    rule = "* " + "-" * 66
    title = [rule, f"* {path.name}  PRBS7 bursts of the fast-start run", rule,
             "* Written by benches/apc.py into its run folder.", ""]
    path.write_text("\n".join(title) + "\n\n".join(blocks) + "\n")
    return path, data, enable


def search_codes(time, levels, first, last, vdd):
    """Successive codes inside bits first to last, read at every bit centre.

    A reading taken while a code bit switches is skipped, so every change
    shows once. A record that ends before the last bit fails.
    """
    if first >= last:
        raise MeasureError(f"no bits from {first} to {last}")
    centre = apc.START + (last - 0.5) * apc.BIT + apc.LAUNCH
    if centre > time[-1]:
        raise MeasureError(f"the record ends at {time[-1] * 1e9:.1f} ns, before bit {last}")
    found = []
    for index in range(first, last):
        at = apc.START + (index + 0.5) * apc.BIT + apc.LAUNCH
        try:
            code = apc.read_code(time, levels, at, vdd)
        except MeasureError:
            continue
        if not found or found[-1] != code:
            found.append(code)
    if not found:
        raise MeasureError(f"no code could be read from bit {first} to {last}")
    return found


def controller():
    """The compiled controller of this run: the RTL's, or the one that
    APC_CONTROLLER names (the routed netlist of make routed-cosim)."""
    named = os.environ.get("APC_CONTROLLER", "")
    if named:
        program = pathlib.Path(named).resolve()
        if not program.is_file():
            raise MeasureError(f"APC_CONTROLLER={named} is missing")
        return program
    program = ROOT / "build" / "rtl" / "apc_ctrl.vvp"
    if not program.is_file():
        raise MeasureError(f"{program} is missing: run make rtl first")
    return program


def bit_sources(prefix, value, width, vdd):
    """Constant CMOS levels through 100 ohm, bit 0 first."""
    lines = []
    for bit in range(width):
        level = vdd if value >> bit & 1 else 0.0
        lines.append(f"V{prefix}{bit}  {prefix}{bit}_s 0 dc {level:g}")
        lines.append(f"R{prefix}{bit}  {prefix}{bit}_s {prefix}{bit} 100")
    return "\n".join(lines)


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|fatal|aborted", text, re.M | re.I):
        raise MeasureError(f"ngspice failed on {deck}; see {log}")
    return text


# ------------------------------------------------------------------
# DAC currents at this corner
# ------------------------------------------------------------------
def dac_deck(env, codes, pre=PRE_CODE):
    vdd = float(env["vdd"])
    runs = []
    for code in codes:
        alters = "\n".join(f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0:g}"
                           for bit in range(apc.CODE_BITS))
        runs.append(f"{alters}\nop\nlet level = v(li)\n"
                    f"echo \"laser_current {code} $&level\"")
    return f"""* apc bench, DAC currents
.include {env['header']}
.include {env['netlist']}
.include {ROOT}/benches/models/laser.sp
.options reltol=1e-4

Vdd      vdd   0 {{vdd}}
Vddl     vddl  0 {{vddl}}
Iibias   0 ibias 20u
Vmonitor ibm   0 1.0
Vmon     mon   0 1.0
Vtxp     txp_s 0 {{vdd}}
Rtxp     txp_s txp 100
Vtxn     txn_s 0 0
Rtxn     txn_s txn 100
Vben     ben_s 0 {{vdd}}
Rben     ben_s ben 100
{bit_sources('code', 0, apc.CODE_BITS, vdd)}
{bit_sources('pre', pre, 4, vdd)}

xbias    ibias vbd vbp vcas vbn ibm vh vdd vddl 0                    ld_bias
xpredrv  txp txn swp swn vbn vh vdd vddl 0                           ld_predrv
xcore    out swp swn code0 code1 code2 code3 code4 code5 code6
+        pre0 pre1 pre2 pre3 ben vbd vbp vcas vdd vddl 0             ld_core
xlaser   vddl out mon li pd laser

.control
{chr(10).join(runs)}
.endc
.end
"""


def laser_currents(env, folder, codes, pre=PRE_CODE):
    log = simulate(folder, "dac", dac_deck(env, codes, pre))
    found = {int(code): float(value)
             for code, value in re.findall(r"laser_current (\d+) (\S+)", log)}
    if sorted(found) != sorted(codes):
        raise MeasureError(f"DAC run measured codes {sorted(found)} of {sorted(codes)}")
    return found


def lowest_code(env, folder, reference=REFERENCE, pre=PRE_CODE):
    """Lowest code whose one-level monitor current reaches the reference.

    The DAC is not linear enough for its full-scale step alone to give the
    code, so the codes around that estimate are simulated one by one.
    """
    target = THRESHOLD + reference / MONITOR_GAIN
    ends = laser_currents(env, folder, [0, 127], pre)
    step = (ends[127] - ends[0]) / 127
    if step <= 0:
        raise MeasureError("the DAC current does not grow with the code")
    estimate = math.ceil((target - ends[0]) / step)
    window = range(max(estimate - SEARCH_CODES, 1), min(estimate + SEARCH_CODES, 126) + 1)
    near = laser_currents(env, folder, list(window), pre)
    reaching = [code for code in window if near[code] >= target]
    if not reaching or reaching[0] == window[0]:
        raise MeasureError(f"the lowest code is not bracketed near {estimate}: {near}")
    return reaching[0], step


# ------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------
def loop_deck(env, preset, fault=None, fast_bursts=None,
              point=(REFERENCE, PRE_CODE, EOL_THRESHOLD)):
    """The closed-loop deck; fast_bursts names the fast-start run's stimulus
    file, and point holds I_ref, PRE and EOL_TH."""
    reference, pre, eol_threshold = point
    vdd = float(env["vdd"])
    bias = "" if fault == "ibias_absent" else "Iibias   0 ibias 20u"
    # An open MON pin leaves the photodiode shorted across VDDL.
    monitor = "vddl" if fault == "mon_open" else "mon"
    if fast_bursts:
        data, _ = fast_pattern()
        bursts = fast_bursts
    else:
        data, _ = stimulus.bursts(stimulus.BURSTS)
        bursts = f"{ROOT}/benches/stimulus/bursts.inc"
    stop_ns = (stimulus.START_PS + len(data) * stimulus.BIT_PS) / 1000 + 1
    codes = " ".join(f"v(code{bit})" for bit in range(apc.CODE_BITS))
    return f"""* apc bench, closed loop
.include {env['header']}
.include {env['netlist']}
.include {ROOT}/spice/apc_ctrl_cosim.sp
.include {ROOT}/spice/rodapc.sp
.include {ROOT}/benches/models/laser.sp
.include {bursts}

* The loop runs at ngspice's default tolerance and a 20 ps step ceiling,
* twice as fast as the block benches' settings, because its figures are
* whole codes and a mean over many bits. Device bypass skips the many
* bias and DAC devices that sit still, which saves about a quarter of
* the CPU time.
.options reltol=1e-3 bypass=1

Vdd      vdd   0 {{vdd}}
Vddl     vddl  0 {{vddl}}
{bias}
Iiref    0 iref  {reference:g}
Vrst     rst_s 0 pwl(0 0 1.45n 0 1.55n {{vdd}})
Rrst     rst_s rst_n 100
Vload    load_s 0 pwl(0 0 20n 0 20.1n {{vdd}} 40n {{vdd}} 40.1n 0)
Rload    load_s code_ld 100
Vapc     apc_s 0 dc {{vdd}}
Rapc     apc_s apc_en 100
Vfast    fast_s 0 dc {vdd if fast_bursts else 0:g}
Rfast    fast_s fast 100
{bit_sources('code_in', preset, apc.CODE_BITS, vdd)}
{bit_sources('eol_th', eol_threshold, apc.CODE_BITS, vdd)}
{bit_sources('pre', pre, 4, vdd)}

xdata    txd_p txd_n burst_data
xenable  ben burst_enable
xclock   clk burst_clock

xdut     vdd 0 vddl out mon txd_p txd_n clk ben rst_n ibias iref
+        pre0 pre1 pre2 pre3 code_ld code_in0 code_in1 code_in2 code_in3
+        code_in4 code_in5 code_in6 apc_en code0 code1 code2 code3 code4
+        code5 code6 sat_hi sat_lo fast eol_th0 eol_th1 eol_th2 eol_th3
+        eol_th4 eol_th5 eol_th6 eol                                 rodapc
xlaser   vddl out {monitor} li pd laser

.save {codes} v(pd) v(sat_hi) v(sat_lo) v(eol)
.tran 20p {stop_ns:.1f}n

.control
run
set wr_singlescale
set wr_vecnames
wrdata apc.txt {codes} v(pd) v(sat_hi) v(sat_lo) v(eol)
.endc
.end
"""


def main():
    env = environment()
    fault = input_fault()
    point = operating_point()
    reference, pre, _ = point
    folder = pathlib.Path(env["dir"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    program = controller()
    link = folder / "apc_ctrl.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(program)

    fast = fast_start()
    if fault and fast:
        raise MeasureError("APC_INPUT_FAULT and APC_FAST_START cannot be run together")
    if fault:
        preset = FAULT_PRESET
    else:
        lowest, step = lowest_code(env, folder, reference, pre)
        preset = FAST_PRESET if fast else lowest - PRESET_BELOW
        print(f"lsb_ua = {step * 1e6:.3f}")
        print(f"lowest_code = {lowest}")

    if fast:
        bursts, data, enable = fast_stimulus(folder)
    else:
        bursts = None
        data, enable = stimulus.bursts(stimulus.BURSTS)
    simulate(folder, "loop", loop_deck(env, preset, fault, bursts, point))
    vdd = float(env["vdd"])
    names = [f"v(code{bit})" for bit in range(apc.CODE_BITS)]
    table = read(folder / "apc.txt", names + ["v(pd)", "v(sat_hi)", "v(sat_lo)", "v(eol)"])
    levels = [table[name] for name in names]
    if fast:
        history = apc.codes(table["time"], levels, enable, vdd)
        first, last = apc.burst_bounds(enable)[0]
        steps = search_codes(table["time"], levels, first, last, vdd)
        end = table["time"][-1]
        alarm, = apc.flags(table["time"], [table["v(eol)"]], end, vdd)
        print("codes: " + " ".join(str(code) for code in history))
        print("search: " + " ".join(str(code) for code in steps))
        print(f"search_steps = {len(steps) - 1}")
        print(f"search_code = {history[1]}")
        print(f"final_code = {history[-1]}")
        print(f"eol = {alarm}")
        return
    if fault:
        history = apc.codes(table["time"], levels, enable, vdd)
        end = table["time"][-1]
        flags = apc.flags(table["time"], [table["v(sat_hi)"], table["v(sat_lo)"], table["v(eol)"]],
                          end, vdd)
        print(f"input fault: {fault}")
        print("codes: " + " ".join(str(code) for code in history))
        print(f"final_code = {history[-1]}")
        print(f"sat_hi = {flags[0]}")
        print(f"sat_lo = {flags[1]}")
        print(f"eol = {flags[2]}")
        return

    settled, setpoint, history = apc.analyse(
        table["time"], levels, table["v(pd)"], data, enable, vdd, reference)
    end = table["time"][-1]
    saturated, alarm = apc.flags(table["time"], [table["v(sat_hi)"], table["v(eol)"]], end, vdd)
    print("codes: " + " ".join(str(code) for code in history))
    print(f"settle_bursts = {settled}")
    print(f"setpoint_pct = {setpoint:.3f}")
    print(f"sat_hi = {saturated}")
    print(f"eol = {alarm}")


if __name__ == "__main__":
    run("apc", main)
