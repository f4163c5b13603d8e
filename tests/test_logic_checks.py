# Logic bench measurement tests

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import checks  # noqa: E402

PERIOD = 125e-12


def decaying_edges(start_ps, lock_ps, tau_s, count=4000, step_s=4e-9):
    return [(k * step_s, (lock_ps + start_ps * math.exp(-k * step_s / tau_s)) * 1e-12) for k in range(count)]


# Phase folding

def test_wrap_folds_into_one_period():
    assert checks.wrap(70e-12, PERIOD) == pytest.approx(-55e-12)
    assert checks.wrap(-70e-12, PERIOD) == pytest.approx(55e-12)
    assert checks.wrap(10e-12, PERIOD) == pytest.approx(10e-12)


# Settling time

def test_settling_of_a_decay_matches_its_time_constant():
    edges = decaying_edges(50.0, 6.0, 1e-6)
    settle = checks.settling_time_s(edges, 0.0, 6e-12, PERIOD, band_s=5e-12, settled_s=2e-6)
    assert settle == pytest.approx(1e-6 * math.log(10), abs=4e-9)


def test_settling_counts_from_the_start_time():
    edges = decaying_edges(50.0, 6.0, 1e-6)
    late = checks.settling_time_s(edges, 1e-6, 6e-12, PERIOD, settled_s=2e-6)
    early = checks.settling_time_s(edges, 0.0, 6e-12, PERIOD, settled_s=2e-6)
    assert early - late == pytest.approx(1e-6, abs=1e-12)


def test_settling_is_judged_against_the_lock_point():
    edges = decaying_edges(50.0, 30.0, 1e-6)
    settle = checks.settling_time_s(edges, 0.0, 30e-12, PERIOD, settled_s=2e-6)
    assert settle == pytest.approx(1e-6 * math.log(10), abs=4e-9)
    with pytest.raises(ValueError, match="outside the band at the last edge"):
        checks.settling_time_s(edges, 0.0, 0.0, PERIOD, settled_s=2e-6)


def test_settling_folds_errors_across_the_period():
    edges = [(k * 4e-9, (60e-12 if k % 2 else -64e-12) if k < 100 else 61e-12) for k in range(1000)]
    assert checks.settling_time_s(edges, 0.0, 61e-12, PERIOD, settled_s=1e-6) == pytest.approx(0.0)


def test_settling_takes_the_last_excursion():
    edges = decaying_edges(50.0, 0.0, 0.2e-6)
    edges[600] = (edges[600][0], -8e-12)
    assert checks.settling_time_s(edges, 0.0, 0.0, PERIOD, settled_s=2e-6) == pytest.approx(601 * 4e-9)


def test_settling_needs_a_settled_tail():
    edges = decaying_edges(50.0, 0.0, 1e-6, count=1000)
    with pytest.raises(ValueError, match="stayed inside the band for only"):
        checks.settling_time_s(edges, 0.0, 0.0, PERIOD, settled_s=2e-6)


def test_settling_rejects_missing_or_disordered_edges():
    with pytest.raises(ValueError, match="no reference edges"):
        checks.settling_time_s([], 0.0, 0.0, PERIOD)
    with pytest.raises(ValueError, match="not in time order"):
        checks.settling_time_s([(1e-9, 0.0), (0.0, 0.0)], 0.0, 0.0, PERIOD)
    with pytest.raises(ValueError, match="after the start time"):
        checks.settling_time_s([(0.0, 0.0), (1e-9, 0.0)], 5e-9, 0.0, PERIOD)


# Search

def linear_bands(at_zero_hz, step_hz=80e6):
    return lambda band: at_zero_hz + band * step_hz


def test_window_count_is_256_at_32_times_the_reference():
    assert checks.window_count(8.0e9, 250e6) == pytest.approx(256)
    assert checks.window_count(8.03125e9, 250e6) == pytest.approx(257)
    assert checks.window_count(8.0e9, 200e6) == pytest.approx(320)


def test_count_readings_are_floor_and_ceiling():
    assert checks.count_readings(8.0e9, 250e6) == [256]
    assert checks.count_readings(8.01e9, 250e6) == [256, 257]


def test_search_keeps_the_band_nearer_the_target():
    # Band 7 counts 255.36 and band 8 counts 257.92
    assert checks.search_outcomes(linear_bands(7.42e9), 250e6) == {7: True}

    # Band 8 counts 255.68 and band 9 counts 258.24
    assert checks.search_outcomes(linear_bands(7.35e9), 250e6) == {8: True}

    # Band 8 counts 253.44 and band 9 counts 256
    assert checks.search_outcomes(linear_bands(7.28e9), 250e6) == {9: True}


def test_search_follows_every_reading_of_a_close_call():
    # Band 7 counts 254.72 and band 8 counts 257.28, so readings 254 and 257 pick band 8
    assert checks.search_outcomes(linear_bands(7.40e9), 250e6) == {7: False, 8: False}


def test_search_counts_band_0_when_it_ends_there():
    # Band 0 counts 255.04 and band 1 counts 257.6
    assert checks.search_outcomes(linear_bands(7.97e9), 250e6) == {0: True}

    # Band 0 counts 254.08 and band 1 counts 256.64, a close call
    assert checks.search_outcomes(linear_bands(7.94e9), 250e6) == {0: False, 1: False}

    # Band 0 counts 256.96 and band 1 counts 259.52
    assert checks.search_outcomes(linear_bands(8.03e9), 250e6) == {0: True}

    # Band 0 counts 253.12 and band 1 counts 255.68, so band 1 is kept and band 2 dropped
    assert checks.search_outcomes(linear_bands(7.91e9), 250e6) == {1: True}


def test_search_clears_every_bit_when_too_fast():
    assert checks.search_outcomes(linear_bands(9.0e9), 250e6) == {0: True}
    assert checks.search_outcomes(linear_bands(6.0e9), 250e6) == {15: True}


def test_solve_voltage_on_a_line():
    line = lambda v: 8.0e9 + 300e6 * (v - 0.6)  # noqa: E731
    assert checks.solve_voltage(line, 8.03e9, 0.25, 0.95) == pytest.approx(0.7, abs=1e-5)
    assert checks.solve_voltage(line, 8.2e9, 0.25, 0.95) is None
    assert checks.solve_voltage(line, 7.8e9, 0.25, 0.95) is None


def test_offband_references_end_above_the_window():
    def frequency(band, v):
        return 7.36e9 + band * 80e6 + 240e6 * (v - 0.6)

    # A search that nears the target has its lock inside the window
    assert checks.offband_references(frequency, 0.6, (0.35, 0.85), (0.25, 0.95), 250e6) == []

    # One that counts the curve a band step fast ends a band low
    found = checks.offband_references(frequency, 0.6, (0.35, 0.85), (0.25, 0.95), 250e6, search_offset_hz=80e6)
    assert found
    for fref, band, certain in found:
        target = 32 * fref
        searched = checks.solve_voltage(lambda v: frequency(band, v), target, 0.25, 0.95)
        mended = checks.solve_voltage(lambda v: frequency(band + 1, v), target, 0.25, 0.95)
        assert searched is None or searched > 0.88
        assert 0.38 < mended < 0.82
        assert band in checks.search_outcomes(lambda b: frequency(b, 0.6) + 80e6, fref)
    assert found[0][2]


def test_offband_references_none_when_bands_reach_far():
    def frequency(band, v):
        return 7.36e9 + band * 80e6 + 1000e6 * (v - 0.6)

    assert checks.offband_references(frequency, 0.6, (0.35, 0.85), (0.25, 0.95), 250e6) == []


# Bench models

def test_busy_flag_is_cleared_on_the_rising_clear_only():
    flag = checks.BusyFlag()
    assert flag.step(False, True) is True
    assert flag.step(True, False) is False
    assert flag.step(True, True) is True
    assert flag.step(True, False) is True
    assert flag.step(False, False) is True


def test_busy_flag_pulse_with_the_clear_wins():
    flag = checks.BusyFlag()
    flag.step(False, True)
    assert flag.step(True, True) is True


def test_count_clock_period():
    toggles = [k * 8e-9 for k in range(11)]
    assert checks.cnt_periods(toggles) == pytest.approx(16e-9)
    with pytest.raises(ValueError, match="too few"):
        checks.cnt_periods([0.0, 8e-9])
