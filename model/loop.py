# Loop transfer functions

import math

import numpy as np

from . import parameters
from .parameters import FREF_HZ, RATIO, TRIM_CODES, TRIM_RESET

# The specification's bandwidth row, used only to rank the three Kv cases
BANDWIDTH_LOW_HZ = 2.5e6
BANDWIDTH_HIGH_HZ = 10e6

GRID_LOW_HZ = 1e3
GRID_HIGH_HZ = 1e9
GRID_POINTS = 2401

KV_NAMES = ("kv_low_hz_per_v", "kv_mid_hz_per_v", "kv_high_hz_per_v")

# The quiet test watches 128 clk_reg cycles, each four reference cycles
QUIET_REFERENCE_CYCLES = 512


def _loop_numbers(params, kv):
    get = lambda name: parameters.number(params, name)  # noqa: E731
    kd = get("kd_a_per_rad")
    r, c1, c2 = get("r_ohm"), get("c1_f"), get("c2_f")
    delay = get("delay_s")
    kv = get("kv_mid_hz_per_v") if kv is None else float(kv)
    if kd <= 0 or r <= 0 or c1 <= 0 or c2 < 0 or kv <= 0 or delay < 0:
        raise ValueError(f"loop parameters out of range: Kd {kd:.4g} A/rad, R {r:.4g} Ohm, C1 {c1:.4g} F, "
                         f"C2 {c2:.4g} F, Kv {kv:.4g} Hz/V, delay {delay:.4g} s")
    return kd, r, c1, c2, kv, delay


def filter_impedance(params, f_hz):
    """Z(j2*pi*f) of R in series with C1, the pair in parallel with C2."""
    r, c1, c2 = (parameters.number(params, name) for name in ("r_ohm", "c1_f", "c2_f"))
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2 + s * r * c1 * c2))


def open_loop(params, f_hz, kv=None, trim=TRIM_RESET):
    """L(j2*pi*f) = Kd * Z * 2*pi*Kv / s * exp(-s*Td), with no division by the ratio."""
    kd, r, c1, c2, kv, delay = _loop_numbers(params, kv)
    kd *= (TRIM_RESET + trim) / TRIM_CODES
    f = np.asarray(f_hz, dtype=float)
    if np.any(f <= 0):
        raise ValueError("open_loop needs positive frequencies")
    s = 2j * math.pi * f
    z = (1 + s * r * c1) / (s * (c1 + c2 + s * r * c1 * c2))
    return kd * z * 2 * math.pi * kv / s * np.exp(-s * delay)


def closed_loop(params, f_hz, kv=None, trim=TRIM_RESET):
    """H = L / (1 + L), reference phase to output phase."""
    gain = open_loop(params, f_hz, kv, trim)
    return gain / (1 + gain)


def _grid():
    return np.logspace(math.log10(GRID_LOW_HZ), math.log10(GRID_HIGH_HZ), GRID_POINTS)


def _magnitude(params, kv, trim):
    return lambda f: float(abs(closed_loop(params, np.array([f]), kv, trim)[0]))


def bandwidth_hz(params, kv=None, trim=TRIM_RESET):
    """Lowest frequency at which |H| falls through -3 dB."""
    grid = _grid()
    magnitude = np.abs(closed_loop(params, grid, kv, trim))
    level = 1 / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        raise ValueError(f"|H| stays above -3 dB up to {GRID_HIGH_HZ:.3g} Hz")
    index = int(below[0])
    if index == 0:
        raise ValueError(f"|H| is already below -3 dB at {GRID_LOW_HZ:.3g} Hz")

    # Bisect the bracket in log frequency
    at = _magnitude(params, kv, trim)
    low, high = math.log(grid[index - 1]), math.log(grid[index])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if at(math.exp(middle)) >= level:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


def peaking_db(params, kv=None, trim=TRIM_RESET):
    """Largest |H| in dB."""
    grid = _grid()
    magnitude = np.abs(closed_loop(params, grid, kv, trim))
    index = int(np.argmax(magnitude))
    if index in (0, grid.size - 1):
        return 20 * math.log10(magnitude[index])

    # Refine the peak by golden-section search in log frequency
    at = _magnitude(params, kv, trim)
    low, high = math.log(grid[index - 1]), math.log(grid[index + 1])
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    fa, fb = at(math.exp(a)), at(math.exp(b))
    for _ in range(60):
        if fa > fb:
            high, b, fb = b, a, fa
            a = high - ratio * (high - low)
            fa = at(math.exp(a))
        else:
            low, a, fa = a, b, fb
            b = low + ratio * (high - low)
            fb = at(math.exp(b))
    return 20 * math.log10(max(fa, fb, magnitude[index]))


def bandwidth_margin(bandwidth, low=BANDWIDTH_LOW_HZ, high=BANDWIDTH_HIGH_HZ):
    """Log distance to the nearer edge of the bandwidth row, negative outside it."""
    return min(math.log(bandwidth / low), math.log(high / bandwidth))


def worst_dynamics(params, trim=TRIM_RESET, low=BANDWIDTH_LOW_HZ, high=BANDWIDTH_HIGH_HZ):
    """Bandwidth and peaking at the mid-window Kv and at both window ends, and the worst of each."""
    result = {"kv_hz_per_v": {}, "bandwidth_hz": {}, "peaking_db": {}}
    for name in KV_NAMES:
        key = name.removesuffix("_hz_per_v")
        kv = parameters.number(params, name)
        result["kv_hz_per_v"][key] = kv
        result["bandwidth_hz"][key] = bandwidth_hz(params, kv, trim)
        result["peaking_db"][key] = peaking_db(params, kv, trim)

    # Pick the worst of each
    bandwidths = result["bandwidth_hz"]
    worst = min(bandwidths, key=lambda key: bandwidth_margin(bandwidths[key], low, high))
    result["worst_bandwidth_hz"] = bandwidths[worst]
    result["worst_bandwidth_kv"] = worst
    peaks = result["peaking_db"]
    worst = max(peaks, key=peaks.get)
    result["worst_peaking_db"] = peaks[worst]
    result["worst_peaking_kv"] = worst
    return result


# Handover

def quiet_bound_hz(dead_up_s, dead_down_s, busy_s, cycles=QUIET_REFERENCE_CYCLES, fref_hz=FREF_HZ, ratio=RATIO):
    """Output frequency error that can cross the helper's dead zone unseen in one quiet window.

    A phase parked on one edge of the dead zone can walk across both sides and the busy
    threshold before the window ends, so the sum over the window's length is the
    fractional error that the quiet test leaves, here scaled to the output frequency.
    """
    if min(dead_up_s, dead_down_s, busy_s) < 0 or cycles <= 0:
        raise ValueError("the dead zones and busy threshold must not be negative, the window positive")
    return (dead_up_s + dead_down_s + busy_s) * fref_hz / cycles * ratio * fref_hz


def lock_in_hz(params, kv):
    """Largest frequency error that the detector loop pulls in without the helper.

    This is the plan's estimate: the peak of Q(phi) each reference cycle is a current
    through R, and that voltage times the local Kv is the largest correction the
    detector can hold against.
    """
    charge = parameters.vector(params, "q_charge_c")
    r = parameters.number(params, "r_ohm")
    if kv <= 0 or r <= 0:
        raise ValueError(f"lock-in needs positive R and Kv, got {r:.4g} Ohm and {kv:.4g} Hz/V")
    return float(np.max(np.abs(charge))) * FREF_HZ * r * kv


def handover(params, dead_up_s, dead_down_s, busy_s):
    """Quiet bound, lock-in at both window ends and their smallest ratio."""
    bound = quiet_bound_hz(dead_up_s, dead_down_s, busy_s)
    low = lock_in_hz(params, parameters.number(params, "kv_low_hz_per_v"))
    high = lock_in_hz(params, parameters.number(params, "kv_high_hz_per_v"))
    return {"quiet_bound_hz": bound, "lock_in_low_hz": low, "lock_in_high_hz": high,
            "margin": min(low, high) / bound}
