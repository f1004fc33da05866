import dataclasses
import json
import re

import numpy as np

TONE_HZ = 40.0
GAIN_TARGET = 10.0
CODES = 32

BENCH_PARTS = {"c_s": r"^CS\s+csp\s+csn\s+(\S+)", "r_leak": r"^RCS\s+csp\s+csn\s+(\S+)",
               "r_electrode": r"^REP\s+eps\s+inp\s+(\S+)"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class ParamsError(Exception):
    """A parameter set that is missing, incomplete or not physical."""


@dataclasses.dataclass
class Params:
    corner: str
    trim_code: int

    # CORE AND BUFFERS (static channel, 40 Hz)
    core_gain: complex          # selected tap over the gates
    tap_gains: list             # each code's tap over the gates, real part
    buffer_gain: complex        # outputs over the selected taps (buffers, demodulator, srf_sw)
    input_capacitance: float    # differential, at the electrodes, F
    bandwidth: float            # -3 dB of the static channel, Hz
    sweep_freq: list            # static channel, electrodes to outputs
    sweep_gain: list
    transimpedance: float       # R_T, output per servo current at S, Ohm
    dc_in: list                 # gates, V (a slow ramp)
    dc_out: list                # outputs, V
    output_level: float
    s_level: float

    # NOISE
    floor_psd: float            # input-referred, 3-5 kHz mean, V^2/Hz
    out_floor_psd: float        # at OUTP-OUTN, 3-5 kHz mean, V^2/Hz
    out_variance: float         # at OUTP-OUTN from 3 kHz up, V^2

    # SERVO
    gm1: float
    gm2: float
    gm1_dc_v: list
    gm1_dc_i: list
    gm2_dc_v: list
    gm2_dc_i: list              # per side
    gm1_noise_f: list
    gm1_noise_v: list           # input-referred, V/rtHz
    gm2_noise_f: list
    gm2_noise_i: list           # per side, A/rtHz

    # CLOCK
    f_clock: float
    t_hold: float
    duty_error: float           # signed share of a chopping period

    # BENCH PARTS
    c_s: float
    r_leak: float
    r_electrode: float

    source: str = ""            # which blocks were extracted

    # SERVO AT +-50 mV OF ELECTRODE OFFSET (the servo deck's DC solve; absent from older parameter files)
    vc_p50: float = None        # Vc that cancels +50 mV, V
    vc_m50: float = None
    gm2_p50: float = None       # small-signal Gm2 there, per side, S
    gm2_m50: float = None
    gm2_noise_f_p50: list = dataclasses.field(default_factory=list)
    gm2_noise_i_p50: list = dataclasses.field(default_factory=list)    # per side, A/rtHz
    gm2_noise_f_m50: list = dataclasses.field(default_factory=list)
    gm2_noise_i_m50: list = dataclasses.field(default_factory=list)

    @property
    def f_chop(self):
        return self.f_clock / 2

    @property
    def hold_share(self):
        return self.t_hold * self.f_clock

    def to_json(self):
        out = {}
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            out[field.name] = _plain(value)
        return json.dumps(out, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            raw = json.loads(text)
        except json.JSONDecodeError as e:
            raise ParamsError(f"parameter file is not JSON: {e}")
        missing = [field.name for field in dataclasses.fields(cls) if field.name not in raw
                   and field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING]
        if missing:
            raise ParamsError(f"parameter file lacks {', '.join(missing)}")
        values = {}
        for field in dataclasses.fields(cls):
            if field.name not in raw:
                continue
            value = raw[field.name]
            if field.type is complex:
                value = complex(value[0], value[1])
            elif isinstance(value, list) and value and isinstance(value[0], list):
                value = [complex(re_, im_) for re_, im_ in value]
            values[field.name] = value
        params = cls(**values)
        params.check()
        return params

    def check(self):
        """Refuse a set that no circuit of this kind can have."""
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            items = value if isinstance(value, list) else [value]
            for item in items:
                if isinstance(item, (int, float, complex)) and not np.isfinite(item):
                    raise ParamsError(f"{field.name} is not finite")
        if len(self.tap_gains) != CODES or not 0 <= self.trim_code < CODES:
            raise ParamsError(f"{len(self.tap_gains)} tap gains, code {self.trim_code}")
        for name in ("input_capacitance", "bandwidth", "f_clock", "t_hold", "c_s", "r_leak", "r_electrode",
                     "floor_psd", "out_floor_psd", "out_variance"):
            if getattr(self, name) <= 0:
                raise ParamsError(f"{name} = {getattr(self, name)} is not positive")
        if self.hold_share >= 0.5:
            raise ParamsError(f"hold share {self.hold_share:.3f} leaves no tracking")
        for name in ("dc", "gm1_dc", "gm2_dc"):
            pair = (getattr(self, f"{name}_in" if name == "dc" else f"{name}_v"),
                    getattr(self, f"{name}_out" if name == "dc" else f"{name}_i"))
            if len(pair[0]) != len(pair[1]) or len(pair[0]) < 8:
                raise ParamsError(f"{name} curve has {len(pair[0])} and {len(pair[1])} points")


def _plain(value):
    if isinstance(value, complex):
        return [value.real, value.imag]
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_plain(item) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", text.strip().lower())
    if not match:
        raise ParamsError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def bench_parts(harness_text):
    """C_S, its leakage and the electrode resistance, as the channel harness places them."""
    parts = {}
    for name, pattern in BENCH_PARTS.items():
        found = re.findall(pattern, harness_text, re.M | re.I)
        if len(found) != 1:
            raise ParamsError(f"harness holds {len(found)} lines for {name}")
        parts[name] = spice_number(found[0])
    return parts


def trim_code(code_text):
    found = re.findall(r"^\.param\s+trim_code\s*=\s*(\d+)\s*$", code_text, re.M)
    if len(found) != 1:
        raise ParamsError("the typical code file does not set trim_code exactly once")
    code = int(found[0])
    if not 0 <= code < CODES:
        raise ParamsError(f"trim code {code} is outside 0..{CODES - 1}")
    return code


def netlist_source(netlist_text):
    extracted = re.search(r"^\* ina_core, extracted", netlist_text, re.M)
    return "core extracted, other blocks schematic" if extracted else "every block schematic"
