"""Successive-approximation search of the 5-bit gain trim, shared by the tester procedure and the model."""

TARGET = 10.0
BITS = 5


class TrimError(Exception):
    """A search that cannot give a code (a measurement missing, not a number, or not positive)."""


def _checked(code, gain):
    try:
        value = float(gain)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: gain {gain!r} is not a number")
    if not value > 0 or value != value or value == float("inf"):
        raise TrimError(f"code {code}: gain {value} is not a positive finite number")
    return value


def sar(measure, target=TARGET, bits=BITS):
    """Search the code whose gain lies nearest the target; gain rises with the code (RL2 tap).

    Bit by bit from the MSB, the trial code keeps its bit when its gain is at or below the target. The search then
    ends with the nearer to the target of its last two codes: the highest code kept (gain <= target) and the one
    above it (gain > target), both measured on the way unless the search stayed at 0 or reached the top. Code 0 is
    measured as a sixth step only when every trial was dropped.

    measure(code) -> gain. Returns (code, steps), steps a list of (step, code, gain, decision) for the record.
    """
    gains, steps = {}, []

    def gain_of(code):
        if code not in gains:
            gains[code] = _checked(code, measure(code))
        return gains[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        gain = gain_of(trial)
        keep = gain <= target
        steps.append((len(steps) + 1, trial, gain, "keep" if keep else "drop"))
        if keep:
            code = trial

    top = (1 << bits) - 1
    if code == top:
        return code, steps
    low_gain = gains.get(code)
    if low_gain is None:
        low_gain = gain_of(code)
        steps.append((len(steps) + 1, code, low_gain, "lower end"))
    high_gain = gains[code + 1]
    if abs(high_gain - target) < abs(low_gain - target):
        code += 1
    return code, steps


def error_pct(gain, target=TARGET):
    """Gain error in % of the target, magnitude."""
    return abs(gain / target - 1.0) * 100.0
