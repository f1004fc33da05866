import math
import os
import re
import subprocess

import numpy as np

from model.measure import MeasureError, clock_check, read_raw, tone_gain
from model.params import CODES, TONE_HZ, Params, bench_parts, trim_code

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
INJECTED = 1.0              # IINP/IINN in benches/model/core.sp, A
FLOOR_BAND = (3e3, 5e3)     # the noise row's band, Hz
SETTLE = 2e-3               # the channel record's settling before its 40 Hz period, s
ELECTRODE_OFFSET = 50e-3    # the servo deck's second operating point: the Vc that cancels +-50 mV, V
SOLVE_TOLERANCE = 1e-3      # the deck's DC solve must reach its target current to this share

FAILED = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such (vector|plot)|"
                    r"could not find a valid|not available or has zero length|unable to open|undefined parameter",
                    re.I | re.M)
RECORDS = {
    "clkgen": ["model_clkgen"],
    "core": ["model_core_floor", "model_core_wide", "model_core_op", "model_core_ac40", "model_core_sweep",
             "model_core_rt", "model_core_ramp"],
    "servo": ["model_servo_gm1_noise", "model_servo_gm2_noise", "model_servo_op", "model_servo_ac",
              "model_servo_gm1_dc", "model_servo_gm2_dc", "model_servo_op_p50", "model_servo_gm2_noise_p50",
              "model_servo_op_m50", "model_servo_gm2_noise_m50"],
    "channel": ["model_channel"],
}


class SimulationError(Exception):
    """An ngspice run that failed or left a record out."""


# RUNNING THE DECKS

def write_deck(folder, name, header, netlist, params=None):
    lines = [f"model {name}", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{os.path.join(DECKS, name + ".sp")}"']
    lines += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
    path = os.path.join(folder, f"model_{name}.sp")
    with open(path, "w") as stream:
        stream.write("\n".join(lines + [".end", ""]))
    return path


def start(folder, name, header, netlist, params=None):
    deck = write_deck(folder, name, header, netlist, params)
    for record in RECORDS[name]:
        path = os.path.join(folder, record + ".raw")
        if os.path.exists(path):
            os.remove(path)
    log = open(os.path.join(folder, f"model_{name}.log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(folder, name, job):
    process, log = job
    code = process.wait()
    log.close()
    with open(os.path.join(folder, f"model_{name}.log"), errors="replace") as stream:
        check_log(stream.read(), name, code)
    return {record: read_raw(os.path.join(folder, record + ".raw")) for record in RECORDS[name]}


def run(folder, name, header, netlist, params=None):
    return finish(folder, name, start(folder, name, header, netlist, params))


def check_log(text, name, code):
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} on deck {name}")
    bad = FAILED.search(text)
    if bad:
        line = text[text.rfind("\n", 0, bad.start()) + 1:text.find("\n", bad.end())]
        raise SimulationError(f"deck {name}: {line.strip()}")


# FIGURES OF THE CORE DECK

def _get(record, name):
    if name not in record:
        raise MeasureError(f"the record has no vector {name}")
    return record[name]


def _diff(record, plus, minus):
    return _get(record, plus) - _get(record, minus)


def _point(value, what):
    if value.size != 1:
        raise MeasureError(f"{what} holds {value.size} points, not one")
    return complex(value[0])


def core_figures(records, code, f_chop, injected=INJECTED):
    ac = _get(records, "model_core_ac40")
    if abs(_point(_get(ac, "frequency"), "the 40 Hz record").real - TONE_HZ) > 1e-6:
        raise MeasureError(f"the 40 Hz record is at {_get(ac, 'frequency')[0].real} Hz")
    gates = _point(_diff(ac, "v(gp)", "v(gn)"), "the gates")
    if abs(gates) == 0:
        raise MeasureError("no signal at the gates")
    taps = [_point(_diff(ac, f"v(tp{k})", f"v(tn{k})"), f"tap {k}") / gates for k in range(CODES)]
    selected = _point(_diff(ac, "v(top)", "v(ton)"), "the selected tap")
    core = selected / gates
    if abs(taps[code] / core - 1) > 1e-3:
        raise MeasureError(f"trim_tap selects a tap of gain {abs(core):.5f}, tap {code} has {abs(taps[code]):.5f}")
    buffer = _point(_diff(ac, "v(outp)", "v(outn)"), "the outputs") / selected

    sweep = _get(records, "model_core_sweep")
    freq = _get(sweep, "frequency").real
    electrodes = _diff(sweep, "v(inp)", "v(inn)")
    gain = _diff(sweep, "v(outp)", "v(outn)") / electrodes
    admittance = -_get(sweep, "i(vd)") / electrodes

    op = _get(records, "model_core_op")
    rt = _get(records, "model_core_rt")
    r_t = -_point(_diff(rt, "v(outp)", "v(outn)"), "the injected record").real / injected

    ramp = _get(records, "model_core_ramp")
    t = _get(ramp, "time").real
    keep = t >= t[-1] * 0.01
    floor = _get(records, "model_core_floor")
    wide = _get(records, "model_core_wide")
    return {
        "core_gain": complex(core), "tap_gains": [float(g.real) for g in taps], "buffer_gain": complex(buffer),
        "input_capacitance": capacitance(freq, admittance, f_chop),
        "bandwidth": bandwidth(freq, gain), "sweep_freq": freq.tolist(), "sweep_gain": gain.tolist(),
        "transimpedance": r_t,
        "dc_in": _diff(ramp, "v(gp)", "v(gn)").real[keep].tolist(),
        "dc_out": _diff(ramp, "v(outp)", "v(outn)").real[keep].tolist(),
        **levels(op),
        "floor_psd": band_mean(_get(floor, "frequency").real, _get(floor, "inoise_spectrum").real ** 2, *FLOOR_BAND),
        "out_floor_psd": band_mean(_get(wide, "frequency").real, _get(wide, "onoise_spectrum").real ** 2, *FLOOR_BAND),
        "out_variance": integrated(_get(wide, "frequency").real, _get(wide, "onoise_spectrum").real ** 2),
    }


def levels(op):
    """Common-mode levels of the outputs and of the S nodes, which the servo deck takes."""
    out = 0.5 * (_point(_get(op, "v(outp)"), "v(outp)") + _point(_get(op, "v(outn)"), "v(outn)"))
    s = 0.5 * (_point(_get(op, "v(sp)"), "v(sp)") + _point(_get(op, "v(sn)"), "v(sn)"))
    return {"output_level": out.real, "s_level": s.real}


def capacitance(freq, admittance, at):
    """Differential input capacitance Im(Y) / w at the sweep point nearest `at`."""
    k = int(np.argmin(np.abs(np.log(freq / at))))
    if abs(math.log(freq[k] / at)) > 0.2:
        raise MeasureError(f"the sweep has no point near {at:.4g} Hz")
    c = admittance[k].imag / (2 * math.pi * freq[k])
    if not c > 0:
        raise MeasureError(f"input admittance is not capacitive at {freq[k]:.4g} Hz ({c:.3g} F)")
    return float(c)


def bandwidth(freq, gain):
    """Frequency where |gain| first falls to 1/sqrt(2) of its value at the lowest frequency (log interpolation)."""
    mag = np.abs(gain)
    if freq.size < 4 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the sweep is too short or not ascending")
    edge = mag[0] / math.sqrt(2)
    below = np.nonzero(mag < edge)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the sweep never crosses -3 dB")
    k = below[0]
    share = (mag[k - 1] - edge) / (mag[k - 1] - mag[k])
    return float(math.exp(math.log(freq[k - 1]) + share * math.log(freq[k] / freq[k - 1])))


def band_mean(freq, psd, low, high):
    inside = (freq >= low * 0.999) & (freq <= high * 1.001)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 noise points in {low:.4g}..{high:.4g} Hz")
    return float(np.mean(psd[inside]))


def integrated(freq, psd):
    if freq.size < 4 or np.any(np.diff(freq) <= 0):
        raise MeasureError("noise record too short or not ascending")
    return float(np.trapezoid(psd, freq))


# FIGURES OF THE SERVO DECK

def offset_current(records, offset=ELECTRODE_OFFSET):
    """Servo current per side that cancels an electrode offset, G0 |offset| / R_T, from the core deck's records:
    the model's v_out = F(v_in - R_T I2 / G0) with G0 the outputs over the gates at 40 Hz."""
    ac = _get(records, "model_core_ac40")
    gates = _point(_diff(ac, "v(gp)", "v(gn)"), "the gates")
    if abs(gates) == 0:
        raise MeasureError("no signal at the gates")
    g0 = abs(_point(_diff(ac, "v(outp)", "v(outn)"), "the outputs") / gates)
    r_t = -_point(_diff(_get(records, "model_core_rt"), "v(outp)", "v(outn)"), "the injected record").real / INJECTED
    if not r_t > 0:
        raise MeasureError(f"R_T = {r_t:.4g} Ohm is not positive")
    return g0 * abs(offset) / r_t


def _offset_point(records, sign, target):
    """Vc, small-signal Gm2 and current noise per side at the deck's solved +50 mV (sign 1) or -50 mV point."""
    name = "p50" if sign > 0 else "m50"
    op = _get(records, f"model_servo_op_{name}")
    vc = _point(_diff(op, "v(cs2p)", "v(cs2n)"), f"Vc at {name}").real
    current = 0.5 * _point(_diff(op, "i(vsp)", "i(vsn)"), f"Gm2's current at {name}").real
    if target is not None and abs(current - sign * target) > SOLVE_TOLERANCE * target:
        raise MeasureError(f"the servo deck's DC solve left {1e6 * current:.4f} uA per side at {name}, "
                           f"not {1e6 * sign * target:.4f} uA")
    noise = _get(records, f"model_servo_gm2_noise_{name}")
    freq = _get(noise, "frequency").real
    out = _get(noise, "onoise_spectrum").real
    inp = _get(noise, "inoise_spectrum").real
    if np.any(inp <= 0):
        raise MeasureError(f"{name}: Gm2 gives no gain at its solved point")
    flat = (freq >= 1.0) & (freq <= 100.0)
    if np.count_nonzero(flat) < 3:
        raise MeasureError("the +-50 mV noise records hold fewer than 3 points in 1..100 Hz")
    # v(hp,hn) over the driving source is 2 Gm2 (both sides' currents through 1 Ohm)
    return {f"vc_{name}": vc, f"gm2_{name}": float(0.5 * np.mean(out[flat] / inp[flat])),
            f"gm2_noise_f_{name}": freq.tolist(), f"gm2_noise_i_{name}": (0.5 * out).tolist()}


def servo_figures(records, target=None):
    """Gm1 and Gm2 with their DC curves and noise at Vc = 0, and Gm2 at the Vc that cancels +-50 mV of electrode
    offset (the deck's DC solve; target, the current per side it must reach, checks it)."""
    ac = _get(records, "model_servo_ac")
    gm1 = _point(_get(ac, "i(vcs1)"), "i(vcs1)") / _point(_diff(ac, "v(g1p)", "v(g1n)"), "Gm1's input")
    gm2 = 0.5 * _point(_diff(ac, "i(vsp)", "i(vsn)"), "Gm2's output") / _point(_diff(ac, "v(cs2p)", "v(cs2n)"),
                                                                               "Gm2's input")
    one = _get(records, "model_servo_gm1_dc")
    two = _get(records, "model_servo_gm2_dc")
    n1 = _get(records, "model_servo_gm1_noise")
    n2 = _get(records, "model_servo_gm2_noise")
    v1 = _diff(one, "v(g1p)", "v(g1n)").real
    v2 = _diff(two, "v(cs2p)", "v(cs2n)").real
    if np.ptp(v1) <= 0 or np.ptp(v2) <= 0:
        raise MeasureError("a servo sweep does not move its input")
    return {
        "gm1": float(gm1.real), "gm2": float(gm2.real),
        "gm1_dc_v": v1.tolist(), "gm1_dc_i": _get(one, "i(vcs1)").real.tolist(),
        "gm2_dc_v": v2.tolist(), "gm2_dc_i": (0.5 * _diff(two, "i(vsp)", "i(vsn)")).real.tolist(),
        "gm1_noise_f": _get(n1, "frequency").real.tolist(), "gm1_noise_v": _get(n1, "inoise_spectrum").real.tolist(),
        "gm2_noise_f": _get(n2, "frequency").real.tolist(), "gm2_noise_i": (0.5 * _get(n2, "onoise_spectrum").real).tolist(),
        **_offset_point(records, 1, target), **_offset_point(records, -1, target),
    }


# FIGURES OF THE CLOCK DECK

def crossings(t, v, level, rising):
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    share = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + share * (t[idx + 1] - t[idx])


def clock_figures(record):
    """Clock frequency, mean SRF (hold) width, and the duty error: the share of a chopping period by which the
    phase-1 value is shown longer than the phase-2 value, (T1 - T2 + 2 (w2 - w1)) / (T1 + T2), where w1 and w2
    are the holds at the starts of phase 1 and phase 2. Edges are interpolated at half the clock's swing."""
    t = _get(record, "time").real
    level = 0.5 * float(np.max(_get(record, "v(clk8k)").real))
    if level < 0.3:
        raise MeasureError("no clock in the record")
    clock = crossings(t, _get(record, "v(clk8k)").real, level, True)
    srf_up = crossings(t, _get(record, "v(srf)").real, level, True)
    srf_down = crossings(t, _get(record, "v(srf)").real, level, False)
    p1_up = crossings(t, _get(record, "v(p1)").real, level, True)
    p2_up = crossings(t, _get(record, "v(p2)").real, level, True)
    if clock.size < 5:
        raise MeasureError(f"{clock.size} clock edges, fewer than 5")
    # the first clock period follows the reset: left out
    begin = clock[1] - 2e-6
    srf_up, p1_up, p2_up = srf_up[srf_up >= begin], p1_up[p1_up >= begin], p2_up[p2_up >= begin]
    widths = {}
    for up in srf_up:
        later = srf_down[srf_down > up]
        if later.size:
            widths[up] = later[0] - up
    if len(widths) < 4:
        raise MeasureError(f"{len(widths)} whole SRF pulses, fewer than 4")

    def hold_before(edge):
        ups = [up for up in widths if edge - 2e-6 <= up <= edge]
        if len(ups) != 1:
            raise MeasureError(f"{len(ups)} SRF pulses lead the phase edge at {edge:.6g} s")
        return widths[ups[0]]

    shares = []
    for start in p1_up:
        p2 = p2_up[p2_up > start]
        if p2.size == 0:
            break
        p1_next = p1_up[p1_up > p2[0]]
        if p1_next.size == 0:
            break
        t1, t2 = p2[0] - start, p1_next[0] - p2[0]
        shares.append((t1 - t2 + 2 * (hold_before(p2[0]) - hold_before(start))) / (t1 + t2))
    if not shares:
        raise MeasureError("no whole chopping period in the record")
    return {"f_clock": float(1 / np.median(np.diff(clock))), "t_hold": float(np.mean(list(widths.values()))),
            "duty_error": float(np.mean(shares))}


# THE TRANSISTOR CHANNEL

def transistor_gain(record, settle=SETTLE):
    """Signed 40 Hz gain of the chopped channel, OUTP-OUTN over EPS-ENS, over one period after settle; refused
    when an SRF pulse or a P1 toggle is missing or doubled over that period (model.measure.clock_check)."""
    t = _get(record, "time").real
    for name in ("v(x1.srf)", "v(x1.p1)"):
        _get(record, name)          # a record without the clock nodes is refused as any other incomplete record
    clock_check(record, settle, settle + 1 / TONE_HZ, "model channel")
    g = tone_gain(t, _diff(record, "v(eps)", "v(ens)").real, _diff(record, "v(outp)", "v(outn)").real, TONE_HZ,
                  settle, 1)
    return float(g.real)


# PARAMETER SET

def params_from_records(corner, records, code, harness_text, source=""):
    values = {"corner": corner, "trim_code": code, "source": source}
    values.update(clock_figures(_get(records, "model_clkgen")))
    values.update(core_figures(records, code, values["f_clock"] / 2))
    values.update(servo_figures(records, offset_current(records)))
    values.update(bench_parts(harness_text))
    params = Params(**values)
    params.check()
    return params


def read_project_inputs():
    with open(os.path.join(ROOT, "trim", "typical_code.spice")) as stream:
        code = trim_code(stream.read())
    with open(os.path.join(ROOT, "benches", "inc", "harness.sp")) as stream:
        harness = stream.read()
    return code, harness
