#!/usr/bin/env python3
# ------------------------------------------------------------------
# stability.py  mon_fe loop margins with its loops broken
# ------------------------------------------------------------------
"""Break the local loops of mon_fe in a copy of the netlist and run
benches/stability.sp on it."""

import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import apc as loop                                                 # noqa: E402
from measure.waveform import MeasureError, run                     # noqa: E402

# ------------------------------------------------------------------
# Loop breaks
# ------------------------------------------------------------------
# Each break moves the gates of one device group from the return net to
# a new forward net, and joins the two with a 0 V source that the deck
# drives and probes. The group is every device of the model whose gate
# is on the return net.
BREAKS = (
    ("Vbst",   "MON", "MB", "sky130_fd_pr__nfet_01v8_lvt"),   # booster gates
    ("Vhold",  "VG",  "VH", "sky130_fd_pr__pfet_01v8_lvt"),   # holding PMOS
    ("Vshift", "GS",  "GR", "sky130_fd_pr__nfet_03v3_nvt"),   # clamp gate replica
)

PARAMETERS = ("iph", "iref")


def subcircuit(text, name):
    """Start and end offsets of a subcircuit's body in a netlist."""
    start = re.search(rf"^\.subckt\s+{name}\s.*$", text, re.M | re.I)
    if not start:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    end = re.compile(r"^\.ends\b.*$", re.M | re.I).search(text, start.end())
    if not end:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return start.end(), end.start()


def break_loops(text, cell="mon_fe"):
    """The netlist with every loop of BREAKS cut inside the cell."""
    begin, end = subcircuit(text, cell)
    body = text[begin:end]
    nets = {word.upper() for line in body.splitlines()
            if line[:1].upper() == "X" for word in line.split()[1:5]}
    lines = body.splitlines()
    added = []
    for source, back, ahead, model in BREAKS:
        if ahead in nets:
            raise MeasureError(f"{cell} already has a net {ahead}")
        moved = 0
        for number, line in enumerate(lines):
            words = line.split()
            if (len(words) > 5 and words[0][:1].upper() == "X"
                    and words[5].lower() == model and words[2].upper() == back):
                words[2] = ahead
                lines[number] = " ".join(words)
                moved += 1
        if not moved:
            raise MeasureError(f"{cell} has no {model} with its gate on {back}")
        added.append(f"{source} {back} {ahead} 0")
    return text[:begin] + "\n".join(lines + added) + "\n" + text[end:]


def deck(header, netlist):
    """benches/stability.sp behind the kit's header and the broken netlist,
    with the row's parameters repeated after the deck's own."""
    title, body = (HERE / "stability.sp").read_text().split("\n", 1)
    settings = "".join(f".param {name}={os.environ['SIGNOFF_' + name.upper()]}\n"
                       for name in PARAMETERS if "SIGNOFF_" + name.upper() in os.environ)
    body = body.replace("\n.control\n", f"\n{settings}.control\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def main():
    env = loop.environment()
    folder = pathlib.Path(env["dir"])
    (folder / ".spiceinit").write_text(loop.SPICEINIT)
    cells = folder / "broken.spice"
    cells.write_text(break_loops(pathlib.Path(env["netlist"]).read_text()))
    log = loop.simulate(folder, "stability", deck(env["header"], cells))
    figures = re.findall(r"^(\w+ = \S+)$", log, re.M)
    if not figures:
        raise MeasureError("the stability deck printed no figure")
    print("\n".join(figures))


if __name__ == "__main__":
    run("stability", main)
