"""The drawn cells' own benches (benches/*_alone.sp) measured on stand-in cells whose answer is known.

Each test runs the bench's deck in ngspice with the corner's parameters put in front, as the sign-off tool does, and
the cell (and any block the deck includes) replaced by an ideal stand-in.
"""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = ".param vdd=1.8 vcm=0.7 ibias=1e-6 fclk=8000\n"


def run(bench, stand_in, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the bench cannot be tested")
    lines = open(os.path.join(ROOT, "benches", bench + ".sp")).read().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    deck = tmp_path / (bench + ".sp")
    deck.write_text("\n".join([lines[0], PARAMS + stand_in] + body) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# CHOPPERS

def chopper(name, resistances):
    """Each path conducts in its phase through its own resistance (A-YA, B-YB in P1; A-YB, B-YA in P2)."""
    ra1, rb1, ra2, rb2 = resistances
    path = "B{0} {1} {2} i = v({1},{2}) * (v({3}) > 0.9 ? 1 / {4} : 1e-12)"
    return "\n".join([
        f".subckt {name} A B YA YB P1 P1B P2 P2B VDD VSS",
        path.format("A1", "A", "YA", "P1", ra1), path.format("B1", "B", "YB", "P1", rb1),
        path.format("A2", "A", "YB", "P2", ra2), path.format("B2", "B", "YA", "P2", rb2),
        f".ends {name}", ""])


@pytest.mark.parametrize("bench,name", [("chopper_in_alone", "chopper_in"), ("chopper_alone", "chopper")])
@pytest.mark.parametrize("resistances,worst", [((1000, 1500, 2000, 3000), 3000), ((3000, 2000, 1500, 1000), 3000),
                                                ((1000, 4000, 1000, 1000), 4000)])
def test_chopper_ron_is_the_worst_path(tmp_path, bench, name, resistances, worst):
    figures = run(bench, chopper(name, resistances), tmp_path)
    assert figures["ron"] == pytest.approx(worst, rel=1e-3)


def test_chopper_ron_without_the_cell_prints_no_figure(tmp_path):
    assert "ron" not in run("chopper_in_alone", "", tmp_path)


# TRIM_TAP

def trim_tap(swap=False, error=None):
    """An ideal selector; swap exchanges TRIM0 and TRIM1, error = (code, volts) moves that code's outputs."""
    bits = ["TRIM1", "TRIM0", "TRIM2", "TRIM3", "TRIM4"] if swap else [f"TRIM{k}" for k in range(5)]
    code = " + ".join(f"{1 << k} * (v({bit}) > 0.9 ? 1 : 0)" for k, bit in enumerate(bits))
    lines = [".subckt trim_tap " + " ".join(f"TP{k}" for k in range(32)) + " " + " ".join(f"TN{k}" for k in range(32))
             + " OP ON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS", f"BCODE code 0 v = {code}"]
    for side in "PN":
        terms = " + ".join(f"v(T{side}{k}) * (abs(v(code) - {k}) < 0.5 ? 1 : 0)" for k in range(32))
        if error is not None:
            terms += f" + (abs(v(code) - {error[0]}) < 0.5 ? {error[1]} : 0)"
        lines.append(f"BO{side} O{side} 0 v = {terms}")
    lines += [".ends trim_tap", ""]
    return "\n".join(lines)


def test_trim_tap_ideal_selector_has_no_wrong_code(tmp_path):
    figures = run("trim_tap_alone", trim_tap(), tmp_path)
    assert figures["wrong"] == 0
    assert figures["worst_uv"] < 1


def test_trim_tap_counts_swapped_select_bits(tmp_path):
    # codes whose bits 0 and 1 differ select the wrong tap: 16 of 32
    assert run("trim_tap_alone", trim_tap(swap=True), tmp_path)["wrong"] == 16


@pytest.mark.parametrize("code", [3, 30])
def test_trim_tap_reads_one_wrong_code_and_its_distance(tmp_path, code):
    figures = run("trim_tap_alone", trim_tap(error=(code, 2e-3)), tmp_path)
    assert figures["wrong"] == 1
    assert figures["worst_uv"] == pytest.approx(2000, rel=1e-3)


def test_trim_tap_without_the_cell_prints_no_figure(tmp_path):
    assert "wrong" not in run("trim_tap_alone", "", tmp_path)


# SRF_SW

def srf_sw(leak):
    """A 1 kOhm switch closed while SRF is low, with a held-node leak current given as an expression in v(OUT)."""
    return "\n".join([
        ".subckt srf_sw IN OUT SRF VDD VSS",
        "BSW IN OUT i = v(IN,OUT) * (v(SRF) < 0.9 ? 1e-3 : 1e-15)",
        f"BLEAK OUT VSS i = {leak}",
        ".ends srf_sw", ""])


@pytest.mark.parametrize("leak,worst_level", [("1e-9 * v(OUT)", 1.45), ("1e-9 * (2 - v(OUT))", 0.85)])
def test_srf_sw_droop_is_the_worst_level(tmp_path, leak, worst_level):
    # a current I on 10 pF over the 12.38 us between the two reads
    expected = 1e-9 * (worst_level if "2 -" not in leak else 2 - worst_level) * 12.38e-6 / 10e-12 * 1e6
    assert run("srf_sw_alone", srf_sw(leak), tmp_path)["droop_uv"] == pytest.approx(expected, rel=0.02)


def test_srf_sw_without_the_cell_prints_no_figure(tmp_path):
    assert "droop_uv" not in run("srf_sw_alone", "", tmp_path)


# SRF_BUF

def srf_buf(gain):
    """A buffer whose 40 Hz gain is the expression gain of the deck's level, and ideal stand-ins for what it drives."""
    return "\n".join([
        ".subckt srf_buf IN FB OUT IB VDD VSS", f"BOUT OUT VSS v = v(IN) * ({gain})", "RIB IB VSS 1meg",
        ".ends srf_buf",
        ".subckt bias IBIAS IBN IBP IREF IBBP IBBN IBG1 IBG2 IBCK VDD VSS",
        "RIN IBIAS VSS 100k", ".ends bias",
        ".subckt chopper A B YA YB P1 P1B P2 P2B VDD VSS", "RA A YA 2k", "RB B YB 2k", ".ends chopper",
        ".subckt srf_sw IN OUT SRF VDD VSS", "RSW IN OUT 1k", ".ends srf_sw", ""])


@pytest.mark.parametrize("gain,worst", [("1 - 0.002 * (level - 1.0)", 0.06), ("1 + 0.002 * (1.3 - level)", 0.06),
                                        ("1 - 0.004 * abs(level - 1.15)", 0.06)])
def test_srf_buf_gain_error_is_the_worst_level(tmp_path, gain, worst):
    figures = run("srf_buf_alone", srf_buf(gain), tmp_path)
    assert figures["gain_error_pct"] == pytest.approx(worst, rel=1e-3)


def test_srf_buf_without_the_cell_prints_no_figure(tmp_path):
    assert "gain_error_pct" not in run("srf_buf_alone", "", tmp_path)


# LOOP_BUF PROBES

def sizes(path, prefix):
    """(w, l, nf) of each MOS line whose name starts with prefix, keyed by the rest of the name."""
    found = {}
    for line in open(path):
        match = re.match(rf"^{prefix}(\w+)\s.*(fet_01v8|op_probe_[np])", line, re.I)
        if match:
            params = dict(re.findall(r"\b(w|l|nf)=([\d.]+)", line))
            found[match.group(1).upper()] = (float(params["w"]), float(params["l"]), float(params.get("nf", 1)))
    return found


def test_loop_buf_probes_have_the_buffer_sizes():
    probes = sizes(os.path.join(ROOT, "benches", "loop_buf.sp"), "XQ")
    devices = sizes(os.path.join(ROOT, "ip", "srf_buf.sp"), "X")
    assert len(probes) == 9
    for name, size in probes.items():
        assert devices[name] == size, name
