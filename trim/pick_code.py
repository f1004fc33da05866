#!/usr/bin/env python3
"""Cross-check of the tester trim: the .ac sweep of all 32 codes at the typical corner and the code nearest 10.

Runs the bench trim_sweep (trim/sweep.sp) through the sign-off tool at the typical corner (tt, 27 C, 1.8 V), so the
core is the drawn one (make extract first) and the other leaves are their schematics, reads the 32 gains it prints,
picks the code whose gain is closest to 10, writes the recorded sweep (code, gain, error in %) to trim/sweep_tt.txt,
and compares its pick with the code of the tester trim in trim/typical_code.spice (make trim), which it never writes.
Usage: python3 trim/pick_code.py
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
    typical = re.search(r"^\.param trim_code=(\d+)\s*$", open(os.path.join(ROOT, "trim", "typical_code.spice")).read(),
                        re.M)
    if typical is None:
        raise SystemExit("pick_code: trim/typical_code.spice holds no trim_code")
    lines = ["# .ac sweep of the trim codes at typical (tt, 1.8 V, 27 C), 40 Hz, choppers held (RST_N low)",
             "# made by: python3 trim/pick_code.py (make trim-sweep; bench trim_sweep, deck trim/sweep.sp; the core",
             "# extracted from its layout, the other leaves schematic)",
             "# code  gain      error_%"]
    lines += [f"{c:4d}  {g:.5f}  {100 * (g / TARGET - 1):+.3f}" for c, g in sorted(gains.items())]
    lines.append(f"# nearest to 10: {code} (gain {gains[code]:.5f}); its neighbours: "
                 + ", ".join(f"{c}: {gains[c]:.5f}" for c in (code - 1, code + 1) if 0 <= c < 32))
    lines.append(f"# the tester trim (trim/typical_code.spice) holds code {typical.group(1)}")
    text = "\n".join(lines) + "\n"
    open(os.path.join(ROOT, "trim", "sweep_tt.txt"), "w").write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
