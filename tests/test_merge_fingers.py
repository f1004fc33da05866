import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("merge_fingers", os.path.join(ROOT, "tools", "merge_fingers.py"))
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)

NETLIST = """.subckt core D G S B
X0 d g s s sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.18
X1 s g d s sky130_fd_pr__pfet_01v8 ad=5 pd=6 as=7 ps=8 w=10 l=0.18
X2 d g s s sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.18
X3 d g2 s s sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.18
X4 d g s s sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.25
X5 a b VSS sky130_fd_pr__res_high_po_2p85 l=9.7
Cw0 d s 1e-15
.ends core""".splitlines()


def test_fingers_merge_with_flipped_junctions():
    text, count = mf.merge(NETLIST)
    assert count == 3
    merged = [t for t in text if t.startswith("X0 ")][0]
    # X1 is flipped: its as/ps become the drain side
    assert merged == "X0 d g s s sky130_fd_pr__pfet_01v8 ad=9 pd=12 as=11 ps=14 w=30 l=0.18 nf=3"
    assert any(t.startswith("X3 d g2 s s") and t.endswith("nf=1") for t in text)      # other gate
    assert any(t.startswith("X4 ") and "l=0.25" in t for t in text)                   # other length
    assert "X5 a b VSS sky130_fd_pr__res_high_po_2p85 l=9.7" in text
    assert "Cw0 d s 1e-15" in text


def test_source_goes_to_the_bulk_side():
    text, _ = mf.merge(["X0 s g d s sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=2 ps=2 w=4 l=1"])
    assert text[0] == "X0 d g s s sky130_fd_pr__pfet_01v8 ad=2 pd=2 as=1 ps=1 w=4 l=1 nf=1"


def test_refuses_garbled_devices():
    with pytest.raises(ValueError):
        mf.merge(["X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 l=1"])                      # no width
    with pytest.raises(ValueError):
        mf.merge(["X0 d g s b sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2"])                  # already merged
    with pytest.raises(ValueError):
        mf.merge(["X0 d g s b sky130_fd_pr__nfet_01v8 w=4 l=1",
                  "X1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1"])                       # unequal fingers


def test_main_refuses_a_file_without_a_subcircuit(tmp_path):
    src = tmp_path / "in.spice"
    src.write_text("* nothing here\n")
    assert mf.main(["merge_fingers.py", str(src), str(tmp_path / "out.spice")]) == 1
    assert mf.main(["merge_fingers.py", str(tmp_path / "missing.spice"), str(tmp_path / "o.spice")]) != 0
