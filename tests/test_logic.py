import importlib.util
import os
import shutil

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

spec = importlib.util.spec_from_file_location("logic", os.path.join(ROOT, "benches", "logic.py"))
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

BENCH_OUTPUT = """frames applied 2706, discarded 1352, resets in mid-frame 87, clocks 42960
mismatch at 125000 ns: outputs 10000 1 1, model 00000 1 1
checks = 42960
failures = 12
/work/main/rtl/tb/gim_ctrl_tb.sv:217: $finish called at 5370000000000 (1ps)
"""


def test_known_output_gives_its_count():
    assert logic.figure(BENCH_OUTPUT, "failures", "checks") == 12
    assert logic.figure("samples = 33\nreset_unknown = 7\n", "reset_unknown", "samples") == 7
    assert logic.figure("samples = 33\nreset_unknown = 0\n", "reset_unknown", "samples") == 0


@pytest.mark.parametrize("text", [
    "checks = 100\n",                                   # figure missing
    "checks = 100\nfailures = \n",
    "checks = 100\nfailures = x\n",
    "checks = 100\nfailures = -1\n",
    "checks = 100\nfailures = 1.5\n",
    "checks = 100\nfailures = 0\nfailures = 0\n",        # two runs in one log
    "failures = 0\n",                                   # no checks line
    "checks = 0\nfailures = 0\n",                       # nothing compared
    "",
])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.figure(text, "failures", "checks")


def test_figure_lines_must_start_the_line():
    with pytest.raises(logic.LogicError):
        logic.figure("checks = 5\nold failures = 0\n", "failures", "checks")


def test_compile_error_prints_no_figure(tmp_path, monkeypatch, capsys):
    assert shutil.which("iverilog"), "iverilog is needed by the logic bench"
    broken = tmp_path / "gim_ctrl.sv"
    broken.write_text("module gim_ctrl (input logic clk8k;\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([str(broken)]) == 1
    assert "=" not in capsys.readouterr().out


def test_reset_value_slip_is_counted(tmp_path, monkeypatch, capsys):
    assert shutil.which("iverilog"), "iverilog is needed by the logic bench"
    with open(os.path.join(ROOT, "rtl", "gim_ctrl.sv")) as f:
        source = f.read()
    assert "5'b10000;" in source
    slipped = tmp_path / "gim_ctrl.sv"
    slipped.write_text(source.replace("5'b10000;", "5'b00000;"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([str(slipped)]) == 0
    out = capsys.readouterr().out
    assert logic.count(out, "failures") > 0
    assert logic.count(out, "reset_unknown") > 0
