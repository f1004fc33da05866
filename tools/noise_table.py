#!/usr/bin/env python3
"""Writes doc/noise-budget.md: the core's input-referred noise at 4 kHz, device by device, at each corner.

For each corner it runs the noise bench through the sign-off tool on the schematic core (signoff sim
signoff/gimchopina.toml noise --corner C --schematic: the extracted core splits and renumbers its devices), then
reruns the deck that the tool wrote (build/.../noise/C/run.sp) with a .noise at 4 kHz only and every
contribution written out, and divides each device's output noise by the gain. Usage: python3 tools/noise_table.py
"""
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.measure import read_raw  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
GROUPS = [  # (label, regex on the contribution's name)
    ("input devices MI (flicker + thermal)", r"xcore\.xmi[pn]\."),
    ("tail devices NT", r"xcore\.xnt[pn]\."),
    ("tail degeneration resistors", r"xcore\.xrt[pn]\."),
    ("RL1", r"xcore\.xrl1"),
    ("source-side sources PS", r"xcore\.xps[pn]\."),
    ("source-side degeneration", r"xcore\.xrs[pn]\."),
    ("drain-hold followers NF and sinks NS", r"xcore\.x(nf|ns|rss)[pn]"),
    ("RL2 and tap strings", r"xcore\.xh[pn]\."),
    ("tail cascodes NC", r"xcore\.xnc[pn]\."),
    ("input chopper switches", r"xchi\."),
    ("trim selector", r"xtrim\."),
    ("buffers srf_buf (in the chopped path)", r"xbuf[pn]\."),
]


def run(corner):
    subprocess.run(["signoff", "sim", "signoff/gimchopina.toml", "noise", "--corner", corner, "--schematic"], cwd=ROOT,
                   check=True, capture_output=True, text=True, timeout=1800)
    d = os.path.join(ROOT, "build", "signoff", "gimchopina.sim.noise", "spec", "noise", corner)
    deck = open(os.path.join(d, "run.sp")).read()
    if "noise v(bop,bon) vd lin 41 3k 5k" not in deck:
        raise SystemExit("noise_table: the noise bench's .noise line changed; update this tool")
    deck = deck.replace("noise v(bop,bon) vd lin 41 3k 5k", "noise v(bop,bon) vd lin 1 4k 4k 1")
    deck = deck.replace("setplot noise1", "setplot noise1\nwrite nb.raw all")
    with open(os.path.join(d, "run_nb.sp"), "w") as fh:
        fh.write(deck)
    # the tool's ngspice settings (.spiceinit) sit in the run's spice/ folder; ngspice reads them from its cwd
    init = os.path.join(ROOT, "build", "signoff", "gimchopina.sim.noise", "spice", ".spiceinit")
    if not os.path.exists(init):
        raise SystemExit(f"noise_table: no {init}")
    shutil.copy(init, os.path.join(d, ".spiceinit"))
    p = subprocess.run(["ngspice", "-b", "run_nb.sp"], cwd=d, capture_output=True, text=True, timeout=1800)
    if p.returncode != 0:
        raise SystemExit(f"noise_table: ngspice failed at {corner}")
    v = read_raw(os.path.join(d, "nb.raw"), plot="noise spectral")
    gain = v["onoise_spectrum"][0].real / v["inoise_spectrum"][0].real
    total = v["inoise_spectrum"][0].real
    contrib = {}
    for k, x in v.items():
        if not k.startswith(("onoise.", "onoise_")) or "spectrum" in k:
            continue
        if re.search(r"(\.(1overf|id|rd|rs|rg|igs|igd|igb|rbdb|rbpb|rbpd|rbps|rbsb)|_1overf|_thermal)$", k):
            continue
        contrib[k] = (x[0].real / gain) ** 2
    return total, contrib


def commit():
    """The checked-out commit, with '+ changes' when the tree is not clean (the report names its run)."""
    h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                       text=True, check=True)
    return h.stdout.strip() + (" + uncommitted changes" if d.stdout.strip() else "")


def group(total, contrib):
    """Rms sum of each group's input-referred contributions (V^2/Hz in, V/rtHz out), and "everything else".
    A contribution in two groups, or contributions whose sum of squares is not the total's square within 2 %,
    stop the table."""
    for k in contrib:
        hits = [label for label, rx in GROUPS if re.search(rx, k)]
        if len(hits) > 1:
            raise SystemExit(f"noise_table: {k} falls in {', '.join(hits)}")
    if not contrib or abs(sum(contrib.values()) / total ** 2 - 1) > 0.02:
        raise SystemExit("noise_table: the contributions do not add up to the total")
    out = {label: math.sqrt(sum(p for k, p in contrib.items() if re.search(rx, k))) for label, rx in GROUPS}
    known = [k for k in contrib if any(re.search(rx, k) for _, rx in GROUPS)]
    out["everything else"] = math.sqrt(sum(p for k, p in contrib.items() if k not in known))
    return out


def main():
    rows = {}
    totals = {}
    for c in CORNERS:
        totals[c], contrib = run(c)
        for label, v in group(totals[c], contrib).items():
            rows.setdefault(label, {})[c] = v
    out = ["# Input-referred noise of the core at 4 kHz, device by device",
           "",
           "Written by tools/noise_table.py from the noise bench (schematic core, choppers held, trim_tap at the",
           "typical code, read after the buffers), one .noise point at 4 kHz per corner. Each entry is the rms sum",
           "of the group's contributions referred to the input in nV/rtHz; the groups add in quadrature to the total.",
           "The row noise averages 3 to 5 kHz on the extracted core, so its figure differs a little from the 4 kHz",
           "total here.",
           f"Run: tools/noise_table.py on commit {commit()} (`signoff sim ... noise` at each corner, then the 4 kHz rerun).",
           "",
           "| group | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, vals in rows.items():
        out.append(f"| {label} | " + " | ".join(f"{1e9 * vals[c]:.1f}" for c in CORNERS) + " |")
    out.append("| **total at 4 kHz** | " + " | ".join(f"**{1e9 * totals[c]:.1f}**" for c in CORNERS) + " |")
    text = "\n".join(out) + "\n"
    open(os.path.join(ROOT, "doc", "noise-budget.md"), "w").write(text)
    print(text)


if __name__ == "__main__":
    main()
