#!/usr/bin/env python3
# ------------------------------------------------------------------
# mon_deck.py  writes the monitor threshold bench
# ------------------------------------------------------------------
"""Write benches/mon.sp, the isolated-one and run-of-seven bench."""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from measure.stimulus import BIT_PS, LAUNCH_PS, RAMP_PS, START_PS  # noqa: E402

# ------------------------------------------------------------------
# Pattern and operating points
# ------------------------------------------------------------------

# Seven zeros, a run of seven ones read at bit 13, an isolated one read
# at bit 16, and a one followed by a one read at bit 19.
BITS = [0, 0, 0, 0, 0, 0, 0,
        1, 1, 1, 1, 1, 1, 1,
        0, 0, 1, 0, 0, 1, 1, 1]

# strobe group, read bit
READS = {"run": 13, "isolated": 16, "follow": 19}

# operating points of the specification, code and pre-bias
STAGES = {1: (58, 7), 2: (113, 10)}

# copy, output stage, strobe group, reference, label
COPIES = [
    ("a", 1, "isolated", "120e-6", "isolated one, 120 uA"),
    ("b", 1, "run", "120e-6", "run of seven, 120 uA"),
    ("c", 1, "follow", "120e-6", "one followed by a one, 120 uA"),
    ("d", 2, "isolated", "240e-6", "isolated one, 240 uA"),
    ("e", 2, "run", "240e-6", "run of seven, 240 uA"),
]

# The copies at 120 uA and those at 240 uA run as two benches, each
# with its own output stage, so that they share the machine's cores.
BENCHES = {
    "mon":    ("a", "b", "c"),
    "mon240": ("d", "e"),
}

TITLES = {
    "mon":    "monitor threshold of isolated ones and runs of seven",
    "mon240": "monitor threshold of isolated ones at 240 uA",
}

# Each bracket runs from 6% below to 8% above the copy's reference, in
# photocurrent, which leaves room for an isolated one 8% low. A
# threshold outside it fails the bench.
LOW_SHARE = 0.94
HIGH_SHARE = 1.08
STEPS = 8

# DEC is read 1.75 ns after the hold. strobe_gen strobes the first bit
# after reset, so each group leaves reset 500 ps before that bit starts.
BEN_PS = 500.0
RESET_PS = 500.0
READ_PS = 1750.0

# Operating point limits beyond the rails
RAIL_V = 0.05


def data_pwl(bits, true_level, false_level):
    """PWL corners of a bit list launched after the clock."""
    level = bits[0]
    points = [f"0 {true_level if level else false_level}"]
    for index, bit in enumerate(bits[1:], start=1):
        if bit == level:
            continue
        middle = START_PS + index * BIT_PS + LAUNCH_PS
        before, after = (false_level, true_level) if bit else (true_level, false_level)
        points.append(f"{middle - RAMP_PS / 2:.3f}p {before}")
        points.append(f"{middle + RAMP_PS / 2:.3f}p {after}")
        level = bit
    rows = [" ".join(points[i:i + 4]) for i in range(0, len(points), 4)]
    return "\n".join("+ " + row for row in rows)


def bit_sources(stage, code, pre):
    """Code and pre-bias bits of one output stage through 100 ohm."""
    lines = []
    for name, value, width in (("code", code, 7), ("pre", pre, 4)):
        for bit in range(width):
            level = "{vdd}" if value >> bit & 1 else "0"
            lines.append(f"V{name}{bit}_{stage}  {name}{bit}s_{stage}  0  {level}")
            lines.append(f"R{name}{bit}_{stage}  {name}{bit}s_{stage}  {name}{bit}_{stage}  100")
    return "\n".join(lines)


def output_stage(stage):
    code, pre = STAGES[stage]
    codes = " ".join(f"code{bit}_{stage}" for bit in range(7))
    pres = " ".join(f"pre{bit}_{stage}" for bit in range(4))
    return f"""* code {code}, pre-bias {pre}
{bit_sources(stage, code, pre)}
Ibias_{stage}  vdd  ibias_{stage}  20u
Xbias_{stage}  ibias_{stage} vbd_{stage} vbp_{stage} vcas_{stage} vbn_{stage} ibm_{stage} vh_{stage} vdd vddl 0 ld_bias
Xpredrv_{stage}  txp txn swp_{stage} swn_{stage} vbn_{stage} vh_{stage} vdd vddl 0 ld_predrv
Xcore_{stage}  out_{stage} swp_{stage} swn_{stage} {codes}
+  {pres} ben vbd_{stage} vbp_{stage} vcas_{stage} vdd vddl 0 ld_core
Xlaser_{stage}  vddl out_{stage} vddl li_{stage} pd_{stage} laser gain=1
* IBM load of this bias block, a PMOS diode as in mon_fe
Xibm_{stage}  ibm_{stage} ibm_{stage} vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* wire estimates
Cswp_{stage}  swp_{stage}   0  20f
Cswn_{stage}  swn_{stage}   0  20f
Cout_{stage}  out_{stage}   0  100f
Cvbd_{stage}  vbd_{stage}   0  50f
Cvbp_{stage}  vbp_{stage}   0  50f
Cvcas_{stage} vcas_{stage}  0  50f
Cvbn_{stage}  vbn_{stage}   0  30f
Cvh_{stage}   vh_{stage}    0  20f
"""


def monitor_copy(copy, stage, group, reference, label):
    return f"""* {label}
G{copy}       vddl  mon{copy}   pd_{stage} 0 {{g{copy}}}
C{copy}       mon{copy}   vddl  0.3p
Iref{copy}    vdd   iref{copy}  {reference}
Ibias{copy}   vdd   ibias{copy} 20u
Xbias{copy}   ibias{copy} vbd{copy} vbp{copy} vcas{copy} vbn{copy} ibm{copy} vdd vdd vddl 0 ld_bias
Xfront{copy}  mon{copy} iref{copy} ibm{copy} vx{copy} vr{copy} vdd 0 mon_fe
Xlatch{copy}  vx{copy} vr{copy} track{copy} dec{copy} vdd 0 mon_latch
Xstrobe{copy} clk txp txn arm rst_{group} track{copy} wclk{copy} fired{copy} vdd 0 strobe_gen
* wire estimates as in the top level
Cibm{copy}    ibm{copy}   0     20f
Ctrack{copy}  track{copy} 0     10f
Cdec{copy}    dec{copy}   0     15f
Cwclk{copy}   wclk{copy}  0     15f
Cfired{copy}  fired{copy} 0     15f
"""


def reset_release(bit):
    """Release of a reset whose first strobed bit is bit."""
    return START_PS - RESET_PS + bit * BIT_PS


def reset_sources(groups=tuple(READS)):
    """One reset per strobe group, released in the bit before the one
    it reads."""
    lines = []
    for group in groups:
        bit = READS[group]
        release = reset_release(bit)
        lines.append(f"Vrst_{group}  rsts_{group}  0  pwl(0 0 {release - RAMP_PS / 2:.0f}p 0 "
                     f"{release + RAMP_PS / 2:.0f}p {{vdd}})")
        lines.append(f"Rrst_{group}  rsts_{group}  rst_{group}  100")
    return "\n".join(lines)


def bias_nodes(stages=tuple(STAGES)):
    """Nodes of the output stages' bias, with their rail."""
    nodes = []
    for stage in stages:
        nodes += [(f"ibias_{stage}", "vdd"), (f"vbd_{stage}", "vdd"), (f"vbp_{stage}", "vdd"),
                  (f"vbn_{stage}", "vdd"), (f"ibm_{stage}", "vdd"), (f"vcas_{stage}", "vddl")]
    return nodes


def monitor_nodes(copies=tuple(c for c, *_ in COPIES)):
    """Nodes of the monitor copies, each with VDD as its rail."""
    return [(f"{node}{copy}", "vdd") for copy in copies
            for node in ("ibias", "ibm", "iref", "mon", "vx", "vr")]


def operating_check(nodes, analysis, indent="", bench="mon"):
    """Stop when a node lies outside its rails at the operating point,
    after .op or at the start of a transient. A node that was not found
    keeps -999 and fails too."""
    lines = []
    for rail in ("vdd", "vddl"):
        names = " ".join(node for node, their in nodes if their == rail)
        if not names:
            continue
        lines += ["let op_rail = -999"]
        lines += [f"let op_rail = v({rail})" if analysis == "op"
                  else f"meas tran op_rail find v({rail}) at=0"]
        lines += [f"foreach node {names}", "  let op_level = -999"]
        lines += ["  let op_level = v($node)", '  echo "op $node $&op_level"'] if analysis == "op" \
            else ["  meas tran op_level find v($node) at=0"]
        lines += [f"  if op_level lt -{RAIL_V} | op_level gt op_rail + {RAIL_V} | op_rail lt 0",
                  f'    echo "{bench}: $node lies outside its rails at the operating point"',
                  "    quit 1", "  end", "end"]
    return "\n".join(indent + line for line in lines)


def bisection_step(copy, group, bench):
    return f"""  let dn{copy} = v(dec{copy}) / v(vdd)
  let d{copy} = -10
  meas tran d{copy} find dn{copy} at=e_{group}
  if d{copy} lt -5
    echo "{bench}: copy {copy} gave no decision"
    quit 1
  end
  if d{copy} gt 0.5
    set high{copy} = $mid{copy}
  else
    set low{copy} = $mid{copy}
  end"""


def first_copy(group, copies=COPIES):
    return next(c for c, _, g, *_ in copies if g == group)


def figures_120():
    """Figures of the copies at 120 uA, and the hold of the run of
    seven against the laser's falling 50% crossing."""
    zero_ns = (START_PS + 6.5 * BIT_PS + LAUNCH_PS) / 1000
    one_ns = (START_PS + 12.5 * BIT_PS + LAUNCH_PS) / 1000
    run_end = (START_PS + (READS["run"] + 1) * BIT_PS) / 1000
    return f"""let density = 100 * abs(ia - ib) / ib
let follow = 100 * abs(ic - ib) / ib
let iso = 1e6 * ia
let run7 = 1e6 * ib
let next = 1e6 * ic

* hold of the run of seven against the laser's falling 50% crossing
let lz = -1
let lo = -1
meas tran lz find v(li_1) at={zero_ns:.3f}n
meas tran lo find v(li_1) at={one_ns:.3f}n
let lmid = (lz + lo) / 2
let xn = v(txn) / v(vdd)
let lf = -1
let xr = -1
meas tran lf when v(li_1)=lmid fall=1 td={run_end:.3f}n
meas tran xr when xn=0.5 rise=1 td={run_end:.3f}n
if lz le 0 | lo le lz | lf lt 0 | xr lt 0
  echo "mon: the laser edge after the run was not found"
  quit 1
end
let laserfall = (lf - xr) * 1e12
let trackfall = (s_run - xr) * 1e12
let hold = (s_run - lf) * 1e12
echo "iso_ua = $&iso"
echo "run7_ua = $&run7"
echo "one_one_ua = $&next"
echo "density_pct = $&density"
echo "follow_pct = $&follow"
echo "laser_fall_ps = $&laserfall"
echo "track_fall_ps = $&trackfall"
echo "hold_ps = $&hold"
"""


def figures_240():
    """Figures of the copies at 240 uA, and the clamp's levels at VX in
    zeros and in the gap before the burst."""
    zeros_from = (START_PS + 0 * BIT_PS + LAUNCH_PS) / 1000
    zeros_to = (START_PS + 7 * BIT_PS + LAUNCH_PS) / 1000
    gap_ns = BEN_PS / 1000 - 0.05
    return f"""let codes = abs(id - ie) / 1.92e-6
let iso240 = 1e6 * id
let run240 = 1e6 * ie

* clamp levels in zeros and in the gap
let z = -1
let g = -1
let zr = -1
let gr = -1
meas tran z min v(vxd) from={zeros_from:.3f}n to={zeros_to:.3f}n
meas tran zr find v(vrd) at={zeros_to:.3f}n
meas tran g find v(vxd) at={gap_ns:.3f}n
meas tran gr find v(vrd) at={gap_ns:.3f}n
if z lt 0 | g lt 0 | zr lt 0 | gr lt 0
  echo "mon240: a level was not found"
  quit 1
end
let zerodrop = zr - z
let gapdrop = gr - g
echo "iso_240_ua = $&iso240"
echo "run7_240_ua = $&run240"
echo "isolated_240_codes = $&codes"
echo "vx_zeros_v = $&z"
echo "vx_gap_v = $&g"
echo "vr_minus_vx_zeros_v = $&zerodrop"
echo "vr_minus_vx_gap_v = $&gapdrop"
"""


def deck(bench="mon"):
    chosen = [copy for copy in COPIES if copy[0] in BENCHES[bench]]
    names = [c for c, *_ in chosen]
    stages = sorted({stage for _, stage, *_ in chosen})
    groups = [g for g in READS if any(group == g for _, _, group, *_ in chosen)]
    copies = "\n".join(monitor_copy(c, s, g, r, label) for c, s, g, r, label in chosen)
    gains = " ".join(f"g{c}=1" for c in names)
    brackets = "\n".join(
        f"let low{c} = {LOW_SHARE} * {reference} / p{stage}\nset low{c} = $&low{c}\nset low{c}0 = $low{c}\n"
        f"let high{c} = {HIGH_SHARE} * {reference} / p{stage}\nset high{c} = $&high{c}\nset high{c}0 = $high{c}"
        for c, stage, _, reference, _ in chosen)
    middles = "\n".join(
        f"  let mid{c} = ($low{c} + $high{c}) / 2\n  set mid{c} = $&mid{c}\n  alterparam g{c}=$mid{c}"
        for c in names)
    steps = "\n".join(bisection_step(c, read, bench) for c, _, read, *_ in chosen)
    ends = "\n".join(
        f'if $low{c} eq $low{c}0 | $high{c} eq $high{c}0\n'
        f'  echo "{bench}: copy {c} never crossed its threshold"\n  quit 1\nend'
        for c in names)
    one_ns = (START_PS + 12.5 * BIT_PS + LAUNCH_PS) / 1000
    # A one that follows the last read holds it half a bit late.
    last = max(READS[g] for g in groups)
    stop_ns = (START_PS + (last + 1.5) * BIT_PS + READ_PS + 600) / 1000
    strobes = "\n".join(
        f"  let s_{g} = -1\n  meas tran s_{g} when trackn_{g}=0.5 fall=1" for g in groups)
    strobe_levels = "\n".join(
        f"  let trackn_{g} = v(track{first_copy(g, chosen)}) / v(vdd)" for g in groups)
    missing = " | ".join(f"s_{g} lt 0" for g in groups)
    reads = "\n".join(f"  let e_{g} = s_{g} + {READ_PS * 1e-12:.3e}" for g in groups)
    saved = " ".join(f"v(track{first_copy(g, chosen)})" for g in groups)
    levels = " ".join(f"v(pd_{stage})" for stage in stages)
    extra = "v(li_1) v(txn)" if bench == "mon" else "v(vxd) v(vrd)"
    nodes = monitor_nodes(names)
    checked = " ".join(f"v({node})" for node, _ in nodes)
    found = "\n".join(f"let p{stage} = -1\nmeas tran p{stage} find v(pd_{stage}) at={one_ns:.3f}n"
                      for stage in stages)
    unfound = " | ".join(f"p{stage} le 0" for stage in stages)
    stage_decks = "\n".join(output_stage(stage) for stage in stages)
    figures = figures_120() if bench == "mon" else figures_240()
    return f"""rodapc monitor path, {TITLES[bench].replace("monitor threshold of ", "")}
* ------------------------------------------------------------------
* {bench}.sp  {TITLES[bench]}
* ------------------------------------------------------------------
* Generated by benches/mon_deck.py; edit the generator, not this file.
.include benches/stimulus/prbs7.inc
.include benches/models/laser.sp

* ------------------------------------------------------------------
* Supplies, data and burst enable
* ------------------------------------------------------------------
Vdd     vdd     0       {{vdd}}
Vddl    vddl    0       {{vddl}}

* Seven zeros, a run of seven, an isolated one, and a one followed by a
* one. BEN rises at {BEN_PS:.0f} ps, so the operating point is a burst gap.
Vtxp    txps    0       pwl(
{data_pwl(BITS, "{vdd}", "0")})
Rtxp    txps    txp     100
Vtxn    txns    0       pwl(
{data_pwl(BITS, "0", "{vdd}")})
Rtxn    txns    txn     100
Vben    bens    0       pwl(0 0 {BEN_PS - RAMP_PS / 2:.0f}p 0 {BEN_PS + RAMP_PS / 2:.0f}p {{vdd}})
Rben    bens    ben     100

* ------------------------------------------------------------------
* Output stages and lasers
* ------------------------------------------------------------------
{stage_decks}
* ------------------------------------------------------------------
* Monitor paths
* ------------------------------------------------------------------
* Each copy has its own photodiode, a gain on its laser's photocurrent
* with the photodiode's 0.3 pF, its own reference, its own ld_bias for
* the 20 uA sink on IBM as in the transmitter (its VH tied to VDD,
* because only IBM is used), and its own strobe_gen, so that TRACK
* carries one latch.
.param {gains}

{copies}
* ------------------------------------------------------------------
* Strobe chain
* ------------------------------------------------------------------
Xclock  clk     prbs7_clock
Varm    arms    0       {{vdd}}
Rarm    arms    arm     100

* Each strobe group leaves reset in the bit before the one it reads, so
* its first strobed bit is the read bit.
{reset_sources(groups)}

.tran 10p {stop_ns:.2f}n 0 50p

.control
set num_threads=1

* ------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------
* The operating point is a burst gap with no photocurrent. A false one
* has put mon_fe's IREF node thousands of volts above the rails before.
op
{operating_check(bias_nodes(stages) + nodes, "op", bench=bench)}
destroy all
save {saved} v(vdd) {levels} {extra} {" ".join(f"v(dec{c})" for c in names)}
save {checked}

* ------------------------------------------------------------------
* Bisection over the photodiode gains
* ------------------------------------------------------------------
* Each copy reads one strobe, from the SR output after the strobe ends.
* A latch left undecided that close to its threshold counts as below.
* A coarse run at unit gain finds the one levels, which set each
* bracket. The bracket closes to {(HIGH_SHARE - LOW_SHARE) / 2 ** STEPS * 100:.3f}% of the reference in {STEPS}
* steps, below a tenth of a code at 240 uA.
run
{operating_check(nodes, "tran", bench=bench)}
{found}
if {unfound}
  echo "{bench}: the coarse run found no one level"
  quit 1
end
{brackets}
destroy all
set step = 0
while $step lt {STEPS}
{middles}
  reset
  run
{operating_check(nodes, "tran", "  ", bench)}
{strobe_levels}
{strobes}
  if {missing}
    echo "{bench}: a strobe group gave no strobe"
    quit 1
  end
{reads}
{steps}
  if $step lt {STEPS - 1}
    destroy all
  end
  let step = $step + 1
  set step = $&step
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* The settled one level is read again inside bit 12 of the run of
* seven, because the coarse run's vectors went with its plot.
{found}
if {unfound}
  echo "{bench}: a one level was not found"
  quit 1
end

* a threshold at an end of the bracket was never crossed
{ends}
{chr(10).join(f"let i{c} = p{s} * ($low{c} + $high{c}) / 2" for c, s, *_ in chosen)}
{figures}.endc
.end
"""


def main(argv=None):
    check = "--check" in (argv if argv is not None else sys.argv[1:])
    status = 0
    for bench in BENCHES:
        path = HERE / f"{bench}.sp"
        if not check:
            path.write_text(deck(bench))
        elif not path.exists() or path.read_text() != deck(bench):
            print(f"benches/{bench}.sp differs from what benches/mon_deck.py writes", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
