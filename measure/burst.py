# ------------------------------------------------------------------
# burst.py  burst-enable on and off time, off current
# ------------------------------------------------------------------
"""Print burst.on_ns, burst.off_ns, burst.off_ua and burst.rating_v of a run.

The one level is the mean laser current over the last 2 ns before BEN
falls. On time ends when the current enters the band within 10% of it
for good; off time ends when the current leaves that band for good.

The rating figure is the highest voltage between any two terminals of a
1.8 V device of the output stage, from the start of the record to 20 ns
after BEN falls. The devices come from flattening the schematics of the
bench's ld_bias, ld_predrv and ld_core instances, so the probes are
schematic nets, which signoff maps onto an extracted netlist.
"""

import argparse
import itertools
import pathlib
import re
import sys

import numpy

from measure.waveform import MeasureError, crossings, read, run, run_folder, sample

BAND = 0.10
SETTLED_S = 2e-9
OFF_AFTER_S = 20e-9

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "burst.sp"
BLOCKS = ("ld_bias", "ld_predrv", "ld_core")
RATED = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?")
KIT = "sky130_fd_pr__"
TERMINALS = ("d", "g", "s", "b")
GROUND = "0"
PROBES_BEGIN = "* rating probes, written by python3 -m measure.burst --write"
PROBES_END = "* end of rating probes"


def analyse(time, enable, current):
    """On time, off time (s) and laser current 20 ns after BEN falls (A)."""
    middle = (enable.min() + enable.max()) / 2
    edges = crossings(time, enable, middle)
    if [sign for _, sign in edges] != [1, -1]:
        raise MeasureError("BEN must rise once and then fall once")
    (rise, _), (fall, _) = edges
    if time[-1] < fall + OFF_AFTER_S:
        raise MeasureError("the record ends before the off current is taken")

    before = (time >= fall - SETTLED_S) & (time < fall)
    one = float(numpy.mean(current[before]))
    if one <= 0:
        raise MeasureError("no laser current flows during the burst")
    inside = numpy.abs(current - one) <= BAND * one

    burst = (time >= rise) & (time < fall)
    if not inside[burst][-1]:
        raise MeasureError("the current is outside its band when BEN falls")
    outside = numpy.nonzero(burst & ~inside)[0]
    if len(outside) == 0:
        raise MeasureError("the current was inside its band before BEN rose")
    last_out = outside[-1]
    on = band_edge(time, current, one, last_out, last_out + 1) - rise

    after = numpy.nonzero((time >= fall) & inside)[0]
    if len(after) == 0 or after[-1] + 1 >= len(time):
        raise MeasureError("the current never leaves its band after BEN falls")
    last_in = after[-1]
    off = band_edge(time, current, one, last_in, last_in + 1) - fall

    return on, off, sample(time, current, fall + OFF_AFTER_S)


def band_edge(time, current, one, first, second):
    """Time between two samples at which the current meets the band."""
    pair = slice(first, second + 1)
    for level in (one * (1 - BAND), one * (1 + BAND)):
        found = crossings(time[pair], current[pair], level)
        if found:
            return found[0][0]
    raise MeasureError("no band crossing between the given samples")


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

def statements(text):
    """SPICE lines with comments dropped and continuations joined."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MeasureError("a continuation line opens the netlist")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def instance(words):
    """Nodes and model of an X line; parameters after the model are dropped."""
    plain = list(itertools.takewhile(lambda word: "=" not in word, words[1:]))
    if len(plain) < 2:
        raise MeasureError(f"instance {words[0]} has no nodes")
    return [node.lower() for node in plain[:-1]], plain[-1].lower()


def subcircuits(text):
    """Ports and X instances of every subcircuit of a netlist."""
    found, current = {}, None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes, model = instance(words)
            found[current][1].append((keyword, nodes, model))
    if current is not None:
        raise MeasureError(f"subcircuit {current} is not closed")
    return found


def top_instances(text, names):
    """X instances of the deck whose subcircuit is one of names."""
    chosen = []
    for line in statements(text):
        words = line.split()
        if words[0].lower().startswith("x"):
            nodes, model = instance(words)
            if model in names:
                chosen.append((words[0].lower(), nodes, model))
    return chosen


def rated_devices(library, top):
    """Every 1.8 V MOSFET below the top instances, with its nets by terminal.

    Nets are ngspice's flat names (xc.a for net A of instance XC); the
    bench's own nets keep their names, and VSS at the top is node 0.
    """
    devices = []

    def descend(path, nodes, model):
        if RATED.fullmatch(model):
            if len(nodes) != len(TERMINALS):
                raise MeasureError(f"{path} has {len(nodes)} terminals, not 4")
            devices.append((path, model, dict(zip(TERMINALS, nodes))))
            return
        if model.startswith(KIT):
            return
        if model not in library:
            raise MeasureError(f"{path}: no subcircuit {model}")
        ports, children = library[model]
        if len(ports) != len(nodes):
            raise MeasureError(f"{path} gives {len(nodes)} nodes to {len(ports)} ports of {model}")
        outer = dict(zip(ports, nodes))
        for name, inner, child in children:
            flat = [outer.get(node, f"{path}.{node}") for node in inner]
            descend(f"{path}.{name}", flat, child)

    for name, nodes, model in top:
        descend(name, nodes, model)
    return devices


def output_stage():
    """Rated devices of the burst bench's three output-stage blocks."""
    library = {}
    for block in BLOCKS:
        path = ROOT / "spice" / f"{block}.sp"
        if not path.is_file():
            raise MeasureError(f"{path}: no such netlist")
        library.update(subcircuits(path.read_text()))
    top = top_instances(DECK.read_text(), BLOCKS)
    if sorted(model for _, _, model in top) != sorted(BLOCKS):
        raise MeasureError(f"the bench must hold one instance of each of {', '.join(BLOCKS)}")
    devices = rated_devices(library, top)
    if not devices:
        raise MeasureError("the output stage has no 1.8 V device")
    return devices


def probe(net):
    return f"v({net})"


def probe_lines(devices):
    """Deck lines that list every net of the rated devices in a variable."""
    nets = sorted({net for _, _, terminals in devices for net in terminals.values()} - {GROUND})
    return [PROBES_BEGIN, f"set rating_probes = ( {' '.join(probe(net) for net in nets)} )",
            PROBES_END]


def deck_with_probes(text, devices):
    lines = text.splitlines()
    if lines.count(PROBES_BEGIN) != 1 or lines.count(PROBES_END) != 1:
        raise MeasureError(f"{DECK} must hold one block of rating probes")
    first, last = lines.index(PROBES_BEGIN), lines.index(PROBES_END)
    if last < first:
        raise MeasureError(f"{DECK}: the rating probes end before they begin")
    return "\n".join(lines[:first] + probe_lines(devices) + lines[last + 1:]) + "\n"


# ------------------------------------------------------------------
# Rating
# ------------------------------------------------------------------

def worst_rating(time, voltages, devices, stop):
    """Highest voltage between two terminals of any device up to stop.

    voltages maps flat net names to arrays on time; node 0 is ground.
    Returns the voltage, the device and the two nets.
    """
    if not time[0] < stop <= time[-1]:
        raise MeasureError("the record does not reach the end of the rating window")
    window = time <= stop
    best = None
    for path, _, terminals in devices:
        nets = sorted(set(terminals.values()))
        for first, second in itertools.combinations(nets, 2):
            levels = []
            for net in (first, second):
                if net == GROUND:
                    levels.append(numpy.zeros(numpy.count_nonzero(window)))
                elif net in voltages:
                    levels.append(voltages[net][window])
                else:
                    raise MeasureError(f"no waveform of net {net} of {path}")
            peak = float(numpy.max(numpy.abs(levels[0] - levels[1])))
            if best is None or peak > best[0]:
                best = (peak, path, first, second)
    if best is None:
        raise MeasureError("no device has two distinct nets")
    return best


def extracted_name(net):
    """A net's name once its block is an extracted, flattened netlist."""
    block, _, inner = net.partition(".")
    return f"{block}.{inner.replace('.', '_')}" if inner else net


def columns(header, nets):
    """The column of each net, by its schematic name or its extracted one.

    signoff renames the probes of a drawn block's inner nets, so that
    xc.xg0.mid is read as xc.xg0_mid when ld_core is extracted.
    """
    found = {}
    for net in nets:
        for name in (probe(net), probe(extracted_name(net))):
            if name in header:
                found[net] = name
                break
        else:
            raise MeasureError(f"no column {probe(net)} or {probe(extracted_name(net))}")
    return found


def rating(folder, fall):
    devices = output_stage()
    nets = sorted({net for _, _, terminals in devices for net in terminals.values()} - {GROUND})
    path = folder / "rating.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    header = path.read_text().split("\n", 1)[0].split()
    names = columns(header, nets)
    table = read(path, list(names.values()))
    voltages = {net: table[name] for net, name in names.items()}
    return worst_rating(table["time"], voltages, devices, fall + OFF_AFTER_S)


def main():
    folder = run_folder()
    table = read(folder / "burst.txt", ["v(ben)", "v(li)"])
    on, off, current = analyse(table["time"], table["v(ben)"], table["v(li)"])
    middle = (table["v(ben)"].min() + table["v(ben)"].max()) / 2
    fall = crossings(table["time"], table["v(ben)"], middle, -1)[0][0]
    peak, device, first, second = rating(folder, fall)
    print(f"on_ns = {on * 1e9:.3f}")
    print(f"off_ns = {off * 1e9:.3f}")
    print(f"off_ua = {current * 1e6:.3f}")
    print(f"rating_v = {peak:.3f}")
    print(f"worst rating: {device}, {probe(first)} to {probe(second)}")


def probes_command(argv):
    """Write or check the rating probes of the burst deck."""
    parser = argparse.ArgumentParser(prog="python3 -m measure.burst")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--write", action="store_true", help="rewrite the probes of the deck")
    action.add_argument("--check", action="store_true", help="fail if the probes are stale")
    options = parser.parse_args(argv)
    text = DECK.read_text()
    wanted = deck_with_probes(text, output_stage())
    if options.write:
        DECK.write_text(wanted)
    elif text != wanted:
        raise MeasureError(f"{DECK}: rating probes are stale, run python3 -m measure.burst --write")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        run("burst", lambda: probes_command(sys.argv[1:]))
    else:
        run("burst", main)
