#!/usr/bin/env python3
# ------------------------------------------------------------------
# merge.py  parallel fingers of the extracted core as one device
# ------------------------------------------------------------------
# Magic extracts every finger of ld_core as a transistor of its own,
# over 700 of them, and the transient then runs several times longer
# than on the schematic. Dummies, whose terminals share one net, go.
#   python3 layout/merge.py build/extracted/magic/ld_core.spice build/extracted/ld_core.merged.spice

import sys

SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    """An extracted netlist that cannot be merged."""


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    if text and text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


def transistor(words):
    """Nodes, model and parameters of a MOS line, or None for other devices."""
    if len(words) < 6 or "fet" not in words[5]:
        return None
    parameters = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"parameter without a value: {word}")
        try:
            parameters[name.lower()] = parse_value(value)
        except ValueError:
            raise NetlistError(f"parameter {word} is not a number") from None
    for name in ("w", "l"):
        if name not in parameters:
            raise NetlistError(f"{words[0]} has no {name}")
    return words[1:5], words[5], parameters


def merge(lines):
    out, groups, order = [], {}, []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            out.append(line)
            continue
        device = transistor(words)
        if device is None:
            out.append(line)
            continue
        (drain, gate, source, bulk), model, parameters = device
        if drain == gate == source == bulk:
            continue

        # one orientation per group; a flipped finger swaps its areas
        key = (model, gate, bulk, min(drain, source), max(drain, source), round(parameters["l"], 4))
        flipped = drain > source
        if flipped:
            parameters["ad"], parameters["as"] = parameters.get("as", 0.0), parameters.get("ad", 0.0)
            parameters["pd"], parameters["ps"] = parameters.get("ps", 0.0), parameters.get("pd", 0.0)
        if key not in groups:
            groups[key] = {name: 0.0 for name in SUMMED} | {"nf": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        for name in SUMMED:
            group[name] += parameters.get(name, 0.0)
        group["nf"] += int(round(parameters.get("nf", 1)))

    merged = []
    for item in out:
        if isinstance(item, tuple):
            model, gate, bulk, drain, source, length = item
            group = groups[item]
            merged.append(
                f"XM{order.index(item)} {drain} {gate} {source} {bulk} {model}"
                f" w={group['w']:.6g} l={length:.6g} nf={group['nf']}"
                f" ad={group['ad']:.6g} as={group['as']:.6g}"
                f" pd={group['pd']:.6g} ps={group['ps']:.6g}\n")
        else:
            merged.append(item)
    return merged


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED.spice MERGED.spice")
    source, target = sys.argv[1:]
    try:
        with open(source) as handle:
            lines = handle.readlines()
    except OSError as error:
        sys.exit(f"merge.py: {error}")
    if any(line.startswith("+") for line in lines):
        sys.exit("merge.py: continuation lines are not expected in Magic's netlist")
    try:
        merged = merge(lines)
    except NetlistError as error:
        sys.exit(f"merge.py: {error}")
    if not any(line.startswith("XM") for line in merged):
        sys.exit("merge.py: no transistor found")
    with open(target, "w") as handle:
        handle.writelines(merged)


if __name__ == "__main__":
    main()
