"""Tests of tools/op_report.py (doc/operating-point.md from op_core logs): each corner's figures land in its own
column, and a missing log, a missing figure, a garbled value or a missing run name stops the report."""
import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("op_report", os.path.join(ROOT, "tools", "op_report.py"))
op_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(op_report)

# unequal values per corner, so that a swapped column shows
BASE = {"tt": 1.0, "slow": 2.0, "fast": 3.0}


def write_logs(tmp_path, drop=None, garble=None):
    for c, k in BASE.items():
        d = tmp_path / "op_core" / c
        d.mkdir(parents=True)
        lines = ["Note: a line that is not a figure"]
        for name, _ in op_report.NODES:
            lines.append(f"{name} = {k * 1.1:g}")
        for i, (dev, _) in enumerate(op_report.DEVICES):
            lines.append(f"margin_mv_{dev} = {100 * k + i:g}")
        lines.append(f"op_margin_mv = {50 * k + 7:g}")
        if c == drop:
            lines = [ln for ln in lines if not ln.startswith("v_sp =")]
        if c == garble:
            lines = [("v_sp = 1.2.3" if ln.startswith("v_sp =") else ln) for ln in lines]
        (d / "run.log").write_text("\n".join(lines) + "\n")
    return str(tmp_path / "op_core")


def row(text, label):
    for ln in text.splitlines():
        if ln.startswith(f"| {label} |"):
            return [x.strip() for x in ln.strip("|").split("|")][1:]
    raise AssertionError(f"no row {label}")


def test_known_values_in_their_columns(tmp_path):
    out = tmp_path / "op.md"
    op_report.main(["op_report", write_logs(tmp_path), "the run of commit abc1234", str(out)])
    text = out.read_text()
    assert "the run of commit abc1234" in text
    assert row(text, "S+ (source of MI+, RL1 end)") == ["1.1", "2.2", "3.3"]
    assert row(text, "MI+ input") == ["100", "200", "300"]
    assert row(text, "CMFB load, diode") == ["120", "220", "320"]
    assert row(text, "**least**") == ["**57**", "**107**", "**157**"]


@pytest.mark.parametrize("corner", ["tt", "fast"])
def test_missing_figure_fails(tmp_path, corner):
    with pytest.raises(SystemExit, match=f"{corner} lacks v_sp"):
        op_report.main(["op_report", write_logs(tmp_path, drop=corner), "run", str(tmp_path / "op.md")])
    assert not (tmp_path / "op.md").exists()


def test_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit, match="slow.*garbled value"):
        op_report.main(["op_report", write_logs(tmp_path, garble="slow"), "run", str(tmp_path / "op.md")])


def test_missing_log_fails(tmp_path):
    d = write_logs(tmp_path)
    os.remove(os.path.join(d, "fast", "run.log"))
    with pytest.raises(SystemExit, match="no log"):
        op_report.main(["op_report", d, "run", str(tmp_path / "op.md")])


def test_run_name_required(tmp_path):
    with pytest.raises(SystemExit):
        op_report.main(["op_report", write_logs(tmp_path)])
