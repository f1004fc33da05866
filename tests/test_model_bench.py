import os

import pytest

from model.bench import channel_bench_record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER = ["* tt", ".param MC_MM_SWITCH=0", ".include /kit/models.spice", ".option seed=1", ".temp 27",
          ".param vdd=1.8"]
CELLS = [".subckt ina_core A B", "R1 A B 1k", ".ends ina_core", "* chopper", ".subckt chopper A B",
         "R1 A B 2k", ".ends chopper"]


def condition_lines(path):
    """The lines that set a deck's conditions: parameters, options, included files (by name) and the analysis."""
    out = []
    for line in open(path):
        line = line.strip()
        if line.startswith((".param", ".options", "tran ")):
            out.append(line)
        elif line.startswith(".include"):
            out.append(os.path.basename(line.split()[1].strip('"')))
    return out


def test_model_channel_deck_runs_the_channel_bench_conditions():
    a = condition_lines(os.path.join(ROOT, "benches", "channel.sp"))
    b = condition_lines(os.path.join(ROOT, "benches", "model", "channel.sp"))
    assert a == b and any(line.startswith("tran ") for line in a)


def make_run(tmp_path, post="gain = 10.0096\ngain_err_pct = 0.0958\n", cells=CELLS, head=HEADER, raw=True,
             corner="tt"):
    spec = tmp_path / "spec"
    other = spec / "channel" / corner
    other.mkdir(parents=True)
    if post is not None:
        (other / "post.log").write_text(post)
    (other / "cells.spice").write_text("\n".join(["* The cells of bench channel"] + cells) + "\n")
    (other / "run.sp").write_text("\n".join(["* run at tt, 1.8 V, 27 C"] + head[1:] + ["X1 a b ina_core"]) + "\n")
    if raw:
        (other / "channel.raw").write_text("raw")
    mine = spec / "model" / "tt"
    mine.mkdir(parents=True)
    (mine / "header.spice").write_text("\n".join(HEADER) + "\n")
    (mine / "cells.spice").write_text("\n".join(["* The cells of bench model"] + CELLS) + "\n")
    return str(mine), str(mine / "header.spice"), str(mine / "cells.spice")


def test_a_finished_channel_run_of_the_same_netlist_is_shared(tmp_path):
    folder, header, netlist = make_run(tmp_path)
    found = channel_bench_record(folder, "tt", header, netlist)
    assert found and found.endswith(os.path.join("channel", "tt", "channel.raw"))


def test_the_same_cells_in_another_order_are_shared(tmp_path):
    folder, header, netlist = make_run(tmp_path, cells=CELLS[3:] + CELLS[:3])
    assert channel_bench_record(folder, "tt", header, netlist)


@pytest.mark.parametrize("case", ["running", "failed post", "other netlist", "other header", "no record",
                                  "other corner", "cut netlist", "cell missing"])
def test_anything_else_is_not_shared(tmp_path, case):
    kwargs = {"running": {"post": None}, "failed post": {"post": "post channel: no raw file\n"},
              "other netlist": {"cells": CELLS[:1] + ["R1 A B 2k"] + CELLS[2:]},
              "cut netlist": {"cells": CELLS[:-1]}, "cell missing": {"cells": CELLS[:3]},
              "other header": {"head": HEADER[:2] + [".include /kit/other.spice"] + HEADER[3:]},
              "no record": {"raw": False}, "other corner": {"corner": "slow"}}[case]
    folder, header, netlist = make_run(tmp_path, **kwargs)
    assert channel_bench_record(folder, "tt", header, netlist) is None
