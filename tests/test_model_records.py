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


def test_main_fails_on_missing_or_garbled_parameters(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "commit", lambda root=None: "commit 0000000")   # whatever state the tree is in
    assert records.main(["--params", f"tt={tmp_path / 'none.json'}", "--out", str(tmp_path)]) == 1
    bad = tmp_path / "bad.json"
    bad.write_text('{"corner": "tt"')
    assert records.main(["--params", f"tt={bad}", "--out", str(tmp_path)]) == 1
    good = tmp_path / "slow.json"
    good.write_text(params().to_json())
    assert records.main(["--params", f"slow={good}", "--out", str(tmp_path)]) == 1


# RECORDS FROM A COMMITTED TREE (R32)

def _git(repo, *words):
    import subprocess
    done = subprocess.run(["git", "-C", str(repo), *words], capture_output=True, text=True, check=True)
    return done.stdout.strip()


def _repo(tmp_path):
    repo = tmp_path / "repo"
    for rel in ("ip/block.sp", "model/records/spectrum.txt", "doc/notes.md", "trim/step.sp"):
        (repo / rel).parent.mkdir(parents=True, exist_ok=True)
        (repo / rel).write_text(f"{rel}\n")
    _git(repo.parent, "init", "-q", str(repo))
    _git(repo, "-c", "user.name=t", "-c", "user.email=t@t", "add", ".")
    _git(repo, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "one")
    return repo


def test_commit_is_named_only_for_a_committed_tree(tmp_path):
    repo = _repo(tmp_path)
    head = _git(repo, "rev-parse", "--short", "HEAD")
    assert records.commit(str(repo)) == f"commit {head}"
    (repo / "ip" / "new.sp").write_text("untracked\n")               # untracked: not part of any commit's record
    (repo / "doc" / "notes.md").write_text("changed\n")              # outside the watched folders
    (repo / "model" / "records" / "spectrum.txt").write_text("x\n")  # the generator's own output
    assert records.commit(str(repo)) == f"commit {head}"
    (repo / "ip" / "block.sp").write_text("changed\n")
    with pytest.raises(records.TreeError, match="ip/block.sp"):
        records.commit(str(repo))
    _git(repo, "checkout", "-q", "--", "ip/block.sp")
    _git(repo, "rm", "-q", "--cached", "trim/step.sp")               # a staged deletion is a change too
    with pytest.raises(records.TreeError, match="trim/step.sp"):
        records.commit(str(repo))
    with pytest.raises(records.TreeError, match="no git commit"):
        records.commit(str(tmp_path / "nowhere"))


def test_main_refuses_a_changed_tree_and_names_the_commit(tmp_path, monkeypatch):
    repo = _repo(tmp_path)
    good = tmp_path / "tt.json"
    good.write_text(params().to_json())
    out = tmp_path / "out"
    monkeypatch.setattr(records, "ROOT", str(repo))
    (repo / "ip" / "block.sp").write_text("changed\n")
    assert records.main(["--params", f"tt={good}", "--out", str(out)]) == 1
    assert records.main(["--check-tree"]) == 1
    assert not out.exists()                                           # refused before writing anything
    _git(repo, "checkout", "-q", "--", "ip/block.sp")
    assert records.main(["--check-tree"]) == 0
    monkeypatch.setattr(records, "spectrum", lambda sets: ["spectrum body"])
    for name in ("linearity", "acquisition", "ecg_record"):
        monkeypatch.setattr(records, name, lambda sets: ["body"])
    assert records.main(["--params", f"tt={good}", "--out", str(out)]) == 0
    text = (out / "spectrum.txt").read_text()
    head = _git(repo, "rev-parse", "--short", "HEAD")
    assert f"commit {head}" in text and "local changes" not in text


def test_spectrum_has_both_forms_and_says_which():
    p = params()
    lines = records.spectrum({"tt": p})
    text = "\n".join(lines)
    assert "INPUT-REFERRED" in text and "OUTPUT-REFERRED" in text
    head = next(k for k, line in enumerate(lines) if line.startswith("freq_hz"))
    assert lines[head].split()[-1] == "out_over_g40"
    rows = [line.split() for line in lines[head + 1:head + 38]]
    g40 = channel.gain_40(p)
    for row in rows:
        f = float(row[0])
        # the frequency is printed to 4 digits
        assert abs(float(row[4]) / (1e9 * channel.noise_parts(p, [f])["total"][0]) - 1) < 1e-3
        assert abs(float(row[5]) / (1e9 * channel.noise_out(p, [f])["total"][0] / g40) - 1) < 1e-3
    # far above the corner the two forms agree; far below it the servo holds the output form back
    assert abs(float(rows[-1][5]) / float(rows[-1][4]) - 1) < 2e-3
    assert float(rows[0][5]) < 0.2 * float(rows[0][4])
    summary = lines[-1].split()
    assert abs(float(summary[-2]) - 1e6 * channel.noise_band(p, 0.5, 150.0)) < 1e-3
