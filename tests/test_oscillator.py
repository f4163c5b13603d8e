# Oscillator measurement tests

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import oscillator  # noqa: E402
import tuning  # noqa: E402


def uneven_sine(frequency, amplitude, stop=4e-9, phase=0.0, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 3e-12, int(stop / 1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


# frequency_and_amplitude

def test_known_frequency_and_amplitude():
    time, signal = uneven_sine(8.0e9, 0.6)
    frequency, amplitude = oscillator.frequency_and_amplitude(time, signal, 1.5e-9)
    assert frequency == pytest.approx(8.0e9, rel=1e-4)
    assert amplitude == pytest.approx(0.6, rel=0.01)


def test_half_frequency_is_not_folded():
    time, signal = uneven_sine(4.0e9, 0.6)
    frequency, _ = oscillator.frequency_and_amplitude(time, signal, 1.5e-9)
    assert frequency == pytest.approx(4.0e9, rel=1e-4)


def test_start_skips_the_settling_part():
    time, fast = uneven_sine(9.0e9, 0.6)
    _, slow = uneven_sine(7.0e9, 0.6)
    signal = np.where(time < 1.5e-9, fast, slow)
    frequency, _ = oscillator.frequency_and_amplitude(time, signal, 1.6e-9)
    assert frequency == pytest.approx(7.0e9, rel=1e-3)


def test_dead_oscillator_raises():
    time = np.linspace(0, 4e-9, 2000)
    with pytest.raises(RuntimeError):
        oscillator.frequency_and_amplitude(time, np.full_like(time, 0.01), 1.5e-9)
    with pytest.raises(ValueError):
        oscillator.frequency_and_amplitude([], [], 1.5e-9)


# overlap of neighbouring bands

def test_overlap_picks_the_least_pair_in_either_order():
    low = [7.0, 7.1, 7.2]
    high = [7.2, 7.3, 7.35]
    # pair 0-1 shares 0.1 of 0.2, pair 1-2 shares 0.1 of 0.15
    assert tuning.overlap_pct(low, high) == pytest.approx(50.0)
    assert tuning.overlap_pct(low[::-1], high[::-1]) == pytest.approx(50.0)
    assert tuning.overlap_pct([7.0, 7.15], [7.2, 7.35]) == pytest.approx(25.0)


def test_gap_between_bands_is_negative():
    assert tuning.overlap_pct([7.0, 7.3], [7.2, 7.5]) == pytest.approx(-50.0)


# result and failures

def test_measurement_reads_by_index_and_name():
    result = oscillator.Measurement([8.0e9, 8.1e9], [0.7, 0.8])
    assert result[0][1] == 8.1e9
    assert result["frequency"][0] == 8.0e9
    assert result["amplitude"][1] == 0.8


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_garbled_netlist_raises(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n.param vdd=1.2\n")
    netlist.write_text("* cells\nxgarbled a b nosuchcell\n")
    with pytest.raises(RuntimeError):
        oscillator.measure_frequency(header, netlist, tmp_path / "run", 8, [0.6])
