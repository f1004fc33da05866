"""Tests of the bench figures in benches/post.py and the code pick in trim/pick_code.py, on synthetic records
with known answers; unequal values in both orders where a figure picks one of several."""
import importlib.util
import os

import numpy as np
import pytest

from model.measure import MeasureError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def _load(rel, name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, rel))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


post = _load("benches/post.py", "post")
pick_code = _load("trim/pick_code.py", "pick_code")


def channel_record(gain, t_end=0.028, n=40001, swap=False):
    t = np.linspace(0, t_end, n)
    vin = 1e-3 * np.sin(2 * np.pi * 40 * t)
    vout = gain * vin
    srf = np.where((t % 125e-6) < 12.5e-6, 1.8, 0.0)
    d = {"time": t, "v(eps)": 0.7 + vin / 2, "v(ens)": 0.7 - vin / 2,
         "v(outp)": 1.1 + vout / 2, "v(outn)": 1.1 - vout / 2, "i(vdd)": -30e-6 + 0 * t, "v(x1.srf)": srf}
    if swap:
        d["v(outp)"], d["v(outn)"] = d["v(outn)"], d["v(outp)"]
    return d


def test_channel_known_gain_current_and_hold():
    f = post.channel(channel_record(9.9))
    assert abs(f["gain"] - 9.9) < 1e-3
    assert abs(f["gain_err_pct"] - 1.0) < 0.01
    assert abs(f["idd_ua"] - 30.0) < 1e-6          # drawn from VDD: the source current is negative
    assert abs(f["hold_pct"] - 10.0) < 0.2


def test_channel_swapped_outputs_give_negative_gain():
    f = post.channel(channel_record(10.0, swap=True))
    assert f["gain"] < -9.9                        # fails a 9.5..10.5 row, as it must


def test_channel_short_record_fails():
    with pytest.raises(MeasureError):
        post.channel(channel_record(10.0, t_end=0.02))


def test_offset_known_value_and_sign():
    t = np.linspace(0, 3.1e-3, 31001)
    ripple = 0.01 * np.sign(np.sin(2 * np.pi * 4000 * t))   # +-10 mV chopping ripple averages out
    for vo in (+0.5e-3, -0.5e-3):
        d = {"time": t, "v(outp)": 1.1 + vo / 2 + ripple, "v(outn)": 1.1 - vo / 2}
        f = post.offset(d)
        assert abs(f["vos_uv"] - 50.0) < 1.0       # 0.5 mV at the output over a gain of 10
        assert np.sign(f["vout_mv"]) == np.sign(vo)


def test_linearity_known_compression():
    t = np.linspace(0, 6.01e-3, 60101)
    vin = np.select([t < 1.5e-3, t < 3e-3, t < 4.5e-3], [1e-3, -1e-3, 20e-3], -20e-3)
    g = np.where(np.abs(vin) > 5e-3, 9.8, 10.0)    # 2 % less gain at 20 mV
    d = {"time": t, "v(eps)": 0.7 + vin / 2, "v(ens)": 0.7 - vin / 2, "v(outp)": 1.1 + g * vin / 2,
         "v(outn)": 1.1 - g * vin / 2}
    f = post.linearity(d)
    assert abs(f["gain_1mv"] - 10.0) < 0.01 and abs(f["gain_20mv"] - 9.8) < 0.01
    assert abs(f["gain_change_pct"] - 2.0) < 0.1


def test_linearity_without_staircase_fails():
    t = np.linspace(0, 6.01e-3, 6011)
    d = {"time": t, "v(eps)": 0.7 + 0 * t, "v(ens)": 0.7 + 0 * t, "v(outp)": 1.1 + 0 * t, "v(outn)": 1.1 + 0 * t}
    with pytest.raises(MeasureError):
        post.linearity(d)


def test_servo_chop_difference_and_order():
    t = np.linspace(0, 2.01e-3, 20101)
    a = {"time": t, "v(outp)": 1.1 + 0 * t, "v(outn)": 1.1 + 0 * t}
    b = {"time": t, "v(outp)": 1.1 - 5e-3 + 0 * t, "v(outn)": 1.1 + 5e-3 + 0 * t}
    assert abs(post.servo_chop(a, b)["dv_mv"] + 10.0) < 1e-6
    assert abs(post.servo_chop(b, a)["dv_mv"] - 10.0) < 1e-6


def cmrr_record(cm_peak, out_peak, drift=0.0):
    t = np.linspace(0, 22.01e-3, 44021)
    vcm = cm_peak * np.sin(2 * np.pi * 50 * t)
    vo = out_peak * np.sin(2 * np.pi * 50 * t) + 1e-3 * np.sign(np.sin(2 * np.pi * 4000 * t)) + drift * t
    return {"time": t, "v(eps)": 0.7 + vcm, "v(ens)": 0.7 + vcm, "v(outp)": 1.1 + vo / 2, "v(outn)": 1.1 - vo / 2}


def test_cmrr_chop_known_ratio_and_floor():
    f = post.cmrr_chop(cmrr_record(0.05, 5e-6), cmrr_record(0.0, 0.5e-6))
    # the tone's part is 5 uV - 0.5 uV in phase: 10 x 50 mV / 4.5 uV
    assert abs(f["cmrr_db"] - 20 * np.log10(0.5 / 4.5e-6)) < 0.05
    assert abs(f["floor_db"] - 120.0) < 0.05        # 10 x 50 mV / 0.5 uV
    with pytest.raises(MeasureError):
        post.cmrr_chop(cmrr_record(0.0, 5e-6), cmrr_record(0.0, 0.5e-6))      # no tone
    with pytest.raises(MeasureError):
        post.cmrr_chop(cmrr_record(0.05, 5e-6), cmrr_record(0.05, 0.5e-6))    # records swapped or both toned


def test_cmrr_chop_removes_the_common_drift():
    # a 20 mV/s drift in both records fills the 50 Hz bin with ~100 uV; the tone's 5 uV must still read 100 dB
    f = post.cmrr_chop(cmrr_record(0.05, 5e-6, drift=0.02), cmrr_record(0.0, 0.0, drift=0.02))
    assert abs(f["cmrr_db"] - 100.0) < 0.05
    assert f["floor_db"] < 80 and f["cmrr_single_db"] < 80


def startup_record(diff=0.0, clock=True):
    t = np.linspace(0, 1e-3, 20001)
    vdd = np.minimum(t / 20e-6, 1.0) * 1.8
    vc = np.where(t < 300e-6, 0.5 * t / 300e-6, 1.1)
    run = clock & (t > 50e-6)
    srf = np.where(run & ((t % 125e-6) < 12.5e-6), 1.8, 0.0)
    p1 = np.where(run & ((t % 250e-6) < 125e-6), 1.8, 0.0)
    return {"time": t, "v(outp)": vc + diff / 2, "v(outn)": vc - diff / 2, "v(x1.srf)": srf, "v(x1.p1)": p1,
            "v(vdd)": vdd}


def test_startup_time_and_refusals():
    d = startup_record()
    f = post.startup(d)
    assert 290 < f["t_us"] < 301
    t = d["time"]
    d_short = {k: v[t < 0.5e-3] for k, v in d.items()}
    with pytest.raises(MeasureError):
        post.startup(d_short)
    d_dead = dict(d, **{"v(outp)": 0 * t, "v(outn)": 0 * t})
    with pytest.raises(MeasureError):
        post.startup(d_dead)                        # outputs stuck at ground are no operating point


def test_startup_refuses_railed_and_clockless_records():
    for diff in (-0.5, 0.5):
        with pytest.raises(MeasureError):
            post.startup(startup_record(diff=diff))  # railed at +-0.5 V differential, however still
    assert abs(post.startup(startup_record(diff=2e-3))["vout_diff_mv"] - 2.0) < 1e-6
    with pytest.raises(MeasureError):
        post.startup(startup_record(clock=False))    # no SRF pulses, no P1 edges
    with pytest.raises(KeyError):
        d = startup_record()
        del d["v(x1.p1)"]
        post.startup(d)


def test_sweep_log_needs_all_32_gains():
    log = "".join(f"gain_c{c:02d} = {9.4 + 0.04 * c:.5f}\n" for c in range(32))
    assert abs(pick_code.parse(log)[17] - 10.08) < 1e-9
    with pytest.raises(ValueError):
        pick_code.parse(log.replace("gain_c31 = 10.64000\n", ""))       # a code missing
    with pytest.raises(ValueError):
        pick_code.parse("gain_c00 = nan-ish\n")                        # garbled


def test_pick_code_closest_in_both_orders():
    base = {c: 9.4 + 0.04 * c for c in range(32)}
    assert pick_code.pick(base) == 15                # 9.4 + 0.6 = 10.0
    rev = {c: 10.64 - 0.04 * c for c in range(32)}   # the same gains in the other order
    assert pick_code.pick(rev) == 16
    with pytest.raises(ValueError):
        pick_code.pick({c: 10.0 for c in range(31)})
