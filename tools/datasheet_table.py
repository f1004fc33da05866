#!/usr/bin/env python3
"""Writes the figure table of doc/datasheet.md from one sign-off run.

Reads build/signoff/gimchopina/spec/values.csv and report.json of the run (or the folder given), the rows of
signoff/gimchopina.toml and its limits, and replaces the text between the two table markers of doc/datasheet.md.
Usage: python3 tools/datasheet_table.py "RUN LABEL" [RUN_FOLDER]
"""
import csv
import json
import math
import os
import statistics
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "<!-- figure table: written by tools/datasheet_table.py -->"
END = "<!-- end of figure table -->"

# where each bench's figure comes from: the drawn cells' extractions with every other block schematic, schematics alone,
# the model against the extracted channel, or the logic's own tools
SOURCE = {
    "channel": "extracted", "servo_range": "extracted", "cmrr_chop": "extracted", "offset": "extracted",
    "linearity": "extracted", "servo_supply": "extracted", "servo_chop": "extracted", "startup": "extracted",
    "op_core": "extracted", "gain_offset": "extracted", "loop_servo": "extracted", "servo_recover": "extracted", "cmrr": "extracted",
    "noise": "extracted", "loop_core": "extracted", "loop_cmfb": "extracted", "model_trim": "extracted",
    "modes": "extracted", "servo_hold": "extracted", "servo_hold_cm": "extracted", "servo_reenable": "extracted",
    "loop_buf": "extracted", "loop_g1cm": "schematic", "loop_gm2": "schematic", "servo_noise": "schematic",
    "clkgen": "schematic",
    "model": "model and extracted",
    "logic": "Icarus", "flow": "OpenROAD",
}


class TableError(Exception):
    pass


def rows_of(config):
    with open(config, "rb") as f:
        own = tomllib.load(f)
    with open(os.path.join(ROOT, own["include"]), "rb") as f:
        locked = tomllib.load(f)
    return locked.get("spec", []) + own.get("spec", [])


def values_of(path):
    values = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {record.get('row')} at {record.get('where')}: value "
                                 f"{record.get('value')!r}")
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def status_of(report):
    with open(report) as f:
        items = json.load(f)["checks"]["spec"]["items"]
    return {item["name"]: item["status"] for item in items}


def number(x):
    return f"{x:.4g}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return ", ".join(parts)


def table(specs, values, status):
    lines = ["| row | limit | unit | min | typ | max | result | source | bench |",
             "|---|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        if bench not in SOURCE:
            raise TableError(f"row {name}: bench {bench} has no source in SOURCE")
        found = values.get(name, {})
        everything = [v for corner in found.values() for v in corner]
        stretch = " (stretch)" if spec.get("stretch") else ""
        state = status.get(name, "not run")
        if spec.get("stretch") and everything:
            # stretch rows gate nothing, so the run's report leaves them out: judged here against their limits
            inside = all(spec.get("min", -math.inf) <= v <= spec.get("max", math.inf) for v in everything)
            state = "pass" if inside else "fail"
        result = {"pass": "met", "fail": "**missed**", "pending": "**missed** (pending)"}.get(state, f"**{state}**")
        if not everything:
            lines.append(f"| {name}{stretch} | {limit_text(spec)} | {spec.get('unit', '')} | – | – | – | {result} | "
                         f"{SOURCE[bench]} | {bench} |")
            continue
        typical = found.get("tt")
        typ = "–" if not typical else number(typical[0] if len(typical) == 1 else statistics.mean(typical))
        count = f" ({len(everything)} values)" if len(everything) > 3 else ""
        lines.append(f"| {name}{stretch} | {limit_text(spec)} | {spec.get('unit', '')} | {number(min(everything))} | "
                     f"{typ} | {number(max(everything))}{count} | {result} | {SOURCE[bench]} | {bench} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    label = argv[1]
    run = argv[2] if len(argv) > 2 else os.path.join(ROOT, "build", "signoff", "gimchopina")
    try:
        text = table(rows_of(os.path.join(ROOT, "signoff", "gimchopina.toml")),
                     values_of(os.path.join(run, "spec", "values.csv")),
                     status_of(os.path.join(run, "report.json")))
    except (OSError, KeyError, ValueError, TableError) as e:
        raise SystemExit(f"datasheet_table: {e}")
    path = os.path.join(ROOT, "doc", "datasheet.md")
    doc = open(path).read()
    if doc.count(BEGIN) != 1 or doc.count(END) != 1:
        raise SystemExit("datasheet_table: doc/datasheet.md lacks the table markers")
    head, rest = doc.split(BEGIN)
    _, tail = rest.split(END)
    note = f"Run: {label}. Typ is the tt value (the mean of the samples for a row that takes mismatch samples)."
    open(path, "w").write(f"{head}{BEGIN}\n{note}\n\n{text}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
