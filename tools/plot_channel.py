#!/usr/bin/env python3
"""Plots the channel bench's record: the input tone times 10 against the output (OUTP - OUTN), over the 40 Hz
period that the gain is read from. Usage: plot_channel.py CHANNEL_RAW OUT_PNG"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.measure import read_raw, tone_gain  # noqa: E402


def main(raw, png):
    d = read_raw(raw)
    t = d["time"].real
    vin = (d["v(eps)"] - d["v(ens)"]).real
    vout = (d["v(outp)"] - d["v(outn)"]).real
    g = tone_gain(t, vin, vout, 40.0, 2e-3, 1).real
    sel = t >= 2e-3
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.plot(1e3 * t[sel], 1e3 * vout[sel], lw=0.6, label="OUTP - OUTN")
    ax.plot(1e3 * t[sel], 1e4 * vin[sel], lw=1.2, ls="--", label="10 x (INP - INN)")
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("mV")
    ax.set_title(f"gimchopina channel, typical corner, core extracted: gain {g:.4f} at 40 Hz", fontsize=9)
    ax.legend(fontsize=8, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    print(f"gain = {g:.5f}\nplot = {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_channel.py CHANNEL_RAW OUT_PNG")
    main(sys.argv[1], sys.argv[2])
