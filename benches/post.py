"""Figures of the whole-channel transient benches, from the raw file each deck writes.

Run by the sign-off tool after a deck (post = "python3 benches/post.py BENCH"); reads $SIGNOFF_DIR/BENCH.raw and
prints "name = value" lines in the rows' units. Every figure comes from model/measure.py; a record that cannot give
a figure (missing, truncated, too short) prints nothing and exits 1, so the row fails rather than passing.

Every figure of a chopped transient (channel, offset, linearity, cmrr_chop, servo_chop, modes, startup) first counts
the clock over its read window (model.measure.clock_check, design review R31): one SRF rise and one P1 toggle at
every 125 us beat of CLK8K (P1 parked while CHOP_EN is low, in modes), none off the beats. A missing or doubled
pulse or toggle refuses the record, so that a simulator step across clkgen's delayed edge cannot read as a figure
(the 120 uV offset sample of doc/failures.md). clock_beats is the number of whole beats checked.

  channel     gain (signed, 40 Hz DFT of OUTP-OUTN over EPS-ENS, one whole period from 2 ms), gain_err_pct,
              idd_ua (VDD current over the same period), hold_pct (share of time SRF is high), gain_detrended
              (the same gain with each record's linear drift removed first, fitted on the chopping-period mean:
              the tester's figure, which trim/sar.py reads from bench trim_step)
  offset      vos_uv: |mean(OUTP-OUTN)| over 8 whole chopping periods from 1 ms, divided by the gain of 10
  linearity   gain at +-1 mV and +-20 mV DC levels (each averaged over 4 whole chopping periods at the end of its
              window), gain_change_pct = 100 |G20/G1 - 1|
  cmrr_chop   cmrr_db = 20 log10(10 * A_cm_in / A_out) at 50 Hz, one whole period from 2 ms, C_S preset to the
              sample's settled Vc; floor_db, the same ratio with the rms of the 100-300 Hz bins of that window;
              drift_50hz_uv, the part of the 50 Hz bin that the output's linear drift makes; vc_drift_mv_s
  servo_chop  dv_mv: mean(OUTP-OUTN) with C_S at +10 mV minus the same with C_S at 0, 4 chopping periods from 1 ms
  clkgen      srf_width_us_min/max, srf_delay_ns_max (CLK8K rising edge to SRF), lead_ns_min (SRF rise to the first
              phase edge), gap_ns_min/max (non-overlap, both directions), edge_errors (missing or doubled SRF pulses
              or phase toggles, toggles while chopping is off, P1/P2 overlap)
  servo_hold  dvc_uv: the largest |Vc(101 ms) - Vc(1 ms)| of the three presets (0, +-0.4 V), SEN low, P1 held
  modes       edge_outside_hold, step_err_uv, spike_uv: see modes()
  startup     t_us: last time the outputs are outside their settling band (differential 1 mV, common mode 10 mV around
              the mean of the last 100 us), sampled while the SRF switches track; refused unless the outputs end
              within 5 mV of zero differential at a valid common mode and the clock runs (every beat from 40 us, before
              the first CLK8K edge at 50 us, to the end)
"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.measure import MeasureError, clock_check, edges as _edges, period_mean, read_raw, tone, \
    tone_detrended, tone_gain, tone_gain_detrended  # noqa: E402

GAIN = 10.0
FCHOP = 4000.0
SETTLED_DIFF = 5e-3   # startup: |OUTP - OUTN| at the end, V
STARTUP_CLOCK_FROM = 40e-6   # startup.sp: VDD up at 20 us, RST_N at 30 us, first CLK8K edge at 50 us


def _rec(bench, name=None):
    return read_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name or f"{bench}.raw"))


def _diff(d, a, b):
    return (d[a] - d[b]).real


def channel(d):
    t = d["time"].real
    t0, f = 2e-3, 40.0
    beats = clock_check(d, t0, t0 + 1 / f, "channel")
    vi, vo = _diff(d, "v(eps)", "v(ens)"), _diff(d, "v(outp)", "v(outn)")
    g = tone_gain(t, vi, vo, f, t0, 1).real
    # the tester's gain (trim/sar.py): the same DFT after removing the output's linear drift over the period
    g_dt = tone_gain_detrended(t, vi, vo, f, t0, 1, ripple_period=1 / FCHOP).real
    idd = -period_mean(t, d["i(vdd)"].real, t0, 1 / f, 1)
    srf = d["v(x1.srf)"].real
    hold = period_mean(t, (srf > 0.5 * srf.max()).astype(float), t0, 1 / f, 1)
    return {"gain": g, "gain_err_pct": 100 * abs(g / GAIN - 1), "idd_ua": 1e6 * idd, "hold_pct": 100 * hold,
            "gain_detrended": g_dt, "clock_beats": beats}


def offset(d):
    t = d["time"].real
    beats = clock_check(d, 1e-3, 1e-3 + 8 / FCHOP, "offset")
    v = period_mean(t, _diff(d, "v(outp)", "v(outn)"), 1e-3, 1 / FCHOP, 8)
    return {"vos_uv": 1e6 * abs(v) / GAIN, "vout_mv": 1e3 * v, "clock_beats": beats}


def linearity(d):
    t = d["time"].real
    vo = _diff(d, "v(outp)", "v(outn)")
    vi = _diff(d, "v(eps)", "v(ens)")
    # windows end at 1.5, 3.0, 4.5, 6.0 ms; each is read over its last 4 chopping periods
    ends = [1.5e-3, 3.0e-3, 4.5e-3, 6.0e-3]
    beats = clock_check(d, ends[0] - 4 / FCHOP, ends[-1], "linearity")
    o = [period_mean(t, vo, e - 4 / FCHOP, 1 / FCHOP, 4) for e in ends]
    i = [period_mean(t, vi, e - 4 / FCHOP, 1 / FCHOP, 4) for e in ends]
    if abs(i[0] - i[1]) < 1e-4 or abs(i[2] - i[3]) < 1e-3:
        raise MeasureError("linearity: the input staircase is not +-1 mV then +-20 mV")
    g1 = (o[0] - o[1]) / (i[0] - i[1])
    g20 = (o[2] - o[3]) / (i[2] - i[3])
    return {"gain_1mv": g1, "gain_20mv": g20, "gain_change_pct": 100 * abs(g20 / g1 - 1), "clock_beats": beats}


CMRR_FLOOR_BINS = (2, 3, 4, 5, 6)   # harmonics of 50 Hz read over the same window for the floor


def cmrr_chop(d):
    """CMRR at 50 Hz over one whole period from 2 ms. The deck presets C_S to the sample's settled Vc, so the servo
    does not drift through the window. floor_db is the same ratio with the rms of the 100-300 Hz bins of the same
    window, where no tone is (a harmonic of the common-mode conversion would be second order in 50 mV): a cmrr_db near
    floor_db is the record's own scatter. drift_50hz_uv is the part of the 50 Hz bin that a linear drift of the output
    makes (the bin less its detrended value), and vc_drift_mv_s the slope of Vc over the window."""
    t0, f = 2e-3, 50.0
    beats = clock_check(d, t0, t0 + 1 / f, "cmrr_chop")
    t = d["time"].real
    vcm = 0.5 * (d["v(eps)"] + d["v(ens)"]).real
    a_in = abs(tone(t, vcm, f, t0, 1))
    if a_in < 1e-3:
        raise MeasureError("cmrr_chop: no common-mode tone at the input")
    vo = _diff(d, "v(outp)", "v(outn)")
    if not np.ptp(vo) > 0:
        raise MeasureError("cmrr_chop: OUTP - OUTN is constant over the record")
    b = tone(t, vo, f, t0, 1)
    drift = b - tone_detrended(t, vo, f, t0, 1, ripple_period=1 / FCHOP)
    floor = math.sqrt(np.mean([abs(tone(t, vo, k * f, t0, k)) ** 2 for k in CMRR_FLOOR_BINS]))
    vc_start, vc_end = np.interp([t0, t0 + 1 / f], t, _diff(d, "v(csp)", "v(csn)"))
    return {"cmrr_db": 20 * math.log10(GAIN * a_in / max(abs(b), 1e-12)), "vout_50hz_uv": 1e6 * abs(b),
            "floor_db": 20 * math.log10(GAIN * a_in / max(floor, 1e-12)), "floor_uv": 1e6 * floor,
            "drift_50hz_uv": 1e6 * abs(drift), "vc_drift_mv_s": 1e3 * (vc_end - vc_start) * f, "clock_beats": beats}


def servo_chop(d0, d1):
    m = []
    beats = 0
    for name, d in (("C_S at 0", d0), ("C_S at +10 mV", d1)):
        t = d["time"].real
        beats += clock_check(d, 1e-3, 1e-3 + 4 / FCHOP, f"servo_chop ({name})")
        m.append(period_mean(t, _diff(d, "v(outp)", "v(outn)"), 1e-3, 1 / FCHOP, 4))
    return {"dv_mv": 1e3 * (m[1] - m[0]), "vout0_mv": 1e3 * m[0], "clock_beats": beats}


def startup(d):
    t = d["time"].real
    vd = _diff(d, "v(outp)", "v(outn)")
    vc = 0.5 * (d["v(outp)"] + d["v(outn)"]).real
    srf = d["v(x1.srf)"].real
    vdd = d["v(vdd)"].real
    tend = t[-1]
    if tend < 600e-6:
        raise MeasureError("startup: record shorter than 600 us")
    last = t >= tend - 100e-6
    fd, fc = vd[last].mean(), vc[last].mean()
    if fc < 0.5 or fc > vdd.max() - 0.3:
        raise MeasureError(f"startup: outputs end at {fc:.3f} V common mode, not an operating point")
    # with no input the servo nulls the output, so a settled channel ends near zero differential (whole chopping
    # periods, so that the core's offset ripple averages out)
    fd_mean = period_mean(t, vd, tend - 2 / FCHOP, 1 / FCHOP, 2)
    if abs(fd_mean) > SETTLED_DIFF:
        raise MeasureError(f"startup: outputs end at {1e3 * fd_mean:.1f} mV differential, not the nulled output")
    # the clock must run from its first edge to the end: one SRF pulse and one P1 toggle at every beat
    beats = clock_check(d, STARTUP_CLOCK_FROM, tend, "startup")
    track = (srf < 0.5 * vdd) & (vdd > 0.9 * vdd.max())
    bad = track & ((np.abs(vd - fd) > 1e-3) | (np.abs(vc - fc) > 10e-3))
    t_last = t[bad].max() if bad.any() else t[0]
    return {"t_us": 1e6 * t_last, "vout_cm_v": fc, "vout_diff_mv": 1e3 * fd_mean, "clock_beats": beats}


def clkgen(d):
    t = d["time"].real
    vdd = float(np.max(d["v(clk8k)"].real))
    if vdd < 1.0:
        raise MeasureError("clkgen: no clock in the record")
    th = vdd / 2
    ck = _edges(t, d["v(clk8k)"].real, th, True)
    srf_r = _edges(t, d["v(srf)"].real, th, True)
    srf_f = _edges(t, d["v(srf)"].real, th, False)
    p1_r, p1_f = _edges(t, d["v(p1)"].real, th, True), _edges(t, d["v(p1)"].real, th, False)
    p2_r, p2_f = _edges(t, d["v(p2)"].real, th, True), _edges(t, d["v(p2)"].real, th, False)
    ce = d["v(chop_en)"].real
    if len(ck) < 4:
        raise MeasureError("clkgen: fewer than 4 clock edges")
    errors = 0
    widths, delays, leads, gaps = [], [], [], []
    ph = 0
    for k, tc in enumerate(ck):
        tn = ck[k + 1] if k + 1 < len(ck) else t[-1]
        # the pin's 20 ns edge and the record's time points leave ~+-20 ns of uncertainty on each crossing
        r = srf_r[(srf_r >= tc - 20e-9) & (srf_r < tc + 1e-6)]
        f = srf_f[(srf_f > r[0]) & (srf_f < tn)] if len(r) == 1 else []
        if len(r) != 1 or np.count_nonzero((srf_r >= tc - 20e-9) & (srf_r < tn - 20e-9)) != 1 or len(f) < 1:
            errors += 1
        else:
            delays.append(max(r[0] - tc, 0.0))
            widths.append(f[0] - r[0])
        chop = np.interp(tc + 0.2e-6, t, ce) > th
        new_ph = (1 - ph) if chop else 0
        win = lambda e: e[(e > tc) & (e < tn)]
        falls = np.concatenate([win(p1_f), win(p2_f)])
        rises = np.concatenate([win(p1_r), win(p2_r)])
        if new_ph != ph:
            if len(falls) != 1 or len(rises) != 1:
                errors += 1
            else:
                leads.append(falls[0] - (r[0] if len(r) == 1 else tc))
                gaps.append(rises[0] - falls[0])
        elif len(falls) or len(rises):
            errors += 1
        ph = new_ph
    both = (d["v(p1)"].real > th) & (d["v(p2)"].real > th)
    errors += int(np.any(both))
    if not widths or not gaps:
        raise MeasureError("clkgen: no complete SRF pulse or phase change to measure")
    return {"srf_width_us_min": 1e6 * min(widths), "srf_width_us_max": 1e6 * max(widths),
            "srf_delay_ns_max": 1e9 * max(delays), "lead_ns_min": 1e9 * min(leads),
            "gap_ns_min": 1e9 * min(gaps), "gap_ns_max": 1e9 * max(gaps), "edge_errors": errors,
            "idd_ua": -1e6 * period_mean(t, d["i(vdd)"].real, ck[1], ck[1] - ck[0], len(ck) - 2)}


# SERVO HOLD
HOLD_PRESETS = {"0": 0.0, "p": 0.4, "m": -0.4}
HOLD_FROM, HOLD_TO = 1e-3, 101e-3
HOLD_LEAK_TAU = 1e3    # C_S with its own 1 GOhm leakage (inc/harness.sp)


def servo_hold(records):
    """Drift of Vc = CSP - CSN from HOLD_FROM to HOLD_TO in each preset's record, with SEN low and P1 held.
    dvc_pins_uv leaves out the share of C_S's own leakage, so it is the drift due to the macro's pins."""
    f = {}
    drifts = []
    pins = []
    cm_drifts = []
    for name, preset in HOLD_PRESETS.items():
        d = records[name]
        t = d["time"].real
        if t[-1] < HOLD_TO * (1 - 1e-9):
            raise MeasureError(f"servo_hold {name}: record ends at {t[-1]:.4g} s, before {HOLD_TO:g} s")
        p1 = d["v(x1.p1)"].real
        if p1.min() < 0.5 * p1.max() or d["v(x1.sen)"].real.max() > 0.5 * p1.max():
            raise MeasureError(f"servo_hold {name}: P1 not held high or SEN not held low")
        vc = _diff(d, "v(csp)", "v(csn)")
        start, end = np.interp([HOLD_FROM, HOLD_TO], t, vc)
        if abs(start - preset) > 10e-3:
            raise MeasureError(f"servo_hold {name}: Vc starts at {start:.4f} V, not at its preset {preset:+.1f} V")
        cm = 0.5 * (d["v(csp)"] + d["v(csn)"]).real
        cm_drifts.append(np.diff(np.interp([HOLD_FROM, HOLD_TO], t, cm))[0])
        drifts.append(end - start)
        pins.append(end - start + start * (1 - math.exp(-(HOLD_TO - HOLD_FROM) / HOLD_LEAK_TAU)))
        f[f"dvc_{name}_uv"] = 1e6 * (end - start)
    f["dvc_uv"] = 1e6 * max(abs(x) for x in drifts)
    f["dvc_pins_uv"] = 1e6 * max(abs(x) for x in pins)
    f["vcm_drift_mv"] = 1e3 * max(cm_drifts, key=abs)
    return f


# MODES
# Gain against trim code from trim/sweep_tt.txt (.ac at tt, choppers held, core extracted): linear to 1e-4.
TRIM_GAIN_CODE0 = 9.36823
TRIM_GAIN_PER_CODE = 0.040515
# Register states (TRIM, CHOP_EN, SERVO_EN) from reset through the six frames of benches/modes.sp.
MODES_STATES = [(16, 1, 1), (16, 1, 0), (17, 1, 0), (17, 0, 0), (17, 1, 0), (17, 1, 1), (16, 1, 1)]
HOLD_LONGEST = 16e-6   # the after-window starts past the longest SRF pulse
HOLD_SETTLE = 5e-6     # a change must leave at least this much of its hold for the output to settle
PERIODS = 2            # chopping periods read on each side of a change
SPIKE_STEP = 0.1e-6
# After each hold the output settles through the SRF switch (Ron <= 45 kOhm into 12 pF, tau <= 0.54 us), and the
# end of a hold is placed only to about 1 us at the benches' 2 us largest step: the first 3 us are not read.
TRACK_GUARD = 3e-6


def _register(d, at, th):
    code = sum(int(np.interp(at, d["time"].real, d[f"v(trim{k})"].real) > th) << k for k in range(5))
    chop = int(np.interp(at, d["time"].real, d["v(chop_en)"].real) > th)
    servo = int(np.interp(at, d["time"].real, d["v(servo_en)"].real) > th)
    return code, chop, servo


def _trim_gain(code):
    return TRIM_GAIN_CODE0 + TRIM_GAIN_PER_CODE * code


def modes(d):
    """Mode changes written through gim_ctrl on the running channel. edge_outside_hold counts select-line, SEN and
    phase edges that do not fall inside an SRF pulse with HOLD_SETTLE of it left; step_err_uv is the worst error of
    an output step (whole chopping periods before and after) against its state's expected step; spike_uv is the
    largest difference, while the output tracks, between the chopping period after a change and the same phase two
    periods later."""
    t = d["time"].real
    clk = d["v(clk8k)"].real
    vdd = float(clk.max())
    if vdd < 1.0:
        raise MeasureError("modes: no clock in the record")
    th = vdd / 2
    ck = _edges(t, clk, th, True)
    if len(ck) < 8:
        raise MeasureError("modes: fewer than 8 clock edges")
    tchop = 2 * float(np.median(np.diff(ck)))
    beats = clock_check(d, max(t[0], ck[0] - 10e-6), t[-1], "modes", chop=d["v(chop_en)"].real)
    srf = d["v(x1.srf)"].real
    rises, falls = _edges(t, srf, th, True), _edges(t, srf, th, False)
    holds = []
    for r in rises:
        later = falls[falls > r]
        if len(later):
            holds.append((r, later[0]))

    # REGISTER CHANGES
    changes = []
    for tc in ck:
        old, new = _register(d, tc - 1e-6, th), _register(d, tc + 1e-6, th)
        if old != new:
            changes.append((tc, old, new))
    states = [_register(d, ck[0] - 1e-6, th)] + [new for _, _, new in changes]
    if states != MODES_STATES:
        raise MeasureError(f"modes: register went through {states}, not {MODES_STATES}")
    for (t_a, _, _), (t_b, _, _) in zip(changes, changes[1:]):
        if t_b - t_a < 6 * tchop - 1e-6:
            raise MeasureError("modes: changes closer than the three chopping periods each side needs")
    if changes[-1][0] + 3 * tchop > t[-1]:
        raise MeasureError("modes: record ends too soon after the last change")

    # EDGES AGAINST THE HOLD
    selects = [f"v(x1.xtrim.s{k})" for k in range(5)] + [f"v(x1.xtrim.sb{k})" for k in range(5)]
    outside = 0
    leads = {"trim": [], "sen": []}
    for name in selects + ["v(x1.sen)", "v(x1.p1)", "v(x1.p2)"]:
        v = d[name].real
        edges = np.concatenate([_edges(t, v, th, True), _edges(t, v, th, False)])
        for te in edges[edges > ck[0] - 1e-6]:
            hold = [r for r, f in holds if r <= te <= f - HOLD_SETTLE]
            if not hold:
                outside += 1
            elif name in selects:
                leads["trim"].append(te - hold[0])
            elif name == "v(x1.sen)":
                leads["sen"].append(te - hold[0])
    for tc, old, new in changes:
        moved = [k for k in range(5) if (old[0] >> k & 1) != (new[0] >> k & 1)]
        lines = [f"v(x1.xtrim.s{k})" for k in moved] + [f"v(x1.xtrim.sb{k})" for k in moved]
        if (old[1] and old[2]) != (new[1] and new[2]):
            lines.append("v(x1.sen)")
        for name in lines:
            v = d[name].real
            edges = np.concatenate([_edges(t, v, th, True), _edges(t, v, th, False)])
            if not np.any((edges >= tc - 1e-6) & (edges <= tc + HOLD_LONGEST)):
                raise MeasureError(f"modes: {name} did not move at the change of {1e3 * tc:.3f} ms")

    # OUTPUT STEPS AND SPIKES
    vo = _diff(d, "v(outp)", "v(outn)")
    f = {"edge_outside_hold": outside, "clock_beats": beats}
    errors, spikes, quiet = [], [], []
    level_chopped = None
    for n, (tc, old, new) in enumerate(changes, 1):
        before = period_mean(t, vo, tc - PERIODS * tchop, tchop, PERIODS)
        after = period_mean(t, vo, tc + HOLD_LONGEST, tchop, PERIODS)
        step = after - before
        f[f"step{n}_uv"] = 1e6 * step
        if new[0] != old[0]:
            expected = before * (_trim_gain(new[0]) / _trim_gain(old[0]) - 1)
        elif old[1] and not new[1]:
            expected = None
            level_chopped = before
            f["unchopped_shift_uv"] = 1e6 * step
        elif new[1] and not old[1]:
            expected = level_chopped - before
        else:
            expected = 0.0
        if expected is not None:
            errors.append(abs(step - expected))
        spikes.append(_spike(t, vo, srf, th, tc, tchop))
        f[f"spike{n}_uv"] = 1e6 * spikes[-1]
        quiet.append(_spike(t, vo, srf, th, tc - 3 * tchop, tchop))
    f["step_err_uv"] = 1e6 * max(errors)
    f["spike_uv"] = 1e6 * max(spikes)
    f["spike_quiet_uv"] = 1e6 * max(quiet)
    if leads["trim"]:
        f["trim_lead_ns_min"] = 1e9 * min(leads["trim"])
        f["trim_lead_ns_max"] = 1e9 * max(leads["trim"])
    if leads["sen"]:
        f["sen_lead_ns_min"] = 1e9 * min(leads["sen"])
    return f


def _spike(t, vo, srf, th, edge, tchop):
    """Largest |vo(x) - vo(x + 2 tchop)| over the chopping period from a clock edge, where the output has tracked
    for TRACK_GUARD at both. The window opens 1 us after the edge, inside its hold, to leave out the instants before
    it."""
    grid = edge + np.arange(1e-6, tchop, SPIKE_STEP)
    later = grid + 2 * tchop
    if grid[0] < t[0] or later[-1] > t[-1]:
        raise MeasureError("modes: record too short for the spike window")
    track = np.ones(len(grid), dtype=bool)
    for x in (grid, grid - TRACK_GUARD, later, later - TRACK_GUARD):
        track &= np.interp(x, t, srf) < th
    if np.count_nonzero(track) < 0.5 * len(grid):
        raise MeasureError("modes: the output holds for most of the spike window")
    return float(np.max(np.abs(np.interp(grid, t, vo) - np.interp(later, t, vo))[track]))


# SERVO HOLD OVER 1 S AND RE-ENABLE
# the keeper takes the pins from the bench's preset level to its own within a few ms, so the 1 s is read from 10 ms
HOLD_CM_FROM, HOLD_CM_TO = 10e-3, 1.01
REENABLE_OFFSETS = ("0", "p", "m")   # electrode offset 0, +50 and -50 mV, C_S preset to its settled Vc
REENABLE_RELEASE = {"long": 1.0, "short": 1e-3}   # RST_N release of the two runs of each preset
REENABLE_FROM = 0.1e-3      # held from here (the preset ends at 10 us) to the release
REENABLE_SEN_BY = 50e-6     # SEN must rise within this of the release (first clock edge 20 us after it)
REENABLE_SKIP = 2           # chopping periods after SEN rises that are not read
REENABLE_PERIODS = 4


def _held_until(d, label, t_from, t_to):
    """Refuse a record in which P1 is not held high and SEN low from t_from to t_to."""
    t = d["time"].real
    if t[-1] < t_to * (1 - 1e-9):
        raise MeasureError(f"{label}: record ends at {t[-1]:.4g} s, before {t_to:g} s")
    p1 = d["v(x1.p1)"].real
    sen = d["v(x1.sen)"].real
    level = 0.5 * p1.max()
    w = (t >= t_from) & (t <= t_to)
    if not w.any() or p1[w].min() < level or sen[w].max() > level:
        raise MeasureError(f"{label}: P1 not held high or SEN not held low from {t_from:g} to {t_to:g} s")
    return level


def servo_hold_cm(records):
    """Common-mode drift of CSP/CSN from HOLD_CM_FROM to HOLD_CM_TO with SEN low and P1 held, for each C_S preset.
    cm_drift_mv is the largest magnitude; pin_min_v the lowest either pin reaches in any record."""
    f = {}
    drifts = []
    lows = []
    for name, preset in HOLD_PRESETS.items():
        d = records[name]
        _held_until(d, f"servo_hold_cm {name}", HOLD_CM_FROM, HOLD_CM_TO)
        t = d["time"].real
        vp, vn = d["v(csp)"].real, d["v(csn)"].real
        start, end = np.interp([HOLD_CM_FROM, HOLD_CM_TO], t, vp - vn)
        if abs(start - preset) > 10e-3:
            raise MeasureError(f"servo_hold_cm {name}: Vc starts at {start:.4f} V, not at its preset {preset:+.1f} V")
        cm0, cm1 = np.interp([HOLD_CM_FROM, HOLD_CM_TO], t, 0.5 * (vp + vn))
        drifts.append(cm1 - cm0)
        w = (t >= HOLD_CM_FROM) & (t <= HOLD_CM_TO)
        lows.append(min(vp[w].min(), vn[w].min()))
        f[f"cm_drift_{name}_mv"] = 1e3 * (cm1 - cm0)
        f[f"dvc_{name}_uv"] = 1e6 * (end - start)
    f["cm_drift_mv"] = 1e3 * max(abs(x) for x in drifts)
    f["pin_min_v"] = min(lows)
    return f


def _reenable_output(d, label, release):
    """Mean OUTP - OUTN over REENABLE_PERIODS chopping periods, REENABLE_SKIP periods after SEN rises, and the
    number of clock beats checked from the release to the end of the record (the part that chops)."""
    level = _held_until(d, label, REENABLE_FROM, release - 1e-6)
    t = d["time"].real
    sen = d["v(x1.sen)"].real
    up = np.nonzero((t > release) & (sen > level))[0]
    if up.size == 0 or t[up[0]] > release + REENABLE_SEN_BY:
        raise MeasureError(f"{label}: SEN does not rise within {1e6 * REENABLE_SEN_BY:.0f} us of the release")
    t0 = t[up[0]] + REENABLE_SKIP / FCHOP
    t1 = t0 + REENABLE_PERIODS / FCHOP
    w = (t >= t0) & (t <= t1)
    if t[-1] >= t1 * (1 - 1e-9) and sen[w].min() < level:
        raise MeasureError(f"{label}: SEN falls again inside the read window")
    out = period_mean(t, _diff(d, "v(outp)", "v(outn)"), t0, 1 / FCHOP, REENABLE_PERIODS)
    return out, clock_check(d, release, t[-1], label)


def servo_reenable(records):
    """Differential output step when SEN returns after a 1 s hold: for each electrode offset, from C_S at its settled
    Vc, the output read after the release at 1 s less the same after the release at 1 ms. step_mv is the largest
    magnitude; clock_beats counts the beats that the clock check passed over the six records."""
    f = {}
    steps = []
    beats = 0
    for name in REENABLE_OFFSETS:
        out = {}
        for run, release in REENABLE_RELEASE.items():
            out[run], n = _reenable_output(records[(name, run)], f"servo_reenable {name} {run}", release)
            beats += n
        steps.append(out["long"] - out["short"])
        f[f"step_{name}_mv"] = 1e3 * steps[-1]
        f[f"out_{name}_mv"] = 1e3 * out["short"]
    f["step_mv"] = 1e3 * max(abs(x) for x in steps)
    f["clock_beats"] = beats
    return f


# SIMULATOR LOG OF A CO-SIMULATED DECK
# d_cosim prints "time reversal (A->B)" when ngspice rejects a step after the input bridge has passed an edge to
# Icarus and backs up to B < A. Icarus cannot go back. A backup shorter than the input bridge's delay stays after the
# analog crossing that made the event (A less the delay), so the re-solved step gives the edge that Icarus already
# holds. A longer one is an error, as is every other error line.
BRIDGE_IN_DELAY = 0.3e-9
LOG_ERROR = re.compile(r"^error|failed|interrupted", re.I | re.M)
LOG_REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!\s*$")


def sim_log_errors(text, reversal_max=BRIDGE_IN_DELAY):
    """Error lines of an ngspice log, less the shim's time reversals of at most reversal_max."""
    errors = []
    for line in text.splitlines():
        if not LOG_ERROR.search(line):
            continue
        m = LOG_REVERSAL.match(line)
        if m and 0 <= float(m.group(1)) - float(m.group(2)) <= reversal_max:
            continue
        errors.append(line)
    return errors


def main(argv):
    if len(argv) == 3 and argv[1] == "simlog":
        with open(argv[2]) as f:
            errors = sim_log_errors(f.read())
        for line in errors:
            print(line, file=sys.stderr)
        return 1 if errors else 0
    if len(argv) != 2:
        print("usage: post.py BENCH | post.py simlog LOG", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        if bench == "servo_chop":
            f = servo_chop(_rec(bench, "servo_chop0.raw"), _rec(bench, "servo_chop1.raw"))
        elif bench == "cmrr_chop":
            f = cmrr_chop(_rec(bench))
        elif bench == "servo_hold":
            f = servo_hold({name: _rec(bench, f"servo_hold_{name}.raw") for name in HOLD_PRESETS})
        elif bench == "servo_hold_cm":
            f = servo_hold_cm({name: _rec(bench, f"servo_hold_cm_{name}.raw") for name in HOLD_PRESETS})
        elif bench == "servo_reenable":
            f = servo_reenable({(name, run): _rec(bench, f"servo_reenable_{name}_{run}.raw")
                                for name in REENABLE_OFFSETS for run in REENABLE_RELEASE})
        else:
            f = {"channel": channel, "offset": offset, "linearity": linearity, "startup": startup,
                 "clkgen": clkgen, "modes": modes}[bench](_rec(bench))
    except MeasureError as e:
        print(f"post {bench}: {e}", file=sys.stderr)
        return 1
    except KeyError as e:
        print(f"post {bench}: the record has no vector {e} (see the deck's .save and write lines)", file=sys.stderr)
        return 1
    for k, v in f.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
