# Output bench: the figures read from clk_out and the tank

import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import output  # noqa: E402

F8 = 8.0e9
STEP = 1e-12


def run_time():
    return np.arange(0, output.SETTLE + output.WINDOW + 0.1e-9, STEP)


def test_subharmonic_reads_the_half_frequency_part_against_the_carrier():
    time = run_time()
    tank = np.sin(2 * math.pi * F8 * time)
    clk = 0.5 * np.sin(2 * math.pi * F8 * time) + 0.5e-3 * np.sin(math.pi * F8 * time + 0.3)
    assert output.subharmonic_dbc(time, clk, tank) == pytest.approx(-60.0, abs=0.05)


def test_subharmonic_of_a_clean_carrier_is_far_down():
    time = run_time()
    tank = np.sin(2 * math.pi * F8 * time)
    assert output.subharmonic_dbc(time, 0.5 * np.tanh(3 * tank), tank) < -100


def test_duty_from_the_zero_crossings():
    time = run_time()
    # A sine lifted by b is above zero for 1/2 + asin(b)/pi of its period
    lift = math.sin(0.02 * math.pi)
    clk = np.sin(2 * math.pi * F8 / 2 * time) + lift
    duty = output.duty_pct(time, clk, output.SETTLE, output.SETTLE + output.WINDOW)
    assert duty == pytest.approx(52.0, abs=0.01)


def test_duty_fails_on_a_glitch_inside_a_period():
    time = run_time()
    clk = np.sin(2 * math.pi * F8 / 2 * time)
    phase = (time * F8 / 2) % 1.0
    clk[(phase > 0.20) & (phase < 0.22)] = -0.1
    with pytest.raises(output.BenchFailed, match="more than once"):
        output.duty_pct(time, clk, output.SETTLE, output.SETTLE + output.WINDOW)


def test_a_dead_tank_fails():
    time = run_time()
    with pytest.raises(output.BenchFailed, match="did not run"):
        output.window_of(time, np.zeros_like(time), 2)


def test_the_window_holds_whole_4ghz_cycles():
    time = run_time()
    tank = np.sin(2 * math.pi * 8.001e9 * time)
    crossings, start, stop = output.window_of(time, tank, 2)
    cycles = (stop - start) * 8.001e9
    assert round(cycles) % 2 == 0 and cycles == pytest.approx(round(cycles), abs=1e-3)
    assert output.tank_frequency(time, tank) == pytest.approx(8.001e9, rel=1e-7)


def test_a_mismatch_header_is_a_sample(tmp_path):
    nominal = tmp_path / "nominal.spice"
    sample = tmp_path / "sample.spice"
    nominal.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n")
    sample.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n")
    assert not output.is_sample(nominal)
    assert output.is_sample(sample)
