import math

import numpy as np
from scipy.optimize import brentq

from model.params import CODES, GAIN_TARGET, TONE_HZ, ParamsError


# INPUT

def switched_cap_resistance(c_in, f_chop):
    """The chopped input flips the charge on c_in twice a period: i = 4 f_chop c_in v."""
    return 1.0 / (4.0 * f_chop * c_in)


def input_factor(r_source, c_in, f_chop, t_hold):
    """Share of the source voltage that reaches the output through the chopped input.

    Averaged over time, R_sc and the source form a divider. The charge moves within about r_source c_in of
    each chopping edge, inside the hold, so only what is left when the hold ends reaches the output."""
    r_sc = switched_cap_resistance(c_in, f_chop)
    tau = r_source * c_in
    return 1.0 - r_source / (r_sc + r_source) * math.exp(-t_hold / tau)


# SPIKE-REMOVAL HOLD

def hold_response(f, t_hold, f_sample):
    """Track-and-hold at f_sample holding for t_hold: 1 - d + d (1 - exp(-j x)) / (j x), with x = w t_hold and
    d = t_hold f_sample, where the held term is exp(-j x / 2) sin(x / 2) / (x / 2)."""
    d = t_hold * f_sample
    x = 2 * np.pi * np.asarray(f, dtype=float) * t_hold
    return 1 - d + d * np.exp(-0.5j * x) * np.sinc(x / (2 * np.pi))


def spike_residue(tau, t_hold, f_chop):
    """Share of the signal lost to the unsettled step after each chopping edge: the demodulated output starts a
    step of twice the signal, is held for t_hold, then tracks exp(-t/tau); averaged over the half period."""
    return 4.0 * f_chop * tau * math.exp(-t_hold / tau)


def settling_tau(bandwidth):
    return 1.0 / (2 * math.pi * bandwidth)


# SERVO

def servo_corner(gm1, gm2, r_t, c_s):
    """Unity-gain frequency of the servo loop, Gm1 Gm2 R_T / (2 pi C_S): the channel's high-pass corner."""
    loop = gm1 * gm2 * r_t
    if loop <= 0:
        raise ParamsError(f"servo loop sign is positive (Gm1 Gm2 R_T = {loop:.3g})")
    return loop / (2 * math.pi * c_s)


def servo_loop(f, gm1, gm2, r_t, c_s, r_leak):
    """Servo loop gain: Gm1 into C_S with its leakage, then Gm2 and R_T."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return gm1 * gm2 * r_t * r_leak / (1 + s * r_leak * c_s)


def servo_highpass(f, gm1, gm2, r_t, c_s, r_leak):
    servo_corner(gm1, gm2, r_t, c_s)
    return 1.0 / (1.0 + servo_loop(f, gm1, gm2, r_t, c_s, r_leak))


# CHANNEL GAIN

def channel_gain(p, f=TONE_HZ, code=None):
    """Complex gain from the electrodes to the outputs at f with the chopper running."""
    core = p.core_gain
    if code is not None:
        core = core * p.tap_gains[code] / p.tap_gains[p.trim_code]
    if f != TONE_HZ:
        core = core * _static_shape(p, f)
    return (core * input_factor(2 * p.r_electrode, p.input_capacitance, p.f_chop, p.t_hold) * p.buffer_gain
            * hold_response(f, p.t_hold, p.f_clock)
            * servo_highpass(f, p.gm1, p.gm2, p.transimpedance, p.c_s, p.r_leak)
            * (1 - spike_residue(settling_tau(p.bandwidth), p.t_hold, p.f_chop)))


def _static_shape(p, f):
    """The static channel's response at f over its response at the tone (core and buffer poles)."""
    log_freq = np.log(np.asarray(p.sweep_freq, dtype=float))
    gain = np.asarray(p.sweep_gain, dtype=complex)

    def at(freq):
        x = np.clip(np.log(freq), log_freq[0], log_freq[-1])
        return np.interp(x, log_freq, gain.real) + 1j * np.interp(x, log_freq, gain.imag)
    return at(f) / at(TONE_HZ)


def gains_by_code(p):
    return [float(channel_gain(p, code=code).real) for code in range(CODES)]


def gain_error_pct(gain, target=GAIN_TARGET):
    return 100.0 * abs(gain / target - 1.0)


# OFFSET

def residual_offset(vos_core, duty_error, hold_share=0.0, hold_step_mismatch=0.0, gain=GAIN_TARGET):
    """Input offset left with chopping on and the servo open.

    The core's own offset leaves the demodulator as a square wave of +-gain vos_core, whose two halves are shown
    for unequal times when the phases or the holds differ (duty_error); the held step of srf_sw differs between
    the sides by hold_step_mismatch during the hold share of the time."""
    return abs(vos_core * duty_error) + hold_share * abs(hold_step_mismatch) / gain


# LARGE SIGNAL

def odd_part(v_in, v_out):
    """Chopping shows the core +v and -v in turn and the demodulator flips the second: (F(v) - F(-v)) / 2."""
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    order = np.argsort(v_in)
    v_in, v_out = v_in[order], v_out[order]
    reach = min(-v_in[0], v_in[-1])
    if reach <= 0:
        raise ParamsError("the DC transfer does not span both signs of the input")
    grid = np.concatenate(([0.0], v_in[(v_in > 0) & (v_in <= reach)]))
    return grid, 0.5 * (np.interp(grid, v_in, v_out) - np.interp(-grid, v_in, v_out))


def transfer(p):
    """Chopped DC transfer of the channel as a function, held at its end values beyond the ramp."""
    grid, out = odd_part(p.dc_in, p.dc_out)

    def through(v):
        v = np.asarray(v, dtype=float)
        return np.sign(v) * np.interp(np.abs(v), grid, out)
    return through


def linear_reach(p, droop=0.05):
    """Input at which the chopped DC gain has fallen by droop from its small-signal value."""
    grid, out = odd_part(p.dc_in, p.dc_out)
    small = _small_signal_gain(grid, out)
    ratio = np.where(grid > 0, out / np.where(grid > 0, grid, 1.0), small)
    low = np.nonzero((grid > 0) & (ratio < (1 - droop) * small))[0]
    return float(grid[low[0]]) if low.size else float(grid[-1])


def small_signal_gain(p):
    """Least-squares slope of the chopped transfer over its first 5 % (the ramp's step-to-step noise averages)."""
    return _small_signal_gain(*odd_part(p.dc_in, p.dc_out))


def _small_signal_gain(grid, out):
    near = (grid > 0) & (grid <= 0.05 * grid[-1])
    if np.count_nonzero(near) < 3:
        raise ParamsError("too few DC points near zero input")
    return float(np.sum(out[near] * grid[near]) / np.sum(grid[near] ** 2))


def level_gain(p, level):
    """Chopped DC gain at an input level, as the linearity row reads it."""
    return float(transfer(p)(level) / level)


def sine_gain(p, amplitude, points=4096):
    """Fundamental of the chopped transfer driven by a sine of this peak, over the peak."""
    theta = 2 * np.pi * np.arange(points) / points
    return float(2 * np.mean(transfer(p)(amplitude * np.sin(theta)) * np.sin(theta)) / amplitude)


def servo_curves(p):
    v1, i1 = np.asarray(p.gm1_dc_v), np.asarray(p.gm1_dc_i)
    v2, i2 = np.asarray(p.gm2_dc_v), np.asarray(p.gm2_dc_i)
    o1, o2 = np.argsort(v1), np.argsort(v2)
    return (lambda v: np.interp(v, v1[o1], i1[o1])), (lambda v: np.interp(v, v2[o2], i2[o2]))


def gm1_limit(p):
    """Gm1's current at the ends of its sweep (the integrator's slew current), mean of both signs."""
    i = np.asarray(p.gm1_dc_i)
    return 0.5 * (abs(i.max()) + abs(i.min()))


def servo_run(p, source, t_end, vc0=0.0, step=1e-3):
    """The servo's slow loop with the channel as a static transfer F:
        v_out = F(v_in - R_T I2(Vc) / G0),   C_S dVc/dt = I1(v_out) - Vc / R_leak
    where G0 is the channel's small-signal gain, integrated by the classical Runge-Kutta rule (the loop's time
    constant is hundreds of steps). Returns time, output and Vc."""
    through = transfer(p)
    gm1_curve, gm2_curve = servo_curves(p)
    g0 = abs(p.core_gain * p.buffer_gain)

    def output(t, vc):
        return through(source(t) - p.transimpedance * gm2_curve(vc) / g0)

    def slope(t, vc):
        return (gm1_curve(output(t, vc)) - vc / p.r_leak) / p.c_s

    times = np.arange(0.0, t_end + step / 2, step)
    vc = np.empty_like(times)
    vc[0] = vc0
    for k in range(times.size - 1):
        t, v = times[k], vc[k]
        k1 = slope(t, v)
        k2 = slope(t + step / 2, v + step / 2 * k1)
        k3 = slope(t + step / 2, v + step / 2 * k2)
        k4 = slope(t + step, v + step * k3)
        vc[k + 1] = v + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    if not np.all(np.isfinite(vc)):
        raise ParamsError("the servo run diverged")
    return times, output(times, vc), vc


def settle_time(times, v_out, band):
    """Last time the output is outside band around its final value; refused unless it ends settled."""
    final = v_out[-1]
    tail = times >= times[-1] - 0.1 * times[-1]
    if np.ptp(v_out[tail]) > band:
        raise ParamsError("the output has not settled by the end of the run")
    outside = np.nonzero(np.abs(v_out - final) > band)[0]
    return float(times[outside[-1] + 1]) if outside.size else 0.0


def acquisition_estimate(p, offset, band):
    """Closed form: slew at Gm1's limit until the output enters Gm1's linear range, then settle with the
    servo's time constant. Vc must end where R_T Gm2 Vc cancels G0 times the offset."""
    g0 = abs(p.core_gain * p.buffer_gain)
    limit = gm1_limit(p)
    v_linear = limit / p.gm1
    vc_final = brentq(lambda vc: p.transimpedance * servo_curves(p)[1](vc) - g0 * abs(offset), 0.0,
                      max(p.gm2_dc_v))
    vc_linear = brentq(lambda vc: g0 * abs(offset) - p.transimpedance * servo_curves(p)[1](vc) - v_linear, 0.0,
                       vc_final)
    tau = 1 / (2 * math.pi * servo_corner(p.gm1, p.gm2, p.transimpedance, p.c_s))
    return vc_linear * p.c_s / limit + tau * math.log(v_linear / band)


# NOISE

def fold_factor(hold_share, noise_bandwidth, f_sample):
    """Estimate of the SRF hold's folding. The tracked share (1 - d) keeps the white density; the held samples,
    each of the full variance S0 B, form a sampled-and-held record of density 2 d^2 S0 B / f_sample."""
    return math.sqrt((1 - hold_share) + 2 * hold_share ** 2 * noise_bandwidth / f_sample)


def noise_bandwidth(p):
    return p.out_variance / p.out_floor_psd


def noise_parts(p, f):
    """Input-referred noise densities (V/rtHz) at f: the core's chopped floor with the hold's folding, servo_gm2's
    current through R_T, and servo_gm1's input noise, which the loop passes to the output below the corner."""
    f = np.asarray(f, dtype=float)
    g0 = abs(p.core_gain * p.buffer_gain)
    fold = fold_factor(p.hold_share, noise_bandwidth(p), p.f_clock)
    core = np.full_like(f, math.sqrt(p.floor_psd) * fold)
    gm2 = p.transimpedance * _loglog(f, p.gm2_noise_f, p.gm2_noise_i) / g0
    loop = np.abs(servo_loop(f, p.gm1, p.gm2, p.transimpedance, p.c_s, p.r_leak))
    gm1 = _loglog(f, p.gm1_noise_f, p.gm1_noise_v) * loop / g0
    total = np.sqrt(core ** 2 + gm2 ** 2 + gm1 ** 2)
    return {"core": core, "gm2": gm2, "gm1": gm1, "total": total}


# Electrode offsets at which the parameters carry servo_gm2's operating point (benches/model/servo.sp's DC solve).
OFFSET_POINTS = {0.05: "p50", -0.05: "m50"}


def servo_point(p, offset=0.0):
    """servo_gm2's small-signal transconductance and current noise per side (frequencies, A/rtHz) at the Vc that
    cancels an electrode offset: Vc = 0 for none, the servo deck's solved point for +-50 mV."""
    if offset == 0:
        return p.gm2, p.gm2_noise_f, p.gm2_noise_i
    key = OFFSET_POINTS.get(round(offset, 6))
    if key is None or getattr(p, f"gm2_{key}") is None or not getattr(p, f"gm2_noise_i_{key}"):
        raise ParamsError(f"the parameters carry no servo_gm2 operating point at {1e3 * offset:+.0f} mV")
    return getattr(p, f"gm2_{key}"), getattr(p, f"gm2_noise_f_{key}"), getattr(p, f"gm2_noise_i_{key}")


def noise_out(p, f, offset=0.0):
    """Noise densities (V/rtHz) at OUTP-OUTN at f, each source shaped as it reaches the output through the servo
    loop T (servo_loop, with servo_gm2's small-signal Gm at the offset's Vc):
      core  the core's folded floor (input-referred) through the channel's high-pass, G0 |1 / (1 + T)|
      gm2   servo_gm2's current noise per side through R_T |1 / (1 + T)|
      gm1   servo_gm1's input noise through |T / (1 + T)|
    so that below the corner the loop holds back what Gm2 injects and passes what Gm1 adds at its input."""
    f = np.asarray(f, dtype=float)
    g0 = abs(p.core_gain * p.buffer_gain)
    gm2, gm2_f, gm2_i = servo_point(p, offset)
    loop = servo_loop(f, p.gm1, gm2, p.transimpedance, p.c_s, p.r_leak)
    highpass = np.abs(1 / (1 + loop))
    fold = fold_factor(p.hold_share, noise_bandwidth(p), p.f_clock)
    core = math.sqrt(p.floor_psd) * fold * g0 * highpass
    two = abs(p.transimpedance) * _loglog(f, gm2_f, gm2_i) * highpass
    one = _loglog(f, p.gm1_noise_f, p.gm1_noise_v) * np.abs(loop / (1 + loop))
    return {"core": core, "gm2": two, "gm1": one, "total": np.sqrt(core ** 2 + two ** 2 + one ** 2)}


def gain_40(p, offset=0.0):
    """|G| at 40 Hz with servo_gm2 at the offset's Vc: channel_gain, its servo high-pass taken at that Gm2."""
    gm2 = servo_point(p, offset)[0]
    at_zero = servo_loop(TONE_HZ, p.gm1, p.gm2, p.transimpedance, p.c_s, p.r_leak)
    there = servo_loop(TONE_HZ, p.gm1, gm2, p.transimpedance, p.c_s, p.r_leak)
    return float(abs(channel_gain(p)) * abs((1 + at_zero) / (1 + there)))


def noise_band(p, f_low, f_high, parts=("core", "gm2", "gm1"), offset=0.0, points=2000):
    """Noise over a band referred to the input through the 40 Hz gain, V rms: the output densities of noise_out
    (the chosen sources only) integrated from f_low to f_high, over |G(40 Hz)|. Refused for a band outside the
    frequencies at which the servo's noise was simulated."""
    unknown = set(parts) - {"core", "gm2", "gm1"}
    if unknown or not parts:
        raise ParamsError(f"noise_band takes parts among core, gm2, gm1, not {sorted(unknown) or 'none'}")
    if not 0 < f_low < f_high:
        raise ParamsError(f"noise band {f_low:g}..{f_high:g} Hz is empty")
    gm2_f = servo_point(p, offset)[1]
    low = max(p.gm1_noise_f[0], gm2_f[0])
    high = min(p.gm1_noise_f[-1], gm2_f[-1])
    if f_low < low * 0.999 or f_high > high * 1.001:
        raise ParamsError(f"noise band {f_low:g}..{f_high:g} Hz reaches outside the simulated {low:.3g}..{high:.3g} Hz")
    f = np.logspace(math.log10(f_low), math.log10(f_high), points)
    out = noise_out(p, f, offset)
    psd = sum(out[name] ** 2 for name in parts)
    # integrated in log f (f S(f) d ln f), exact for power laws to the grid's resolution
    return math.sqrt(float(np.trapezoid(psd * f, np.log(f)))) / gain_40(p, offset)


def _loglog(f, freq, value):
    freq = np.asarray(freq, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.any(f < freq[0] * 0.999) or np.any(f > freq[-1] * 1.001):
        raise ParamsError(f"noise asked at {f.min():.3g}..{f.max():.3g} Hz, simulated {freq[0]:.3g}..{freq[-1]:.3g}")
    return np.exp(np.interp(np.log(f), np.log(freq), np.log(value)))
