#!/usr/bin/env python3
# ------------------------------------------------------------------
# characteristics.py  datasheet table from the sign-off figures
# ------------------------------------------------------------------
"""Rewrite the electrical characteristics of doc/datasheet.md.

The table is taken from the values.csv files that `signoff run` leaves
for each configuration, so it must be run after `make test`:

    python3 doc/characteristics.py "RUN NAME"
"""

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
BEGIN = "<!-- characteristics begin -->"
END = "<!-- characteristics end -->"

CONFIGS = [
    ("rodapc", ROOT / "signoff" / "rodapc.toml"),
    ("ld_core", ROOT / "signoff" / "ld_core.toml"),
]

# Conditions stated in place of a locked row's own words, where those
# words describe another measurement than the bench makes. The off time
# ends where the current leaves the band within 10% of its one level, as
# specification section 2.4 defines burst.off_ns.
CONDITIONS = {
    "burst_off": "burst-enable fall until the laser current leaves the band within 10% of its one level",
}

# benches whose deck holds the drawn core in place of its schematic
WITH_CORE = {"eye", "mon", "mon240", "burst", "power", "apc", "reach"}
LOGIC = {"ctrl", "flow"}


class CharacteristicsError(Exception):
    pass


# ------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------

def load(path):
    """Rows of a configuration and of the files it includes."""
    with open(path, "rb") as handle:
        text = tomllib.load(handle)
    rows = list(text.get("spec", []))
    included = text.get("include")
    return (load(ROOT / included) if included else []) + rows


def source(config, row):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model, parameters from the transistors"
    if bench in LOGIC:
        return "logic"
    if config == "ld_core":
        return "extracted core"
    if bench in WITH_CORE:
        return "schematic with the extracted core"
    return "schematic"


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}".strip())
    return ", ".join(parts)


def within(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def figures(path):
    if not path.is_file():
        raise CharacteristicsError(f"{path} is missing; run make test first")
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                corner, *condition = record["where"].split()
                value = float(record["value"])
            except (KeyError, ValueError, AttributeError) as error:
                raise CharacteristicsError(f"{path}: unreadable line {record}") from error
            # Mismatch samples of a row judged sample by sample share one line.
            if len(condition) == 2 and condition[0] == "sample":
                corner, condition = f"{corner} {condition[0]} {condition[1]}", ["samples"]
            key = (record["row"], " ".join(condition))
            found.setdefault(key, {})[corner] = value
    return found


def condition(row):
    return CONDITIONS.get(row["name"], row["about"])


def lines(config, rows, found):
    out = []
    for row in rows:
        keys = sorted(key for key in found if key[0] == row["name"])
        if not keys:
            out.append(f"| {row['name']} | {condition(row)} | | | | {limit(row)} | "
                       f"{source(config, row)} | no figure |")
            continue
        for key in keys:
            values = found[key]
            low, high = min(values.values()), max(values.values())
            typical = f"{values['tt']:g}" if "tt" in values else ""
            if key[1] == "samples":
                name = f"{row['name']} ({len(values)} samples)"
            else:
                name = row["name"] + (f" ({key[1]})" if key[1] else "")
            met = all(within(row, value) for value in values.values())
            if row.get("stretch"):
                status = "stretch, met" if met else "stretch, missed"
            else:
                status = "met" if met else "open"
            out.append(f"| {name} | {condition(row)} | {low:g} | {typical} | {high:g} | "
                       f"{limit(row)} | {source(config, row)} | {status} |")
    return out


def table(run):
    body = [
        f"The figures below were printed by {run}. Minimum and maximum are taken "
        "over the corners at which each row is judged, and the typical value is "
        "the one at tt. This table is written by doc/characteristics.py from the "
        "run's values.csv files.",
        "",
        "| Row | Condition | Minimum | Typical | Maximum | Limit | Netlist | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for config, path in CONFIGS:
        rows = load(path)
        found = figures(ROOT / "build" / "signoff" / config / "spec" / "values.csv")
        body += lines(config, rows, found)
    return "\n".join(body)


def main(arguments):
    if len(arguments) != 1:
        raise CharacteristicsError("usage: characteristics.py RUN_NAME")
    text = DATASHEET.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise CharacteristicsError("the datasheet lacks one pair of characteristics markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    DATASHEET.write_text(head + BEGIN + "\n" + table(arguments[0]) + "\n" + END + tail)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CharacteristicsError as error:
        sys.exit(f"characteristics: {error}")
