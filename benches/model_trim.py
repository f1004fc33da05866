#!/usr/bin/env python3
"""Command of the model_trim bench: the model's trim search on one mismatch sample, fed with .ac gains.

model.trim.sar asks for the gain of one code at a time (five codes, six when every trial is dropped); each is the
40 Hz .ac gain of the channel at that code (benches/model_trim.sp, choppers held), one ngspice run in $SIGNOFF_DIR
with the corner's header and the sample's netlist. An .ac analysis solves its operating point from scratch, so a
run a code gives the gains that a deck stepping all 32 codes gives, in a sixth of the solves. Prints the search's
steps, the code it picks, its gain and gain_err_pct; exits non-zero, printing no figure, when a run fails or its
log does not hold exactly one finite positive gain.
"""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.blocks import SimulationError, check_log  # noqa: E402
from model.trim import TrimError, error_pct, sar  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "model_trim.sp")
LINE = re.compile(r"^trim_gain (\S+)\s*$", re.M)


def gain_from_log(text, code):
    """The one gain that the run of `code` printed."""
    found = LINE.findall(text)
    if len(found) != 1:
        raise ValueError(f"code {code}: the log holds {len(found)} gain lines, not one")
    try:
        gain = float(found[0])
    except ValueError:
        raise ValueError(f"code {code}: gain {found[0]!r} is not a number")
    if not math.isfinite(gain) or gain <= 0:
        raise ValueError(f"code {code}: gain {gain} is not positive and finite")
    return gain


def run_code(folder, header, netlist, code):
    """One ngspice run at `code`; returns its gain."""
    name = f"model_trim_code{code}"
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as stream:
        stream.write("\n".join([f"model_trim code {code}", f'.include "{header}"', f'.include "{netlist}"',
                                f".param trim_code={code}", f'.include "{DECK}"', ".end", ""]))
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT).returncode
    with open(log, errors="replace") as stream:
        text = stream.read()
    check_log(text, name, status)
    return gain_from_log(text, code)


def main(measure=None):
    if measure is None:
        try:
            folder, header, netlist = (os.environ[f"SIGNOFF_{key}"] for key in ("DIR", "HEADER", "NETLIST"))
        except KeyError as e:
            print(f"model_trim: {e.args[0]} is not set (the bench runs under signoff)", file=sys.stderr)
            return 1

        def measure(code):
            return run_code(folder, header, netlist, code)
    try:
        code, steps = sar(measure)
    except (OSError, ValueError, TrimError, SimulationError) as e:
        print(f"model_trim: {e}", file=sys.stderr)
        return 1
    gains = {trial: gain for _, trial, gain, _ in steps}
    for step, trial, gain, decision in steps:
        print(f"step {step}: code {trial:2d} gain {gain:.5f} {decision}")
    print(f"code = {code}")
    print(f"gain = {gains[code]:.5f}")
    print(f"gain_err_pct = {error_pct(gains[code]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
