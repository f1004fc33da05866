"""Tests of the grouping in tools/noise_table.py on made-up contributions with a known answer."""
import importlib.util
import math
import os

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("noise_table", os.path.join(ROOT, "tools", "noise_table.py"))
nt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(nt)

NV = 1e-9


def contrib():
    # input devices 3 + 4 nV (rms 5), tail 12 nV, one unknown 2 nV
    return {"onoise.xcore.xmip.msky130_fd_pr__pfet_01v8": (3 * NV) ** 2,
            "onoise.xcore.xmin.msky130_fd_pr__pfet_01v8": (4 * NV) ** 2,
            "onoise.xcore.xntp.msky130_fd_pr__nfet_01v8": (12 * NV) ** 2,
            "onoise.xother.r1": (2 * NV) ** 2}


def test_known_groups():
    c = contrib()
    total = math.sqrt(sum(c.values()))
    g = nt.group(total, c)
    assert g["input devices MI (flicker + thermal)"] == pytest.approx(5 * NV)
    assert g["tail devices NT"] == pytest.approx(12 * NV)
    assert g["everything else"] == pytest.approx(2 * NV)
    assert g["RL1"] == 0


def test_total_that_does_not_add_up_fails():
    c = contrib()
    total = math.sqrt(sum(c.values()))
    with pytest.raises(SystemExit, match="do not add up"):
        nt.group(2 * total, c)
    with pytest.raises(SystemExit, match="do not add up"):
        nt.group(total / 2, c)
    with pytest.raises(SystemExit, match="do not add up"):
        nt.group(total, {})


def test_contribution_in_two_groups_fails(monkeypatch):
    monkeypatch.setattr(nt, "GROUPS", nt.GROUPS + [("overlap", r"xcore\.xmip")])
    c = contrib()
    with pytest.raises(SystemExit, match="falls in"):
        nt.group(math.sqrt(sum(c.values())), c)
