#!/usr/bin/env python3
"""Writes ip/tap_wires.sp, the capacitance of the 64 wires from the core's gain-string taps to trim_tap.

The floorplan puts trim_tap's bottom edge GAP above the core's top edge, shifted sideways to make the wires'
summed length least. Each wire runs from its tap's label in build/gds/ina_core.gds straight up out of the core and
then along to its input on trim_tap's bottom edge (build/gds/trim_tap.gds), so its length is |dx| + |dy|. The
capacitance is FF_PER_UM of that length, a figure for a minimum-width upper-metal wire over the core with
neighbours on both sides. Run after make layout: python3 tools/gen_tap_wires.py
"""
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GAP = 2.0          # um between the core's top edge and trim_tap's bottom edge
FF_PER_UM = 0.2
TAPS = [f"T{side}{k}" for side in "PN" for k in range(32)]


def labels(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 5:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string in TAPS:
                found.setdefault(shape.text_string, (shape.text_dtrans.disp.x, shape.text_dtrans.disp.y))
    missing = sorted(set(TAPS) - set(found))
    if missing:
        raise SystemExit(f"{path}: no label for {', '.join(missing)}")
    return found, top.dbbox()


def lengths(core, core_box, trim, trim_box):
    rise = {n: core_box.top - y + GAP + trim[n][1] - trim_box.bottom for n, (x, y) in core.items()}
    best = None
    for step in range(-4000, 4001):
        shift = step * 0.05
        total = sum(abs(trim[n][0] + shift - core[n][0]) for n in TAPS)
        if best is None or total < best[0]:
            best = (total, shift)
    shift = best[1]
    return shift, {n: abs(trim[n][0] + shift - core[n][0]) + rise[n] for n in TAPS}


def main():
    core, core_box = labels(os.path.join(ROOT, "build", "gds", "ina_core.gds"))
    trim, trim_box = labels(os.path.join(ROOT, "build", "gds", "trim_tap.gds"))
    shift, length = lengths(core, core_box, trim, trim_box)
    out = [
        "* tap_wires: the wiring capacitance of the gain-string taps between ina_core and trim_tap (written by",
        "* tools/gen_tap_wires.py from the two drawn cells; rerun it after either layout changes).",
        f"* trim_tap sits {GAP:g} um above the core, its origin at core x = {shift:.2f} um; each wire is |dx| + |dy| from",
        f"* the tap's label to its input, at {FF_PER_UM:g} fF/um. Lengths {min(length.values()):.0f}-{max(length.values()):.0f} um,"
        f" {sum(length.values()) / len(length):.0f} um on average.",
        ".subckt tap_wires " + " ".join(TAPS[:32]),
        "+ " + " ".join(TAPS[32:]) + " VSS",
    ]
    for n in TAPS:
        out.append(f"C{n} {n} VSS {length[n] * FF_PER_UM:.1f}f $ {length[n]:.0f} um")
    out.append(".ends tap_wires")
    path = os.path.join(ROOT, "ip", "tap_wires.sp")
    with open(path, "w") as fh:
        fh.write("\n".join(out) + "\n")
    print(f"gen_tap_wires: {path}, shift {shift:.2f} um, mean {sum(length.values()) / len(length):.0f} um")


if __name__ == "__main__":
    sys.exit(main())
