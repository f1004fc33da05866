import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import datasheet_table as dt  # noqa: E402

SPECS = [{"name": "noise", "figure": "noise.vn_nv", "max": 40, "unit": "nV/rtHz"},
         {"name": "offset", "figure": "offset.vos_uv", "max": 100, "unit": "uV", "samples": 3},
         {"name": "model_agreement", "figure": "model.gain_diff_pct", "max": 1, "unit": "%"}]


def write(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},u,schematic\n" for r, w, v in rows))
    return str(path)


def test_min_typ_max_and_status(tmp_path):
    values = dt.values_of(write(tmp_path, [("noise", "slow", 31.2), ("noise", "tt", 31.8), ("noise", "fast", 33.8),
                                           ("offset", "tt sample 1", 4.0), ("offset", "tt sample 2", 1.0),
                                           ("offset", "tt sample 3", 1.0)]))
    text = dt.table(SPECS, values, {"noise": "pass", "offset": "fail", "model_agreement": "pending"})
    lines = text.splitlines()
    assert "| noise | ≤ 40 | nV/rtHz | 31.2 | 31.8 | 33.8 | met | extracted | noise |" in lines
    assert "| offset | ≤ 100 | uV | 1 | 2 | 4 | **missed** | extracted | offset |" in lines
    assert lines[-1].startswith("| model_agreement | ≤ 1 | % | – | – | – | **missed** (pending) | model")


def test_order_of_records_does_not_matter(tmp_path):
    a = dt.values_of(write(tmp_path, [("noise", "tt", 31.8), ("noise", "fast", 33.8)]))
    b = dt.values_of(write(tmp_path, [("noise", "fast", 33.8), ("noise", "tt", 31.8)]))
    assert dt.table(SPECS[:1], a, {}) == dt.table(SPECS[:1], b, {})


def test_garbled_values_and_unknown_bench_fail(tmp_path):
    with pytest.raises(dt.TableError):
        dt.values_of(write(tmp_path, [("noise", "tt", "3x1")]))
    bad = tmp_path / "bad.csv"
    bad.write_text("nothing here\n")
    with pytest.raises(dt.TableError):
        dt.values_of(str(bad))
    with pytest.raises(dt.TableError):
        dt.table([{"name": "x", "figure": "nobench.y", "max": 1}], {}, {})


def test_every_bench_of_the_configuration_has_a_source():
    specs = dt.rows_of(os.path.join(dt.ROOT, "signoff", "gimchopina.toml"))
    missing = {s["figure"].split(".")[0] for s in specs} - set(dt.SOURCE)
    assert not missing


def test_stretch_rows_are_judged_against_their_limits(tmp_path):
    specs = [{"name": "noise_stretch", "figure": "noise.vn_nv", "max": 28, "unit": "nV/rtHz", "stretch": True}]
    high = dt.values_of(write(tmp_path, [("noise_stretch", "tt", 31.8)]))
    assert "| **missed** |" in dt.table(specs, high, {})
    low = dt.values_of(write(tmp_path, [("noise_stretch", "tt", 27.0)]))
    assert "| met |" in dt.table(specs, low, {})
