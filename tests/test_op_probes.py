import importlib.util
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("gen_op_probes", os.path.join(ROOT, "tools", "gen_op_probes.py"))
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)


def test_committed_probes_match_the_netlist():
    assert gen.main(["gen_op_probes.py", "--check"]) == 0


def test_every_probe_is_read_by_op_core_and_every_read_has_a_probe():
    probes = set(re.findall(r"^XR(\w+) ", open(gen.TARGET).read(), re.M | re.I))
    deck = open(os.path.join(ROOT, "benches", "op_core.sp")).read()
    read = set(re.findall(r"@m\.xr(\w+)\.xm\.", deck))
    missing = {"psb", "nb0", "pcb", "ncb", "ncb2"}       # diodes and bias devices: not in the margin table
    assert read == {p.lower() for p in probes} - missing


def test_terminals_and_sizes_follow_the_netlist():
    text = """.subckt ina_core GP GN SP SN FP FN FPD FND IBN IBP IREF VDD VSS
XMIP DP GP SP SP sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=100 ad=145 as=145
XNTP YP VCM NTPS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4
XRL1 SP SC VSS sky130_fd_pr__res_high_po w=2.85 l=9.7
.ends ina_core
"""
    out = gen.render(gen.devices(text))
    assert "XRmip xcore.dp gp sp sp op_probe_p w=1000 l=0.18 nf=100" in out
    assert "XRntp xcore.yp xcore.vcm xcore.ntps 0 op_probe_n w=32 l=8 nf=4" in out
    assert "XRrl1" not in out


def test_refuses_a_netlist_without_the_core_or_sizes():
    with pytest.raises(ValueError):
        gen.devices(".subckt other A B\n.ends other\n")
    with pytest.raises(ValueError):
        gen.devices(".subckt ina_core A B\nXM1 A B A A sky130_fd_pr__nfet_01v8 nf=2\n.ends ina_core\n")
