# Output phase noise and jitter

import math

import numpy as np

from . import loop, parameters
from .parameters import FREF_HZ, RATIO

BOLTZMANN_J_PER_K = 1.380649e-23

KINDS = ("oscillator", "pump_current", "control_voltage", "supply_voltage")

POINTS_PER_DECADE = 400


def _source(name, source):
    try:
        kind, f_hz, psd = source
    except (TypeError, ValueError):
        raise ValueError(f"noise source {name}: expected (kind, f_hz, psd)") from None
    if kind not in KINDS:
        raise ValueError(f"noise source {name}: unknown kind {kind!r}, expected one of {', '.join(KINDS)}")
    f = np.asarray(f_hz, dtype=float).ravel()
    s = np.asarray(psd, dtype=float).ravel()
    if f.size < 2 or f.size != s.size:
        raise ValueError(f"noise source {name}: needs at least 2 frequencies and one PSD value each "
                         f"(got {f.size} and {s.size})")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ValueError(f"noise source {name}: holds NaN or infinite values")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError(f"noise source {name}: frequencies must be positive and increasing")
    if np.any(s < 0):
        raise ValueError(f"noise source {name}: a PSD cannot be negative")
    return kind, f, s


def _resample(name, f_source, psd, f_hz):
    """The source's PSD at f_hz, interpolated in log-log; outside its range is an error."""
    low, high = f_source[0], f_source[-1]
    if f_hz[0] < low * (1 - 1e-9) or f_hz[-1] > high * (1 + 1e-9):
        raise ValueError(f"noise source {name}: covers {low:.4g} to {high:.4g} Hz, "
                         f"but {f_hz[0]:.4g} to {f_hz[-1]:.4g} Hz is needed")
    f = np.clip(f_hz, low, high)
    if np.all(psd > 0):
        return np.exp(np.interp(np.log(f), np.log(f_source), np.log(psd)))
    return np.interp(np.log(f), np.log(f_source), psd)


def transfer(params, kind, f_hz, kv=None):
    """|output phase / source|**2 for one kind of source."""
    f = np.asarray(f_hz, dtype=float)
    h = loop.closed_loop(params, f, kv)
    kv = parameters.number(params, "kv_mid_hz_per_v") if kv is None else float(kv)
    if kind == "oscillator":
        return np.abs(1 - h) ** 2
    if kind == "pump_current":
        return np.abs(h) ** 2 / parameters.number(params, "kd_a_per_rad") ** 2
    if kind == "control_voltage":
        return np.abs(1 - h) ** 2 * (kv / f) ** 2
    if kind == "supply_voltage":
        if "pushing_hz_per_v" not in params:
            raise ValueError("a supply_voltage source needs the parameter pushing_hz_per_v (Hz/V of vdd_rf)")
        return np.abs(1 - h) ** 2 * (parameters.number(params, "pushing_hz_per_v") / f) ** 2
    raise ValueError(f"unknown noise kind {kind!r}, expected one of {', '.join(KINDS)}")


def output_phase_noise(params, sources, f_hz, kv=None):
    """Output S_phi(f) in rad^2/Hz for each source, and their sum as "total"."""
    f = np.asarray(f_hz, dtype=float).ravel()
    if f.size == 0 or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("output_phase_noise needs positive, increasing frequencies")
    if not sources:
        raise ValueError("no noise sources given")
    if "total" in sources:
        raise ValueError('a noise source cannot be called "total"')
    result = {}
    for name, source in sources.items():
        kind, f_source, psd = _source(name, source)
        result[name] = _resample(name, f_source, psd, f) * transfer(params, kind, f, kv)
    result["total"] = np.sum([result[name] for name in sources], axis=0)
    return result


def log_grid(f_low, f_high, per_decade=POINTS_PER_DECADE):
    if not 0 < f_low < f_high:
        raise ValueError(f"need 0 < f_low < f_high, got {f_low:.4g} and {f_high:.4g}")
    points = max(2, int(math.ceil(per_decade * math.log10(f_high / f_low))) + 1)
    return np.logspace(math.log10(f_low), math.log10(f_high), points)


def integrate(f_hz, psd):
    """Integral of a PSD over f, by the trapezoid rule in log f."""
    f = np.asarray(f_hz, dtype=float)
    y = np.asarray(psd, dtype=float) * f
    u = np.log(f)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(u)))


def jitter_s(params, sources, f_low=1e4, f_high=1e8, kv=None):
    """Total rms jitter and each source's own rms jitter, in seconds."""
    f = log_grid(f_low, f_high)
    output = output_phase_noise(params, sources, f, kv)
    carrier = RATIO * FREF_HZ
    shares = {name: math.sqrt(integrate(f, psd)) / (2 * math.pi * carrier)
              for name, psd in output.items() if name != "total"}
    total = math.sqrt(integrate(f, output["total"])) / (2 * math.pi * carrier)
    return total, shares


def filter_resistor_source(params, f_hz=None):
    """The filter resistor's 4kTR as a control_voltage source at vctrl.

    The resistor's noise voltage sits in series with R inside Z, so it drives the
    loop R, C1, C2 and appears at vctrl through C2's share of that loop:
    v_ctrl / v_R = (1 / sC2) / (R + 1/sC1 + 1/sC2) = C1 / (C1 + C2 + s R C1 C2).
    The pump is a current source, so it loads nothing. From vctrl the noise
    reaches the output as any control_voltage source does, through (1 - H) Kv / f.
    """
    r, c1, c2, temperature = (parameters.number(params, name)
                              for name in ("r_ohm", "c1_f", "c2_f", "temperature_k"))
    f = log_grid(1e3, 1e9) if f_hz is None else np.asarray(f_hz, dtype=float)
    s = 2j * math.pi * f
    divider = c1 / (c1 + c2 + s * r * c1 * c2)
    return "control_voltage", f, 4 * BOLTZMANN_J_PER_K * temperature * r * np.abs(divider) ** 2


def leeson_dbc_hz(f_offset, f0, q, power_w, temperature_k, noise_factor=2):
    """Leeson's estimate of L(f) in dBc/Hz, without a flicker corner."""
    f_offset = np.asarray(f_offset, dtype=float)
    if np.any(f_offset <= 0) or f0 <= 0 or q <= 0 or power_w <= 0 or temperature_k <= 0 or noise_factor < 1:
        raise ValueError("leeson_dbc_hz needs positive offsets, f0, Q, power and temperature, and F >= 1")
    floor = 2 * noise_factor * BOLTZMANN_J_PER_K * temperature_k / power_w
    value = 10 * np.log10(floor * (1 + (f0 / (2 * q * f_offset)) ** 2))
    return float(value) if value.ndim == 0 else value


def dbc_to_psd(l_dbc_hz):
    """S_phi in rad^2/Hz from L(f) in dBc/Hz (S_phi = 2 L)."""
    return 2 * 10 ** (np.asarray(l_dbc_hz, dtype=float) / 10)
