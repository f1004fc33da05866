"""Tests of servo_hold_cm and servo_reenable in benches/post.py on synthetic records with known answers."""
import importlib.util
import os

import numpy as np
import pytest

from model.measure import MeasureError
from test_post import clock

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
_spec = importlib.util.spec_from_file_location("post", os.path.join(ROOT, "benches", "post.py"))
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

VDD = 1.8
PRESETS = {"0": 0.0, "p": 0.4, "m": -0.4}


def hold_record(preset, cm_drift, t_end=1.011, sen_high_at=None):
    t = np.linspace(0, t_end, 20001)
    cm = 1.3 - abs(preset) / 2 + cm_drift * t / t_end
    sen = np.zeros_like(t)
    if sen_high_at is not None:
        sen[t >= sen_high_at] = VDD
    return {"time": t, "v(csp)": cm + preset / 2, "v(csn)": cm - preset / 2,
            "v(x1.p1)": VDD + 0 * t, "v(x1.sen)": sen}


def test_hold_cm_known_drift_worst_magnitude_both_orders():
    for drifts in ({"0": 0.01, "p": -0.03, "m": 0.02}, {"0": -0.01, "p": 0.03, "m": -0.02}):
        f = post.servo_hold_cm({k: hold_record(PRESETS[k], d) for k, d in drifts.items()})
        assert abs(f["cm_drift_mv"] - 30.0 * (post.HOLD_CM_TO - post.HOLD_CM_FROM) / 1.011) < 0.05
        assert np.sign(f["cm_drift_p_mv"]) == np.sign(drifts["p"])
        # pins move linearly, so the lowest sits at an end of the window
        ends = (post.HOLD_CM_FROM, post.HOLD_CM_TO)
        low = min(1.3 - abs(PRESETS[k]) + d * t / 1.011 for k, d in drifts.items() for t in ends)
        assert abs(f["pin_min_v"] - low) < 1e-4


def test_hold_cm_short_record_fails():
    with pytest.raises(MeasureError):
        post.servo_hold_cm({k: hold_record(PRESETS[k], 0.0, t_end=1.005) for k in PRESETS})


def test_hold_cm_servo_enabled_fails():
    recs = {k: hold_record(PRESETS[k], 0.0) for k in PRESETS}
    recs["m"] = hold_record(PRESETS["m"], 0.0, sen_high_at=0.5)
    with pytest.raises(MeasureError):
        post.servo_hold_cm(recs)


def test_hold_cm_wrong_preset_fails():
    recs = {k: hold_record(PRESETS[k], 0.0) for k in PRESETS}
    recs["p"] = hold_record(-0.4, 0.0)
    with pytest.raises(MeasureError):
        post.servo_hold_cm(recs)


def reenable_record(release, out_after, sen_delay=20.2e-6, span=1.6e-3, sen_rises=True, **clock_faults):
    t = np.concatenate((np.linspace(0, release, 2001)[:-1], release + np.arange(0, span, 0.5e-6)))
    t_sen = release + sen_delay
    sen = np.where((t >= t_sen) & sen_rises, VDD, 0.0)
    ripple = 0.01 * np.sign(np.sin(2 * np.pi * 4000 * (t - t_sen)))   # whole periods average it out
    vo = np.where(t >= t_sen, out_after + ripple, 0.3)
    return {"time": t, "v(outp)": 1.1 + vo / 2, "v(outn)": 1.1 - vo / 2, "v(csp)": 1.3 + 0 * t,
            "v(csn)": 1.3 + 0 * t, "v(x1.sen)": sen, **clock(t, first=release + 20e-6, **clock_faults)}


def reenable_records(steps, faults=None, **kw):
    recs = {}
    for name, step in steps.items():
        recs[(name, "short")] = reenable_record(1e-3, -0.014, **kw)
        recs[(name, "long")] = reenable_record(1.0, -0.014 + step, **kw)
    for key, fault in (faults or {}).items():
        recs[key] = reenable_record(1.0 if key[1] == "long" else 1e-3, -0.014 + steps[key[0]], **fault)
    return recs


def test_reenable_known_step_sign_and_worst_magnitude():
    for steps in ({"0": 0.0001, "p": 0.0007, "m": -0.0004}, {"0": -0.0001, "p": -0.0007, "m": 0.0004}):
        f = post.servo_reenable(reenable_records(steps))
        assert abs(f["step_mv"] - 0.7) < 0.01
        assert abs(f["step_p_mv"] - 1e3 * steps["p"]) < 0.01
        assert abs(f["out_p_mv"] + 14.0) < 0.05
        assert f["clock_beats"] == 6 * 13              # beats at 20, 145 ... 1520 us after each release


def test_reenable_clock_check_after_the_release():
    steps = {"0": 0.0, "p": 0.0, "m": 0.0}
    with pytest.raises(MeasureError, match="P1 edges"):
        post.servo_reenable(reenable_records(steps, faults={("m", "long"): {"drop_p1": 3}}))
    with pytest.raises(MeasureError, match="SRF"):
        post.servo_reenable(reenable_records(steps, faults={("0", "short"): {"extra_srf": 10}}))
    recs = reenable_records(steps)
    del recs[("p", "short")]["v(x1.srf)"]
    with pytest.raises(KeyError):
        post.servo_reenable(recs)


def test_reenable_without_sen_fails():
    with pytest.raises(MeasureError):
        post.servo_reenable(reenable_records({"0": 0, "p": 0, "m": 0}, sen_rises=False))


def test_reenable_short_record_fails():
    with pytest.raises(MeasureError):
        post.servo_reenable(reenable_records({"0": 0, "p": 0, "m": 0}, span=1.0e-3))


def test_reenable_missing_record_fails():
    recs = reenable_records({"0": 0, "p": 0, "m": 0})
    del recs[("m", "long")]
    with pytest.raises(KeyError):
        post.servo_reenable(recs)
