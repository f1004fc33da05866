import argparse
import os
import re
import sys

import numpy as np

from model import blocks, channel
from model.measure import MeasureError, read_raw
from model.params import ParamsError, netlist_source

OFFSET = 50e-3              # electrode offset of the acquisition, V
ACQUIRE_BAND = 1e-3         # output band of a settled acquisition, V
ACQUIRE_RUN = 20.0          # s
PARAMS_FILE = "model_params.json"
ECG_BAND = (0.5, 150.0)     # Hz: noise_band, its row
EEG_BAND = (0.5, 100.0)     # Hz
NOISE_OFFSETS = {"": 0.0, "_p50": 50e-3, "_m50": -50e-3}


def noise_figures(p):
    """In-band noise, uV rms referred to the input through the 40 Hz gain (channel.noise_band): all sources over
    the ECG and EEG bands, and servo_gm1 and servo_gm2 alone over the ECG band, at 0 and +-50 mV of offset."""
    out = {}
    for suffix, offset in NOISE_OFFSETS.items():
        out[f"noise_band{suffix}"] = 1e6 * channel.noise_band(p, *ECG_BAND, offset=offset)
        out[f"noise_band_eeg{suffix}"] = 1e6 * channel.noise_band(p, *EEG_BAND, offset=offset)
        out[f"noise_band_gm1{suffix}"] = 1e6 * channel.noise_band(p, *ECG_BAND, parts=("gm1",), offset=offset)
        out[f"noise_band_gm2{suffix}"] = 1e6 * channel.noise_band(p, *ECG_BAND, parts=("gm2",), offset=offset)
    return out


def model_figures(p):
    gain = channel.channel_gain(p)
    codes = channel.gains_by_code(p)
    tau = channel.settling_tau(p.bandwidth)
    acquire = []
    for sign in (1, -1):
        times, v_out, _ = channel.servo_run(p, lambda t, s=sign: s * OFFSET, ACQUIRE_RUN, step=5e-3)
        acquire.append(channel.settle_time(times, v_out, ACQUIRE_BAND))
    noise = channel.noise_parts(p, [10.0])
    return {
        "gain_model": gain.real,
        "gain_err_pct": channel.gain_error_pct(gain.real),
        "trim_step_pct": 100 * float(np.mean(np.diff(codes))) / gain.real,
        "core_gain": abs(p.core_gain),
        "buffer_gain": abs(p.buffer_gain),
        "input_factor": channel.input_factor(2 * p.r_electrode, p.input_capacitance, p.f_chop, p.t_hold),
        "r_sc_mohm": 1e-6 * channel.switched_cap_resistance(p.input_capacitance, p.f_chop),
        "hold_pct": 100 * p.hold_share,
        "spike_residue_pct": 100 * channel.spike_residue(tau, p.t_hold, p.f_chop),
        "servo_corner_hz": channel.servo_corner(p.gm1, p.gm2, p.transimpedance, p.c_s),
        "gm1_us": 1e6 * p.gm1,
        "gm2_us": 1e6 * p.gm2,
        "rt_kohm": 1e-3 * p.transimpedance,
        "gm1_limit_na": 1e9 * channel.gm1_limit(p),
        "acquire_s": max(acquire),
        "offset_uv_per_mv": 1e6 * channel.residual_offset(1e-3, p.duty_error),
        "linearity_pct": 100 * abs(channel.level_gain(p, 20e-3) / channel.level_gain(p, 1e-3) - 1),
        "noise_nv": 1e9 * float(noise["core"][0]),
        "fold_factor": channel.fold_factor(p.hold_share, channel.noise_bandwidth(p), p.f_clock),
        "noise_10hz_nv": 1e9 * float(noise["total"][0]),
        **noise_figures(p),
    }


def _lines(path):
    with open(path, errors="replace") as stream:
        return stream.read().splitlines()


def _netlist_parts(lines):
    """A netlist as its subcircuits in name order and its other lines in file order, comments left out.

    The sign-off tool writes a deck's cells in the order of the deck's first instances and a command bench's in the
    order of its cell list, so the same cells can come in another order.
    """
    blocks, other, block = [], [], None
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        word = text.split()[0].lower()
        if word == ".subckt":
            block = [text]
        elif block is not None:
            block.append(text)
            if word == ".ends":
                blocks.append(tuple(block))
                block = None
        else:
            other.append(text)
    if block is not None:
        raise ValueError("a .subckt without its .ends")
    return sorted(blocks), other


def channel_bench_record(folder, corner, header, netlist):
    """The record of bench channel at this corner in the same sign-off run, or None.

    benches/model/channel.sp is benches/channel.sp's deck (tests/test_model_bench.py holds the two alike), so where the
    channel bench of the same run has finished at this corner, on the same netlist and under the same corner header,
    its record is the transistor channel this bench would simulate again (27 ms of chopped transient, a third of the
    bench's time). Finished means its post script printed a gain, which it does only from a whole record. Anything
    else (another sign-off run, a bench still running, a different netlist or header) gives None, and the bench
    simulates its own.
    """
    spec = os.path.dirname(os.path.dirname(os.path.abspath(folder)))
    other = os.path.join(spec, "channel", corner)
    try:
        if not any(re.match(r"gain = \S", line) for line in _lines(os.path.join(other, "post.log"))):
            return None
        # the same subcircuits, in any order; first lines name the bench or the run
        if _netlist_parts(_lines(os.path.join(other, "cells.spice"))) != _netlist_parts(_lines(netlist)):
            return None
        head = _lines(header)[1:]
        if not head or _lines(os.path.join(other, "run.sp"))[1:1 + len(head)] != head:
            return None
    except (OSError, ValueError):
        return None
    raw = os.path.join(other, "channel.raw")
    return raw if os.path.exists(raw) else None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--blocks-only", action="store_true", help="simulate the blocks and fit the model only")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = (os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST"))
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as e:
        print(f"model: {e.args[0]} is not set (the bench runs under signoff)", file=sys.stderr)
        return 1

    # One deck runs in the background: the transistor channel, or clkgen when the channel is not asked for; none
    # where the channel bench of this run has left its record of the same channel (channel_bench_record).
    job = None
    try:
        code, harness = blocks.read_project_inputs()
        shared = None if args.blocks_only else channel_bench_record(folder, corner, header, netlist)
        background = "clkgen" if args.blocks_only else "channel"
        if not shared:
            job = blocks.start(folder, background, header, netlist)
        records = {} if args.blocks_only else blocks.run(folder, "clkgen", header, netlist)
        records.update(blocks.run(folder, "core", header, netlist))
        levels = blocks.levels(records["model_core_op"])
        records.update(blocks.run(folder, "servo", header, netlist,
                                  {"vo_cm": levels["output_level"], "vs_lvl": levels["s_level"],
                                   "i2_50": blocks.offset_current(records)}))
        with open(netlist, errors="replace") as stream:
            source = netlist_source(stream.read())
        if args.blocks_only:
            records.update(blocks.finish(folder, "clkgen", job))
            job = None
        params = blocks.params_from_records(corner, records, code, harness, source)
        with open(os.path.join(folder, PARAMS_FILE), "w") as stream:
            stream.write(params.to_json())
        figures = model_figures(params)
        if not args.blocks_only:
            if shared:
                record = read_raw(shared)
            else:
                record = blocks.finish(folder, "channel", job)["model_channel"]
                job = None
            measured = blocks.transistor_gain(record)
            figures["channel_record_shared"] = 1.0 if shared else 0.0
            figures["gain_transistors"] = measured
            figures["gain_diff_pct"] = 100 * abs(figures["gain_model"] - measured) / abs(measured)
    except (OSError, blocks.SimulationError, MeasureError, ParamsError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    finally:
        if job:
            job[0].kill()
            job[0].wait()
            job[1].close()

    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
