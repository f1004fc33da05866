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


def clock(t, first=30e-6, drop_p1=None, extra_srf=None, vdd=1.8):
    """clkgen's SRF and P1 at 8 kHz from the first CLK8K edge at `first`: SRF high for 12.5 us a few ns after each
    edge, P1 high from reset and toggling 0.2 us after each edge. drop_p1: the index of a beat whose toggle is
    missing (the divider flop kept its state); extra_srf: the index of a beat followed by a second SRF pulse 40 us
    later (a doubled pulse)."""
    t = np.asarray(t, dtype=float)
    period = 125e-6
    since = t - first
    srf = (since >= 5e-9) & (np.mod(since, period) >= 5e-9) & (np.mod(since, period) < 12.5e-6)
    if extra_srf is not None:
        start = first + extra_srf * period + 40e-6
        srf |= (t >= start) & (t < start + 5e-6)
    toggles = np.where(since >= 0.2e-6, np.floor((since - 0.2e-6) / period) + 1, 0)
    if drop_p1 is not None:
        toggles = toggles - (toggles > drop_p1)
    return {"v(x1.srf)": np.where(srf, vdd, 0.0), "v(x1.p1)": np.where(toggles % 2 == 0, vdd, 0.0)}


def channel_record(gain, t_end=0.028, n=40001, swap=False):
    t = np.linspace(0, t_end, n)
    vin = 1e-3 * np.sin(2 * np.pi * 40 * t)
    vout = gain * vin
    d = {"time": t, "v(eps)": 0.7 + vin / 2, "v(ens)": 0.7 - vin / 2,
         "v(outp)": 1.1 + vout / 2, "v(outn)": 1.1 - vout / 2, "i(vdd)": -30e-6 + 0 * t, **clock(t)}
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
        d = {"time": t, "v(outp)": 1.1 + vo / 2 + ripple, "v(outn)": 1.1 - vo / 2, **clock(t)}
        f = post.offset(d)
        assert abs(f["vos_uv"] - 50.0) < 1.0       # 0.5 mV at the output over a gain of 10
        assert np.sign(f["vout_mv"]) == np.sign(vo)


def test_linearity_known_compression():
    t = np.linspace(0, 6.01e-3, 60101)
    vin = np.select([t < 1.5e-3, t < 3e-3, t < 4.5e-3], [1e-3, -1e-3, 20e-3], -20e-3)
    g = np.where(np.abs(vin) > 5e-3, 9.8, 10.0)    # 2 % less gain at 20 mV
    d = {"time": t, "v(eps)": 0.7 + vin / 2, "v(ens)": 0.7 - vin / 2, "v(outp)": 1.1 + g * vin / 2,
         "v(outn)": 1.1 - g * vin / 2, **clock(t)}
    f = post.linearity(d)
    assert abs(f["gain_1mv"] - 10.0) < 0.01 and abs(f["gain_20mv"] - 9.8) < 0.01
    assert abs(f["gain_change_pct"] - 2.0) < 0.1


def test_linearity_without_staircase_fails():
    t = np.linspace(0, 6.01e-3, 6011)
    d = {"time": t, "v(eps)": 0.7 + 0 * t, "v(ens)": 0.7 + 0 * t, "v(outp)": 1.1 + 0 * t, "v(outn)": 1.1 + 0 * t,
         **clock(t)}
    with pytest.raises(MeasureError, match="staircase"):
        post.linearity(d)


def test_servo_chop_difference_and_order():
    t = np.linspace(0, 2.01e-3, 20101)
    a = {"time": t, "v(outp)": 1.1 + 0 * t, "v(outn)": 1.1 + 0 * t, **clock(t)}
    b = {"time": t, "v(outp)": 1.1 - 5e-3 + 0 * t, "v(outn)": 1.1 + 5e-3 + 0 * t, **clock(t)}
    assert abs(post.servo_chop(a, b)["dv_mv"] + 10.0) < 1e-6
    assert abs(post.servo_chop(b, a)["dv_mv"] - 10.0) < 1e-6


def cmrr_record(cm_peak, out_peak, drift=0.0, vc_slope=0.0, t_end=22.01e-3, out_150hz=0.0):
    """The output tone is in sine phase from the window's start at 2 ms: its bin is -j out_peak there, and a drift
    k adds +j k T / pi (T = 20 ms), so the two add or cancel with the drift's sign."""
    t = np.linspace(0, t_end, int(round(t_end / 0.5e-6)) + 1)
    vcm = cm_peak * np.sin(2 * np.pi * 50 * t)
    vo = out_peak * np.sin(2 * np.pi * 50 * (t - 2e-3)) + 1e-3 * np.sign(np.sin(2 * np.pi * 4000 * t)) + drift * t \
        + out_150hz * np.cos(2 * np.pi * 150 * t)
    vc = -0.01 + vc_slope * t
    return {"time": t, "v(eps)": 0.7 + vcm, "v(ens)": 0.7 + vcm, "v(outp)": 1.1 + vo / 2, "v(outn)": 1.1 - vo / 2,
            "v(csp)": 1.3 + vc / 2, "v(csn)": 1.3 - vc / 2, **clock(t)}


def test_cmrr_chop_known_ratio():
    f = post.cmrr_chop(cmrr_record(0.05, 5e-6))
    assert abs(f["cmrr_db"] - 100.0) < 0.05                 # 10 x 50 mV / 5 uV
    assert abs(f["vout_50hz_uv"] - 5.0) < 0.01
    assert f["floor_uv"] < 0.01 and f["drift_50hz_uv"] < 0.01 and abs(f["vc_drift_mv_s"]) < 1e-6
    assert abs(post.cmrr_chop(cmrr_record(0.05, 10e-6))["cmrr_db"] - 94.0) < 0.05


def test_cmrr_chop_floor_from_the_bins_without_a_tone():
    f = post.cmrr_chop(cmrr_record(0.05, 5e-6, out_150hz=3e-6))
    assert abs(f["cmrr_db"] - 100.0) < 0.05                 # the 150 Hz line leaves the 50 Hz bin alone
    assert abs(f["floor_uv"] - 3.0 / np.sqrt(5)) < 0.01      # rms of the 100, 150, 200, 250 and 300 Hz bins
    assert abs(f["floor_db"] - 20 * np.log10(0.5 * np.sqrt(5) / 3e-6)) < 0.05


def test_cmrr_chop_drift_share_and_its_sign():
    k = 2e-6 * np.pi / 0.02                                  # adds 2 uV to the 50 Hz bin
    rising = post.cmrr_chop(cmrr_record(0.05, 5e-6, drift=k, vc_slope=3e-3))
    falling = post.cmrr_chop(cmrr_record(0.05, 5e-6, drift=-k, vc_slope=-3e-3))
    assert abs(rising["vout_50hz_uv"] - 3.0) < 0.03          # |5 - 2| uV
    assert abs(falling["vout_50hz_uv"] - 7.0) < 0.03         # 5 + 2 uV
    assert abs(rising["cmrr_db"] - 20 * np.log10(0.5 / 3e-6)) < 0.1
    for f in (rising, falling):
        assert abs(f["drift_50hz_uv"] - 2.0) < 0.02
    assert abs(rising["vc_drift_mv_s"] - 3.0) < 1e-6 and abs(falling["vc_drift_mv_s"] + 3.0) < 1e-6


def test_cmrr_chop_refusals():
    with pytest.raises(MeasureError):
        post.cmrr_chop(cmrr_record(0.0, 5e-6))                           # no common-mode tone
    with pytest.raises(MeasureError):
        post.cmrr_chop(cmrr_record(0.05, 5e-6, t_end=21.5e-3))           # window cut short
    d = cmrr_record(0.05, 5e-6)
    with pytest.raises(MeasureError):
        post.cmrr_chop(dict(d, **{"v(outn)": d["v(outp)"]}))             # no differential output at all
    del d["v(csp)"]
    with pytest.raises(KeyError):
        post.cmrr_chop(d)                                                # the deck wrote no C_S pins


def startup_record(diff=0.0, clock_on=True):
    t = np.linspace(0, 1e-3, 20001)
    vdd = np.minimum(t / 20e-6, 1.0) * 1.8
    vc = np.where(t < 300e-6, 0.5 * t / 300e-6, 1.1)
    ck = clock(t, first=50e-6) if clock_on else {"v(x1.srf)": 0 * t, "v(x1.p1)": 0 * t}
    return {"time": t, "v(outp)": vc + diff / 2, "v(outn)": vc - diff / 2, **ck, "v(vdd)": vdd}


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
        post.startup(startup_record(clock_on=False))    # no SRF pulses, no P1 edges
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


# CLOCK CHECK (R31): every figure of a chopped transient counts the P1 toggles and SRF pulses over its window

def _with_clock(d, **kw):
    return dict(d, **clock(d["time"], **kw))


def _figures_with_clock(**kw):
    """Each chopped figure on its synthetic record, with the clock given by kw at beat 40 (30 us + 40 x 125 us =
    5.03 ms), inside the windows of channel, linearity and cmrr_chop; offset (1..3 ms) and servo_chop (1..2 ms) take
    it at beat 10 (1.28 ms), startup (clock from 50 us, 1 ms record) at beat 4 (0.55 ms)."""
    t_lin = np.linspace(0, 6.01e-3, 60101)
    vin = np.select([t_lin < 1.5e-3, t_lin < 3e-3, t_lin < 4.5e-3], [1e-3, -1e-3, 20e-3], -20e-3)
    lin = {"time": t_lin, "v(eps)": 0.7 + vin / 2, "v(ens)": 0.7 - vin / 2, "v(outp)": 1.1 + 5 * vin,
           "v(outn)": 1.1 - 5 * vin}
    t_off = np.linspace(0, 3.1e-3, 31001)
    off = {"time": t_off, "v(outp)": 1.1 + 0 * t_off, "v(outn)": 1.1 + 0 * t_off}
    t_sc = np.linspace(0, 2.01e-3, 20101)
    sc = {"time": t_sc, "v(outp)": 1.1 + 0 * t_sc, "v(outn)": 1.1 + 0 * t_sc}
    early = {key: 10 for key in kw}
    start = {key: 4 for key in kw}
    good = {k: v for k, v in clock(t_sc).items()}
    return {
        "channel": lambda: post.channel(_with_clock(channel_record(10.0), **kw)),
        "offset": lambda: post.offset(_with_clock(off, **early)),
        "linearity": lambda: post.linearity(_with_clock(lin, **kw)),
        "cmrr_chop": lambda: post.cmrr_chop(_with_clock(cmrr_record(0.05, 5e-6), **kw)),
        "servo_chop": lambda: post.servo_chop(dict(sc, **good), _with_clock(sc, **early)),
        "startup": lambda: post.startup(dict(startup_record(), **clock(startup_record()["time"], first=50e-6,
                                                                         **start))),
    }


@pytest.mark.parametrize("name", ["channel", "offset", "linearity", "cmrr_chop", "servo_chop", "startup"])
def test_clock_check_on_every_chopped_figure(name):
    f = _figures_with_clock()[name]()
    assert f["clock_beats"] > 0
    with pytest.raises(MeasureError, match="P1 edges"):
        _figures_with_clock(drop_p1=40)[name]()                 # one phase toggle missing
    with pytest.raises(MeasureError, match="SRF"):
        _figures_with_clock(extra_srf=40)[name]()               # one SRF pulse doubled


def test_clock_check_counts_the_whole_window_and_only_it():
    t = np.linspace(0, 3.1e-3, 31001)
    d = {"time": t, "v(outp)": 1.1 + 0 * t, "v(outn)": 1.1 + 0 * t}
    # offset reads 1..3 ms: beats 8 (1.03 ms) to 23 (2.905 ms) are inside; 16 whole slots
    assert post.offset(_with_clock(d))["clock_beats"] == 16
    for beat in (8, 23):                                         # the first and the last beat of the window
        with pytest.raises(MeasureError):
            post.offset(_with_clock(d, drop_p1=beat))
    assert post.offset(_with_clock(d, drop_p1=5))["clock_beats"] == 16    # a toggle missing before the window
    assert post.offset(_with_clock(d, extra_srf=24))["clock_beats"] == 16  # a doubled pulse after it (3.195 ms)
    assert post.offset(_with_clock(d, extra_srf=7))["clock_beats"] == 16   # 0.905 ms + 40 us, before 1 ms
    with pytest.raises(MeasureError, match="SRF"):
        post.offset(_with_clock(d, extra_srf=8))                 # 1.03 ms + 40 us, inside
    ck = clock(t)
    ck["v(x1.srf)"] = np.where((t > 1.5e-3) & (t < 1.6e-3), 0.0, ck["v(x1.srf)"])   # one pulse missing
    with pytest.raises(MeasureError, match="0 SRF rises"):
        post.offset(dict(d, **ck))
    slow = clock(t * 8000 / 7900)                               # a clock at 7.9 kHz drifts off the beats
    with pytest.raises(MeasureError):
        post.offset(dict(d, **slow))
    with pytest.raises(MeasureError, match="no clock"):
        post.offset(dict(d, **{"v(x1.srf)": 0 * t, "v(x1.p1)": 0 * t}))
    with pytest.raises(KeyError):
        post.offset(d)                                          # a deck that saves no clock nodes


def test_post_main_exits_nonzero_on_a_missing_toggle(tmp_path, monkeypatch):
    from test_measure import write_raw
    t = np.linspace(0, 3.1e-3, 31001)
    for drop, code in ((None, 0), (12, 1)):
        ck = clock(t, drop_p1=drop)
        write_raw(str(tmp_path / "offset.raw"), ["time", "v(outp)", "v(outn)", "v(x1.srf)", "v(x1.p1)"],
                  [t, 1.1 + 0 * t, 1.1 + 0 * t, ck["v(x1.srf)"], ck["v(x1.p1)"]])
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        assert post.main(["post.py", "offset"]) == code


def test_channel_tester_gain_ignores_a_drifting_output():
    # the servo relaxing at 9.6 mV/s (R26) under a +-5 mV chopping square: the plain DFT reads -0.67 %, the
    # tester's figure the tone alone
    d = channel_record(10.0)
    t = d["time"]
    drift = 9.6e-3 * t + 5e-3 * np.sign(np.sin(2 * np.pi * 4000 * (t - 30e-6)))
    d["v(outp)"], d["v(outn)"] = d["v(outp)"] + drift / 2, d["v(outn)"] - drift / 2
    f = post.channel(d)
    assert abs(f["gain_detrended"] / 10 - 1) < 5e-4
    assert abs(f["gain"] / 10 - 1 + 0.0067) < 3e-4
    clean = post.channel(channel_record(10.0))
    assert abs(clean["gain_detrended"] - clean["gain"]) < 1e-4
