#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted netlist into one MOS device each.

Magic extracts every finger of a multi-finger MOS as its own device (ina_core: 471 MOS for 31 in the schematic),
which doubles the run time of the chopped channel benches. Fingers with the same model, gate, bulk, length and
source/drain pair are one device: they are written as one instance with the summed width and junction areas and
nf set to their count, the form of the schematic. Everything else (resistors, MIMs, wiring capacitance) is copied
unchanged. Usage: python3 tools/merge_fingers.py IN.spice OUT.spice
"""
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8\w*)\s+(.*)$", re.I)


def _params(text):
    p = dict((k.lower(), float(v)) for k, v in re.findall(r"(\w+)=([-+\d.eE]+)", text))
    for key in ("w", "l"):
        if key not in p:
            raise ValueError(f"MOS without {key}: {text}")
    return p


def merge(lines):
    out, groups, order = [], {}, []
    for line in lines:
        m = MOS.match(line)
        if not m:
            out.append(("line", line))
            continue
        name, d, g, s, b, model, rest = m.groups()
        p = _params(rest)
        if "nf" in p and p["nf"] != 1:
            raise ValueError(f"{name} already has nf={p['nf']:g}")
        ad, as_, pd, ps = (p.get(k, 0.0) for k in ("ad", "as", "pd", "ps"))
        if d == b or (s != b and s < d):   # one orientation per pair, the source at the bulk where one is
            d, s, ad, as_, pd, ps = s, d, as_, ad, ps, pd
        key = (model, d, g, s, b, round(p["l"], 6))
        if key not in groups:
            groups[key] = {"name": name, "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "n": 0,
                           "finger": p["w"]}
            order.append(key)
            out.append(("mos", key))
        grp = groups[key]
        if abs(p["w"] - grp["finger"]) > 1e-6:
            raise ValueError(f"{name}: finger width {p['w']:g} differs from {grp['finger']:g} in its group")
        for k, v in (("w", p["w"]), ("ad", ad), ("as", as_), ("pd", pd), ("ps", ps)):
            grp[k] += v
        grp["n"] += 1
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        model, d, g, s, b, l = item
        grp = groups[item]
        text.append(f"{grp['name']} {d} {g} {s} {b} {model} ad={grp['ad']:.6g} pd={grp['pd']:.6g} "
                    f"as={grp['as']:.6g} ps={grp['ps']:.6g} w={grp['w']:.6g} l={l:g} nf={grp['n']}")
    return text, len(order)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        lines = open(argv[1]).read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ValueError(f"no subcircuit in {argv[1]}")
        text, count = merge(lines)
    except (OSError, ValueError) as e:
        print(f"merge_fingers: {e}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as fh:
        fh.write("\n".join(text) + "\n")
    print(f"merge_fingers: {count} MOS devices written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
