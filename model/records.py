import argparse
import math
import os
import subprocess
import sys

import numpy as np

from model import channel
from model.measure import MeasureError
from model.params import GAIN_TARGET, Params, ParamsError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AMPLITUDES = [0.1e-3, 0.2e-3, 0.5e-3, 1e-3, 2e-3, 5e-3, 10e-3, 20e-3]
LINEARITY_LIMIT = 2.0       # % from 1 to 20 mV, the specification's row
OFFSET = 50e-3
BANDS = [1e-3, 0.1e-3]      # output bands of a settled acquisition, V
ECG_BAND = (0.5, 150.0)     # Hz
EEG_BAND = (0.5, 100.0)     # Hz

# PQRST of one beat: amplitude (V), centre from R (s), width (s)
BEAT = [(0.15e-3, -0.200, 0.025), (-0.10e-3, -0.035, 0.008), (1.00e-3, 0.0, 0.010), (-0.25e-3, 0.035, 0.008),
        (0.30e-3, 0.300, 0.045)]
BEAT_PERIOD = 1.0           # 60 bpm
ECG_RUN = 30.0
TP_POINT = 0.6              # isoelectric point after R, s
ECG_SETTLED = 0.1e-3        # output band around the last beat's baseline, V
ST_POINT = 0.1              # J point plus 60 ms, s


# SOURCES

def ecg(t, period=BEAT_PERIOD, first=0.5):
    """Sum of Gaussian waves, one beat per period, R of the first beat at `first`."""
    phase = np.mod(np.asarray(t, dtype=float) - first + period / 2, period) - period / 2
    return sum(a * np.exp(-0.5 * ((phase - centre) / width) ** 2) for a, centre, width in BEAT)


# Folders whose tracked files make the records: a record names one commit, so none may differ from it. The
# generator's own output (model/records/) is left out.
WATCHED = ("ip", "model", "benches", "signoff", "layout", "tools", "trim")
OWN_OUTPUT = "model/records"


class TreeError(Exception):
    """The working tree cannot name one commit for the records (no git, or uncommitted changes)."""


def commit(root=None):
    """The short hash of HEAD, refused when tracked files under WATCHED differ from it."""
    root = root or ROOT
    found = (_git(root, "rev-parse", "--short", "HEAD") or "").strip()
    if not found:
        raise TreeError(f"no git commit found in {root}: the records must name the commit they were made on")
    changed = _git(root, "status", "--porcelain", "--untracked-files=no", "--", *WATCHED,
                   f":(exclude){OWN_OUTPUT}")
    if changed is None:
        raise TreeError(f"git status failed in {root}")
    files = [line[3:] for line in changed.splitlines() if line.strip()]
    if files:
        shown = ", ".join(files[:8]) + (f" and {len(files) - 8} more" if len(files) > 8 else "")
        raise TreeError(f"uncommitted changes to tracked files under {', '.join(w + '/' for w in WATCHED)}: "
                        f"{shown}; commit or stash them first: every record names the commit it was made on "
                        f"(HEAD is {found})")
    return f"commit {found}"


def provenance(path, p, made_on):
    return f"parameters at {p.corner}: bench model_blocks ({p.source}), {os.path.relpath(path, ROOT)}, {made_on}"


def _git(root, *words):
    try:
        done = subprocess.run(["git", "-C", root, *words], capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return done.stdout if done.returncode == 0 else None


# RECORDS

def linearity(sets):
    lines = ["# Gain of the chopped channel against input amplitude (model): the odd part of the static channel's DC",
             "# transfer (a slow ramp, choppers held), scaled so that its slope over the first 5 mV is the model's",
             "# 40 Hz gain. sine: the fundamental of a tone of that peak. level: a DC level of that size, as the",
             "# linearity row reads it.",
             "", "corner  amplitude_mv  gain_sine  gain_level"]
    summary = []
    for name, p in sets.items():
        scale = channel.channel_gain(p).real / channel.small_signal_gain(p)
        for a in AMPLITUDES:
            lines.append(f"{name:6s}  {1e3 * a:12.1f}  {scale * channel.sine_gain(p, a):9.5f}  "
                         f"{scale * channel.level_gain(p, a):10.5f}")
        change = 100 * abs(channel.level_gain(p, 20e-3) / channel.level_gain(p, 1e-3) - 1)
        verdict = "met" if change <= LINEARITY_LIMIT else "MISSED"
        summary.append(f"{name:6s}  {change:15.4f}  {verdict:11s}  {1e3 * channel.linear_reach(p):8.1f}")
    return lines + ["", f"corner  gain_change_pct  at_most_{LINEARITY_LIMIT:g}  reach_mv", *summary,
                    "", "# reach: the input at which the chopped DC gain has fallen by 5 %."]


def spectrum(sets, corner="tt"):
    p = sets[corner]
    f = np.logspace(math.log10(0.05), math.log10(4e3), 37)
    parts = channel.noise_parts(p, f)
    out = channel.noise_out(p, f)
    g40 = channel.gain_40(p)
    fc = channel.servo_corner(p.gm1, p.gm2, p.transimpedance, p.c_s)
    lines = ["# Noise density of the channel (model, nV/rtHz). Columns core, gm2, gm1 and total are INPUT-REFERRED:",
             "# each source over the gain at its frequency. core: the .noise floor of the static channel (3-5 kHz mean,",
             "# choppers held) times the SRF hold's folding factor, an estimate, because ngspice has no periodic noise",
             "# analysis. gm2: servo_gm2's current noise through R_T over the gain. gm1: servo_gm1's input noise times",
             "# the servo loop gain over the gain (it reaches the output below the corner). Column out_over_g40 is",
             "# OUTPUT-REFERRED: the total density at OUTP-OUTN, each source shaped as it reaches the output (core",
             "# G0/(1+T), gm2 R_T/(1+T), gm1 T/(1+T), T the servo loop gain), divided by the gain at 40 Hz; it is what",
             "# a band integral of the output reads at the input (noise_band).",
             f"# {corner}: servo corner {fc:.3f} Hz, fold factor "
             f"{channel.fold_factor(p.hold_share, channel.noise_bandwidth(p), p.f_clock):.3f}, |G(40 Hz)| {g40:.4f}",
             "", "freq_hz      core    gm2      gm1       total   out_over_g40"]
    for k, freq in enumerate(f):
        lines.append(f"{freq:9.4g}  {1e9 * parts['core'][k]:6.1f}  {1e9 * parts['gm2'][k]:7.1f}  "
                     f"{1e9 * parts['gm1'][k]:8.1f}  {1e9 * parts['total'][k]:8.1f}  {1e9 * out['total'][k] / g40:12.1f}")
    lines += ["", "# rms_in_uv: the input-referred total integrated over 0.5-150 Hz. noise_band_uv: the output-referred",
              "# total integrated over 0.5-150 Hz (and 0.5-100 Hz for EEG) over |G(40 Hz)|, the model bench's noise_band.",
              "", "corner  floor_nv  folded_nv  at_10hz_nv  rms_in_uv_0.5_150hz  noise_band_uv  noise_band_eeg_uv"]
    for name, q in sets.items():
        band = np.logspace(math.log10(ECG_BAND[0]), math.log10(ECG_BAND[1]), 400)
        total = channel.noise_parts(q, band)["total"]
        rms = math.sqrt(np.trapezoid(total ** 2, band))
        lines.append(f"{name:6s}  {1e9 * math.sqrt(q.floor_psd):8.1f}  {1e9 * channel.noise_parts(q, [1e3])['core'][0]:9.1f}"
                     f"  {1e9 * channel.noise_parts(q, [10.0])['total'][0]:10.1f}  {1e6 * rms:19.3f}"
                     f"  {1e6 * channel.noise_band(q, *ECG_BAND):13.3f}  {1e6 * channel.noise_band(q, *EEG_BAND):17.3f}")
    return lines


def acquisition(sets):
    lines = ["# Servo acquisition from C_S at 0 V with +-50 mV of electrode offset (model): the slow loop",
             "# v_out = F(v_in - R_T I2(Vc)/G0), C_S dVc/dt = I1(v_out) - Vc/R_leak with Gm1's and Gm2's DC curves and",
             "# the chopped DC transfer F. Time to the last exit from a band around the final output; the estimate is",
             "# the closed form (slewing at Gm1's limit, then the servo's time constant).", "",
             "corner  offset_mv  vc_final_v  band_mv  settle_s  estimate_s"]
    for name, p in sets.items():
        for sign in (1, -1):
            times, v_out, vc = channel.servo_run(p, lambda t, s=sign: s * OFFSET, 25.0, step=5e-3)
            for band in BANDS:
                settle = channel.settle_time(times, v_out, band)
                estimate = channel.acquisition_estimate(p, OFFSET, band)
                lines.append(f"{name:6s}  {1e3 * sign * OFFSET:9.0f}  {vc[-1]:10.4f}  {1e3 * band:7.1f}  "
                             f"{settle:8.2f}  {estimate:10.2f}")
    return lines


def ecg_record(sets, corner="tt", offset=OFFSET, run=ECG_RUN):
    p = sets[corner]
    g0 = abs(p.core_gain * p.buffer_gain)
    times, v_out, _ = channel.servo_run(p, lambda t: offset + ecg(t), run, step=1e-3)
    error = v_out - g0 * ecg(times)
    beats = np.arange(0.5, run - 1.0, BEAT_PERIOD)

    def at(x, t):
        return float(np.interp(t, times, x))
    baseline = [at(error, r + TP_POINT) for r in beats]
    outside = [r for r, b in zip(beats, baseline) if abs(b - baseline[-1]) > ECG_SETTLED]
    t_settle = (outside[-1] + BEAT_PERIOD + TP_POINT) if outside else TP_POINT
    last = beats[-10:]
    r_gain = np.mean([(at(v_out, r) - at(v_out, r - 0.3)) / (ecg(r) - ecg(r - 0.3)) for r in last])
    st = np.mean([(at(v_out, r + ST_POINT) - at(v_out, r - 0.3)) / g0 - (ecg(r + ST_POINT) - ecg(r - 0.3))
                  for r in last])
    lines = ["# Synthetic ECG through the model: Gaussian P, Q, R, S and T waves (R 1 mV) at 60 bpm on +50 mV of",
             "# electrode offset, C_S at 0 V at the start, 30 s in 1 ms steps through the servo's slow loop and the",
             "# chopped DC transfer. Baseline: output less G0 times the ECG at R + 0.6 s of each beat. It ends off zero",
             "# because the servo removes the ECG's own mean along with the offset.",
             f"# {corner}: G0 = {g0:.4f}", "",
             "beat_r_s  baseline_mv"]
    lines += [f"{r:8.1f}  {1e3 * b:11.3f}" for r, b in zip(beats, baseline)]
    lines += ["", "figure                                         value",
              f"baseline within 0.1 mV of its end after (s)    {t_settle:.1f}",
              f"R wave gain, last 10 beats (V/V)               {r_gain:.4f}",
              f"ST level at R + 0.1 s, input-referred (uV)     {1e6 * st:.2f}"]
    return lines


# PLOTS

def plot_gain(p, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.logspace(-2, 3, 300)
    gain = np.array([abs(complex(channel.channel_gain(p, f=freq))) for freq in f])
    fc = channel.servo_corner(p.gm1, p.gm2, p.transimpedance, p.c_s)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.semilogx(f, gain, color="tab:blue")
    ax.axvline(fc, color="tab:gray", linestyle="--", linewidth=1)
    ax.axhline(GAIN_TARGET / math.sqrt(2), color="tab:gray", linestyle=":", linewidth=1)
    ax.annotate(f"servo corner {fc:.2f} Hz", (fc, 3.0), xytext=(6, 0), textcoords="offset points")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (V/V)")
    ax.set_ylim(0, 11)
    ax.set_title(f"Channel gain, model at {label}", fontsize=10)
    ax.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_noise(p, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.logspace(math.log10(0.05), math.log10(4e3), 200)
    parts = channel.noise_parts(p, f)
    fc = channel.servo_corner(p.gm1, p.gm2, p.transimpedance, p.c_s)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for name, style in (("total", "-"), ("core", "--"), ("gm2", "-."), ("gm1", ":")):
        ax.loglog(f, 1e9 * parts[name], style, label={"total": "total", "core": "core floor, folded (estimate)",
                                                      "gm2": "servo_gm2", "gm1": "servo_gm1"}[name])
    ax.loglog(f, 1e9 * channel.noise_out(p, f)["total"] / channel.gain_40(p), color="black", linewidth=1.5,
              label="total at the output / G(40 Hz)")
    ax.axvline(fc, color="tab:gray", linestyle="--", linewidth=1)
    ax.annotate(f"servo corner {fc:.2f} Hz", (fc, 15), xytext=(6, 0), textcoords="offset points", fontsize=8)
    ax.set_ylim(10, 1e5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise at the input (nV/rtHz)")
    ax.set_title(f"Noise referred to the input, model at {label}", fontsize=10)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# MAIN

def load(entries, made_on):
    sets, sources = {}, {}
    for entry in entries:
        if "=" not in entry:
            raise ParamsError(f"--params takes CORNER=PATH, not {entry!r}")
        name, path = entry.split("=", 1)
        try:
            with open(path) as stream:
                sets[name] = Params.from_json(stream.read())
        except OSError as e:
            raise ParamsError(f"{name}: {e}")
        if sets[name].corner != name:
            raise ParamsError(f"{path} holds corner {sets[name].corner}, not {name}")
        sources[name] = provenance(path, sets[name], made_on)
    if "tt" not in sets:
        raise ParamsError("the records need the tt parameters")
    return sets, sources


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("--params", action="append", metavar="CORNER=PATH")
    parser.add_argument("--out", default=os.path.join(ROOT, "model", "records"))
    parser.add_argument("--plots", default=None, help="folder for the datasheet's PNG plots")
    parser.add_argument("--check-tree", action="store_true",
                        help="only check that the tree names one commit (make model-records runs it first)")
    args = parser.parse_args(argv)
    try:
        made_on = commit()
    except TreeError as e:
        print(f"records: refused: {e}", file=sys.stderr)
        return 1
    if args.check_tree:
        print(f"records: the tree is {made_on}")
        return 0
    if not args.params:
        parser.error("--params CORNER=PATH is required")
    try:
        sets, sources = load(args.params, made_on)
    except ParamsError as e:
        print(f"records: {e}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    head = ["# Written by python3 -m model.records (model/records.py); every figure is from the model."]
    head += [f"# {sources[name]}" for name in sets]
    failed = 0
    for name, make in (("linearity", linearity), ("spectrum", spectrum), ("acquisition", acquisition),
                       ("ecg", ecg_record)):
        try:
            body = make(sets)
        except (ParamsError, MeasureError, ValueError) as e:
            body = [f"FAILED: {e}"]
            failed += 1
            print(f"records: {name}: {e}", file=sys.stderr)
        with open(os.path.join(args.out, f"{name}.txt"), "w") as stream:
            stream.write("\n".join(head + body) + "\n")
    if args.plots:
        label = f"tt ({made_on})"
        try:
            plot_gain(sets["tt"], os.path.join(args.plots, "gain_vs_frequency.png"), label)
            plot_noise(sets["tt"], os.path.join(args.plots, "noise_spectrum.png"), label)
        except (ParamsError, ValueError) as e:
            print(f"records: plots: {e}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
