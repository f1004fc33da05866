"""Measurements on ngspice raw files: the project's own figures from transient records.

Each function states what it computes; each refuses input it cannot judge (raises MeasureError) rather
than returning a number that would pass a limit by accident:
  read_raw(path)            -> {name: numpy array}; binary or ascii ngspice raw, one or more plots (the last
                               plot of the file is returned unless plot= is given)
  tone(t, v, f, t0, n)      -> complex amplitude of the f component of v over n whole periods from t0
                               (DFT on a uniform resample; amplitude of a sine of peak A is A)
  tone_gain(...)            -> complex output/input ratio at f; its real part carries the sign
  period_mean(t, v, t0, T, n) -> time average of v over n whole periods T from t0 (trapezoid on the samples)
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
