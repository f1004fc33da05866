import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

from model.trim import TrimError, error_pct, sar

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "model_trim.py")


def linear(offset, step=0.0405):
    return {c: offset + step * c for c in range(32)}


def test_sar_picks_nearer_of_the_bracket_upper():
    gains = linear(9.36812, 0.040513)          # 15: 9.9758, 16: 10.0163 (upper nearer)
    code, steps = sar(lambda c: gains[c])
    assert code == 16
    assert [s[1] for s in steps] == [16, 8, 12, 14, 15]
    assert [s[3] for s in steps] == ["drop", "keep", "keep", "keep", "keep"]


def test_sar_picks_nearer_of_the_bracket_lower():
    gains = linear(9.40, 0.040)               # 15: 10.00 - exactly, 16: 10.04
    gains[15] = 9.995
    code, _ = sar(lambda c: gains[c])
    assert code == 15


def test_sar_keeps_a_bit_at_equal_gain_and_measures_five_codes():
    calls = []
    gains = linear(9.2, 0.05)                 # code 16 gives 10.0 exactly
    code, steps = sar(lambda c: calls.append(c) or gains[c])
    assert code == 16 and len(calls) == 5 and len(steps) == 5


def test_sar_ends_of_the_range():
    low = {c: 10.5 + 0.01 * c for c in range(32)}
    code, steps = sar(lambda c: low[c])
    assert code == 0 and steps[-1][1:] == (0, 10.5, "lower end")
    high = {c: 9.0 + 0.01 * c for c in range(32)}
    code, steps = sar(lambda c: high[c])
    assert code == 31 and len(steps) == 5


def test_sar_on_a_gain_falling_with_code_does_not_reach_the_target():
    gains = {c: 10.63 - 0.0405 * c for c in range(32)}
    code, _ = sar(lambda c: gains[c])
    assert error_pct(gains[code]) > 2


def test_error_pct_magnitude_and_scale():
    assert error_pct(10.1) == pytest.approx(1.0)
    assert error_pct(9.9) == pytest.approx(1.0)
    assert error_pct(20.0) == pytest.approx(100.0)


@pytest.mark.parametrize("bad", [float("nan"), -1.0, 0.0, "x", None, float("inf")])
def test_sar_refuses_bad_measurements(bad):
    with pytest.raises(TrimError):
        sar(lambda c: bad)


def load_command():
    spec = importlib.util.spec_from_file_location("model_trim_command", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_main(gains, capsys):
    calls = []
    status = load_command().main(lambda c: calls.append(c) or gains[c])
    return status, capsys.readouterr(), calls


def test_command_prints_the_error_of_the_picked_code_and_asks_for_five_codes(capsys):
    status, out, calls = run_main(linear(9.36812, 0.040513), capsys)
    assert status == 0, out.err
    assert calls == [16, 8, 12, 14, 15]
    assert "code = 16" in out.out
    figure = [l for l in out.out.splitlines() if l.startswith("gain_err_pct = ")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) == pytest.approx(0.163, abs=0.002)


def test_command_doubled_gains_fail_the_row(capsys):
    status, out, _ = run_main({c: 2 * g for c, g in linear(9.36812, 0.040513).items()}, capsys)
    assert status == 0
    assert "code = 0" in out.out
    assert float(out.out.split("gain_err_pct = ")[1].split()[0]) > 80


def test_command_fails_without_a_figure_on_a_failed_run(capsys):
    module = load_command()

    def failed(code):
        raise module.SimulationError(f"ngspice exited with 1 on deck model_trim_code{code}")
    assert module.main(failed) != 0
    out = capsys.readouterr()
    assert "gain_err_pct" not in out.out and "model_trim_code16" in out.err


def test_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert load_command().main() != 0
    assert "gain_err_pct" not in capsys.readouterr().out


def test_gain_from_log_reads_the_one_gain_line():
    module = load_command()
    text = "Doing analysis at TEMP = 27\ntrim_gain 10.0163\nNote: done\n"
    assert module.gain_from_log(text, 16) == pytest.approx(10.0163)


@pytest.mark.parametrize("text", ["", "trim_gain 10.0163\ntrim_gain 10.0163\n", "trim_gain 1O.0163\n",
                                  "trim_gain -9.9\n", "trim_gain nan\n", "gain 10.0163\n"])
def test_gain_from_log_refuses_broken_logs(text):
    with pytest.raises(ValueError):
        load_command().gain_from_log(text, 16)


def test_tester_reads_one_gain_line():
    sys.path.insert(0, os.path.join(ROOT, "trim"))
    import sar as tester
    out = "gain = 10.0190\ngain_err_pct = 0.190\ngain_detrended = 10.0131\nclock_beats = 200\n"
    assert tester.gain_from_output(out) == pytest.approx(10.0131)    # the tester's figure, not the plain DFT
    assert tester.gain_from_output("gain_detrended = -9.98\n") == pytest.approx(-9.98)
    for text in ["", "gain = 10.0\n", "gain_err_pct = 0.1\n", "gain_detrended = 10.0\ngain_detrended = 10.1\n",
                 "gain_detrended = ten\n"]:
        with pytest.raises(ValueError):
            tester.gain_from_output(text)


def _load(rel, name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, rel))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# TESTER CHECK

tester_check = _load("trim/tester_check.py", "tester_check")
tester_record = _load("trim/tester_record.py", "tester_record")


def chopped_record(gain, offset=0.0, t_end=0.028, n=40001):
    t = np.linspace(0, t_end, n)
    since = t - 30e-6
    phase = np.mod(since, 125e-6)
    srf = (since >= 5e-9) & (phase >= 5e-9) & (phase < 12.5e-6)
    toggles = np.where(since >= 0.2e-6, np.floor((since - 0.2e-6) / 125e-6) + 1, 0)
    vin = 1e-3 * np.sin(2 * np.pi * 40 * t)
    vout = offset + gain * vin
    return {"time": t, "v(eps)": 0.7 + vin / 2, "v(ens)": 0.7 - vin / 2, "v(outp)": 1.1 + vout / 2,
            "v(outn)": 1.1 - vout / 2, "i(vdd)": -30e-6 + 0 * t, "v(x1.srf)": np.where(srf, 1.8, 0.0),
            "v(x1.p1)": np.where(toggles % 2 == 0, 1.8, 0.0)}


LOG = "No. of Data Rows : 1\nac_op_offset = 0.00665662\nac_gain = 10.0112\nReset re-loads circuit\n"


def test_tester_check_known_difference_and_offsets():
    f = tester_check.figures(LOG, chopped_record(10.0212, offset=6.65662e-3))
    assert f["gain_ac"] == pytest.approx(10.0112)
    assert f["gain_tester"] == pytest.approx(10.0212, abs=1e-4)
    assert f["gain_diff_pct"] == pytest.approx(0.0999, abs=0.001)
    assert f["offset_ac_mv"] == pytest.approx(6.65662)
    assert f["offset_tran_mv"] == pytest.approx(6.65662)


@pytest.mark.parametrize("text", [
    "", LOG.replace("ac_gain", "gain"), LOG + "ac_gain = 10.0\n", LOG.replace("10.0112", "1O.0112"),
    LOG.replace("10.0112", "nan"), LOG.replace("10.0112", "-10.0112"), LOG.replace("ac_op_offset", "offset")])
def test_tester_check_refuses_broken_logs(text):
    with pytest.raises(ValueError):
        tester_check.read_log(text)


def test_tester_check_post_without_a_record_prints_nothing(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "trim", "tester_check.py")], capture_output=True,
                       text=True, env=env, cwd=ROOT)
    assert p.returncode != 0 and "gain_diff_pct" not in p.stdout


def test_tester_record_marks_a_miss():
    row = {"gain_ac": 10.0, "gain_tester": 10.02, "gain_diff_pct": 0.2, "offset_ac_mv": 1.0, "offset_tran_mv": 1.0,
           "clock_beats": 200}
    lines = tester_record.lines_of([(1, 1, row)], "python3 trim/tester_record.py", "abc1234", [], 20.0)
    assert lines[-3].endswith("MISS")
    assert "0 of 1 samples" in lines[-2]
    assert tester_record.read_seed("* run at tt\n.option seed=7 \n") == 7
    with pytest.raises(ValueError):
        tester_record.read_seed("* no seed\n")
