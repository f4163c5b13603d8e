# Model parameters

import math
import tomllib
from pathlib import Path

import numpy as np

FREF_HZ = 250e6
RATIO = 32

# The window comparator's design hysteresis each side of a threshold. A
# parameter file can replace it with a measured window_hysteresis_v.
WINDOW_HYSTERESIS_V = 0.010

# The pumps' nominal core supply, which bounds vctrl. A parameter file can give
# the corner's own as supply_v.
SUPPLY_V = 1.2

BANDS = 16
TRIM_CODES = 8
TRIM_RESET = 4

# q_phase_rad is the oscillator's lag at the reference edge, 2*pi*f times the
# time from the edge to the next rising differential crossing. A late
# oscillator must raise vctrl, so Q rises through zero at lock_phase_rad.
REQUIRED = (
    "lock_band", "band_step_hz",
    "curve_vctrl_v", "curve_hz",
    "kv_low_hz_per_v", "kv_mid_hz_per_v", "kv_high_hz_per_v",
    "q_phase_rad", "q_charge_c", "lock_phase_rad", "kd_a_per_rad",
    "pulse_s", "delay_s",
    "r_ohm", "c1_f", "c2_f",
    "dead_zone_s", "helper_current_a",
    "window_low_v", "window_high_v", "vmid_v",
    "rf_good_s", "temperature_k",
)

LISTS = ("curve_vctrl_v", "curve_hz", "q_phase_rad", "q_charge_c")

OPTIONAL = (
    "pushing_hz_per_v", "window_hysteresis_v", "supply_v",
    "dead_zone_up_s", "dead_zone_down_s",
    "busy_threshold_s", "busy_threshold_up_s", "busy_threshold_down_s",
)

POSITIVE = (
    "band_step_hz", "kv_low_hz_per_v", "kv_mid_hz_per_v", "kv_high_hz_per_v",
    "kd_a_per_rad", "pulse_s", "delay_s", "r_ohm", "c1_f",
    "helper_current_a", "temperature_k",
)

NOT_NEGATIVE = ("c2_f", "dead_zone_s", "rf_good_s")
OPTIONAL_POSITIVE = ("supply_v",)
OPTIONAL_NOT_NEGATIVE = (
    "window_hysteresis_v", "dead_zone_up_s", "dead_zone_down_s",
    "busy_threshold_s", "busy_threshold_up_s", "busy_threshold_down_s",
)


def _bare_key(name):
    return bool(name) and all(c.isalnum() or c in "_-" for c in name) and name.isascii()


def _quoted(text):
    out = ['"']
    for c in text:
        if c == '"':
            out.append('\\"')
        elif c == "\\":
            out.append("\\\\")
        elif ord(c) < 0x20 or ord(c) == 0x7f:
            out.append(f"\\u{ord(c):04x}")
        else:
            out.append(c)
    out.append('"')
    return "".join(out)


def _scalar_text(name, value):
    if isinstance(value, (bool, np.bool_)):
        raise ValueError(f"parameter {name}: expected a number, got {value!r}")
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"parameter {name}: expected a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"parameter {name}: {number} is not a finite number")
    return repr(number)


def _value_text(name, value):
    if isinstance(value, (list, tuple, np.ndarray)):
        items = [_scalar_text(name, item) for item in np.asarray(value).ravel().tolist()]
        if not items:
            raise ValueError(f"parameter {name}: empty list")
        return "[" + ", ".join(items) + "]"
    return _scalar_text(name, value)


def save(path, values, run):
    """Write values as TOML, one table a parameter with the run that measured it.

    run is one run name for every value, or a dict name -> run name.
    """
    lines = []
    for name in sorted(values):
        if not _bare_key(name):
            raise ValueError(f"parameter name {name!r} must be letters, digits, '_' or '-'")
        if isinstance(run, dict):
            if name not in run:
                raise ValueError(f"parameter {name}: no run given for it")
            source = run[name]
        else:
            source = run
        if not isinstance(source, str) or not source.strip():
            raise ValueError(f"parameter {name}: the run must be a non-empty string, got {source!r}")
        lines.append(f"[{name}]")
        lines.append(f"value = {_value_text(name, values[name])}")
        lines.append(f"run = {_quoted(source)}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def runs(path):
    """Return name -> run for every parameter in a file."""
    return {name: table.get("run", "") for name, table in _read(path).items()}


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"parameter file {path} not found")
    try:
        document = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: not valid TOML ({error})") from None
    for name, table in document.items():
        if not isinstance(table, dict) or "value" not in table:
            raise ValueError(f"{path}: parameter {name} must be a table with a value")
    return document


def load(path):
    """Read a parameter file written by save and return name -> value."""
    values = {}
    for name, table in _read(path).items():
        value = table["value"]
        try:
            if isinstance(value, list):
                values[name] = [_number(name, item) for item in value]
            else:
                values[name] = _number(name, value)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    try:
        check(values)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return values


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"parameter {name}: expected a number, got {value!r}")
    if isinstance(value, (int, np.integer)):
        return int(value)
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"parameter {name}: {number} is not a finite number")
    return number


def number(values, name):
    """One scalar parameter, with a clear message when it is missing or not a number."""
    if name not in values:
        raise ValueError(f"missing parameter {name}")
    value = values[name]
    if isinstance(value, (list, tuple, np.ndarray)):
        raise ValueError(f"parameter {name}: expected one number, got a list")
    return float(_number(name, value))


def vector(values, name):
    if name not in values:
        raise ValueError(f"missing parameter {name}")
    value = values[name]
    if not isinstance(value, (list, tuple, np.ndarray)):
        raise ValueError(f"parameter {name}: expected a list of numbers, got {value!r}")
    return np.array([_number(name, item) for item in np.asarray(value).ravel().tolist()], dtype=float)


def side(values, name, sign, default=None):
    """A helper figure for up pulses (sign > 0) or down pulses, falling back to the figure for both."""
    own = f"{name}_{'up' if sign > 0 else 'down'}_s"
    if own in values:
        return number(values, own)
    both = f"{name}_s"
    if both in values or default is None:
        return number(values, both)
    return float(default)


def check(values):
    """Raise ValueError naming the first missing or unusable parameter."""
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ValueError("missing parameter(s) " + ", ".join(missing))

    # Check scalars and signs
    for name in REQUIRED:
        if name not in LISTS:
            number(values, name)
    for name in POSITIVE:
        if number(values, name) <= 0:
            raise ValueError(f"parameter {name}: must be positive, got {number(values, name):.6g}")
    for name in NOT_NEGATIVE:
        if number(values, name) < 0:
            raise ValueError(f"parameter {name}: must not be negative, got {number(values, name):.6g}")
    for name in OPTIONAL_POSITIVE:
        if name in values and number(values, name) <= 0:
            raise ValueError(f"parameter {name}: must be positive, got {number(values, name):.6g}")
    for name in OPTIONAL_NOT_NEGATIVE:
        if name in values and number(values, name) < 0:
            raise ValueError(f"parameter {name}: must not be negative, got {number(values, name):.6g}")
    band = number(values, "lock_band")
    if band != int(band) or not 0 <= band < BANDS:
        raise ValueError(f"parameter lock_band: must be an integer 0..{BANDS - 1}, got {band:g}")
    if not number(values, "window_low_v") < number(values, "window_high_v"):
        raise ValueError("parameters window_low_v and window_high_v: the low threshold must lie below the high one")
    if "supply_v" in values and number(values, "supply_v") <= number(values, "vmid_v"):
        raise ValueError(f"parameter supply_v: {number(values, 'supply_v'):.6g} V does not lie above vmid_v")

    # Check the band curve
    curve_v = vector(values, "curve_vctrl_v")
    curve_f = vector(values, "curve_hz")
    if curve_v.size != 3 or curve_f.size != 3:
        raise ValueError("parameters curve_vctrl_v and curve_hz: need exactly 3 points each, "
                         "at the voltages of kv_low, kv_mid and kv_high")
    if np.any(np.diff(curve_v) <= 0):
        raise ValueError("parameter curve_vctrl_v: must increase")
    if np.any(np.diff(curve_f) <= 0):
        raise ValueError("parameter curve_hz: must increase with curve_vctrl_v (Kv > 0)")

    # Check the detector curve
    phase = vector(values, "q_phase_rad")
    charge = vector(values, "q_charge_c")
    if phase.size < 3 or phase.size != charge.size:
        raise ValueError(f"parameters q_phase_rad and q_charge_c: need the same number of points, "
                         f"at least 3 (got {phase.size} and {charge.size})")
    if np.any(np.diff(phase) <= 0):
        raise ValueError("parameter q_phase_rad: must increase")
    if phase[0] < 0 or phase[-1] > 2 * math.pi + 1e-9 or phase[-1] - phase[0] < math.pi:
        raise ValueError("parameter q_phase_rad: must cover one oscillator cycle within 0..2*pi")
    lock = number(values, "lock_phase_rad")
    if detector_slope(phase, charge, lock) <= 0:
        raise ValueError(
            f"parameter lock_phase_rad: Q(phi) must rise through zero at {lock:.4g} rad, so that a late "
            "oscillator raises vctrl")
    return values


# Detector curve

def charge_at(phase, charge, phi):
    """Q at oscillator phase phi, the curve repeating every 2*pi."""
    return np.interp(np.mod(phi, 2 * math.pi), phase, charge, period=2 * math.pi)


def detector_slope(phase, charge, phi):
    """dQ/dphi at phi in C/rad, from the neighbouring samples."""
    step = 0.5 * float(np.min(np.diff(phase)))
    return float((charge_at(phase, charge, phi + step) - charge_at(phase, charge, phi - step)) / (2 * step))


def lock_phase(phase, charge):
    """The stable zero of Q: where it rises through zero, on its steepest rising segment."""
    phase = np.append(np.asarray(phase, dtype=float), phase[0] + 2 * math.pi)
    charge = np.append(np.asarray(charge, dtype=float), charge[0])
    zeros = []
    for index in range(phase.size - 1):
        q0, q1 = charge[index], charge[index + 1]
        if q0 < 0 <= q1 or (q0 == 0 and q1 > 0):
            p0, p1 = phase[index], phase[index + 1]
            slope = (q1 - q0) / (p1 - p0)
            zeros.append((slope, (p0 - q0 / slope) % (2 * math.pi)))
    if not zeros:
        raise ValueError("Q(phi) never rises through zero, so the detector has no stable lock point")
    return max(zeros)[1]


def detector_gain(phase, charge, phi):
    """Kd in A/rad: the slope of Q at phi over one reference period."""
    return abs(detector_slope(phase, charge, phi)) * FREF_HZ
