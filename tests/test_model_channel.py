"""The model's equations (model/channel.py) against hand-worked cases and direct numerical checks."""
import dataclasses
import math

import numpy as np
import pytest
from scipy.signal import welch

from model import channel
from model.params import CODES, Params, ParamsError


def params(**changes):
    """A parameter set with round numbers: gain 10 at code 16, servo corner 0.5013 Hz, 12.5 us holds at 8 kHz."""
    v = np.linspace(-0.1, 0.1, 401)
    v1 = np.linspace(-0.5, 0.5, 101)
    v2 = np.linspace(-0.6, 0.6, 121)
    f = np.logspace(np.log10(0.05), np.log10(4e3), 40)
    sweep = np.logspace(0, 8, 161)
    values = dict(
        corner="tt", trim_code=16, core_gain=10.0 + 0j, tap_gains=[9.36 + 0.04 * k for k in range(CODES)],
        buffer_gain=1.0 + 0j, input_capacitance=0.2e-12, bandwidth=2e5, sweep_freq=sweep.tolist(),
        sweep_gain=(10 / (1 + 1j * sweep / 2e5)).tolist(), transimpedance=9e4,
        dc_in=v.tolist(), dc_out=(0.3 * np.tanh(10 * v / 0.3)).tolist(), output_level=1.17, s_level=1.3,
        floor_psd=(30e-9) ** 2, out_floor_psd=(300e-9) ** 2, out_variance=(300e-9) ** 2 * 1e5,
        gm1=2.5e-6, gm2=14e-6, gm1_dc_v=v1.tolist(), gm1_dc_i=(55e-9 * np.tanh(2.5e-6 * v1 / 55e-9)).tolist(),
        gm2_dc_v=v2.tolist(), gm2_dc_i=(14e-6 * v2).tolist(), gm1_noise_f=f.tolist(), gm1_noise_v=[3e-6] * 40,
        gm2_noise_f=f.tolist(), gm2_noise_i=[45e-12] * 40, f_clock=8000.0, t_hold=12.5e-6, duty_error=0.0,
        c_s=1e-6, r_leak=1e9, r_electrode=1e4)
    values.update(changes)
    return Params(**values)


# HOLD

def test_hold_at_40_hz():
    h = complex(channel.hold_response(40.0, 12.5e-6, 8000.0))
    x = 2 * math.pi * 40 * 12.5e-6
    # 1 - d x^2 / 6 + (d x / 2)^2 / 2 in amplitude, -d x / 2 in phase, with d = 0.1
    assert abs(abs(h) - (1 - 0.1 * x ** 2 / 6 + (0.05 * x) ** 2 / 2)) < 1e-12
    assert abs(np.angle(h) + 0.05 * x) < 1e-9
    assert abs(abs(h) - 1) < 2e-7


def test_hold_full_is_zero_order_hold():
    # held all the time: the zero-order hold, 2/pi at half the sample rate
    assert abs(abs(channel.hold_response(4000.0, 1 / 8000, 8000.0)) - 2 / math.pi) < 1e-12
    assert channel.hold_response(40.0, 0.0, 8000.0) == 1


def test_hold_against_a_sampled_tone():
    fs, hold, f = 8000.0, 12.5e-6, 400.0
    t = np.arange(0, 0.05, 1e-7)
    x = np.sin(2 * np.pi * f * t)
    start = np.floor(t * fs) / fs
    y = np.where(t - start < hold, np.sin(2 * np.pi * f * start), x)
    ref = np.exp(-2j * np.pi * f * t)
    measured = np.mean(y * ref) / np.mean(x * ref)
    assert abs(measured - channel.hold_response(f, hold, fs)) < 2e-5


# INPUT AND SPIKES

def test_switched_cap_resistance_and_input_factor():
    assert abs(channel.switched_cap_resistance(1e-12, 4000.0) - 62.5e6) < 1e-3
    # no hold: the plain divider of 20 kOhm into 62.5 MOhm
    assert abs(channel.input_factor(2e4, 1e-12, 4000.0, 0.0) - 62.5e6 / (62.5e6 + 2e4)) < 1e-12
    assert channel.input_factor(2e4, 1e-12, 4000.0, 12.5e-6) == 1.0


def test_spike_residue_against_the_step():
    tau, hold, f_chop = 1.5e-6, 2e-6, 4000.0
    half = 1 / (2 * f_chop)
    t = np.linspace(0, half, 2_000_001)
    shown = np.where(t < hold, 1.0, 1 - 2 * np.exp(-t / tau))
    assert abs((1 - np.trapezoid(shown, t) / half) - channel.spike_residue(tau, hold, f_chop)) < 1e-6
    assert abs(channel.spike_residue(1e-6, 12.5e-6, 4000.0) - 0.016 * math.exp(-12.5)) < 1e-15


# SERVO

def test_servo_corner_from_gm1_gm2_and_cs():
    assert abs(channel.servo_corner(2.5e-6, 14e-6, 9e4, 1e-6) - 2.5e-6 * 14e-6 * 9e4 / (2 * math.pi * 1e-6)) < 1e-12
    assert abs(channel.servo_corner(2.5e-6, 14e-6, 9e4, 1e-6) - 0.50134) < 1e-5
    with pytest.raises(ParamsError):
        channel.servo_corner(-2.5e-6, 14e-6, 9e4, 1e-6)
    fc = channel.servo_corner(2.5e-6, 14e-6, 9e4, 1e-6)
    h = complex(channel.servo_highpass(fc, 2.5e-6, 14e-6, 9e4, 1e-6, 1e15))
    assert abs(abs(h) - 1 / math.sqrt(2)) < 1e-6 and abs(np.degrees(np.angle(h)) - 45) < 1e-3


def test_channel_gain_known_and_swapped():
    g = channel.channel_gain(params())
    hp = channel.servo_highpass(40.0, 2.5e-6, 14e-6, 9e4, 1e-6, 1e9)
    spikes = 1 - channel.spike_residue(1 / (2 * math.pi * 2e5), 12.5e-6, 4000.0)
    assert abs(g - 10 * hp * channel.hold_response(40.0, 12.5e-6, 8000.0) * spikes) < 1e-12
    assert abs(g.real - 10 / (1 + (0.50134 / 40) ** 2)) < 1e-4
    assert channel.channel_gain(params(core_gain=-10 + 0j)).real < -9.9
    by_code = channel.gains_by_code(params())
    assert abs(by_code[16] - g.real) < 1e-12 and abs(by_code[17] - by_code[16] - 0.04) < 1e-4


def test_channel_gain_refuses_a_positive_servo_loop():
    with pytest.raises(ParamsError):
        channel.channel_gain(params(transimpedance=-9e4))


def test_gain_error_and_offset():
    assert abs(channel.gain_error_pct(9.9) - 1.0) < 1e-12 and abs(channel.gain_error_pct(10.1) - 1.0) < 1e-12
    assert abs(channel.residual_offset(1e-3, 1e-3) - 1e-6) < 1e-15
    assert abs(channel.residual_offset(-1e-3, 1e-3, 0.1, 100e-6) - 2e-6) < 1e-15


# LARGE SIGNAL

def test_odd_part_removes_offset_and_even_terms():
    v = np.linspace(-0.05, 0.05, 201)
    grid, out = channel.odd_part(v, 2 + 10 * v + 3 * v ** 2)
    assert np.allclose(out, 10 * grid)
    grid, out = channel.odd_part(v[::-1], (-10 * v)[::-1])
    assert np.allclose(out, -10 * grid)


def test_sine_and_level_gain_of_a_cubic():
    # 10 v - 400 v^3 with an offset and an even term that chopping removes: a sine of peak A gives
    # 10 - (3/4) 400 A^2, a DC level v gives 10 - 400 v^2
    v = np.linspace(-0.05, 0.05, 20001)
    p = params(dc_in=v.tolist(), dc_out=(0.2 + 10 * v - 400 * v ** 3 + 50 * v ** 2).tolist())
    a = 20e-3
    assert abs(channel.sine_gain(p, a) - (10 - 0.75 * 400 * a ** 2)) < 1e-5
    assert abs(channel.level_gain(p, a) - (10 - 400 * a ** 2)) < 1e-5
    swapped = params(dc_in=v.tolist(), dc_out=(-10 * v).tolist())
    assert abs(channel.sine_gain(swapped, a) + 10) < 1e-9


def test_linear_reach_of_tanh_channel():
    # 0.3 tanh(10 v / 0.3) falls 5 % below 10 v / v where tanh(x) / x = 0.95, x = 0.3912
    assert abs(channel.linear_reach(params()) - 0.3912 * 0.03) < 1.5e-3


def test_servo_settles_exponentially_when_linear():
    # a wide channel and a Gm1 that never limits: the output decays as exp(-t / tau), tau = 1 / (2 pi f_c)
    v = np.linspace(-1, 1, 401)
    v1 = np.linspace(-2, 2, 101)
    p = params(dc_in=v.tolist(), dc_out=(10 * v).tolist(), gm1_dc_v=v1.tolist(), gm1_dc_i=(2.5e-6 * v1).tolist())
    tau = 1 / (2 * math.pi * channel.servo_corner(p.gm1, p.gm2, p.transimpedance, p.c_s))
    times, v_out, _ = channel.servo_run(p, lambda t: 10e-3, 3.0, step=5e-3)
    k = int(round(tau / 5e-3))
    assert abs(v_out[0] - 0.1) < 1e-9
    assert abs(v_out[k] / v_out[0] - math.exp(-times[k] / tau)) < 0.01


def test_servo_slews_at_gm1_limit_then_settles():
    p = params()
    times, v_out, vc = channel.servo_run(p, lambda t: 50e-3, 20.0, step=5e-3)
    # clipped output: Gm1 at its limit ramps C_S at about 55 nA / 1 uF
    early = (times > 0.5) & (times < 2.0)
    slope = np.polyfit(times[early], vc[early], 1)[0]
    assert abs(slope / (55e-9 * np.tanh(2.5e-6 * 0.3 / 55e-9) / 1e-6) - 1) < 0.05
    measured = channel.settle_time(times, v_out, 1e-3)
    assert abs(measured / channel.acquisition_estimate(p, 50e-3, 1e-3) - 1) < 0.15
    _, v_neg, _ = channel.servo_run(p, lambda t: -50e-3, 20.0, step=5e-3)
    assert abs(channel.settle_time(times, v_neg, 1e-3) - measured) < 0.05


def test_settle_time_refuses_an_unsettled_run():
    times = np.linspace(0, 1, 101)
    with pytest.raises(ParamsError):
        channel.settle_time(times, 0.1 * np.exp(-times / 2), 1e-3)


# NOISE

def test_fold_factor_limits():
    assert channel.fold_factor(0.0, 1e5, 8000.0) == 1.0
    assert abs(channel.fold_factor(1.0, 1e5, 8000.0) - math.sqrt(2 * 1e5 / 8000)) < 1e-12


def test_fold_factor_against_a_held_noise_record():
    rng = np.random.default_rng(7)
    fs, f_sample, hold = 1e6, 8000.0, 12.5e-6
    x = rng.standard_normal(2 ** 22)
    t = np.arange(x.size) / fs
    sample = np.floor(t * f_sample).astype(int)
    first = np.searchsorted(sample, np.arange(sample[-1] + 1))
    y = np.where(t - sample / f_sample < hold, x[first[sample]], x)
    f, px = welch(x, fs, nperseg=2 ** 14)
    _, py = welch(y, fs, nperseg=2 ** 14)
    low = (f > 200) & (f < 3000)
    ratio = math.sqrt(np.mean(py[low]) / np.mean(px[low]))
    assert abs(ratio / channel.fold_factor(hold * f_sample, fs / 2, f_sample) - 1) < 0.05


def test_noise_parts_hand_values():
    p = params()
    parts = channel.noise_parts(p, [10.0, 1000.0])
    fold = channel.fold_factor(0.1, 1e5, 8000.0)
    assert np.allclose(parts["core"], 30e-9 * fold)
    assert np.allclose(parts["gm2"], 9e4 * 45e-12 / 10)
    loop = abs(complex(channel.servo_loop(10.0, 2.5e-6, 14e-6, 9e4, 1e-6, 1e9)))
    assert abs(parts["gm1"][0] - 3e-6 * loop / 10) < 1e-15
    with pytest.raises(ParamsError):
        channel.noise_parts(p, [0.01])


def test_params_check_refuses_nonsense():
    with pytest.raises(ParamsError):
        params(t_hold=70e-6).check()
    with pytest.raises(ParamsError):
        params(tap_gains=[10.0] * 31).check()
    p = params()
    p.check()
    with pytest.raises(ParamsError):
        dataclasses.replace(p, floor_psd=float("nan")).check()


# NOISE IN A BAND

def _highpass_integral(f1, f2, t0, tau):
    """Closed form of the integral of |1 / (1 + T)|^2 df, T = T0 / (1 + j 2 pi f tau), and of |T / (1 + T)|^2."""
    b = 2 * math.pi * tau / (1 + t0)
    arc = (math.atan(b * f2) - math.atan(b * f1)) / (2 * math.pi * tau * (1 + t0))
    return (f2 - f1) - ((1 + t0) ** 2 - 1) * arc, t0 ** 2 * arc


def test_noise_band_known_answers():
    p = params()
    t0 = 2.5e-6 * 14e-6 * 9e4 * 1e9               # Gm1 Gm2 R_T R_L
    tau = 1e9 * 1e-6                               # R_L C_S
    hp, lp = _highpass_integral(0.5, 150.0, t0, tau)
    g40 = abs(channel.channel_gain(p))
    # servo_gm2's flat 45 pA/rtHz per side through R_T / (1 + T)
    assert abs(channel.noise_band(p, 0.5, 150.0, parts=("gm2",)) / (9e4 * 45e-12 * math.sqrt(hp) / g40) - 1) < 1e-4
    # servo_gm1's flat 3 uV/rtHz through T / (1 + T)
    assert abs(channel.noise_band(p, 0.5, 150.0, parts=("gm1",)) / (3e-6 * math.sqrt(lp) / g40) - 1) < 1e-4
    # the core's folded floor through G0 / (1 + T), and all three in quadrature
    core = 30e-9 * channel.fold_factor(0.1, 1e5, 8000.0) * 10 * math.sqrt(hp) / g40
    assert abs(channel.noise_band(p, 0.5, 150.0, parts=("core",)) / core - 1) < 1e-4
    total = math.sqrt(core ** 2 + (9e4 * 45e-12) ** 2 * hp / g40 ** 2 + 9e-12 * lp / g40 ** 2)
    assert abs(channel.noise_band(p, 0.5, 150.0) / total - 1) < 1e-4
    # far above the corner the output form over G(40) is the input-referred density
    out = channel.noise_out(p, [100.0])
    assert abs(out["gm2"][0] / g40 / channel.noise_parts(p, [100.0])["gm2"][0] - 1) < 1e-3


def test_noise_band_refuses_bands_outside_the_simulation_and_absent_offsets():
    p = params()                                   # servo noise simulated from 0.05 Hz to 4 kHz
    for low, high in ((0.01, 100.0), (0.5, 5e3), (150.0, 0.5), (0.0, 100.0)):
        with pytest.raises(ParamsError):
            channel.noise_band(p, low, high)
    with pytest.raises(ParamsError):
        channel.noise_band(p, 0.5, 150.0, parts=("gm3",))
    with pytest.raises(ParamsError):
        channel.noise_band(p, 0.5, 150.0, offset=0.05)     # a parameter set without the +-50 mV point
    f = np.logspace(np.log10(0.05), np.log10(4e3), 40).tolist()
    q = params(gm2_p50=28e-6, gm2_noise_f_p50=f, gm2_noise_i_p50=[90e-12] * 40,
               gm2_m50=28e-6, gm2_noise_f_m50=f, gm2_noise_i_m50=[45e-12] * 40)
    # at +50 mV twice the current noise and twice the Gm2: a loop gain twice as high
    t0 = 2.5e-6 * 28e-6 * 9e4 * 1e9
    hp, _ = _highpass_integral(0.5, 150.0, t0, 1e3)
    g40 = channel.gain_40(q, 0.05)
    assert abs(channel.noise_band(q, 0.5, 150.0, parts=("gm2",), offset=0.05) / (9e4 * 90e-12 * math.sqrt(hp) / g40)
               - 1) < 1e-4
    assert channel.noise_band(q, 0.5, 150.0, parts=("gm2",), offset=-0.05) < \
        channel.noise_band(q, 0.5, 150.0, parts=("gm2",), offset=0.05)
    assert abs(channel.gain_40(q, 0.05) / abs(channel.channel_gain(q)) - 1) < 1e-3
    with pytest.raises(ParamsError):
        channel.noise_band(q, 0.5, 150.0, offset=0.02)


def test_bench_prints_the_band_noise_at_each_offset():
    from model import bench
    f = np.logspace(np.log10(0.05), np.log10(4e3), 40).tolist()
    q = params(gm2_p50=14e-6, gm2_noise_f_p50=f, gm2_noise_i_p50=[45e-12] * 40,
               gm2_m50=14e-6, gm2_noise_f_m50=f, gm2_noise_i_m50=[45e-12] * 40)
    figures = bench.noise_figures(q)
    for suffix in ("", "_p50", "_m50"):
        for name in ("noise_band", "noise_band_eeg", "noise_band_gm1", "noise_band_gm2"):
            assert np.isfinite(figures[name + suffix])
        assert abs(figures["noise_band" + suffix] - figures["noise_band"]) < 1e-9   # the same servo at each point
    assert abs(figures["noise_band"] - 1e6 * channel.noise_band(q, 0.5, 150.0)) < 1e-9
    assert figures["noise_band_eeg"] < figures["noise_band"]
    assert figures["noise_band_gm2"] < figures["noise_band"]
    with pytest.raises(ParamsError):
        bench.noise_figures(params())                               # no +-50 mV point: no figure
