#!/usr/bin/env python3
"""Tester trim of the gain at typical: the successive-approximation search on the chopped channel.

Each step writes the trial code to build/trim/step_code.spice, runs the bench trim_step (trim/step.sp: the whole
channel on transistors, chopping on, C_S preset to 0 V and then held with SERVO_EN = 0, a 1 mV 40 Hz tone through
10 kOhm) through the sign-off tool at the typical corner, and reads the tester's gain that benches/post.py prints,
gain_detrended: the 40 Hz DFT after removing the output's linear drift over the period (model.measure.
tone_gain_detrended). With the servo held, servo_gm2's output offset cannot move the output during the
measurement, and what drift is left (C_S's own leakage, the core settling) does not read as gain (design review
R26: a drift of k over a window T adds about k T / pi to the amplitude; 9.6 mV/s read -0.67 %). model.trim.sar
makes the decisions. Writes trim/typical_code.spice and the record trim/sar_tt.txt.
Usage: python3 trim/sar.py
"""
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.trim import TARGET, error_pct, sar  # noqa: E402

STEP_CODE = os.path.join(ROOT, "build", "trim", "step_code.spice")
GAIN = re.compile(r"^gain_detrended = ([-+0-9.eE]+)\s*$", re.M)


def gain_from_output(text):
    found = GAIN.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one 'gain_detrended = ' line, found {len(found)}")
    return float(found[0])


def measure(code, log):
    os.makedirs(os.path.dirname(STEP_CODE), exist_ok=True)
    with open(STEP_CODE, "w") as f:
        f.write(f".param trim_code={code}\n")
    out = os.path.join(ROOT, "build", "trim", f"code{code:02d}")
    start = time.time()
    p = subprocess.run(["signoff", "sim", "signoff/gimchopina.toml", "trim_step", "--corner", "tt", "--out", out],
                       cwd=ROOT, capture_output=True, text=True)
    minutes = (time.time() - start) / 60
    post_log = os.path.join(out, "spec", "trim_step", "tt", "post.log")
    if p.returncode != 0 or not os.path.exists(post_log):
        sys.stderr.write(p.stdout[-3000:] + p.stderr[-3000:])
        raise SystemExit(f"trim: the step at code {code} did not run (signoff exit {p.returncode})")
    gain = gain_from_output(open(post_log).read())
    log.append((code, gain, minutes))
    print(f"code {code:2d}: gain {gain:.5f} ({minutes:.1f} min)", flush=True)
    return gain


def main():
    log = []
    start = time.time()
    code, steps = sar(lambda c: measure(c, log))
    total = (time.time() - start) / 60
    gains = {c: g for c, g, _ in log}
    minutes = {c: m for c, _, m in log}
    lines = ["# Tester trim at typical (tt, 1.8 V, 27 C): successive approximation on the chopped channel",
             "# made by: python3 trim/sar.py (make trim); bench trim_step, deck trim/step.sp; the core extracted from",
             "# its layout, the other leaves schematic; 1 mV 40 Hz through 10 kOhm, C_S preset to 0 V and held",
             "# (SERVO_EN = 0); gain by DFT over one 40 Hz period after removing the linear drift (gain_detrended)",
             "# step  code  bits   gain      error_%  decision   minutes"]
    for step, trial, gain, decision in steps:
        lines.append(f"{step:5d}  {trial:4d}  {trial:05b}  {gain:.5f}  {100 * (gain / TARGET - 1):+.3f}   "
                     f"{decision:9s}  {minutes[trial]:.1f}")
    lines.append(f"# result: code {code} ({code:05b}), gain {gains[code]:.5f}, error {error_pct(gains[code]):.3f} %")
    lines.append(f"# {len(log)} simulations, {total:.1f} min in all")
    text = "\n".join(lines) + "\n"
    open(os.path.join(ROOT, "trim", "sar_tt.txt"), "w").write(text)
    open(os.path.join(ROOT, "trim", "typical_code.spice"), "w").write(
        "* Typical trim code read by the channel benches, written by trim/sar.py (make trim): the tester's\n"
        "* successive-approximation search on the chopped channel at typical, recorded in trim/sar_tt.txt.\n"
        f".param trim_code={code}\n")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
