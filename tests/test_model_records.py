"""Tests of the model's long records (model/records.py) on parameter sets with known answers."""
import math

import numpy as np
import pytest
from scipy import signal

from model import channel, records
from model.params import ParamsError
from test_model_channel import params


def linear_params(**changes):
    v = np.linspace(-1, 1, 401)
    v1 = np.linspace(-2, 2, 101)
    return params(dc_in=v.tolist(), dc_out=(10 * v).tolist(), gm1_dc_v=v1.tolist(),
                  gm1_dc_i=(2.5e-6 * v1).tolist(), **changes)


def figure(lines, label):
    return float(next(line for line in lines if line.startswith(label)).split()[-1])


def test_ecg_beat_shape():
    t = np.arange(0, 3, 1e-4)
    x = records.ecg(t)
    peaks = t[signal.find_peaks(x, height=0.8e-3)[0]]
    assert np.allclose(peaks, [0.5, 1.5, 2.5], atol=2e-4)
    assert abs(x.max() - 1e-3) < 2e-5
    assert abs(records.ecg(0.5 + 0.3) - 0.3e-3) < 1e-5


def test_ecg_through_a_linear_servo_matches_a_first_order_highpass():
    p = linear_params()
    lines = records.ecg_record({"tt": p}, offset=0.0, run=12.0)
    fs = 1000
    t = np.arange(0, 12, 1 / fs)
    x = records.ecg(t)
    fc = channel.servo_corner(p.gm1, p.gm2, p.transimpedance, p.c_s)
    b, a = signal.bilinear([1, 0], [1, 2 * math.pi * fc], fs)
    y = 10 * signal.lfilter(b, a, x)
    beats = np.arange(0.5, 11.0, 1.0)[-10:]
    index = lambda s: np.round(np.asarray(s) * fs).astype(int)
    r_gain = np.mean((y[index(beats)] - y[index(beats - 0.3)]) / (x[index(beats)] - x[index(beats - 0.3)]))
    assert abs(figure(lines, "R wave gain") / r_gain - 1) < 2e-3
    st = np.mean((y[index(beats + 0.1)] - y[index(beats - 0.3)]) / 10 - (x[index(beats + 0.1)] - x[index(beats - 0.3)]))
    assert abs(figure(lines, "ST level") - 1e6 * st) < 1.0


def test_linearity_of_a_tanh_channel():
    v = np.linspace(-0.1, 0.1, 4001)
    p = params(dc_in=v.tolist(), dc_out=np.tanh(10 * v).tolist())
    lines = records.linearity({"tt": p})
    row = next(line for line in lines if line.startswith("tt") and line.split()[1] == "20.0")
    theta = np.linspace(0, 2 * np.pi, 20001)[:-1]
    out = np.tanh(10 * 20e-3 * np.sin(theta))
    expected = 2 * np.mean(out * np.sin(theta)) / 20e-3 * channel.channel_gain(p).real / 10
    # the scale takes the slope over the first 5 mV, 0.03 % under the slope at zero for this curve
    assert abs(float(row.split()[2]) / expected - 1) < 1e-3
    change = next(line for line in lines if line.startswith("tt") and ("met" in line or "MISSED" in line))
    level = math.tanh(0.2) / 0.2 / (math.tanh(0.01) / 0.01)
    assert abs(float(change.split()[1]) - 100 * abs(level - 1)) < 0.01
    assert change.split()[2] == "met"
    steep = records.linearity({"tt": params(dc_in=v.tolist(), dc_out=np.tanh(20 * v).tolist())})
    assert next(line for line in steep if line.startswith("tt") and ("met" in line or "MISSED" in line)).split()[2] == "MISSED"


def test_linearity_of_a_straight_channel_is_met():
    v = np.linspace(-0.1, 0.1, 401)
    lines = records.linearity({"tt": params(dc_in=v.tolist(), dc_out=(10 * v).tolist())})
    change = next(line for line in lines if line.startswith("tt") and ("met" in line or "MISSED" in line))
    assert float(change.split()[1]) < 1e-9 and change.split()[2] == "met"


def test_acquisition_is_symmetric():
    lines = records.acquisition({"tt": params()})
    rows = [line.split() for line in lines if line.startswith("tt")]
    assert len(rows) == 4
    assert rows[0][4] == rows[2][4] and float(rows[0][4]) > 1


def test_main_fails_on_missing_or_garbled_parameters(tmp_path):
    assert records.main(["--params", f"tt={tmp_path / 'none.json'}", "--out", str(tmp_path)]) == 1
    bad = tmp_path / "bad.json"
    bad.write_text('{"corner": "tt"')
    assert records.main(["--params", f"tt={bad}", "--out", str(tmp_path)]) == 1
    good = tmp_path / "slow.json"
    good.write_text(params().to_json())
    assert records.main(["--params", f"slow={good}", "--out", str(tmp_path)]) == 1
