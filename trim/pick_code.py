#!/usr/bin/env python3
"""Picks the typical trim code from an .ac sweep of all 32 codes at the typical corner (a stand-in until the
successive-approximation search on the chopped channel exists).

Runs ngspice on trim/sweep.sp with the kit's typical models (tt, 27 C, 1.8 V) and the leaf cells of ip/, reads the 32
gains it prints, picks the code whose gain is closest to 10, and writes:
  trim/sweep_tt.txt          the recorded sweep (code, gain, error in %), with the command that made it
  trim/typical_code.spice    .param trim_code=N, read by the channel benches
Usage: python3 trim/pick_code.py [--check]   (--check: run the sweep and compare with the committed files only)
"""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["chopper", "ina_core", "trim_tap", "srf_buf", "srf_sw", "servo_gm1", "servo_gm2", "clkgen", "bias"]
TARGET = 10.0


def header():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(lib):
        raise SystemExit(f"pick_code: no kit models at {lib}")
    h = [f'.lib "{lib}" tt', ".temp 27", ".param vdd=1.8 vcm=0.7 ibias=1e-6 fclk=8000"]
    h += [f'.include "{os.path.join(ROOT, "ip", c + ".sp")}"' for c in CELLS]
    return "\n".join(h) + "\n"


def run_sweep():
    deck = open(os.path.join(ROOT, "trim", "sweep.sp")).read().splitlines(keepends=True)
    body = "".join(deck[1:]).replace('"../', '"' + ROOT + "/")
    with tempfile.TemporaryDirectory() as d:
        with open(os.path.join(d, ".spiceinit"), "w") as fh:
            fh.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        path = os.path.join(d, "sweep.sp")
        with open(path, "w") as fh:
            fh.write(deck[0] + header() + body)
        p = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True, timeout=3600)
    gains = {int(m.group(1)): float(m.group(2))
             for m in re.finditer(r"^gain_c(\d\d) = ([-+0-9.eE]+)\s*$", p.stdout, re.M)}
    if p.returncode != 0 or sorted(gains) != list(range(32)):
        sys.stderr.write(p.stdout[-2000:] + p.stderr[-2000:])
        raise SystemExit(f"pick_code: sweep gave {len(gains)} of 32 gains (ngspice exit {p.returncode})")
    return gains


def pick(gains):
    """Code whose gain lies closest to the target; ties go to the lower code."""
    if sorted(gains) != list(range(32)):
        raise ValueError("need the gain of every code 0..31")
    return min(range(32), key=lambda c: (abs(gains[c] - TARGET), c))


def main(argv):
    gains = run_sweep()
    code = pick(gains)
    lines = ["# .ac sweep of the trim codes at typical (tt, 1.8 V, 27 C), 40 Hz, choppers held (RST_N low)",
             "# made by: python3 trim/pick_code.py (deck trim/sweep.sp, schematic of ip/)",
             "# code  gain      error_%"]
    lines += [f"{c:4d}  {g:.5f}  {100 * (g / TARGET - 1):+.3f}" for c, g in sorted(gains.items())]
    lines.append(f"# picked: {code} (gain {gains[code]:.5f})")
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
