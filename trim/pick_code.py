#!/usr/bin/env python3
"""Picks the typical trim code from an .ac sweep of all 32 codes at the typical corner (a stand-in until the
successive-approximation search on the chopped channel exists).

Runs the bench trim_sweep (trim/sweep.sp) through the sign-off tool at the typical corner (tt, 27 C, 1.8 V), so the
core is the drawn one (make extract first) and the other leaves are their schematics, reads the 32 gains it prints,
picks the code whose gain is closest to 10, and writes:
  trim/sweep_tt.txt          the recorded sweep (code, gain, error in %), with the command that made it
  trim/typical_code.spice    .param trim_code=N, read by the channel benches
Usage: python3 trim/pick_code.py [--check]   (--check: run the sweep and compare with the committed files only)
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET = 10.0
LOG = os.path.join(ROOT, "build", "signoff", "gimchopina.sim.trim_sweep", "spec", "trim_sweep", "tt", "run.log")


def parse(text):
    """The 32 gains of a sweep log; anything short of 32 is an error."""
    gains = {int(m.group(1)): float(m.group(2))
             for m in re.finditer(r"^gain_c(\d\d) = ([-+0-9.eE]+)\s*$", text, re.M)}
    if sorted(gains) != list(range(32)):
        raise ValueError(f"sweep gave {len(gains)} of 32 gains")
    return gains


def run_sweep():
    p = subprocess.run(["signoff", "sim", "signoff/gimchopina.toml", "trim_sweep", "--corner", "tt"], cwd=ROOT,
                       capture_output=True, text=True, timeout=3600)
    if p.returncode != 0 or not os.path.exists(LOG):
        sys.stderr.write(p.stdout[-2000:] + p.stderr[-2000:])
        raise SystemExit(f"pick_code: the sweep did not run (signoff exit {p.returncode})")
    try:
        return parse(open(LOG).read())
    except ValueError as e:
        raise SystemExit(f"pick_code: {e}")


def pick(gains):
    """Code whose gain lies closest to the target; ties go to the lower code."""
    if sorted(gains) != list(range(32)):
        raise ValueError("need the gain of every code 0..31")
    return min(range(32), key=lambda c: (abs(gains[c] - TARGET), c))


def main(argv):
    gains = run_sweep()
    code = pick(gains)
    lines = ["# .ac sweep of the trim codes at typical (tt, 1.8 V, 27 C), 40 Hz, choppers held (RST_N low)",
             "# made by: python3 trim/pick_code.py (bench trim_sweep, deck trim/sweep.sp; the core extracted from its",
             "# layout, the other leaves schematic)",
             "# code  gain      error_%"]
    lines += [f"{c:4d}  {g:.5f}  {100 * (g / TARGET - 1):+.3f}" for c, g in sorted(gains.items())]
    lines.append(f"# picked: {code} (gain {gains[code]:.5f}); its neighbours: "
                 + ", ".join(f"{c}: {gains[c]:.5f}" for c in (code - 1, code + 1) if 0 <= c < 32))
    text = "\n".join(lines) + "\n"
    spice = ("* Typical trim code read by the channel benches. Written by trim/pick_code.py: the code whose .ac gain at\n"
             "* 40 Hz (choppers held, typical corner) lies closest to 10, from the sweep recorded in trim/sweep_tt.txt.\n"
             "* It stands until the successive-approximation search on the chopped channel (make trim) replaces it.\n"
             f".param trim_code={code}\n")
    if "--check" in argv:
        old = open(os.path.join(ROOT, "trim", "typical_code.spice")).read()
        print(text, end="")
        return 0 if old == spice else 1
    open(os.path.join(ROOT, "trim", "sweep_tt.txt"), "w").write(text)
    open(os.path.join(ROOT, "trim", "typical_code.spice"), "w").write(spice)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
