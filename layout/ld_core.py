#!/usr/bin/env python3
# ------------------------------------------------------------------
# ld_core.py  drawn output core, switch, DAC array and gates
# ------------------------------------------------------------------
#   python3 layout/ld_core.py build/layout/ld_core.gds

import math
import sys

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvi": (75, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS = {                    # cut, size, space, margin in the pads
    ("li", "m1"): ("mcon", 0.17, 0.19, 0.06),
    ("m1", "m2"): ("via1", 0.15, 0.17, 0.085),
    ("m2", "m3"): ("via2", 0.20, 0.20, 0.085),
    ("m3", "m4"): ("via3", 0.20, 0.20, 0.09),
}

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

ROWS, COLUMNS = 8, 26       # unit sites, the outer ring dummies
SITE_W, ROW_H = 2.3, 15.4
UNIT_L = 0.5
DAC_FINGER = 3.0            # two fingers make the 6/0.5 unit
PRE_FINGER = 7.5            # two fingers make the 15/0.5 unit
TRACK_PITCH = 0.55
BAND_H = 20.3               # one bit gate
GATE_W = 68.0               # the column of bit gates
GATE_NETS = ["GD0", "GD1", "GD2", "GD3", "GD4", "GD5", "GD6", "GP0", "GP1", "GP2", "GP3"]
GATE_INPUTS = ["CODE0", "CODE1", "CODE2", "CODE3", "CODE4", "CODE5", "CODE6",
               "PRE0", "PRE1", "PRE2", "PRE3"]

# The kit's technology LEF allows 2.8 mA/um on met1 and met2 and
# 6.8 mA/um on met3 and met4 (average, 90 C junction), so 13.2 mA needs
# 4.7 um of met1 or 1.9 um of met3.
TRUNK_VSS = 6.0
TRUNK_T_X = (COLUMNS * SITE_W + 7.0, COLUMNS * SITE_W + 10.0)
TRUNK_A_X = (COLUMNS * SITE_W + 11.5, COLUMNS * SITE_W + 13.5)
TRUNK_B_X = (1.0, 4.0)


def snap(value):
    return round(value / GRID) * GRID


def dbu(value):
    return int(round(snap(value) * 1000))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.shapes = {layer: db.Region() for layer in LAYERS}
        self.ndiff = db.Region()
        self.pdiff = db.Region()
        self.ptap = db.Region()
        self.ntap = db.Region()
        self.hv = db.Region()
        self.lvt = db.Region()
        self.pmos = db.Region()
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        shape = db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))
        self.shapes[layer].insert(shape)
        return shape

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin=0.0):
        """Fill a box with as many cuts as fit, centred."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        width, height = x2 - x1 - 2 * margin, y2 - y1 - 2 * margin
        columns = int(math.floor((width + space) / (size + space) + 1e-9))
        rows = int(math.floor((height + space) / (size + space) + 1e-9))
        if columns < 1 or rows < 1:
            raise ValueError(f"no {layer} fits in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
        left = snap(x1 + margin + (width - columns * size - (columns - 1) * space) / 2)
        bottom = snap(y1 + margin + (height - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal boxes from low to high with cut arrays between them."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for layer in levels:
            self.box(layer, x1, y1, x2, y2)
        for lower, upper in zip(levels, levels[1:]):
            cut, size, space, margin = CUTS[(lower, upper)]
            self.cuts(cut, x1, y1, x2, y2, size, space, margin)

    def via(self, x, y, low, high):
        """Square pads and single cuts at one point, 0.4 um where a via2 or via3 lands."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for layer in levels:
            wide = layer in ("m3", "m4") or (layer == "m2" and "m3" in levels)
            half = 0.2 if wide else 0.16
            self.box(layer, x - half, y - half, x + half, y + half)
        for lower, upper in zip(levels, levels[1:]):
            cut, size, _, _ = CUTS[(lower, upper)]
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.labels.append((layer, x, y, text))

    def write(self, path):
        implants(self)
        for layer, region in self.shapes.items():
            index = self.layout.layer(*LAYERS[layer])
            self.cell.shapes(index).insert(region.merged())
        for layer, x, y, text in self.labels:
            index = self.layout.layer(*LABELS[layer])
            self.cell.shapes(index).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))
        self.layout.write(path)


def closed(region, gap):
    """Region with notches and gaps below gap filled."""
    half = dbu(gap / 2)
    return region.merged().sized(half).sized(-half)


def implants(drawing):
    shapes = drawing.shapes
    nsdm = closed(drawing.ndiff.sized(dbu(0.125)) + drawing.ntap.sized(dbu(0.125)), 0.4)
    psdm = closed(drawing.pdiff.sized(dbu(0.125)) + drawing.ptap.sized(dbu(0.125)), 0.4)
    if not (nsdm & psdm).is_empty():
        raise RuntimeError("n and p implants overlap")
    shapes["nsdm"] += nsdm
    shapes["psdm"] += psdm
    shapes["hvi"] += closed(drawing.hv.sized(dbu(0.2)), 0.75)
    shapes["lvtn"] += closed(drawing.lvt.sized(dbu(0.2)), 0.4)
    shapes["nwell"] += closed(drawing.pmos.sized(dbu(0.2)) + drawing.ntap.sized(dbu(0.2)), 1.3)
    shapes["diff"] += drawing.ndiff + drawing.pdiff
    shapes["tap"] += drawing.ptap + drawing.ntap


# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------


class Mos:
    """Diffusion of nf fingers with contacted regions, gates drawn apart."""

    def __init__(self, d, x, y, w, l, nf, sd, kind="n", flavour=""):
        self.x, self.y, self.l, self.nf = x, y, l, nf
        self.right = snap(x + nf * l + (nf + 1) * sd)
        self.top = snap(y + w)
        diff = db.Box(dbu(x), dbu(y), dbu(self.right), dbu(self.top))
        (d.pdiff if kind == "p" else d.ndiff).insert(diff)
        if kind == "p":
            d.pmos.insert(diff)
        if flavour in ("hv", "native"):
            d.hv.insert(diff)
        if flavour in ("lvt", "native"):
            d.lvt.insert(diff)
        self.centres = [snap(x + k * (sd + l) + sd / 2) for k in range(nf + 1)]
        self.fingers = [snap(x + sd + k * (sd + l)) for k in range(nf)]
        self.stripe = min(max(0.32, sd - 0.1), sd + l - 0.14)

        # source and drain contacts
        li = max(0.17, sd - 0.12)
        for centre in self.centres:
            d.cuts("licon", centre - 0.085, y + 0.06, centre + 0.085, self.top - 0.06, 0.17, 0.17)
            d.box("li", centre - li / 2, y - 0.02, centre + li / 2, self.top + 0.02)
            d.cuts("mcon", centre - 0.085, y + 0.06, centre + 0.085, self.top - 0.06, 0.17, 0.19)
            d.box("m1", centre - self.stripe / 2, y, centre + self.stripe / 2, self.top)

    def gates(self, d, indices=None, side="top", gap=0.2):
        """Poly fingers joined by a contacted bar above or below the diffusion."""
        indices = range(self.nf) if indices is None else indices
        fingers = [self.fingers[k] for k in indices]
        if side == "top":
            near, far, end = self.top + gap, self.top + gap + 0.37, self.y - 0.13
        else:
            near, far, end = self.y - gap, self.y - gap - 0.37, self.top + 0.13
        self.bar_y = snap((near + far) / 2)
        heads = [snap(f + self.l / 2) for f in fingers]
        for finger in fingers:
            d.box("poly", finger, end, finger + self.l, far)
        d.box("poly", min(fingers[0], heads[0] - 0.135), near,
              max(fingers[-1] + self.l, heads[-1] + 0.135), far)
        for head in heads:
            d.box("licon", head - 0.085, self.bar_y - 0.085, head + 0.085, self.bar_y + 0.085)
        d.box("npc", heads[0] - 0.185, near, heads[-1] + 0.185, far)
        self.bar_left = heads[0] - 0.165
        self.bar_right = heads[-1] + 0.165
        return self.bar_y

    def gate_bar(self, d, left=None, right=None):
        """li and met1 over the poly bar, optionally stretched."""
        left = self.bar_left if left is None else left
        right = self.bar_right if right is None else right
        y = self.bar_y
        d.box("li", left, y - 0.085, right, y + 0.085)
        d.cuts("mcon", left, y - 0.085, right, y + 0.085, 0.17, 0.19)
        d.box("m1", left - 0.06, y - 0.16, right + 0.06, y + 0.16)


def tap_strip(d, x1, y1, x2, y2, kind="p", metal=True):
    """Substrate or well tap with contacts and li, and mcon where met1 lands."""
    (d.ptap if kind == "p" else d.ntap).insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
    d.cuts("licon", x1, y1, x2, y2, 0.17, 0.17, 0.12)
    d.box("li", x1, y1, x2, y2)
    if metal:
        d.cuts("mcon", x1, y1, x2, y2, 0.17, 0.19, 0.06)


# ------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------

def assign_sites():
    """Map (row, column) to ("dac", bit), ("pre", bit) or ("dummy", None).

    Sites pair with their mirror through the array centre, so every bit
    with an even count has its centroid on the centre. The pairs are
    taken from the centre outwards and dealt to the bits in proportion,
    so each bit also spreads over every radius. Bit 0 and pre-bias bit 0,
    one unit each, share the pair nearest the centre.
    """
    inner = [(r, c) for r in range(1, ROWS - 1) for c in range(1, COLUMNS - 1)]
    centre_r, centre_c = (ROWS - 1) / 2, (COLUMNS - 1) / 2
    pairs = [p for p in inner if p < (ROWS - 1 - p[0], COLUMNS - 1 - p[1])]
    pairs.sort(key=lambda p: (((p[0] - centre_r) * ROW_H) ** 2
                              + ((p[1] - centre_c) * SITE_W) ** 2, p))
    need = {("dac", b): 2 ** (b - 1) for b in range(1, 7)}
    need.update({("pre", b): 2 ** (b - 1) for b in range(1, 4)})
    total = sum(need.values())
    if total != len(pairs) - 2:
        raise RuntimeError(f"{len(pairs)} site pairs for {total} unit pairs")

    sites = {(r, c): ("dummy", None) for r in range(ROWS) for c in range(COLUMNS)}
    first = pairs[0]
    sites[first] = ("dac", 0)
    sites[(ROWS - 1 - first[0], COLUMNS - 1 - first[1])] = ("pre", 0)
    dealt = {group: 0 for group in need}
    for slot, pair in enumerate(pairs[1:-1]):
        group = max(need, key=lambda g: (need[g] * (slot + 1) / total - dealt[g], need[g]))
        dealt[group] += 1
        sites[pair] = group
        sites[(ROWS - 1 - pair[0], COLUMNS - 1 - pair[1])] = group
    return sites


def tail_band(row_base):
    return (row_base + 1.05, row_base + 3.45)


def prebias_band(row_base):
    """Over the pre-bias fingers only, clear of the tail band."""
    return (row_base + 5.0, row_base + 6.2)


def gate_track(row_base, index):
    return snap(row_base + 9.3 + index * TRACK_PITCH)


def line_x(x0, index):
    return snap(x0 - 1.3 - index * 0.6)


def draw_array(d, x0, y0):
    sites = assign_sites()
    right = x0 + COLUMNS * SITE_W
    top = y0 + ROWS * ROW_H

    # taps and rails
    for row in range(ROWS + 1):
        base = y0 + row * ROW_H
        tap_strip(d, x0 - 0.6, base, right + 0.6, base + 0.5)
        d.box("m1", x0 - 0.6, base - 0.25, right + 6.0, base + 0.75)
    for row in range(ROWS):
        base = y0 + row * ROW_H
        tap_strip(d, x0 - 0.6, base + 0.5, x0 - 0.1, base + ROW_H, metal=False)
        tap_strip(d, right + 0.1, base + 0.5, right + 0.6, base + ROW_H)
    d.box("m1", right + 0.1, y0 - 0.25, right + 0.1 + TRUNK_VSS, top + 0.75)

    for row in range(ROWS):
        base = y0 + row * ROW_H
        t_band, a_band = tail_band(base), prebias_band(base)

        # bands, trunk vias and gate tracks, none in the dummy rows
        if any(sites[(row, c)][0] != "dummy" for c in range(COLUMNS)):
            d.box("m3", x0 + 0.5, t_band[0], x0 + TRUNK_T_X[1], t_band[1])
            d.box("m3", x0 + 0.5, a_band[0], x0 + TRUNK_A_X[1], a_band[1])
            d.stack(x0 + TRUNK_T_X[0], t_band[0], x0 + TRUNK_T_X[1], t_band[1], "m3", "m4")
            d.stack(x0 + TRUNK_A_X[0], a_band[0], x0 + TRUNK_A_X[1], a_band[1], "m3", "m4")
            for index in range(len(GATE_NETS)):
                y = gate_track(base, index)
                d.box("m1", line_x(x0, index) - 0.2, y - 0.16, right - 0.4, y + 0.16)
                d.via(line_x(x0, index), y, "m1", "m2")

        for column in range(COLUMNS):
            kind, bit = sites[(row, column)]
            finger = PRE_FINGER if kind == "pre" else DAC_FINGER
            x = x0 + column * SITE_W + (SITE_W - 1.87) / 2
            unit = Mos(d, x, base + 0.95, finger, UNIT_L, 2, 0.29)
            unit.gates(d)
            if kind != "dummy":
                unit.gate_bar(d)
            source, drain = (unit.centres[0], unit.centres[2]), unit.centres[1]
            for centre in source:
                d.box("m1", centre - 0.16, base + 0.3, centre + 0.16, unit.y)
            if kind == "dummy":
                unit.gate_bar(d, left=unit.centres[0] - 0.085, right=unit.centres[-1] + 0.085)
                for centre in unit.centres:
                    d.box("li", centre - 0.085, unit.top, centre + 0.085, unit.bar_y)
                continue
            band = t_band if kind == "dac" else a_band
            d.stack(drain - 0.2, band[0], drain + 0.2, band[1], "m1", "m3")
            index = bit if kind == "dac" else 7 + bit
            track = gate_track(base, index)
            d.via(drain, unit.bar_y, "m1", "m2")
            d.box("m2", drain - 0.16, unit.bar_y, drain + 0.16, track)
            d.via(drain, track, "m1", "m2")
    return sites


# ------------------------------------------------------------------
# Bit gates
# ------------------------------------------------------------------

GATE_TRACKS = ["BUS", "VB", "BEN", "BIT", "OFF", "MID", "ON"]

# Width and fingers of each device of a bit gate, as in spice/ld_core.sp:
# bus switch to VB, bus switch to VSS, inverter, NAND.
GATE_SIZES = {
    "GD0": {"sb": (3, 1), "sg": (0.5, 1), "ip": (1, 1), "in": (0.5, 1), "np": (1, 1), "nn": (1, 1)},
    "GD1": {"sb": (6, 1), "sg": (1, 1), "ip": (1.5, 1), "in": (0.6, 1), "np": (1, 1), "nn": (1, 1)},
    "GD2": {"sb": (12, 2), "sg": (2, 1), "ip": (3, 1), "in": (1.2, 1), "np": (1, 1), "nn": (1, 1)},
    "GD3": {"sb": (24, 3), "sg": (4, 1), "ip": (6, 2), "in": (2.4, 1), "np": (2, 1), "nn": (2, 1)},
    "GD4": {"sb": (48, 6), "sg": (8, 1), "ip": (12, 3), "in": (4.8, 1), "np": (4, 1), "nn": (4, 1)},
    "GD5": {"sb": (96, 12), "sg": (16, 2), "ip": (24, 6), "in": (9.6, 2), "np": (8, 2), "nn": (8, 1)},
    "GD6": {"sb": (192, 24), "sg": (32, 4), "ip": (48, 12), "in": (19.2, 3), "np": (16, 4), "nn": (16, 2)},
    "GP0": {"sb": (7.5, 1), "sg": (1.25, 1), "ip": (2, 1), "in": (0.75, 1), "np": (1, 1), "nn": (1, 1)},
    "GP1": {"sb": (15, 2), "sg": (2.5, 1), "ip": (4, 1), "in": (1.5, 1), "np": (1.25, 1), "nn": (1.25, 1)},
    "GP2": {"sb": (30, 4), "sg": (5, 1), "ip": (8, 2), "in": (3, 1), "np": (2.5, 1), "nn": (2.5, 1)},
    "GP3": {"sb": (60, 8), "sg": (10, 2), "ip": (16, 4), "in": (6, 1), "np": (5, 2), "nn": (5, 1)},
}

# rows of a band, from its VSS rail
NMOS_Y, PMOS_Y, TRACK_Y = 0.95, 14.5, 10.0
NTAP_Y = 19.0


def band_track(base, net):
    return snap(base + TRACK_Y + GATE_TRACKS.index(net) * TRACK_PITCH)


def regions(first, second, count):
    """Nets of the count + 1 regions of a device that alternates two nets."""
    return [(first, second)[k % 2] for k in range(count + 1)]


def draw_gate(d, x, base, sizes, right):
    """NAND, inverter and bus switches of one bit, in one band.

    Every device is a 5 V one, so the BEN edges that kick OFF and ON over
    VDD reach no 1.8 V gate. The nMOS row sits on the VSS rail and the
    pMOS row under the VDD rail, with every other terminal brought to
    tracks between them. The pMOS devices are placed right of the nMOS
    ones, so that no two stubs share a column.
    """
    def finger(key):
        w, nf = sizes[key]
        return snap(w / nf), nf

    nmos = [  # key, length, flavour, gate, nets of the regions
        ("nn", 0.5, "hv", "BIT", None),
        ("nn", 0.5, "hv", "BEN", None),
        ("in", 0.5, "hv", "OFF", ("VSS", "ON")),
        ("sg", 0.5, "hv", "OFF", ("VSS", "BUS")),
        ("sb", 0.9, "native", "ON", ("VB", "BUS")),
    ]
    pmos = [
        ("np", "BIT", ("VDD", "OFF")),
        ("np", "BEN", ("VDD", "OFF")),
        ("ip", "OFF", ("VDD", "ON")),
    ]
    stubs = {net: [] for net in GATE_TRACKS}
    cursor = x

    for index, (key, length, flavour, gate, pair) in enumerate(nmos):
        w, nf = finger(key)
        if pair is None:
            # the NAND stack: MID between the two, OFF and VSS outside
            pair = ("MID", "OFF") if index == 0 else ("VSS", "MID")
        device = Mos(d, cursor, base + NMOS_Y, w, length, nf, 0.35, "n", flavour)
        device.gates(d)
        device.gate_bar(d, right=device.right + 0.6)
        stub = device.right + 0.45
        d.via(stub, device.bar_y, "m1", "m2")
        d.box("m2", stub - 0.16, device.bar_y, stub + 0.16, band_track(base, gate))
        stubs[gate].append(stub)
        for centre, net in zip(device.centres, regions(*pair, nf)):
            if net == "VSS":
                d.box("m1", centre - 0.16, base + 0.3, centre + 0.16, device.y)
                continue
            pad = device.top - 0.3
            d.via(centre, pad, "m1", "m2")
            d.box("m2", centre - 0.16, pad, centre + 0.16, band_track(base, net))
            stubs[net].append(centre)
        cursor = device.right + 1.0

    for key, gate, pair in pmos:
        w, nf = finger(key)
        device = Mos(d, cursor, base + PMOS_Y, w, 0.5, nf, 0.35, "p", "hv")
        device.gates(d, side="bottom")
        device.gate_bar(d, right=device.right + 0.6)
        stub = device.right + 0.45
        d.via(stub, device.bar_y, "m1", "m2")
        d.box("m2", stub - 0.16, band_track(base, gate), stub + 0.16, device.bar_y)
        stubs[gate].append(stub)
        for centre, net in zip(device.centres, regions(*pair, nf)):
            if net == "VDD":
                d.box("m1", centre - 0.16, device.top, centre + 0.16, base + NTAP_Y + 0.25)
                continue
            pad = device.y + 0.3
            d.via(centre, pad, "m1", "m2")
            d.box("m2", centre - 0.16, band_track(base, net), centre + 0.16, pad)
            stubs[net].append(centre)
        cursor = device.right + 1.0

    if cursor > right:
        raise RuntimeError(f"bit gate is {cursor - x:.2f} um wide, {right - x:.2f} um allowed")

    # tracks and their vias
    for net, columns in stubs.items():
        y = band_track(base, net)
        for column in columns:
            d.via(column, y, "m1", "m2")
        left, end = min(columns) - 0.2, max(columns) + 0.2
        if net == "BIT":
            left = x - 0.3
        d.box("m1", left, y - 0.16, end, y + 0.16)
    return stubs


def draw_gates(d, x0, y0, x_left, x_right):
    lines = {"VSS": 0, "VDD": 1, "VBP": 2, "VBD": 3, "BEN": 4}
    line = {net: snap(x_left - 1.0 - index * 0.8) for net, index in lines.items()}
    bottom, top = {}, {}

    def reach(net, y):
        bottom[net] = min(bottom.get(net, y), y)
        top[net] = max(top.get(net, y), y)

    for index, net in enumerate(GATE_NETS):
        base = y0 + index * BAND_H

        # rails and the n-well of the pMOS row
        tap_strip(d, x_left - 0.2, base, x_right, base + 0.5)
        d.box("m1", line["VSS"] - 0.2, base - 0.15, x_right, base + 0.65)
        d.via(line["VSS"], base + 0.25, "m1", "m2")
        reach("VSS", base + 0.25)
        vdd = base + NTAP_Y + 0.25
        tap_strip(d, x_left - 0.2, base + NTAP_Y, x_right, base + NTAP_Y + 0.5, kind="n")
        d.box("nwell", x_left - 0.55, base + PMOS_Y - 0.4, x_right + 0.35, base + NTAP_Y + 0.85)
        d.box("m1", line["VDD"] - 0.2, vdd - 0.4, x_right, vdd + 0.4)
        d.via(line["VDD"], vdd, "m1", "m2")
        reach("VDD", vdd)

        stubs = draw_gate(d, x_left + 0.5, base, GATE_SIZES[net], x_right)
        supply = "VBD" if net.startswith("GD") else "VBP"
        for track, target in (("BEN", "BEN"), ("VB", supply)):
            y = band_track(base, track)
            d.box("m1", line[target] - 0.2, y - 0.16, min(stubs[track]), y + 0.16)
            d.via(line[target], y, "m1", "m2")
            reach(target, y)

        # bus to its gate line, over met3
        y = band_track(base, "BUS")
        start = max(stubs["BUS"])
        d.via(start, y, "m1", "m3")
        d.box("m3", start - 0.2, y - 0.2, line_x(x0, index) + 0.2, y + 0.2)
        d.via(line_x(x0, index), y, "m2", "m3")
        d.label("m1", x_left + 0.3, band_track(base, "BIT"), GATE_INPUTS[index])

    for net, x in line.items():
        d.box("m2", x - 0.16, bottom[net] - 0.2, x + 0.16, top[net] + 0.2)

    # one thick-oxide region over the whole column
    d.hv.insert(db.Box(dbu(x_left - 0.5), dbu(y0 - 0.2), dbu(x_right + 0.3),
                       dbu(y0 + len(GATE_NETS) * BAND_H)))
    return line, bottom


# ------------------------------------------------------------------
# Switch pair, cascodes and dummy load
# ------------------------------------------------------------------

def draw_switch(d, x, y):
    """Both switches interdigitated P N N P, so their centroids coincide.

    Regions run A T B T A ..., and each band of met3 over the fingers
    collects one net.
    """
    switch = Mos(d, x, y, 10.0, 0.15, 32, 0.6)
    switch.gates(d, [k for k in range(32) if k % 4 in (0, 3)], "top", gap=0.4)
    switch.gate_bar(d)
    d.label("m1", switch.bar_left + 0.2, switch.bar_y, "SWP")
    switch.gates(d, [k for k in range(32) if k % 4 in (1, 2)], "bottom", gap=0.4)
    switch.gate_bar(d)
    d.label("m1", switch.bar_left + 0.2, switch.bar_y, "SWN")

    bands = {"T": (y + 0.3, y + 2.7), "A": (y + 3.6, y + 6.0), "B": (y + 6.9, y + 9.3)}
    for k, centre in enumerate(switch.centres):
        net = "T" if k % 2 else ("A" if k % 4 == 0 else "B")
        low, high = bands[net]
        half = switch.stripe / 2
        d.stack(centre - half, low, centre + half, high, "m1", "m3")
    return switch, bands


def draw_cascode(d, x, y, left):
    cascode = Mos(d, x, y, 10.0, 0.5, 60, 0.4, flavour="hv")
    cascode.gates(d)
    cascode.gate_bar(d, left=left)
    bands = {"source": (y + 0.3, y + 4.3), "drain": (y + 5.7, y + 9.7)}
    for k, centre in enumerate(cascode.centres):
        low, high = bands["drain" if k % 2 else "source"]
        d.stack(centre - 0.2, low, centre + 0.2, high, "m1", "m3")
    return cascode, bands


LOAD_W, LOAD_L, LOAD_HEAD = 5.73, 5.77, 2.16


def draw_load(d, x, y, pitch):
    """Four res_high_po strips, 5.73 by 5.77 um, head slots 0.19 by 2.0 um."""
    heads = []
    for strip in range(4):
        left = x + strip * pitch
        right = left + LOAD_W
        poly = db.Box(dbu(left), dbu(y - LOAD_HEAD), dbu(right), dbu(y + LOAD_L + LOAD_HEAD))
        d.shapes["poly"].insert(poly)
        d.box("polyres", left, y, right, y + LOAD_L)
        region = db.Region(poly)
        d.shapes["rpm"] += region.sized(dbu(0.2))
        d.shapes["psdm"] += region.sized(dbu(0.125))
        d.shapes["npc"] += region.sized(dbu(0.1))
        for low, high in ((y - LOAD_HEAD, y), (y + LOAD_L, y + LOAD_L + LOAD_HEAD)):
            count = int((LOAD_W - 0.4 + 0.52) / 0.71)
            start = snap(left + (LOAD_W - count * 0.19 - (count - 1) * 0.52) / 2)
            for slot in range(count):
                slot_x = start + slot * 0.71
                d.box("licon", slot_x, low + 0.08, slot_x + 0.19, high - 0.08)
            d.box("li", left + 0.2, low, right - 0.2, high)
            d.cuts("mcon", left + 0.2, low, right - 0.2, high, 0.17, 0.19, 0.06)
        heads.append((left + 0.2, right - 0.2))
    return heads


# ------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------

def draw_core(d):
    right = COLUMNS * SITE_W
    top_row = (ROWS - 2) * ROW_H
    trunk_t, trunk_a, trunk_b = TRUNK_T_X, TRUNK_A_X, TRUNK_B_X
    vss_right = right + 0.1 + TRUNK_VSS

    # unit array, with its gate lines on the left
    sites = draw_array(d, 0.0, 0.0)
    d.label("m1", right + 3.0, 0.25, "VSS")

    # switch pair under the array
    switch, switch_bands = draw_switch(d, 20.0, -13.0)
    low, high = switch_bands["T"]
    d.box("m3", switch.x - 0.5, low, trunk_t[1], high)
    d.stack(trunk_t[0], low, trunk_t[1], high, "m3", "m4")
    d.box("m4", trunk_t[0], low, trunk_t[1], tail_band(top_row)[1])
    low, high = switch_bands["A"]
    d.box("m3", switch.x - 0.5, low, trunk_a[1], high)
    d.stack(trunk_a[0], low, trunk_a[1], high, "m3", "m4")
    low, high = switch_bands["B"]
    d.box("m3", trunk_b[0], low, switch.right + 0.5, high)
    d.stack(trunk_b[0], low, trunk_b[1], high, "m3", "m4")
    tap_strip(d, switch.x - 0.8, -14.1, switch.x - 0.3, -2.0, metal=False)
    tap_strip(d, switch.right + 0.3, -14.1, switch.right + 0.8, -2.0, metal=False)

    # cascodes, laser side above the dummy side, with taps between
    for y in (-14.6, -26.6, -38.6):
        tap_strip(d, 4.0, y, vss_right, y + 0.5)
        d.box("m1", 4.0, y - 0.15, vss_right, y + 0.65)
    laser, laser_bands = draw_cascode(d, 5.0, -25.6, left=4.3)
    dummy, dummy_bands = draw_cascode(d, 5.0, -37.6, left=4.3)
    d.label("m1", 5.0, laser.bar_y, "VCAS")
    d.via(4.5, laser.bar_y, "m1", "m2")
    d.via(4.5, dummy.bar_y, "m1", "m2")
    d.box("m2", 4.34, dummy.bar_y, 4.66, laser.bar_y)

    low, high = laser_bands["source"]
    d.box("m3", 4.8, low, trunk_a[1], high)
    d.stack(trunk_a[0], low, trunk_a[1], high, "m3", "m4")
    d.box("m4", trunk_a[0], low, trunk_a[1], prebias_band(top_row)[1])
    low, high = laser_bands["drain"]
    d.box("m3", 4.8, low, laser.right + 0.2, high)
    d.label("m3", laser.right - 1.0, (low + high) / 2, "OUT")
    low, high = dummy_bands["source"]
    d.box("m3", trunk_b[0], low, dummy.right + 0.2, high)
    d.stack(trunk_b[0], low, trunk_b[1], high, "m3", "m4")
    d.box("m4", trunk_b[0], low, trunk_b[1], switch_bands["B"][1])
    load_low, load_high = dummy_bands["drain"]
    d.box("m3", 4.8, load_low, dummy.right + 0.2, load_high)

    # VSS trunk down to the lowest tap
    d.box("m1", right + 0.1, -38.75, vss_right, 0.0)

    # dummy load under the cascodes
    y = -48.0
    heads = draw_load(d, 10.0, y, 7.33)
    for left, end in heads:
        d.stack(left, y - LOAD_HEAD, end, y, "m1", "m3")
        d.stack(left, y + LOAD_L, end, y + LOAD_L + LOAD_HEAD, "m1", "m4")
        d.box("m4", left + 0.3, y + LOAD_L, end - 0.3, load_high)
        d.stack(left + 0.3, load_low, end - 0.3, load_high, "m3", "m4")
    d.box("m3", heads[0][0], y - LOAD_HEAD, heads[-1][1], y)
    d.label("m3", heads[0][0] + 0.5, y - 1.0, "VDDL")

    # bit gates left of the gate lines, band 0 on the bottom rail
    edge = line_x(0.0, len(GATE_NETS) - 1) - 0.8
    lines, bottom = draw_gates(d, 0.0, 0.0, edge - GATE_W, edge)
    d.box("m1", edge, -0.15, -0.6, 0.65)
    for net in ("VDD", "BEN", "VBD", "VBP"):
        d.label("m2", lines[net], bottom[net], net)
    used = [row for row in range(ROWS) if any(sites[(row, c)][0] != "dummy" for c in range(COLUMNS))]
    for index in range(len(GATE_NETS)):
        reach = [band_track(index * BAND_H, "BUS")] + [gate_track(row * ROW_H, index) for row in used]
        d.box("m2", line_x(0.0, index) - 0.16, min(reach) - 0.2, line_x(0.0, index) + 0.16, max(reach) + 0.2)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: ld_core.py OUTPUT.gds")
    drawing = Drawing("ld_core")
    draw_core(drawing)
    drawing.write(sys.argv[1])


if __name__ == "__main__":
    main()
