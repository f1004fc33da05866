#!/usr/bin/env python3
"""Post script of the model_trim bench: the model's trim search on one mismatch sample's 32 .ac gains.

Reads the "code N gain G" lines of $SIGNOFF_DIR/run.log, runs model.trim.sar on them as its measurement, and
prints the gain error of the code it picks (gain_err_pct), the code and its gain. Exits non-zero, printing no
figure, unless the log holds exactly one finite gain for each of the 32 codes.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.trim import BITS, TrimError, error_pct, sar  # noqa: E402

LINE = re.compile(r"^code (\d+) gain (\S+)\s*$", re.M)


def gains_from_log(text):
    gains = {}
    for match in LINE.finditer(text):
        code = int(match.group(1))
        if code in gains:
            raise ValueError(f"code {code} appears twice")
        try:
            gain = float(match.group(2))
        except ValueError:
            raise ValueError(f"code {code}: gain {match.group(2)!r} is not a number")
        if not math.isfinite(gain) or gain <= 0:
            raise ValueError(f"code {code}: gain {gain} is not positive and finite")
        gains[code] = gain
    if sorted(gains) != list(range(1 << BITS)):
        raise ValueError(f"run.log holds {len(gains)} of {1 << BITS} codes")
    return gains


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        gains = gains_from_log(open(path).read())
        code, steps = sar(lambda c: gains[c])
    except (OSError, ValueError, TrimError) as e:
        print(f"model_trim: {e}", file=sys.stderr)
        return 1
    for step, trial, gain, decision in steps:
        print(f"step {step}: code {trial:2d} gain {gain:.5f} {decision}")
    print(f"code = {code}")
    print(f"gain = {gains[code]:.5f}")
    print(f"gain_err_pct = {error_pct(gains[code]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
