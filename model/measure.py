"""Measurements on ngspice raw files: the project's own figures from transient records.

Each function states what it computes; each refuses input it cannot judge (raises MeasureError) rather
than returning a number that would pass a limit by accident:
  read_raw(path)            -> {name: numpy array}; binary or ascii ngspice raw, one or more plots (the last
                               plot of the file is returned unless plot= is given)
  tone(t, v, f, t0, n)      -> complex amplitude of the f component of v over n whole periods from t0
                               (DFT on a uniform resample; amplitude of a sine of peak A is A)
  tone_gain(...)            -> complex output/input ratio at f; its real part carries the sign
  tone_detrended(...), tone_gain_detrended(...) -> the same after removing a linear drift fitted over the window
                               jointly with the tone (the tester's gain, trim/sar.py)
  period_mean(t, v, t0, T, n) -> time average of v over n whole periods T from t0 (trapezoid on the samples)
  edges(t, v, th, rising)   -> times where v crosses th, rising or falling (linear interpolation)
  clock_check(d, t0, t1, what) -> refuses a chopped record whose SRF pulses or P1 toggles are missing or doubled
                               over [t0, t1]; returns the number of clock beats checked
"""
import math
import os

import numpy as np


class MeasureError(Exception):
    """A record that cannot give the figure asked for (missing, truncated, too short, garbled)."""


def _parse_header(blob):
    lines = []
    pos = 0
    while True:
        nl = blob.find(b"\n", pos)
        if nl < 0:
            raise MeasureError("raw file ends inside its header")
        line = blob[pos:nl].decode("latin-1").rstrip("\r")
        pos = nl + 1
        lines.append(line)
        key = line.split(":", 1)[0].strip().lower()
        if key in ("binary", "values"):
            return lines, pos, key


def _one_plot(blob, pos):
    lines, pos, kind = _parse_header_at(blob, pos)
    head = {}
    names = []
    i = 0
    while i < len(lines):
        line = lines[i]
        if ":" in line:
            k, v = line.split(":", 1)
            k = k.strip().lower()
            if k == "variables":
                i += 1
                while i < len(lines) and lines[i].startswith(("\t", " ")) and lines[i].strip():
                    parts = lines[i].split()
                    names.append(parts[1])
                    i += 1
                continue
            head[k] = v.strip()
        i += 1
    try:
        nvar = int(head["no. variables"])
        npts = int(head["no. points"])
    except (KeyError, ValueError) as e:
        raise MeasureError(f"raw header lacks variable or point counts: {e}")
    if len(names) != nvar:
        raise MeasureError(f"raw header names {len(names)} variables but counts {nvar}")
    cplx = "complex" in head.get("flags", "").lower()
    if kind == "binary":
        width = 16 if cplx else 8
        need = npts * nvar * width
        body = blob[pos:pos + need]
        if len(body) < need or npts == 0:
            raise MeasureError(f"raw data truncated: {len(body)} of {need} bytes")
        arr = np.frombuffer(body, dtype="<f8")
        if cplx:
            arr = arr.reshape(npts, nvar, 2)
            data = arr[:, :, 0] + 1j * arr[:, :, 1]
        else:
            data = arr.reshape(npts, nvar)
        end = pos + need
    else:
        text = blob[pos:].decode("latin-1").split()
        vals = []
        k = 0
        for _ in range(npts):
            if k >= len(text):
                raise MeasureError("ascii raw data truncated")
            k += 1  # point index
            row = []
            for _ in range(nvar):
                if k >= len(text):
                    raise MeasureError("ascii raw data truncated")
                tok = text[k]
                k += 1
                if cplx:
                    re_, im_ = tok.split(",")
                    row.append(complex(float(re_), float(im_)))
                else:
                    row.append(float(tok))
            vals.append(row)
        data = np.array(vals)
        end = len(blob)
    if not np.all(np.isfinite(data)):
        raise MeasureError("raw data holds non-finite values")
    out = {n.lower(): data[:, j] for j, n in enumerate(names)}
    return head.get("plotname", ""), out, end


def _parse_header_at(blob, pos):
    lines, off, kind = _parse_header(blob[pos:])
    return lines, pos + off, kind


def read_raw(path, plot=None):
    """Read an ngspice raw file. Returns the variables of the last plot (or of the plot whose name
    contains `plot`) as {lower-case name: array}."""
    if not os.path.isfile(path):
        raise MeasureError(f"no raw file {path}")
    with open(path, "rb") as fh:
        blob = fh.read()
    if not blob.startswith(b"Title:"):
        raise MeasureError(f"{path} is not an ngspice raw file")
    plots = []
    pos = 0
    while pos < len(blob) and blob.find(b"Title:", pos) == pos:
        name, data, pos = _one_plot(blob, pos)
        plots.append((name, data))
        while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
    if pos < len(blob):
        raise MeasureError(f"{path}: unread bytes after the last plot")
    if plot is None:
        return plots[-1][1]
    for name, data in plots:
        if plot.lower() in name.lower():
            return data
    raise MeasureError(f"{path}: no plot named {plot!r}")


def _uniform(t, v, t0, t1, n):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise MeasureError("time and value records differ in length or are too short")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    if t[0] > t0 + 1e-15 or t[-1] < t1 * (1 - 1e-9):
        raise MeasureError(f"record covers {t[0]:.6g}..{t[-1]:.6g} s, not {t0:.6g}..{t1:.6g} s")
    inside = np.count_nonzero((t >= t0) & (t <= t1))
    if inside < 8:
        raise MeasureError("too few samples inside the window")
    tu = t0 + (t1 - t0) * np.arange(n) / n
    return tu, np.interp(tu, t, v)


def tone(t, v, f, t0, nper, pts_per_period=2000):
    """Complex amplitude (peak) of the component of v at frequency f, over nper whole periods from t0."""
    if f <= 0 or nper < 1 or int(nper) != nper:
        raise MeasureError("tone needs f > 0 and a whole number of periods")
    t1 = t0 + nper / f
    n = int(pts_per_period * nper)
    tu, vu = _uniform(t, v, t0, t1, n)
    ph = np.exp(-2j * math.pi * f * (tu - t0))
    return 2.0 * np.mean(vu * ph)


def tone_gain(t, vin, vout, f, t0, nper):
    """Complex ratio out/in at f over nper whole periods from t0. Its real part is the signed gain."""
    a_in = tone(t, vin, f, t0, nper)
    if abs(a_in) == 0:
        raise MeasureError("no input tone at that frequency")
    return tone(t, vout, f, t0, nper) / a_in


def tone_detrended(t, v, f, t0, nper, ripple_period=None, pts_per_period=2000):
    """As tone(), after removing the linear drift of v over the window.

    A drift of slope k over a window of whole periods adds 2jk/w to the f bin (|k T / pi| for a window T of one
    period), which a gain read from that bin takes as signal. The slope is fitted jointly with the f component
    (least squares on 1, t, cos wt, sin wt over the uniform resample), because over whole periods a line alone is
    not orthogonal to the tone: a line fitted by itself would take part of the tone with it. A ripple that is not
    in the basis (the chopping square of a chopped output) is not orthogonal to the line either: with ripple_period
    set, the fit runs on the trailing mean of v over that period, which removes the ripple and every harmonic of it,
    keeps the slope of a line, and turns the tone into another tone of the same frequency. The record must then
    start ripple_period before t0. What is left of a slow drift is its curvature."""
    if f <= 0 or nper < 1 or int(nper) != nper:
        raise MeasureError("tone needs f > 0 and a whole number of periods")
    t1 = t0 + nper / f
    n = int(pts_per_period * nper)
    tu, vu = _uniform(t, v, t0, t1, n)
    if ripple_period:
        ts = np.asarray(t, dtype=float)
        vs = np.asarray(v, dtype=float)
        if ts[0] > t0 - ripple_period + 1e-15:
            raise MeasureError(f"record starts at {ts[0]:.6g} s, after {t0 - ripple_period:.6g} s (the ripple mean)")
        area = np.concatenate(([0.0], np.cumsum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts))))
        fit = (np.interp(tu, ts, area) - np.interp(tu - ripple_period, ts, area)) / ripple_period
    else:
        fit = vu
    x = (tu - t0) / (t1 - t0) - 0.5
    w = 2 * math.pi * f * (tu - t0)
    basis = np.column_stack([np.ones_like(x), x, np.cos(w), np.sin(w)])
    coef, *_ = np.linalg.lstsq(basis, fit, rcond=None)
    return 2.0 * np.mean((vu - coef[1] * x) * np.exp(-1j * w))


def tone_gain_detrended(t, vin, vout, f, t0, nper, ripple_period=None):
    """Complex ratio out/in at f over nper whole periods from t0, each with its linear drift removed first
    (tone_detrended): the tester's gain, which a relaxing output cannot move."""
    a_in = tone_detrended(t, vin, f, t0, nper, ripple_period)
    if abs(a_in) <= 1e-9 * float(np.max(np.abs(vin))):
        raise MeasureError("no input tone at that frequency")
    return tone_detrended(t, vout, f, t0, nper, ripple_period) / a_in


def period_mean(t, v, t0, period, nper):
    """Average of v over nper whole periods from t0 (trapezoid over the simulator's own time points)."""
    if period <= 0 or nper < 1:
        raise MeasureError("period_mean needs a period and at least one period")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    t1 = t0 + nper * period
    if t.size < 4 or t[0] > t0 + 1e-15 or t[-1] < t1 * (1 - 1e-9):
        raise MeasureError(f"record covers {t[0]:.6g}..{t[-1]:.6g} s, not {t0:.6g}..{t1:.6g} s")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    vals = np.interp(grid, t, v)
    return float(np.trapezoid(vals, grid) / (t1 - t0)) if hasattr(np, "trapezoid") else float(
        np.trapz(vals, grid) / (t1 - t0))


def edges(t, v, th, rising):
    """Times where v crosses th (linear interpolation), rising or falling."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    a = v > th
    idx = np.nonzero(a[1:] != a[:-1])[0]
    idx = idx[a[idx + 1] == rising]
    f = (th - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + f * (t[idx + 1] - t[idx])


# CLOCK OF A CHOPPED RECORD
FCLK = 8000.0         # CLK8K, the specification's at every corner (signoff/gimchopina.limits.toml)
CLOCK_TOL = 2e-6      # an SRF rise or P1 edge belongs to a clock beat when it lies within this of the beat


def clock_check(d, t0, t1, what, chop=None):
    """Refuse a chopped record whose clock missed or doubled a beat inside the read window [t0, t1].

    The beats are the CLK8K rising edges where the record holds v(clk8k) (modes), else b_k = a + k/FCLK, with a the
    median phase of the SRF rises near the window (one stray or missing pulse cannot move it). Each beat owns the
    slot b_k +- CLOCK_TOL: clkgen's SRF rises a few ns after the clock edge and P1 moves ~0.2 us (falling) or
    ~0.45 us (rising) after it. Over the window:
      - every slot wholly inside the window holds exactly one SRF rise and exactly one P1 edge (either direction);
      - a slot cut by an end of the window holds at most one of each inside the window;
      - no SRF rise and no P1 edge lies in the window outside the slots.
    With chopping on throughout (chop=None) P1 toggles at every beat. With chop, a CHOP_EN record (modes), a beat
    with CHOP_EN low expects one P1 edge only if P1 is low before it (PH parks at 0, P1 high), and a beat at which
    CHOP_EN changes may take either state. Returns the number of whole slots checked."""
    t = np.asarray(d["time"].real, dtype=float)
    srf, p1 = d["v(x1.srf)"].real, d["v(x1.p1)"].real
    if t[0] > t0 + 1e-15 or t[-1] < t1 * (1 - 1e-9):
        raise MeasureError(f"{what}: record covers {t[0]:.6g}..{t[-1]:.6g} s, not the window {t0:.6g}..{t1:.6g} s")
    top = max(float(srf.max()), float(p1.max()))
    if top < 0.5:
        raise MeasureError(f"{what}: no clock in the record (SRF and P1 stay below 0.5 V)")
    th = 0.5 * top
    period = 1.0 / FCLK
    srf_up = edges(t, srf, th, True)
    p1_edges = np.sort(np.concatenate([edges(t, p1, th, True), edges(t, p1, th, False)]))
    if "v(clk8k)" in d:
        clk = d["v(clk8k)"].real
        beats = edges(t, clk, 0.5 * float(clk.max()), True)
    else:
        near = srf_up[(srf_up >= t0 - period) & (srf_up <= t1 + period)]
        if near.size < 2:
            raise MeasureError(f"{what}: {near.size} SRF pulses near the window {1e3 * t0:.3f}..{1e3 * t1:.3f} ms")
        lag = np.mod(near - near[0] + period / 2, period) - period / 2
        a = near[0] + float(np.median(lag))
        beats = a + period * np.arange(math.floor((t[0] - a) / period), math.ceil((t[-1] - a) / period) + 1)
    problems = []
    whole = 0
    for b in beats:
        lo, hi = b - CLOCK_TOL, b + CLOCK_TOL
        if hi < t0 or lo > t1:
            continue
        cut = lo < t0 or hi > t1
        a_lo, a_hi = max(lo, t0), min(hi, t1)
        n_srf = int(np.count_nonzero((srf_up >= a_lo) & (srf_up <= a_hi)))
        n_p1 = int(np.count_nonzero((p1_edges >= a_lo) & (p1_edges <= a_hi)))
        if chop is None:
            allowed = {1}
        else:
            after = np.interp(b + 1e-6, t, chop) > th
            before = np.interp(b - 1e-6, t, chop) > th
            parked = {1 if np.interp(lo, t, p1) < th else 0}
            allowed = ({1} if after else parked) | (({1} if before else parked) if before != after else set())
        if cut:
            if n_srf > 1 or n_p1 > max(allowed):
                problems.append(f"{n_srf} SRF rises and {n_p1} P1 edges in the cut slot at {1e3 * b:.4f} ms")
            continue
        whole += 1
        if n_srf != 1:
            problems.append(f"{n_srf} SRF rises at the beat {1e3 * b:.4f} ms")
        if n_p1 not in allowed:
            problems.append(f"{n_p1} P1 edges at the beat {1e3 * b:.4f} ms")
    for name, found in (("SRF rise", srf_up), ("P1 edge", p1_edges)):
        inside = found[(found >= t0) & (found <= t1)]
        for e in inside:
            if beats.size == 0 or np.min(np.abs(beats - e)) > CLOCK_TOL:
                problems.append(f"{name} off the beat at {1e3 * e:.4f} ms")
    if whole == 0:
        problems.append("no whole clock beat inside the window")
    if problems:
        shown = "; ".join(problems[:4]) + (f"; and {len(problems) - 4} more" if len(problems) > 4 else "")
        raise MeasureError(f"{what}: clock check over {1e3 * t0:.3f}..{1e3 * t1:.3f} ms failed: {shown}")
    return whole
