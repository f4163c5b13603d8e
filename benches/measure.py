# Bench measurements

import math
from pathlib import Path

import numpy as np

SETTLE_BAND_S = 2e-12


# Input checks

def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: expected a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: expected a finite number, got {number}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise ValueError(f"{name}: expected a positive number, got {number:.6g}")
    return number


def _vector(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name}: missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a sequence of numbers ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D sequence, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    return array


def _increasing(name, array):
    bad = np.flatnonzero(np.diff(array) <= 0)
    if bad.size:
        index = int(bad[0]) + 1
        raise ValueError(
            f"{name}: not strictly increasing at index {index} "
            f"({array[index - 1]:.9g} then {array[index]:.9g})")
    return array


def _waveform(t, v, name="waveform"):
    time = _increasing("time", _vector("time", t, 2))
    value = _vector(name, v, 2)
    if value.size != time.size:
        raise ValueError(f"{name}: {value.size} values against {time.size} time points")
    return time, value


def _window(time, t0, t1):
    start = _number("t0", t0)
    stop = _number("t1", t1)
    if not start < stop:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s is empty or reversed")
    if start < time[0] or stop > time[-1]:
        raise ValueError(
            f"window [{start:.6g}, {stop:.6g}] s lies outside the data "
            f"[{time[0]:.6g}, {time[-1]:.6g}] s")
    return start, stop


# ngspice output

def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by 'time' and by each requested name.
    Names match without regard to case, as ngspice lowers them.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None

    # Read the vector names
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or not lines[0].split():
        raise ValueError(f"{path}: empty, or no vector names on the first line")
    header = lines[0].split()
    columns = [column.lower() for column in header]
    if columns[0] != "time" or columns.count("time") > 1:
        raise ValueError(
            f"{path}: the first line must name 'time' once and then the vectors "
            f"(write it with wr_singlescale and wr_vecnames set), got {lines[0].strip()!r}")
    if len(set(columns)) != len(columns):
        raise ValueError(f"{path}: a vector name appears twice in {lines[0].strip()!r}")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise ValueError(
                f"{path}:{number}: {len(fields)} fields where the header names {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)

    # Check the values and the time axis
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise ValueError(f"{path}:{bad[0] + 2}: NaN or infinite value")
    steps = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if steps.size:
        raise ValueError(f"{path}:{steps[0] + 3}: time does not increase")

    # Pick the requested vectors
    result = {"time": data[:, 0]}
    for name in names:
        key = str(name).lower()
        if key not in columns:
            raise ValueError(f"{path}: no vector {name!r}; the file holds {', '.join(header[1:])}")
        result[name] = data[:, columns.index(key)]
    return result


# Crossings and frequency

def _crossings(t, v, level, rising):
    time, value = _waveform(t, v)
    level = _number("level", level)
    above = value >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate between the two samples
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_crossings(t, v, level=0.0):
    """Times where v rises through level, linearly interpolated. May be empty."""
    return _crossings(t, v, level, rising=True)


def falling_crossings(t, v, level=0.0):
    """Times where v falls through level, linearly interpolated. May be empty."""
    return _crossings(t, v, level, rising=False)


def frequency_hz(t, v, t0, t1, level=0.0):
    """Mean frequency over [t0, t1]: whole periods / (last - first rising crossing)."""
    time, value = _waveform(t, v)
    start, stop = _window(time, t0, t1)
    crossings = rising_crossings(time, value, level)
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 2:
        raise ValueError(
            f"{inside.size} rising crossings of {level:.6g} inside "
            f"[{start:.6g}, {stop:.6g}] s, at least 2 needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


# Phase error and lock

def phase_errors_s(ref_edges, osc_crossings):
    """Signed time from each reference edge to its nearest oscillator crossing.

    error = crossing - edge, so a late oscillator gives a positive error. Every
    edge must lie between two crossings that are at most 1.5 median oscillator
    periods apart, so that no crossing is missing there.
    """
    edges = _increasing("ref_edges", _vector("ref_edges", ref_edges, 1))
    crossings = _increasing("osc_crossings", _vector("osc_crossings", osc_crossings, 2))
    period = np.median(np.diff(crossings))

    # Keep the edges inside the oscillator record
    outside = np.flatnonzero((edges < crossings[0]) | (edges > crossings[-1]))
    if outside.size:
        raise ValueError(
            f"reference edge at {edges[outside[0]]:.9g} s lies outside the oscillator "
            f"crossings [{crossings[0]:.9g}, {crossings[-1]:.9g}] s")

    # Pick the nearer of the crossings on either side
    after = np.searchsorted(crossings, edges)
    before = np.maximum(after - 1, 0)
    late = crossings[after] - edges
    early = crossings[before] - edges
    errors = np.where(np.abs(late) < np.abs(early), late, early)

    # Refuse an edge in a gap of the crossings. An error near half a period is
    # allowed, since the local period may be a little longer than the median.
    spacing = crossings[after] - crossings[before]
    gap = np.flatnonzero(spacing > 1.5 * period)
    if gap.size:
        raise ValueError(
            f"reference edge at {edges[gap[0]]:.9g} s lies in a gap of {spacing[gap[0]]:.6g} s between "
            f"oscillator crossings, against a median period of {period:.6g} s")
    return errors


def wrapped_s(values_s, period_s, centre_s=0.0):
    """Times folded into the period centred on centre_s, so [centre - T/2, centre + T/2)."""
    values = _vector("values_s", values_s, 1)
    period = _positive("period_s", period_s)
    centre = _number("centre_s", centre_s)
    return (values - centre + period / 2) % period - period / 2 + centre


def circular_mean_s(values_s, period_s):
    """Mean of times taken modulo the period, so values on both sides of the fold average correctly."""
    values = _vector("values_s", values_s, 1)
    period = _positive("period_s", period_s)
    phasor = np.mean(np.exp(2j * np.pi * values / period))
    if abs(phasor) < 1e-9:
        raise ValueError("the values spread evenly over the period, so they have no mean")
    return float(np.angle(phasor) * period / (2 * np.pi))


def loop_figures(ref_edges, osc_crossings, fref_hz, n_ratio=32, hold_cycles=16, period_s=None):
    """Figures of the lock run, in ps, Hz and ns.

    The errors are taken against their mean over the last hold_cycles edges.
    With period_s, that mean is taken modulo the oscillator period and each error
    is folded to within half a period of it, since a nearest-crossing error near
    half a period may fall on either side of the fold.
    settle_ns is math.inf when the last error is still outside the 2 ps band.
    """
    edges = _increasing("ref_edges", _vector("ref_edges", ref_edges, 1))
    crossings = _increasing("osc_crossings", _vector("osc_crossings", osc_crossings, 2))
    fref = _positive("fref_hz", fref_hz)
    ratio = _positive("n_ratio", n_ratio)
    if not isinstance(hold_cycles, (int, np.integer)) or hold_cycles < 1:
        raise ValueError(f"hold_cycles: expected a positive whole number, got {hold_cycles!r}")
    hold_cycles = int(hold_cycles)
    if edges.size < hold_cycles + 2:
        raise ValueError(
            f"{edges.size} reference edges, at least {hold_cycles + 2} needed "
            f"for a hold window of {hold_cycles} cycles")
    errors = phase_errors_s(edges, crossings)

    # Refer the errors to the hold mean
    if period_s is None:
        mean = errors[-hold_cycles:].mean()
        offsets = errors - mean
    else:
        mean = circular_mean_s(errors[-hold_cycles:], period_s)
        offsets = wrapped_s(errors, period_s, mean) - mean

    # Find the edge after which the error stays in the band
    outside = np.flatnonzero(np.abs(offsets) > SETTLE_BAND_S)
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] == edges.size - 1:
        settle = math.inf
    else:
        settle = edges[outside[-1] + 1] - edges[0]

    # Measure the frequency over the hold window
    start, stop = edges[-hold_cycles - 1], edges[-1]
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 2:
        raise ValueError(f"{inside.size} oscillator crossings in the hold window, at least 2 needed")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])

    return {
        "start_error_ps": float(abs(offsets[0]) * 1e12),
        "hold_error_ps": float(np.max(np.abs(offsets[-hold_cycles:])) * 1e12),
        "frequency_error_hz": float(abs(frequency - ratio * fref)),
        "settle_ns": float(settle * 1e9),
        "mean_error_ps": float(mean * 1e12),
    }


# Power

def mean_power_w(t, v, i, t0, t1):
    """Time average of v i over [t0, t1]: (1/(t1 - t0)) * integral(v i dt), sign kept.

    ngspice gives a source's own branch current (i(vdd)) negative while it
    delivers, so the power a supply delivers is -mean_power_w(t, v, i(vdd)).
    A 0 V meter placed from the supply node (+) to its load (-) reads positive,
    so it gives the load's power directly.
    """
    time, voltage = _waveform(t, v, "voltage")
    _, current = _waveform(time, i, "current")
    start, stop = _window(time, t0, t1)
    power = voltage * current

    # Clip the trapezoids at the window ends
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    powers = np.concatenate(
        ([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))

    energy = np.sum(np.diff(times) * (powers[1:] + powers[:-1]) / 2)
    return float(energy / (stop - start))


# Tones and spurs

def tone_amplitude(t, v, f, t0, t1):
    """Peak amplitude of the component of v at f over whole periods from t0, drift removed."""
    time, value = _waveform(t, v)
    f = _positive("f", f)
    start, stop = _window(time, t0, t1)
    periods = math.floor((stop - start) * f + 1e-6)
    if periods < 2:
        raise ValueError(
            f"window [{start:.6g}, {stop:.6g}] s is shorter than two periods of {f:.6g} Hz")
    stop = start + periods / f
    points = np.count_nonzero((time >= start) & (time <= stop))
    if points < 8 * periods:
        raise ValueError(
            f"{points} samples over {periods} periods of {f:.6g} Hz, at least 8 a period needed")

    # Resample onto a fine uniform grid
    per_period = max(64, math.ceil(2 * points / periods))
    count = per_period * periods
    grid = start + (np.arange(count) + 0.5) / (per_period * f)
    samples = np.interp(grid, time, value)

    # Fit the drift line to the period means, because a harmonic of f averages to zero over a
    # period but still projects onto a line fitted to the raw samples
    means = samples.reshape(periods, per_period).mean(axis=1)
    centres = start + (np.arange(periods) + 0.5) / f
    x = centres - centres.mean()
    slope = np.sum(x * (means - means.mean())) / np.sum(x * x)
    residual = samples - means.mean() - slope * (grid - centres.mean())

    # Correlate with the tone
    phase = 2 * math.pi * f * (grid - start)
    cosine = 2 * np.mean(residual * np.cos(phase))
    sine = 2 * np.mean(residual * np.sin(phase))
    return float(math.hypot(cosine, sine))


def spur_dbc(kv_hz_per_v, v1_volts, fref_hz):
    """Reference spur from control ripple: 20 log10(Kv V1 / (2 fref)), Kv in Hz/V."""
    kv = _positive("kv_hz_per_v", kv_hz_per_v)
    v1 = _positive("v1_volts", v1_volts)
    fref = _positive("fref_hz", fref_hz)
    return 20 * math.log10(kv * v1 / (2 * fref))


# Detector gain

def sampled_gain_v_per_rad(phases_rad, held_volts):
    """Least-squares slope of held voltage against phase: S_xy / S_xx."""
    phases = _vector("phases_rad", phases_rad, 2)
    held = _vector("held_volts", held_volts, 2)
    if held.size != phases.size:
        raise ValueError(f"held_volts: {held.size} values against {phases.size} phases")
    if np.ptp(phases) == 0:
        raise ValueError("phases_rad: every phase is the same, so no slope can be fitted")
    x = phases - phases.mean()
    y = held - held.mean()
    return float(np.sum(x * y) / np.sum(x * x))


# Worst case

def worst(values, key):
    """The (label, figure) pair that is worst: key 'max' when larger is worse, 'min' when smaller is."""
    if key not in ("max", "min"):
        raise ValueError(f"key: expected 'max' or 'min', got {key!r}")
    items = list(values.items()) if hasattr(values, "items") else list(values)
    if not items:
        raise ValueError("values: empty")
    pairs = []
    for item in items:
        try:
            label, figure = item
        except (TypeError, ValueError):
            raise ValueError(f"values: expected (label, figure) pairs, got {item!r}") from None
        pairs.append((label, _number(f"values[{label!r}]", figure)))
    sign = 1 if key == "max" else -1
    return max(pairs, key=lambda pair: sign * pair[1])


# Closed-loop figures

def cycle_slips(errors_s, period_s):
    """Count the edges where the phase error jumps by more than half an oscillator period.

    A nearest-crossing error wraps from +T/2 to -T/2 when the loop slips a whole
    cycle, so each wrap is one slip, whichever its direction.
    """
    errors = _vector("errors_s", errors_s, 2)
    period = _positive("period_s", period_s)
    return int(np.count_nonzero(np.abs(np.diff(errors)) > period / 2))


def step_error_pct(measured_s, modelled_s, start_error_s):
    """Largest difference between two trajectories of the phase error, as a share of the start error."""
    measured = _vector("measured_s", measured_s, 2)
    modelled = _vector("modelled_s", modelled_s, 2)
    if measured.size != modelled.size:
        raise ValueError(f"modelled_s: {modelled.size} edges against {measured.size} measured")
    start = abs(_number("start_error_s", start_error_s))
    if start == 0:
        raise ValueError("start_error_s: zero, so no share of it can be given")
    return float(np.max(np.abs(measured - modelled)) / start * 100)


def remaining_error_s(errors_s, final_s, hold_cycles=16):
    """Largest distance from the final lock point over the last hold_cycles edges."""
    errors = _vector("errors_s", errors_s, 1)
    final = _number("final_s", final_s)
    if not isinstance(hold_cycles, (int, np.integer)) or not 1 <= hold_cycles <= errors.size:
        raise ValueError(f"hold_cycles: expected a whole number from 1 to {errors.size}, got {hold_cycles!r}")
    return float(np.max(np.abs(errors[-int(hold_cycles):] - final)))


def cycles_to_settle(errors_s, final_s, band_s):
    """Edges needed before the error stays within band_s of the final point (0 when it always does).

    None when the last edge is still outside the band.
    """
    errors = _vector("errors_s", errors_s, 1)
    final = _number("final_s", final_s)
    band = _positive("band_s", band_s)
    outside = np.flatnonzero(np.abs(errors - final) > band)
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return int(outside[-1]) + 1


def phase_modulation_s(crossings_s, f_mod_hz, t0, t1):
    """Peak time modulation at f_mod of a train of zero crossings over whole periods from t0.

    The crossings' departure from a straight line (a fixed frequency) is fitted with a
    quadratic for the slow drift and a sine and cosine at f_mod, together by least
    squares, so a drifting frequency does not leak into the tone.
    """
    crossings = _increasing("crossings_s", _vector("crossings_s", crossings_s, 3))
    f_mod = _positive("f_mod_hz", f_mod_hz)
    start, stop = _window(crossings, t0, t1)
    periods = math.floor((stop - start) * f_mod + 1e-6)
    if periods < 2:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s is shorter than two periods of {f_mod:.6g} Hz")
    stop = start + periods / f_mod
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 8 * periods:
        raise ValueError(f"{inside.size} crossings over {periods} periods of {f_mod:.6g} Hz, at least 8 a period needed")

    # Fit index against time, so each crossing's phase carries the modulation
    count = np.arange(inside.size, dtype=float)
    x = (inside - inside.mean()) / (stop - start)
    phase = 2 * math.pi * f_mod * (inside - start)
    basis = np.column_stack([np.ones_like(x), x, x * x, np.cos(phase), np.sin(phase)])
    weights, _, rank, _ = np.linalg.lstsq(basis, count, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("the crossings do not span the fit")

    # Turn cycles of the carrier into time with its mean period
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    return float(math.hypot(weights[3], weights[4]) * period)


def modulation_spur_dbc(peak_rad):
    """Sideband of a small sinusoidal phase modulation of peak_rad: 20 log10(peak / 2)."""
    return 20 * math.log10(_positive("peak_rad", peak_rad) / 2)
