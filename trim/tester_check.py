#!/usr/bin/env python3
"""Post script of bench tester_check: the tester's gain against the .ac gain of the same mismatch sample.

Reads ac_gain and ac_op_offset, which trim/tester_check.sp echoes into $SIGNOFF_DIR/run.log, and the transient
record channel.raw. The tester's gain is gain_detrended of benches/post.py channel. The output offset of the
transient's DC solve (its first point) is printed beside that of the .ac part, so a record shows that both parts
saw the same mismatch. Prints nothing and exits 1 on a missing or unreadable input.
"""
import importlib.util
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.measure import MeasureError, read_raw  # noqa: E402

LIMIT_PCT = 0.1


def _load_post():
    spec = importlib.util.spec_from_file_location("bench_post", os.path.join(ROOT, "benches", "post.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = _load_post()


def read_log(text):
    values = {}
    for name in ("ac_gain", "ac_op_offset"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"expected one '{name} = ' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{name}: {found[0]!r} is not a number")
        if not math.isfinite(value):
            raise ValueError(f"{name}: {value} is not finite")
        values[name] = value
    if values["ac_gain"] <= 0:
        raise ValueError(f"ac_gain: {values['ac_gain']} is not positive")
    return values


def figures(log_text, record):
    ac = read_log(log_text)
    channel = post.channel(record)
    time = record["time"].real
    if abs(time[0]) > 1e-12:
        raise MeasureError(f"the transient record starts at {time[0]:.3g} s, not at its DC solve")
    offset_tran = (record["v(outp)"][0] - record["v(outn)"][0]).real
    tester = channel["gain_detrended"]
    difference = 100 * (tester / ac["ac_gain"] - 1)
    return {"gain_ac": ac["ac_gain"], "gain_tester": tester, "gain_diff_pct": difference,
            "gain_diff_ok": int(abs(difference) <= LIMIT_PCT),
            "offset_ac_mv": 1e3 * ac["ac_op_offset"], "offset_tran_mv": 1e3 * offset_tran,
            "clock_beats": channel["clock_beats"]}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as stream:
            log_text = stream.read()
        result = figures(log_text, read_raw(os.path.join(folder, "channel.raw")))
    except (OSError, ValueError, MeasureError) as e:
        print(f"tester_check: {e}", file=sys.stderr)
        return 1
    except KeyError as e:
        print(f"tester_check: the record has no vector {e}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
