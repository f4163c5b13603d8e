# Model parameter file tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import parameters  # noqa: E402

LOCK_PHASE_RAD = 0.5
KD_A_PER_RAD = 1.2e-6


def typical(**changes):
    """A parameter set near the plan's typical loop, with a sine detector curve."""
    phase = np.linspace(0, 2 * math.pi, 97)[:-1]
    charge = KD_A_PER_RAD / parameters.FREF_HZ * np.sin(phase - LOCK_PHASE_RAD)
    values = {
        "lock_band": 8,
        "band_step_hz": 80e6,
        "curve_vctrl_v": [0.35, 0.6, 0.85],
        "curve_hz": [7.94e9, 8.0e9, 8.05e9],
        "kv_low_hz_per_v": 150e6,
        "kv_mid_hz_per_v": 300e6,
        "kv_high_hz_per_v": 170e6,
        "q_phase_rad": phase.tolist(),
        "q_charge_c": charge.tolist(),
        "lock_phase_rad": LOCK_PHASE_RAD,
        "kd_a_per_rad": KD_A_PER_RAD,
        "pulse_s": 0.5e-9,
        "delay_s": 1.0e-9,
        "r_ohm": 10e3,
        "c1_f": 40e-12,
        "c2_f": 1.5e-12,
        "dead_zone_s": 150e-12,
        "helper_current_a": 200e-6,
        "window_low_v": 0.35,
        "window_high_v": 0.85,
        "vmid_v": 0.6,
        "rf_good_s": 2e-6,
        "temperature_k": 300.15,
    }
    values.update(changes)
    return values


# Save and load

def test_round_trip_keeps_every_value_and_run(tmp_path):
    values = typical(pushing_hz_per_v=20e6)
    runs = {name: f"run of {name}" for name in values}
    runs["r_ohm"] = 'filter "ac" fit \\ typ'
    path = tmp_path / "typ.toml"
    parameters.save(path, values, runs)
    loaded = parameters.load(path)
    assert set(loaded) == set(values)
    for name, value in values.items():
        assert np.array_equal(np.asarray(loaded[name]), np.asarray(value)), name
    assert isinstance(loaded["lock_band"], int)
    assert parameters.runs(path) == runs


def test_helper_and_supply_figures_round_trip(tmp_path):
    values = typical(supply_v=1.14, dead_zone_up_s=140e-12, dead_zone_down_s=160e-12, busy_threshold_s=20e-12,
                     busy_threshold_up_s=18e-12, busy_threshold_down_s=22e-12)
    path = tmp_path / "slow.toml"
    parameters.save(path, values, "model slow")
    loaded = parameters.load(path)
    for name in ("supply_v", "dead_zone_up_s", "dead_zone_down_s", "busy_threshold_s",
                 "busy_threshold_up_s", "busy_threshold_down_s"):
        assert name in parameters.OPTIONAL
        assert loaded[name] == values[name]
    assert parameters.side(loaded, "busy_threshold", 1) == 18e-12
    assert parameters.side(loaded, "busy_threshold", -1) == 22e-12
    assert parameters.side(loaded, "dead_zone", -1) == 160e-12


def test_helper_sides_fall_back_to_the_shared_figure():
    values = typical(busy_threshold_s=20e-12, dead_zone_down_s=160e-12)
    assert parameters.side(values, "busy_threshold", -1) == 20e-12
    assert parameters.side(values, "dead_zone", 1) == 150e-12
    assert parameters.side(values, "dead_zone", -1) == 160e-12
    assert parameters.side(typical(), "busy_threshold", 1, 0.0) == 0.0
    with pytest.raises(ValueError, match="missing parameter busy_threshold_s"):
        parameters.side(typical(), "busy_threshold", 1)


@pytest.mark.parametrize("name, value, message", [
    ("busy_threshold_s", -1e-12, "busy_threshold_s: must not be negative"),
    ("dead_zone_up_s", -1e-12, "dead_zone_up_s: must not be negative"),
    ("supply_v", 0.0, "supply_v: must be positive"),
    ("supply_v", 0.5, "supply_v: 0.5 V does not lie above vmid_v"),
])
def test_helper_and_supply_figures_are_checked(name, value, message):
    with pytest.raises(ValueError, match=message):
        parameters.check(typical(**{name: value}))


def test_one_run_serves_every_value(tmp_path):
    path = tmp_path / "typ.toml"
    parameters.save(path, typical(), "model typ")
    assert set(parameters.runs(path).values()) == {"model typ"}


def test_missing_name_is_named(tmp_path):
    values = typical()
    del values["kd_a_per_rad"]
    path = tmp_path / "typ.toml"
    parameters.save(path, values, "model typ")
    with pytest.raises(ValueError, match="missing parameter.*kd_a_per_rad"):
        parameters.load(path)


@pytest.mark.parametrize("old, new, message", [
    ("value = 10000.0", 'value = "10k"', "r_ohm: expected a number"),
    ("value = 10000.0", "value = nan", "r_ohm: nan is not a finite number"),
    ("value = 10000.0", "value = -10000.0", "r_ohm: must be positive"),
    ("value = 10000.0", "value 10000.0", "not valid TOML"),
    ("[r_ohm]\nvalue = 10000.0\n", "[r_ohm]\n", "r_ohm must be a table with a value"),
])
def test_garbled_value_fails_clearly(tmp_path, old, new, message):
    path = tmp_path / "typ.toml"
    parameters.save(path, typical(), "model typ")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        parameters.load(path)


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(FileNotFoundError, match="parameter file .* not found"):
        parameters.load(tmp_path / "absent.toml")


def test_save_refuses_a_missing_run_and_a_bad_number(tmp_path):
    with pytest.raises(ValueError, match="r_ohm: no run"):
        parameters.save(tmp_path / "a.toml", {"r_ohm": 1.0}, {})
    with pytest.raises(ValueError, match="r_ohm: .* not a finite number"):
        parameters.save(tmp_path / "a.toml", {"r_ohm": math.inf}, "x")


# Checks on the curves

def test_curve_must_rise():
    with pytest.raises(ValueError, match="curve_hz: must increase"):
        parameters.check(typical(curve_hz=[8.05e9, 8.0e9, 7.94e9]))


def test_detector_must_rise_through_the_lock_phase():
    values = typical()
    values["q_charge_c"] = [-q for q in values["q_charge_c"]]
    with pytest.raises(ValueError, match="lock_phase_rad: Q\\(phi\\) must rise"):
        parameters.check(values)


def test_lists_must_match():
    values = typical()
    values["q_charge_c"] = values["q_charge_c"][:-1]
    with pytest.raises(ValueError, match="same number of points"):
        parameters.check(values)


# Detector helpers

def test_lock_phase_is_the_rising_zero():
    values = typical()
    phase, charge = values["q_phase_rad"], values["q_charge_c"]
    assert parameters.lock_phase(phase, charge) == pytest.approx(LOCK_PHASE_RAD, abs=1e-3)
    assert parameters.lock_phase(phase, [-q for q in charge]) == pytest.approx(LOCK_PHASE_RAD + math.pi, abs=1e-3)


def test_detector_gain_is_slope_over_reference_period():
    values = typical()
    gain = parameters.detector_gain(values["q_phase_rad"], values["q_charge_c"], LOCK_PHASE_RAD)
    assert gain == pytest.approx(KD_A_PER_RAD, rel=2e-3, abs=0)
