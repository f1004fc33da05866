"""Figures of the channel bench from its raw file (run by the sign-off tool after benches/channel.sp).

gain     signed gain at 40 Hz: DFT of (OUTP - OUTN) over (EP - EN), two whole periods from 5 ms
gain_err_pct  100 * |gain / 10 - 1|
idd_ua   VDD current averaged over the same window (200 whole chopping periods)
hold_pct share of that window during which SRF is high (the outputs held), in percent
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.measure import MeasureError, period_mean, read_raw, tone_gain  # noqa: E402

T0, F, NPER, GAIN = 5e-3, 40.0, 2, 10.0


def figures(raw):
    d = read_raw(raw)
    t = d["time"].real
    vin = (d["v(ep)"] - d["v(en)"]).real
    vout = (d["v(outp)"] - d["v(outn)"]).real
    g = tone_gain(t, vin, vout, F, T0, NPER).real
    idd = -period_mean(t, d["i(vdd)"].real, T0, 1 / F, NPER)
    srf = d["v(x1.srf)"].real
    vdd = float(os.environ.get("SIGNOFF_VDD", "0") or 0) or float(srf.max())
    hold = period_mean(t, (srf > vdd / 2).astype(float), T0, 1 / F, NPER)
    return {"gain": g, "gain_err_pct": 100 * abs(g / GAIN - 1), "idd_ua": idd * 1e6, "hold_pct": 100 * hold}


def main():
    raw = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "channel.raw")
    try:
        f = figures(raw)
    except MeasureError as e:
        print(f"channel_post: {e}", file=sys.stderr)
        return 1
    for k, v in f.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
