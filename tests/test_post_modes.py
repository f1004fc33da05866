"""Tests of the servo_hold and modes figures in benches/post.py, on synthetic records with known answers."""
import importlib.util
import os

import numpy as np
import pytest

from model.measure import MeasureError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("post", os.path.join(ROOT, "benches/post.py"))
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDD = 1.8


# SERVO HOLD

def hold_record(preset, drift, t_end=0.101, sen=0.0):
    t = np.linspace(0, t_end, 1011)
    vc = preset + drift * np.clip((t - 1e-3) / 0.1, 0, None)
    low = 1.3 - abs(preset) / 2 - 0.05 * t      # both pins sink together: a common-mode drift of -5 mV
    return {"time": t, "v(csp)": low + (vc + abs(preset)) / 2 + 0 * t, "v(csn)": low - (vc - abs(preset)) / 2,
            "v(outp)": 1.1 + 0 * t, "v(outn)": 1.1 + 0 * t, "v(x1.sen)": sen + 0 * t, "v(x1.p1)": VDD + 0 * t}


def hold_set(drift_p, drift_m, **kw):
    return {"0": hold_record(0.0, 0.0), "p": hold_record(0.4, drift_p, **kw), "m": hold_record(-0.4, drift_m, **kw)}


def test_servo_hold_known_drift_in_both_orders():
    f = post.servo_hold(hold_set(-40e-6, 60e-6))
    assert abs(f["dvc_uv"] - 60.0) < 0.1
    assert abs(f["dvc_p_uv"] + 40.0) < 0.1 and abs(f["dvc_m_uv"] - 60.0) < 0.1
    assert abs(f["vcm_drift_mv"] + 5.0) < 0.01
    assert abs(f["dvc_pins_uv"] - 20.0) < 0.1                    # C_S's own 1 GOhm takes 40 uV of each
    g = post.servo_hold(hold_set(-60e-6, 40e-6))
    assert abs(g["dvc_uv"] - 60.0) < 0.1 and abs(g["dvc_p_uv"] + 60.0) < 0.1


def test_servo_hold_refuses_swapped_short_and_enabled_records():
    records = hold_set(-40e-6, 40e-6)
    records["p"], records["m"] = records["m"], records["p"]
    with pytest.raises(MeasureError):
        post.servo_hold(records)
    with pytest.raises(MeasureError):
        post.servo_hold(hold_set(-40e-6, 40e-6, t_end=0.05))
    with pytest.raises(MeasureError):
        post.servo_hold(hold_set(-40e-6, 40e-6, sen=VDD))
    records = hold_set(-40e-6, 40e-6)
    del records["m"]["v(csn)"]
    with pytest.raises(KeyError):
        post.servo_hold(records)


# MODES

T0, TCK = 30e-6, 125e-6
FRAME_EDGES = [12, 28, 40, 52, 64, 76]
T_IN = T0 + 19.3 * TCK
VIN = 10e-3
OFFSET_UNCHOPPED = 300e-6


def modes_record(states=post.MODES_STATES, trim_scale=1.0, lead=0.25e-6, spikes=None, chop_return=0.0,
                 t_end=10.3e-3):
    """Channel with ideal holds: SRF from 50 ns to 12.5 us after each clock edge, the register's pins change on
    the frame edges, the select lines `lead` after them, SEN and the phases 0.2 us after. The output tracks
    vin G(code) (+ a +-20 uV chopping ripple, or the unchopped offset) while SRF is low and holds otherwise.
    spikes: {change number: peak} adds a 10 us decay after the first hold of that change."""
    t = np.arange(0.0, t_end, 0.1e-6)
    k = np.floor((t - T0) / TCK)
    phase_t = t - T0 - k * TCK
    clk = np.where((t >= T0) & (phase_t < TCK / 2), VDD, 0.0)
    srf = np.where((t >= T0) & (phase_t >= 50e-9) & (phase_t < 12.5e-6), VDD, 0.0)
    change_t = [T0 + e * TCK for e in FRAME_EDGES]
    idx = np.searchsorted(change_t, t, side="right")          # state index at each time (pins)
    state = np.array(states)[idx]
    idx_sel = np.searchsorted(np.array(change_t) + lead, t, side="right")
    sel_code = np.array(states)[idx_sel][:, 0]
    idx_late = np.searchsorted(np.array(change_t) + 0.2e-6, t, side="right")
    late = np.array(states)[idx_late]
    sen = np.where(late[:, 1] & late[:, 2], VDD, 0.0)
    # phase: toggles 0.2 us after each edge while chopping, parked at P1 otherwise
    ph = np.zeros(len(t), dtype=int)
    edges = T0 + TCK * np.arange(0, int(t_end / TCK) + 1)
    cur = 0
    for e in edges:
        if e > t_end:
            break
        chop = np.array(states)[np.searchsorted(change_t, e + 1e-6, side="right")][1]
        cur = (1 - cur) if chop else 0
        ph[t >= e + 0.2e-6] = cur
    vin = np.where(t > T_IN, VIN, 0.0)
    code = state[:, 0]
    gain = post._trim_gain(16) + trim_scale * (post._trim_gain(sel_code) - post._trim_gain(16))
    track = vin * gain + np.where(late[:, 1] == 1, 20e-6 * (2 * ph - 1), OFFSET_UNCHOPPED)
    back_on = change_t[3]
    track = track + np.where(t > back_on, chop_return, 0.0)
    for n, peak in (spikes or {}).items():
        start = change_t[n - 1] + 12.5e-6
        track = track + np.where(t > start, peak * np.exp(-np.clip(t - start, 0, None) / 10e-6), 0.0)
    vo = track.copy()
    held = srf > 0
    starts = np.nonzero(held[1:] & ~held[:-1])[0] + 1
    for s in starts:
        e = s
        while e < len(t) and held[e]:
            e += 1
        vo[s:e] = track[s - 1]
    d = {"time": t, "v(clk8k)": clk, "v(x1.srf)": srf, "v(x1.sen)": sen,
         "v(x1.p1)": np.where(ph == 0, VDD, 0.0), "v(x1.p2)": np.where(ph == 1, VDD, 0.0),
         "v(chop_en)": VDD * state[:, 1], "v(servo_en)": VDD * state[:, 2],
         "v(outp)": 1.1 + vo / 2, "v(outn)": 1.1 - vo / 2}
    for b in range(5):
        d[f"v(trim{b})"] = VDD * (code >> b & 1)
        d[f"v(x1.xtrim.s{b})"] = VDD * (sel_code >> b & 1)
        d[f"v(x1.xtrim.sb{b})"] = VDD * (1 - (sel_code >> b & 1))
    return d


@pytest.fixture(scope="module")
def clean():
    return post.modes(modes_record())


def test_modes_known_steps(clean):
    f = clean
    assert f["edge_outside_hold"] == 0
    one_code = VIN * post.TRIM_GAIN_PER_CODE
    assert abs(f["step2_uv"] - 1e6 * one_code) < 2.0            # 16 -> 17: +405 uV
    assert abs(f["step6_uv"] + 1e6 * one_code) < 2.0            # 17 -> 16
    assert abs(f["unchopped_shift_uv"] - 1e6 * OFFSET_UNCHOPPED) < 2.0
    assert f["step_err_uv"] < 2.0
    assert f["spike_uv"] < 1.0
    assert abs(f["trim_lead_ns_min"] - 200.0) < 60.0             # select lines 0.25 us after the edge, SRF at 50 ns


def test_modes_doubled_trim_step_and_chop_return():
    f = post.modes(modes_record(trim_scale=2.0))
    assert abs(f["step_err_uv"] - 1e6 * VIN * post.TRIM_GAIN_PER_CODE) < 3.0
    g = post.modes(modes_record(chop_return=150e-6))
    assert abs(g["step_err_uv"] - 150.0) < 3.0


def test_modes_select_edges_before_the_hold():
    f = post.modes(modes_record(lead=-0.3e-6))
    assert f["edge_outside_hold"] == 4                          # S0 and SB0 at both trim changes
    g = post.modes(modes_record(lead=10e-6))
    assert g["edge_outside_hold"] == 4                          # too late: less than 5 us of hold left


def test_modes_spike_worst_in_both_orders():
    a = post.modes(modes_record(spikes={2: 300e-6, 5: 700e-6}))
    b = post.modes(modes_record(spikes={2: 700e-6, 5: 300e-6}))
    for f in (a, b):
        assert abs(f["spike_uv"] - 700.0 * np.exp(-0.3)) < 10.0    # first read 3 us into the 10 us decay
        assert f["spike_quiet_uv"] < 1.0


def test_modes_refuses_missing_frame_short_and_garbled_records():
    states = list(post.MODES_STATES)
    states[3] = states[2]                                      # frame 3 never applied
    with pytest.raises(MeasureError):
        post.modes(modes_record(states=states))
    with pytest.raises(MeasureError):
        post.modes(modes_record(t_end=9.9e-3))
    d = modes_record()
    del d["v(x1.xtrim.s3)"]
    with pytest.raises(KeyError):
        post.modes(d)
    d = modes_record()
    d["v(x1.xtrim.s0)"] = 0 * d["time"]                        # the selector never moves
    with pytest.raises(MeasureError):
        post.modes(d)


def test_modes_clock_check(clean):
    # 83 beats from 30 us to 10.3 ms, all whole slots; CHOP_EN low from beat 40 to beat 52 parks P1 high
    assert clean["clock_beats"] == 83
    d = modes_record()
    t = d["time"]
    p1 = d["v(x1.p1)"]
    dropped = dict(d, **{"v(x1.p1)": np.where(t > T0 + 20 * TCK + 0.1e-6, VDD - p1, p1)})
    with pytest.raises(MeasureError, match="P1 edges"):
        post.modes(dropped)                                    # the toggle of beat 20 missing, chopping on
    b = T0 + 45 * TCK
    glitch = dict(d, **{"v(x1.p1)": np.where((t > b + 0.2e-6) & (t < b + 0.6e-6), 0.0, p1)})
    with pytest.raises(MeasureError, match="P1 edges"):
        post.modes(glitch)                                     # P1 moves while chopping is off
    srf = d["v(x1.srf)"]
    doubled = dict(d, **{"v(x1.srf)": np.where((t > b + 60e-6) & (t < b + 65e-6), VDD, srf)})
    with pytest.raises(MeasureError, match="SRF"):
        post.modes(doubled)


# SIMULATOR LOG
REVERSAL = "Error: time reversal ({:.12g}->{:.12g}) in Icarus Shim VPI!"


def test_sim_log_lets_short_reversals_through():
    log = "\n".join(["Circuit: modes", REVERSAL.format(1.530013152e-3, 1.53001287e-3),
                     REVERSAL.format(1.530013152e-3, 1.530013108e-3), "Note: Simulation executed"])
    assert post.sim_log_errors(log) == []


def test_sim_log_keeps_long_reversals_and_other_errors():
    long_back = REVERSAL.format(1.530013152e-3, 1.530012552e-3)        # 0.6 ns, twice the bridge delay
    forward = REVERSAL.format(1.53001287e-3, 1.530013152e-3)           # not a reversal at all
    garbled = "Error: time reversal (0.00153->x) in Icarus Shim VPI!"
    other = "Error: cannot load simulation gim_ctrl.vvp"
    log = "\n".join([long_back, forward, garbled, other, "doAnalyses: TRAN:  Timestep too small; tran failed"])
    assert post.sim_log_errors(log) == log.splitlines()


def test_sim_log_command_fails_on_errors_and_missing_log(tmp_path):
    good, bad = tmp_path / "good.log", tmp_path / "bad.log"
    good.write_text(REVERSAL.format(1e-3, 1e-3 - 0.1e-9) + "\n")
    bad.write_text("simulation interrupted\n")
    assert post.main(["post.py", "simlog", str(good)]) == 0
    assert post.main(["post.py", "simlog", str(bad)]) == 1
    with pytest.raises(FileNotFoundError):
        post.main(["post.py", "simlog", str(tmp_path / "none.log")])
