"""Tests of model/measure.py: known answers, swapped inputs, and records that must be refused."""
import os
import shutil
import subprocess
import struct

import numpy as np
import pytest

from model.measure import MeasureError, period_mean, read_raw, tone, tone_gain

HERE = os.path.dirname(os.path.abspath(__file__))


def write_raw(path, names, cols, binary=True, plotname="Transient Analysis"):
    """Write an ngspice-style raw file (real data) for the tests."""
    n = len(cols[0])
    head = [f"Title: test", "Date: none", f"Plotname: {plotname}", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{i}\t{nm}\t{'time' if i == 0 else 'voltage'}" for i, nm in enumerate(names)]
    with open(path, "wb") as fh:
        if binary:
            fh.write(("\n".join(head) + "\nBinary:\n").encode())
            for k in range(n):
                fh.write(struct.pack("<%dd" % len(cols), *[c[k] for c in cols]))
        else:
            body = "\n".join(head) + "\nValues:\n"
            for k in range(n):
                body += f" {k}\t" + "\n\t".join(f"{c[k]:.15e}" for c in cols) + "\n"
            fh.write(body.encode())


@pytest.fixture(scope="module")
def ngspice_tone(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the measurement cannot be tested on a simulator's raw file")
    d = tmp_path_factory.mktemp("tone")
    shutil.copy(os.path.join(HERE, "cases", "tone_x10.sp"), d)
    p = subprocess.run(["ngspice", "-b", "tone_x10.sp"], cwd=d, capture_output=True, text=True, timeout=120)
    raw = d / "tone_x10.raw"
    assert p.returncode == 0 and raw.exists(), p.stdout[-1000:]
    return raw


def test_tone_gain_on_ngspice_record(ngspice_tone):
    d = read_raw(str(ngspice_tone))
    t = d["time"]
    g = tone_gain(t, d["v(inp)"] - d["v(inn)"], d["v(outp)"] - d["v(outn)"], 40.0, 5e-3, 2)
    assert abs(g.real - 10.0) < 1e-3 and abs(g.imag) < 1e-3


def test_swapped_inputs_give_the_opposite_sign(ngspice_tone):
    d = read_raw(str(ngspice_tone))
    t = d["time"]
    g = tone_gain(t, d["v(inp)"] - d["v(inn)"], d["v(outn)"] - d["v(outp)"], 40.0, 5e-3, 2)
    assert abs(g.real + 10.0) < 1e-3


def test_truncated_raw_fails(ngspice_tone, tmp_path):
    blob = open(ngspice_tone, "rb").read()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(MeasureError):
        read_raw(str(cut))


def test_missing_and_garbled_raw_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(str(tmp_path / "none.raw"))
    bad = tmp_path / "bad.raw"
    bad.write_text("this is no raw file\n")
    with pytest.raises(MeasureError):
        read_raw(str(bad))


@pytest.mark.parametrize("binary", [True, False])
def test_tone_amplitude_and_factor_two(tmp_path, binary):
    t = np.linspace(0, 0.1, 20001)
    vin = 1e-3 * np.sin(2 * np.pi * 40 * t)
    vout = 9.9 * vin + 0.01 * np.sin(2 * np.pi * 4000 * t)
    p = tmp_path / "s.raw"
    write_raw(str(p), ["time", "v(a)", "v(b)"], [t, vin, vout], binary=binary)
    d = read_raw(str(p))
    assert abs(abs(tone(d["time"], d["v(a)"], 40.0, 0.0, 2)) - 1e-3) < 1e-7
    g = tone_gain(d["time"], d["v(a)"], d["v(b)"], 40.0, 0.0, 2).real
    assert abs(g - 9.9) < 1e-3          # a factor of 2 or a half-period window would miss by far more


def test_window_outside_record_fails():
    t = np.linspace(0, 0.03, 3001)
    v = np.sin(2 * np.pi * 40 * t)
    with pytest.raises(MeasureError):
        tone(t, v, 40.0, 0.01, 2)          # needs 10..60 ms, has 0..30 ms
    with pytest.raises(MeasureError):
        period_mean(t, v, 0.0, 0.025, 2)


def test_period_mean_known_value_and_edge_weighting():
    # a 25 % duty pulse from 0 to 1 V, sampled unevenly: the mean over whole periods is 0.25
    t = np.sort(np.concatenate([np.linspace(0, 1e-3, 1001), np.linspace(0, 1e-3, 7)[1:-1] + 0.3e-6]))
    v = ((t % 250e-6) < 62.5e-6).astype(float)
    m = period_mean(t, v, 0.0, 250e-6, 4)
    assert abs(m - 0.25) < 0.01
    assert abs(period_mean(t, 2 * v + 1, 0.0, 250e-6, 4) - 1.5) < 0.02


# DRIFT (R26): a relaxing output must not read as gain

def ramp_record(k, curve_tau=None, ripple=0.0):
    """1 mV 40 Hz at the input, 10x at the output on a drift of initial slope k (V/s): straight, or an exponential
    relaxation of time constant curve_tau (the servo's, 1/(2 pi 0.5 Hz)); ripple: a 4 kHz chopping square."""
    t = np.linspace(0, 0.028, 56001)
    vin = 1e-3 * np.sin(2 * np.pi * 40 * t)
    if curve_tau is None:
        drift = k * t
    else:
        drift = -k * curve_tau * np.exp(-t / curve_tau)
    vout = 10 * vin + 0.3 + drift + ripple * np.sign(np.sin(2 * np.pi * 4000 * t))
    return t, vin, vout


def test_tone_on_a_ramp_reads_its_gain_only_when_detrended():
    from model.measure import tone_gain_detrended
    for k in (9.6e-3, -9.6e-3):
        t, vin, vout = ramp_record(k)
        plain = tone_gain(t, vin, vout, 40.0, 2e-3, 1).real
        detrended = tone_gain_detrended(t, vin, vout, 40.0, 2e-3, 1).real
        assert abs(detrended / 10 - 1) < 5e-4                    # within 0.05 %
        assert abs(plain / 10 - 1) > 3e-3                        # the plain DFT reads the drift (k T / pi: 0.76 %)
        assert np.sign(plain - 10) == -np.sign(k)
        # k T / pi against the 10 mV output, projected on the tone's phase at the window's start (28.8 deg)
        assert abs(plain / 10 - 1 + k * 0.025 / np.pi / 10e-3 * np.cos(2 * np.pi * 40 * 2e-3)) < 2e-5
    t, vin, vout = ramp_record(0.0)
    assert abs(tone_gain_detrended(t, vin, vout, 40.0, 2e-3, 1) - tone_gain(t, vin, vout, 40.0, 2e-3, 1)) < 1e-9


def test_detrended_tone_under_ripple_and_a_relaxing_servo():
    from model.measure import tone_detrended, tone_gain_detrended
    tau = 1 / (2 * np.pi * 0.5)
    t, vin, vout = ramp_record(9.6e-3, curve_tau=tau)
    assert abs(tone_gain_detrended(t, vin, vout, 40.0, 2e-3, 1).real / 10 - 1) < 5e-4
    # a +-5 mV chopping square (the core's offset demodulated) is not orthogonal to the line over the window: the
    # line is fitted on the chopping-period mean, which removes it
    t, vin, vout = ramp_record(9.6e-3, curve_tau=tau, ripple=5e-3)
    assert abs(tone_gain_detrended(t, vin, vout, 40.0, 2e-3, 1, ripple_period=250e-6).real / 10 - 1) < 5e-4
    assert abs(tone_gain_detrended(t, vin, vout, 40.0, 2e-3, 1).real / 10 - 1) > 3e-3
    with pytest.raises(MeasureError):
        tone_gain_detrended(t, vin, vout, 40.0, 0.1e-3, 1, ripple_period=250e-6)   # no record for the mean
    # the amplitude and phase of a tone alone, and a swapped output's sign
    t = np.linspace(0, 0.05, 20001)
    a = tone_detrended(t, 2e-3 * np.cos(2 * np.pi * 40 * t) + 0.01 * t, 40.0, 0.0, 2)
    assert abs(a - 2e-3) < 1e-9
    t, vin, vout = ramp_record(9.6e-3)
    assert tone_gain_detrended(t, vin, 0.6 - vout, 40.0, 2e-3, 1).real < -9.99
    with pytest.raises(MeasureError):
        tone_gain_detrended(t, vin, vout, 40.0, 10e-3, 1)          # window past the record's end
    with pytest.raises(MeasureError):
        tone_gain_detrended(t, 0 * t + 0.7, vout, 40.0, 2e-3, 1)   # no input tone
