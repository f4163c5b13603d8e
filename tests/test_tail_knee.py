# Oscillator tail knee tests

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tail_knee  # noqa: E402


def bent_curve(knee, slope=0.5, stop=0.8, step=1e-3):
    """A current on a sloped saturation line above knee, falling linearly to zero below it."""
    drain = np.arange(0, stop + step / 2, step)
    line = 50e-6 * (1 + slope * drain)
    return drain, line * np.minimum(drain / knee, 1.0)


# saturation_voltage

def test_known_knee():
    drain, current = bent_curve(0.15)
    assert tail_knee.saturation_voltage(drain, current, 0.35) == pytest.approx(0.95 * 0.15, abs=1e-3)


def test_doubled_knee_reads_double():
    drain, current = bent_curve(0.30)
    assert tail_knee.saturation_voltage(drain, current, 0.45) == pytest.approx(0.95 * 0.30, abs=1e-3)


def test_line_slope_is_not_read_as_knee():
    drain, current = bent_curve(0.15, slope=1.0)
    assert tail_knee.saturation_voltage(drain, current, 0.35) == pytest.approx(0.1425, abs=1e-3)


def test_deeper_drop_reads_lower():
    drain, current = bent_curve(0.2)
    assert tail_knee.saturation_voltage(drain, current, 0.4, drop=0.2) == pytest.approx(0.16, abs=1e-3)


def test_flat_current_has_no_knee():
    drain = np.linspace(0.05, 0.8, 100)
    with pytest.raises(ValueError, match="never falls"):
        tail_knee.saturation_voltage(drain, np.full(100, 5e-5), 0.35)


def test_reference_outside_sweep_fails():
    drain, current = bent_curve(0.15, stop=0.5)
    with pytest.raises(ValueError, match="outside the sweep"):
        tail_knee.saturation_voltage(drain, current, 0.4)


def test_falling_sweep_fails():
    drain, current = bent_curve(0.15)
    with pytest.raises(ValueError, match="must rise"):
        tail_knee.saturation_voltage(drain[::-1], current[::-1], 0.35)


def test_empty_sweep_fails():
    with pytest.raises(ValueError):
        tail_knee.saturation_voltage([], [], 0.35)


# read_measures

LOG = """tail_v              =  2.077505e-01 from=  1.800000e-08 to=  2.000000e-08
tail_min            =  1.610922e-01 at=  1.804375e-08
diode_v             =  4.072757e-01 from=  1.800000e-08 to=  2.000000e-08
"""


def test_measures_are_read():
    values = tail_knee.read_measures(LOG)
    assert values == {"diode_v": pytest.approx(0.4072757), "tail_v": pytest.approx(0.2077505),
                      "tail_min": pytest.approx(0.1610922)}


def test_missing_measure_fails():
    with pytest.raises(ValueError, match="tail_min"):
        tail_knee.read_measures(LOG.replace("tail_min", "tail_max"))


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "replica.txt"
    path.write_text("0.1\n0.2\n")
    with pytest.raises(ValueError):
        tail_knee.read_sweep(path)


# replica against the circuit

def device_fields(line):
    return dict(field.split("=") for field in line.split() if "=" in field)


def test_replica_and_ratio_follow_the_tail():
    core = (ROOT / "circuits" / "vco_core.spice").read_text()
    bench = (ROOT / "benches" / "vco.sp").read_text()
    tail = device_fields(re.search(r"^xmt .*$", core, re.M).group(0))
    replica = device_fields(re.search(r"^xrep .*$", bench, re.M).group(0))
    ratio = re.search(r"^let tail_ratio = (\d+)$", bench, re.M).group(1)
    assert {key: tail[key] for key in ("w", "l", "ng")} == replica
    assert tail["m"] == ratio
