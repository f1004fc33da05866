"""Tests of the model's measurements on block records (model/blocks.py): known answers, swapped inputs, and raw
files that must be refused."""
import os
import struct

import numpy as np
import pytest

from model import blocks
from model.measure import MeasureError, read_raw
from model.params import CODES, Params, ParamsError, bench_parts, trim_code

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")


def write_raw(path, names, cols, plotname="AC Analysis"):
    """An ngspice-style binary raw file; complex when any column is."""
    cplx = any(np.iscomplexobj(np.asarray(c)) for c in cols)
    n = len(cols[0])
    head = ["Title: test", "Date: none", f"Plotname: {plotname}", f"Flags: {'complex' if cplx else 'real'}",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    with open(path, "wb") as stream:
        stream.write(("\n".join(head) + "\nBinary:\n").encode())
        for k in range(n):
            for c in cols:
                value = complex(c[k])
                stream.write(struct.pack("<dd", value.real, value.imag) if cplx else struct.pack("<d", value.real))


def via_file(tmp_path, name, record):
    path = tmp_path / f"{name}.raw"
    write_raw(str(path), list(record), [np.atleast_1d(v) for v in record.values()])
    return read_raw(str(path))


# SYNTHETIC BLOCK RECORDS

def core_records(tmp_path, gain=10.0, buffer=0.999, step=0.04, code=16, r_t=9e4, c_in=0.2e-12, pole=2e5,
                 swap=False):
    sign = -1.0 if swap else 1.0
    gates = 0.999 + 0j
    taps = {}
    for k in range(CODES):
        tap = sign * gates * (gain + step * (k - code)) / 2
        taps[f"v(tp{k})"], taps[f"v(tn{k})"] = 1.1 + tap, 1.1 - tap
    selected = sign * gates * gain
    ac40 = {"frequency": np.array([40.0 + 0j]), "v(inp)": 0.7 + 0.5, "v(inn)": 0.7 - 0.5,
            "v(gp)": 0.7 + gates / 2, "v(gn)": 0.7 - gates / 2, "v(top)": 1.1 + selected / 2,
            "v(ton)": 1.1 - selected / 2, "v(outp)": 1.1 + buffer * selected / 2,
            "v(outn)": 1.1 - buffer * selected / 2, **taps}
    freq = np.logspace(0, 8, 161)
    h = sign * gain * buffer / (1 + 1j * freq / pole)
    current = -1j * 2 * np.pi * freq * c_in * 1.0
    sweep = {"frequency": freq + 0j, "v(inp)": 0.5 + 0 * freq, "v(inn)": -0.5 + 0 * freq,
             "v(gp)": 0.5 + 0 * freq, "v(gn)": -0.5 + 0 * freq, "v(top)": h / 2, "v(ton)": -h / 2,
             "v(outp)": h / 2, "v(outn)": -h / 2, "i(vd)": current}
    op = {"v(sp)": np.array([1.30]), "v(sn)": np.array([1.31]), "v(top)": np.array([1.17]),
          "v(ton)": np.array([1.17]), "v(outp)": np.array([1.16]), "v(outn)": np.array([1.18])}
    rt = {"frequency": np.array([40.0 + 0j]), "v(top)": -sign * r_t / 2 + 0j, "v(ton)": sign * r_t / 2 + 0j,
          "v(outp)": -sign * r_t / 2 + 0j, "v(outn)": sign * r_t / 2 + 0j}
    t = np.linspace(0, 0.202, 405)
    vin = np.interp(t, [0, 2e-3, 0.202], [-0.1, -0.1, 0.1])
    ramp = {"time": t, "v(gp)": 0.7 + vin / 2, "v(gn)": 0.7 - vin / 2,
            "v(outp)": 1.1 + sign * 0.15 * np.tanh(gain * vin / 0.3), "v(outn)": 1.1 - sign * 0.15 * np.tanh(gain * vin / 0.3)}
    f_floor = np.linspace(3e3, 5e3, 41)
    floor = {"frequency": f_floor, "inoise_spectrum": 30e-9 + 0 * f_floor, "onoise_spectrum": 300e-9 + 0 * f_floor}
    f_wide = np.logspace(np.log10(3e3), 8, 91)
    wide = {"frequency": f_wide, "onoise_spectrum": 300e-9 / np.sqrt(1 + (f_wide / 1e5) ** 2)}
    records = {"model_core_ac40": ac40, "model_core_sweep": sweep, "model_core_op": op, "model_core_rt": rt,
               "model_core_ramp": ramp, "model_core_floor": floor, "model_core_wide": wide}
    return {name: via_file(tmp_path, name, record) for name, record in records.items()}


def servo_records(tmp_path, gm1=2.5e-6, gm2=14e-6, limit=55e-9, swap=False, target=10 * 0.999 * 0.05 / 9e4,
                  reached=1.0, gm2_50=20e-6, noise_50=60e-12):
    """As the servo deck writes them; at +-50 mV Gm2 runs at gm2_50 with a flat current noise noise_50 per side,
    its DC solve having reached `reached` times the target current per side."""
    sign = -1.0 if swap else 1.0
    ac = {"frequency": np.array([10.0 + 0j]), "v(g1p)": 1.1 + 0.5 + 0j, "v(g1n)": 1.1 - 0.5 + 0j,
          "v(cs2p)": 1.3 + 0.5 + 0j, "v(cs2n)": 1.3 - 0.5 + 0j, "i(vcs1)": sign * gm1 + 0j,
          "i(vsp)": sign * gm2 + 0j, "i(vsn)": -sign * gm2 + 0j}
    v1 = np.linspace(-0.5, 0.5, 51)
    v2 = np.linspace(-0.6, 0.6, 61)
    one = {"v-sweep": v1, "v(g1p)": 1.1 + v1 / 2, "v(g1n)": 1.1 - v1 / 2, "i(vcs1)": sign * limit * np.tanh(gm1 * v1 / limit)}
    two = {"v-sweep": v2, "v(cs2p)": 1.3 + v2 / 2, "v(cs2n)": 1.3 - v2 / 2, "i(vsp)": sign * gm2 * v2,
           "i(vsn)": -sign * gm2 * v2}
    f = np.logspace(np.log10(0.05), np.log10(4e3), 50)
    n1 = {"frequency": f, "inoise_spectrum": 3e-6 / np.sqrt(f / 5), "onoise_spectrum": gm1 * 3e-6 / np.sqrt(f / 5)}
    n2 = {"frequency": f, "onoise_spectrum": 2 * 45e-12 / np.sqrt(f / 10)}
    op = {"v(cs1p)": np.array([1.3]), "v(cs1n)": np.array([1.3]), "v(cs2p)": np.array([1.3]),
          "v(cs2n)": np.array([1.3]), "i(vcs1)": np.array([0.0]), "i(vsp)": np.array([0.0]), "i(vsn)": np.array([0.0])}
    i50 = reached * target
    vc50 = i50 / gm2_50
    op_p = {"v(cs2p)": np.array([1.3 + vc50 / 2]), "v(cs2n)": np.array([1.3 - vc50 / 2]),
            "i(vsp)": np.array([i50]), "i(vsn)": np.array([-i50])}
    op_m = {"v(cs2p)": np.array([1.3 - vc50 / 2]), "v(cs2n)": np.array([1.3 + vc50 / 2]),
            "i(vsp)": np.array([-i50]), "i(vsn)": np.array([i50])}
    n50 = {"frequency": f, "onoise_spectrum": 2 * noise_50 + 0 * f, "inoise_spectrum": noise_50 / gm2_50 + 0 * f}
    records = {"model_servo_ac": ac, "model_servo_gm1_dc": one, "model_servo_gm2_dc": two,
               "model_servo_gm1_noise": n1, "model_servo_gm2_noise": n2, "model_servo_op": op,
               "model_servo_op_p50": op_p, "model_servo_op_m50": op_m, "model_servo_gm2_noise_p50": n50,
               "model_servo_gm2_noise_m50": n50}
    return {name: via_file(tmp_path, name, record) for name, record in records.items()}


def clock_record(width=12.5e-6, odd_width=None, period=125e-6, lead=0.2e-6, gap=0.2e-6, p1_extra=0.0, n=8,
                 invert=False):
    """CLK8K, SRF and the phases: SRF from each rising clock edge, the phases changing lead after it (P1's
    half lengthened by p1_extra)."""
    t = np.arange(0, (n + 1) * period, 10e-9)
    clk = np.zeros_like(t)
    srf = np.zeros_like(t)
    p1 = np.zeros_like(t)
    p2 = np.zeros_like(t)
    for k in range(n):
        edge = 10e-6 + k * period
        clk[(t >= edge) & (t < edge + period / 2)] = 1.8
        w = odd_width if (odd_width is not None and k % 2) else width
        srf[(t >= edge) & (t < edge + w)] = 1.8
        change = edge + lead + (p1_extra if k % 2 else 0.0)
        nxt = 10e-6 + (k + 1) * period + lead + (0.0 if k % 2 else p1_extra)
        target = p1 if k % 2 == 0 else p2
        target[(t >= change + gap) & (t < nxt)] = 1.8
    if invert:
        srf = 1.8 - srf
    return {"time": t, "v(clk8k)": clk, "v(srf)": srf, "v(p1)": p1, "v(p2)": p2}


# CORE

def test_core_known_gains(tmp_path):
    f = blocks.core_figures(core_records(tmp_path), 16, 4000.0)
    assert abs(f["core_gain"].real - 10.0) < 1e-6
    assert abs(f["tap_gains"][17] - f["tap_gains"][16] - 0.04) < 1e-9
    assert abs(f["buffer_gain"].real - 0.999) < 1e-9
    assert abs(f["transimpedance"] - 9e4) < 1e-6
    assert abs(f["input_capacitance"] - 0.2e-12) < 1e-16
    assert abs(f["bandwidth"] / 2e5 - 1) < 0.02
    assert abs(f["floor_psd"] - 9e-16) < 1e-22
    assert abs(f["output_level"] - 1.17) < 1e-12 and abs(f["s_level"] - 1.305) < 1e-12
    # a one-pole 1e5 Hz density integrates to S0 pi/2 fc
    assert abs(f["out_variance"] / (9e-14 * np.pi / 2 * 1e5) - 1) < 0.05


def test_core_swapped_inputs_give_negative_gain_and_servo_sign(tmp_path):
    f = blocks.core_figures(core_records(tmp_path, swap=True), 16, 4000.0)
    assert f["core_gain"].real < -9.9
    assert f["transimpedance"] < 0


def test_core_wrong_tap_selected_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.core_figures(core_records(tmp_path), 15, 4000.0)


def test_core_missing_vector_fails(tmp_path):
    records = core_records(tmp_path)
    del records["model_core_ac40"]["v(tp16)"]
    with pytest.raises(MeasureError):
        blocks.core_figures(records, 16, 4000.0)


def test_bandwidth_of_a_pole_and_a_sweep_without_one():
    freq = np.logspace(0, 6, 121)
    assert abs(blocks.bandwidth(freq, 10 / (1 + 1j * freq / 3e4)) / 3e4 - 1) < 0.01
    with pytest.raises(MeasureError):
        blocks.bandwidth(freq, 10 / (1 + 1j * freq / 3e7))


def test_capacitance_sign_and_point():
    freq = np.logspace(0, 6, 121)
    y = 1j * 2 * np.pi * freq * 1e-12
    assert abs(blocks.capacitance(freq, y, 4000.0) - 1e-12) < 1e-18
    with pytest.raises(MeasureError):
        blocks.capacitance(freq, -y, 4000.0)
    with pytest.raises(MeasureError):
        blocks.capacitance(freq[:10], y[:10], 4000.0)


# SERVO

def test_servo_known_transconductances(tmp_path):
    f = blocks.servo_figures(servo_records(tmp_path))
    assert abs(f["gm1"] - 2.5e-6) < 1e-12 and abs(f["gm2"] - 14e-6) < 1e-12
    assert abs(max(f["gm1_dc_i"]) - 55e-9 * np.tanh(2.5e-6 * 0.5 / 55e-9)) < 1e-12
    assert abs(f["gm2_noise_i"][0] / (45e-12 / np.sqrt(0.05 / 10)) - 1) < 1e-9


def test_servo_at_the_solved_offset_points(tmp_path):
    target = 10 * 0.999 * 0.05 / 9e4
    f = blocks.servo_figures(servo_records(tmp_path), target)
    assert abs(f["gm2_p50"] - 20e-6) < 1e-12 and abs(f["gm2_m50"] - 20e-6) < 1e-12
    assert abs(f["vc_p50"] - target / 20e-6) < 1e-9 and abs(f["vc_m50"] + target / 20e-6) < 1e-9
    assert np.allclose(f["gm2_noise_i_p50"], 60e-12) and np.allclose(f["gm2_noise_i_m50"], 60e-12)
    assert abs(blocks.offset_current(core_records(tmp_path)) - target) < 1e-12
    with pytest.raises(MeasureError, match="DC solve"):
        blocks.servo_figures(servo_records(tmp_path, reached=0.98), target)   # the solve stopped 2 % short


def test_servo_swapped_gives_negative_transconductance(tmp_path):
    f = blocks.servo_figures(servo_records(tmp_path, swap=True))
    assert f["gm1"] < 0 and f["gm2"] < 0


# CLOCK

def test_clock_known_width_and_equal_halves():
    f = blocks.clock_figures(clock_record())
    assert abs(f["t_hold"] - 12.5e-6) < 20e-9
    assert abs(f["f_clock"] - 8000) < 1
    assert abs(f["duty_error"]) < 1e-4


@pytest.mark.parametrize("first, second", [(12.5e-6, 13.0e-6), (13.0e-6, 12.5e-6)])
def test_clock_unequal_holds_in_both_orders(first, second):
    # the pulse at even edges leads phase 1, the odd one phase 2: phase 1 is shown 2 (w2 - w1) longer
    f = blocks.clock_figures(clock_record(width=first, odd_width=second))
    assert abs(f["duty_error"] - 2 * (second - first) / 250e-6) < 2e-4


def test_clock_longer_phase_one():
    f = blocks.clock_figures(clock_record(p1_extra=1e-6))
    assert abs(f["duty_error"] - 2e-6 / 250e-6) < 2e-4


def test_clock_inverted_srf_fails():
    # SRF upside down: its "pulses" are the tracking windows, which lead no phase edge
    with pytest.raises(MeasureError):
        blocks.clock_figures(clock_record(invert=True))


def test_clock_without_clock_fails():
    d = clock_record()
    d["v(clk8k)"] = 0 * d["v(clk8k)"]
    with pytest.raises(MeasureError):
        blocks.clock_figures(d)


# TRANSISTOR CHANNEL

def channel_record(gain, t_end=0.028, drop_p1=None):
    """The chopped channel's record with clkgen's SRF (12.5 us a beat) and P1 (toggling 0.2 us after each beat) from
    the first CLK8K edge at 30 us; drop_p1 leaves out the toggle of that beat."""
    t = np.linspace(0, t_end, 56001)
    vin = 1e-3 * np.sin(2 * np.pi * 40 * t)
    since = t - 30e-6
    toggles = np.where(since >= 0.2e-6, np.floor((since - 0.2e-6) / 125e-6) + 1, 0)
    if drop_p1 is not None:
        toggles = toggles - (toggles > drop_p1)
    return {"time": t, "v(eps)": 0.7 + vin / 2, "v(ens)": 0.7 - vin / 2,
            "v(outp)": 1.1 + gain * vin / 2 + 5e-3 * np.sign(np.sin(2 * np.pi * 4000 * t)),
            "v(outn)": 1.1 - gain * vin / 2 + 5e-3 * np.sign(np.sin(2 * np.pi * 4000 * t)),
            "v(x1.srf)": np.where((since >= 0) & (np.mod(since, 125e-6) < 12.5e-6), 1.8, 0.0),
            "v(x1.p1)": np.where(toggles % 2 == 0, 1.8, 0.0)}


def test_transistor_gain_known_and_swapped(tmp_path):
    assert abs(blocks.transistor_gain(via_file(tmp_path, "c", channel_record(9.9))) - 9.9) < 1e-3
    assert abs(blocks.transistor_gain(via_file(tmp_path, "c", channel_record(-10.0))) + 10.0) < 1e-3


def test_transistor_gain_refuses_a_missing_toggle_and_a_record_without_the_clock(tmp_path):
    with pytest.raises(MeasureError, match="P1 edges"):
        blocks.transistor_gain(via_file(tmp_path, "c", channel_record(10.0, drop_p1=100)))    # at 12.53 ms
    record = channel_record(10.0)
    del record["v(x1.p1)"]
    with pytest.raises(MeasureError):
        blocks.transistor_gain(via_file(tmp_path, "c", record))


def test_transistor_gain_short_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.transistor_gain(via_file(tmp_path, "c", channel_record(10.0, t_end=0.02)))


def test_truncated_and_garbled_block_records_fail(tmp_path):
    path = tmp_path / "model_core_ac40.raw"
    write_raw(str(path), ["frequency", "v(gp)"], [np.array([40.0 + 0j]), np.array([1.0 + 0j])])
    blob = path.read_bytes()
    path.write_bytes(blob[:-8])
    with pytest.raises(MeasureError):
        read_raw(str(path))
    path.write_bytes(blob.replace(b"No. Points: 1", b"No. Points: x"))
    with pytest.raises(MeasureError):
        read_raw(str(path))
    path.write_bytes(b"Title: test\n" + bytes(range(256)))
    with pytest.raises(MeasureError):
        read_raw(str(path))


# LOGS AND PROJECT INPUTS

def test_check_log():
    blocks.check_log("Note: Simulation executed from .control section\n", "core", 0)
    for text in ("Error: no such vector v(tp16)\n", "doAnalyses: TRAN:  Timestep too small\n",
                 "Error on line 12 : x1\n", "Warning from checkvalid: vector onoise_spectrum is not available or has zero length.\n"):
        with pytest.raises(blocks.SimulationError):
            blocks.check_log(text, "core", 0)
    with pytest.raises(blocks.SimulationError):
        blocks.check_log("", "core", 1)


def test_bench_parts_and_code_from_the_project():
    with open(os.path.join(ROOT, "benches", "inc", "harness.sp")) as stream:
        parts = bench_parts(stream.read())
    assert parts == {"c_s": 1e-6, "r_leak": 1e9, "r_electrode": 1e4}
    assert trim_code(".param trim_code=16\n") == 16
    for bad in ("", ".param trim_code=40\n", ".param trim_code=3\n.param trim_code=4\n"):
        with pytest.raises(ParamsError):
            trim_code(bad)
    with pytest.raises(ParamsError):
        bench_parts("CS csp csn 1u\n")


def test_params_from_records_round_trip(tmp_path):
    records = {**core_records(tmp_path), **servo_records(tmp_path),
               "model_clkgen": via_file(tmp_path, "model_clkgen", clock_record())}
    with open(os.path.join(ROOT, "benches", "inc", "harness.sp")) as stream:
        params = blocks.params_from_records("tt", records, 16, stream.read())
    again = Params.from_json(params.to_json())
    assert again == params
    with pytest.raises(ParamsError):
        Params.from_json(params.to_json().replace('"t_hold"', '"t_held"'))
    with pytest.raises(ParamsError):
        Params.from_json("{not json")
