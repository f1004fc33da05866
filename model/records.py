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


def commit():
    found = _git("rev-parse", "--short", "HEAD")
    if not found:
        return "no git commit found"
    return f"commit {found}" + (" with local changes" if _git("status", "--porcelain", "--untracked-files=no") else "")


def provenance(path, p):
    return f"parameters at {p.corner}: bench model_blocks ({p.source}), {os.path.relpath(path, ROOT)}, {commit()}"


def _git(*words):
    try:
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return ""
    return done.stdout.strip() if done.returncode == 0 else ""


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
    fc = channel.servo_corner(p.gm1, p.gm2, p.transimpedance, p.c_s)
    lines = ["# Input-referred noise density of the channel (model, nV/rtHz). core: the .noise floor of the static",
             "# channel (3-5 kHz mean, choppers held) times the SRF hold's folding factor, an estimate, because ngspice",
             "# has no periodic noise analysis. gm2: servo_gm2's current noise through R_T over the gain. gm1:",
             "# servo_gm1's input noise times the servo loop gain over the gain (it reaches the output below the corner).",
             f"# {corner}: servo corner {fc:.3f} Hz, fold factor "
             f"{channel.fold_factor(p.hold_share, channel.noise_bandwidth(p), p.f_clock):.3f}", "",
             "freq_hz      core    gm2      gm1       total"]
    for k, freq in enumerate(f):
        lines.append(f"{freq:9.4g}  {1e9 * parts['core'][k]:6.1f}  {1e9 * parts['gm2'][k]:7.1f}  "
                     f"{1e9 * parts['gm1'][k]:8.1f}  {1e9 * parts['total'][k]:8.1f}")
    lines += ["", "corner  floor_nv  folded_nv  at_10hz_nv  rms_uv_0.5_150hz"]
    for name, q in sets.items():
        band = np.logspace(math.log10(ECG_BAND[0]), math.log10(ECG_BAND[1]), 400)
        total = channel.noise_parts(q, band)["total"]
        rms = math.sqrt(np.trapezoid(total ** 2, band))
        lines.append(f"{name:6s}  {1e9 * math.sqrt(q.floor_psd):8.1f}  {1e9 * channel.noise_parts(q, [1e3])['core'][0]:9.1f}"
                     f"  {1e9 * channel.noise_parts(q, [10.0])['total'][0]:10.1f}  {1e6 * rms:16.3f}")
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
    ax.axvline(fc, color="tab:gray", linestyle="--", linewidth=1)
    ax.annotate(f"servo corner {fc:.2f} Hz", (fc, 15), xytext=(6, 0), textcoords="offset points", fontsize=8)
    ax.set_ylim(10, 1e5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.set_title(f"Input-referred noise, model at {label}", fontsize=10)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# MAIN

def load(entries):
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
        sources[name] = provenance(path, sets[name])
    if "tt" not in sets:
        raise ParamsError("the records need the tt parameters")
    return sets, sources


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("--params", action="append", required=True, metavar="CORNER=PATH")
    parser.add_argument("--out", default=os.path.join(ROOT, "model", "records"))
    parser.add_argument("--plots", default=None, help="folder for the datasheet's PNG plots")
    args = parser.parse_args(argv)
    try:
        sets, sources = load(args.params)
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
        label = f"tt ({commit()})"
        try:
            plot_gain(sets["tt"], os.path.join(args.plots, "gain_vs_frequency.png"), label)
            plot_noise(sets["tt"], os.path.join(args.plots, "noise_spectrum.png"), label)
        except (ParamsError, ValueError) as e:
            print(f"records: plots: {e}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
