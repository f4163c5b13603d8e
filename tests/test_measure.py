# Measurement module tests

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import measure  # noqa: E402

F_OSC = 8.0e9
F_REF = 250e6
T_REF = 1 / F_REF


def uneven_grid(stop, smallest, largest, seed=7):
    """Random time steps between smallest and largest, as ngspice takes."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(2 * stop / (smallest + largest)) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def write_text(path, text):
    path.write_text(text)
    return path


# read_wrdata

WRDATA = (
    " time            v(tank_p)       i(vdd)\n"
    " 0.00000000e+00  1.00000000e-01 -1.00000000e-03\n"
    " 1.00000000e-12  2.00000000e-01 -2.00000000e-03\n"
    " 3.00000000e-12  3.00000000e-01 -3.00000000e-03\n"
)


def test_read_wrdata_returns_named_columns(tmp_path):
    data = measure.read_wrdata(write_text(tmp_path / "a.txt", WRDATA), ["v(tank_p)", "I(VDD)"])
    assert set(data) == {"time", "v(tank_p)", "I(VDD)"}
    assert np.allclose(data["time"], [0, 1e-12, 3e-12], rtol=0, atol=1e-20)
    assert np.allclose(data["v(tank_p)"], [0.1, 0.2, 0.3])
    assert np.allclose(data["I(VDD)"], [-1e-3, -2e-3, -3e-3])


@pytest.mark.parametrize("text, message", [
    (WRDATA.replace(" -2.00000000e-03", ""), "fields"),
    (WRDATA.replace("2.00000000e-01", "2.0000e-0l"), "not a number"),
    (WRDATA.replace("3.00000000e-12", "5.00000000e-13"), "time does not increase"),
    (WRDATA.replace("1.00000000e-12", "0.00000000e+00"), "time does not increase"),
    (WRDATA.replace("2.00000000e-01", "nan"), "NaN"),
    (WRDATA.split("\n", 1)[1], "first line"),
    (WRDATA.replace("i(vdd)", "time"), "first line"),
    (WRDATA.replace(" 1.00000000e-12", "\n 1.00000000e-12"), "fields"),
    (WRDATA.splitlines()[0] + "\n", "data rows"),
    ("", "empty"),
], ids=["short line", "bad number", "time backwards", "time repeated", "nan", "no header",
        "time twice", "blank line", "header only", "empty file"])
def test_read_wrdata_rejects_garbled_file(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(write_text(tmp_path / "bad.txt", text), ["v(tank_p)"])


def test_read_wrdata_rejects_missing_file_and_name(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(tank_p)"])
    with pytest.raises(ValueError, match="no vector 'v\\(tank_n\\)'"):
        measure.read_wrdata(write_text(tmp_path / "a.txt", WRDATA), ["v(tank_p)", "v(tank_n)"])


def test_read_wrdata_reads_ngspice_output(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so its wrdata format cannot be checked")
    deck = write_text(tmp_path / "rc.sp", "\n".join([
        "wrdata format check",
        "vsrc a 0 sin(0 1 1e9)",
        "rload a b 100",
        "cload b 0 1p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 20p 6n 0 5p",
        "wrdata rc.txt v(a) i(vsrc)",
        ".endc",
        ".end",
        ""]))
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    data = measure.read_wrdata(tmp_path / "rc.txt", ["v(a)", "i(vsrc)"])

    # Check the frequency, and the sign of a delivering source's current
    assert measure.frequency_hz(data["time"], data["v(a)"], 0.5e-9, 5.9e-9) == pytest.approx(1e9, rel=1e-4)
    reactance = 1 / (2 * math.pi * 1e9 * 1e-12)
    delivered = 0.5 * 100 / (100 ** 2 + reactance ** 2)
    power = measure.mean_power_w(data["time"], data["v(a)"], data["i(vsrc)"], 1e-9, 6e-9)
    assert power == pytest.approx(-delivered, rel=5e-3)


# Crossings

def test_crossings_of_a_late_sine_on_an_uneven_grid():
    time = uneven_grid(1e-9, 0.5e-12, 2.5e-12)
    tank = np.sin(2 * math.pi * F_OSC * (time - 25e-12))
    rising = measure.rising_crossings(time, tank)
    falling = measure.falling_crossings(time, tank)
    assert np.allclose(rising, 25e-12 + np.arange(8) * 125e-12, rtol=0, atol=1e-15)
    assert np.allclose(falling, 87.5e-12 + np.arange(8) * 125e-12, rtol=0, atol=1e-15)


def test_crossings_at_a_level_interpolate_exactly():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    triangle = np.array([0.0, 2.0, 0.0, 2.0, 0.5, 0.0])
    assert np.allclose(measure.rising_crossings(time, triangle, 0.5), [0.25, 2.25])
    assert np.allclose(measure.falling_crossings(time, triangle, 0.5), [1.75, 4.0])
    assert measure.rising_crossings(time, triangle, 3.0).size == 0


@pytest.mark.parametrize("t, v", [
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0]),
    ([], []),
    (None, [0.0, 1.0]),
    ([0.0, 1.0], ["a", "b"]),
], ids=["time backwards", "time repeated", "length mismatch", "nan", "empty", "missing", "text"])
def test_crossings_reject_bad_waveforms(t, v):
    with pytest.raises(ValueError):
        measure.rising_crossings(t, v)


# Frequency

def test_frequency_of_8ghz_sine_on_an_uneven_grid():
    time = uneven_grid(10e-9, 0.5e-12, 2.5e-12)
    tank = 0.6 + 0.4 * np.sin(2 * math.pi * F_OSC * time + 0.3)
    frequency = measure.frequency_hz(time, tank, 1e-9, 9e-9, level=0.6)
    assert abs(frequency - F_OSC) < 1e3
    with pytest.raises(ValueError, match="rising crossings"):
        measure.frequency_hz(time, tank, 1e-9, 9e-9)


def test_frequency_rejects_windows_outside_the_data():
    time = uneven_grid(2e-9, 0.5e-12, 2.5e-12)
    tank = np.sin(2 * math.pi * F_OSC * time)
    with pytest.raises(ValueError, match="outside"):
        measure.frequency_hz(time, tank, 0.5e-9, 3e-9)
    with pytest.raises(ValueError, match="reversed"):
        measure.frequency_hz(time, tank, 1.5e-9, 0.5e-9)
    with pytest.raises(ValueError, match="rising crossings"):
        measure.frequency_hz(time, tank, 1.0e-9, 1.1e-9)


# Phase error

def test_phase_error_of_a_late_and_an_early_oscillator():
    time = uneven_grid(41e-9, 1e-12, 3e-12)
    edges = 0.5e-9 + np.arange(10) * T_REF
    for delay in (25e-12, -25e-12):
        tank = np.sin(2 * math.pi * F_OSC * (time - delay))
        errors = measure.phase_errors_s(edges, measure.rising_crossings(time, tank))
        assert np.allclose(errors, delay, rtol=0, atol=0.01e-12)

    # Falling crossings sit half a period away
    tank = np.sin(2 * math.pi * F_OSC * (time - 25e-12))
    errors = measure.phase_errors_s(edges, measure.falling_crossings(time, tank))
    assert np.allclose(errors, -37.5e-12, rtol=0, atol=0.01e-12)


def test_phase_error_takes_the_nearer_crossing_on_either_side():
    crossings = np.array([0.0, 100.0, 200.0, 300.0]) * 1e-12
    errors = measure.phase_errors_s(np.array([140.0, 260.0]) * 1e-12, crossings)
    assert np.allclose(errors, [-40e-12, 40e-12], rtol=0, atol=1e-18)
    errors = measure.phase_errors_s(np.array([160.0, 240.0]) * 1e-12, crossings)
    assert np.allclose(errors, [40e-12, -40e-12], rtol=0, atol=1e-18)


def test_phase_error_rejects_edges_without_crossings():
    crossings = np.array([0.0, 100.0, 200.0, 500.0, 600.0]) * 1e-12
    with pytest.raises(ValueError, match="outside"):
        measure.phase_errors_s([650e-12], crossings)
    with pytest.raises(ValueError, match="outside"):
        measure.phase_errors_s([-10e-12], crossings)
    with pytest.raises(ValueError, match="gap"):
        measure.phase_errors_s([350e-12], crossings)
    with pytest.raises(ValueError, match="not strictly increasing"):
        measure.phase_errors_s([150e-12, 50e-12], crossings)
    with pytest.raises(ValueError):
        measure.phase_errors_s([], crossings)



def test_phase_error_near_half_a_longer_local_period():
    # The oscillator runs a little slow around the edge, so its nearest crossing lies just
    # over half the median period away, as at fast in the CI run of commit e52489b
    crossings = np.array([0.0, 125.0, 250.0, 375.0, 500.05, 625.0, 750.0]) * 1e-12
    errors = measure.phase_errors_s([437.52e-12], crossings)
    assert errors[0] == pytest.approx(-62.52e-12, abs=1e-18)

# Lock figures

def lock_run(errors, f_osc=F_OSC):
    """Edges every reference period and oscillator crossings that put errors[k] at edge k."""
    edges = 1e-9 + np.arange(len(errors)) * T_REF
    marks = edges + np.asarray(errors)
    crossings = [marks[0] - np.arange(4, 0, -1) / f_osc]
    for first, last in zip(marks[:-1], marks[1:]):
        crossings.append(np.linspace(first, last, 33)[:-1])
    crossings.append(marks[-1] + np.arange(5) / f_osc)
    return edges, np.concatenate(crossings)


def test_loop_figures_of_a_ringing_phase_step():
    k = np.arange(60)
    errors = 3e-12 + 25e-12 * (-0.8) ** k
    figures = measure.loop_figures(*lock_run(errors), F_REF)

    # Settles at edge 12, the first with 25 * 0.8**k under 2 ps
    assert figures["start_error_ps"] == pytest.approx(25.0, abs=0.01)
    assert figures["mean_error_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["hold_error_ps"] < 0.01
    assert figures["settle_ns"] == pytest.approx(12 * 4.0, abs=1e-6)
    assert figures["frequency_error_hz"] < 1e3


@pytest.mark.parametrize("wobble", [(1.2, -1.7, 0.5), (-1.7, 1.2, 0.5), (1.7, -1.2, -0.5)],
                         ids=["negative last", "negative first", "positive first"])
def test_loop_figures_pick_the_largest_hold_error_in_any_order(wobble):
    errors = np.full(40, -4e-12)
    errors[0] = 20e-12
    errors[[30, 33, 37]] += np.array(wobble) * 1e-12
    figures = measure.loop_figures(*lock_run(errors), F_REF)
    assert figures["hold_error_ps"] == pytest.approx(1.7, abs=1e-6)
    assert figures["start_error_ps"] == pytest.approx(24.0, abs=1e-6)
    assert figures["mean_error_ps"] == pytest.approx(-4.0, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("offset_hz", [1e5, -1e5])
def test_loop_figures_frequency_error_of_an_offset_oscillator(offset_hz):
    f_osc = F_OSC + offset_hz
    edges = 1e-9 + np.arange(20) * T_REF
    crossings = 0.9e-9 + np.arange(int(82e-9 * f_osc)) / f_osc
    figures = measure.loop_figures(edges, crossings, F_REF)
    assert figures["frequency_error_hz"] == pytest.approx(1e5, abs=5)
    figures = measure.loop_figures(edges, crossings, F_REF, n_ratio=16)
    assert figures["frequency_error_hz"] == pytest.approx(4e9, rel=1e-3)


def test_loop_figures_report_no_settling_as_infinite():
    errors = np.full(20, 0.0)
    errors[-1] = 5e-12
    figures = measure.loop_figures(*lock_run(errors), F_REF)
    assert figures["settle_ns"] == math.inf


def test_loop_figures_reject_short_runs_and_bad_arguments():
    edges, crossings = lock_run(np.zeros(17))
    with pytest.raises(ValueError, match="at least 18"):
        measure.loop_figures(edges, crossings, F_REF)
    edges, crossings = lock_run(np.zeros(18))
    assert measure.loop_figures(edges, crossings, F_REF)["start_error_ps"] == pytest.approx(0, abs=1e-6)
    with pytest.raises(ValueError, match="fref_hz"):
        measure.loop_figures(edges, crossings, 0)
    with pytest.raises(ValueError, match="hold_cycles"):
        measure.loop_figures(edges, crossings, F_REF, hold_cycles=2.5)


# Power

def test_mean_power_weights_uneven_steps():
    # Draw 1 mA with a 21 mA pulse from 40 to 50 ns, sampled finely only in the pulse
    time = np.concatenate((np.linspace(0, 40e-9, 5), np.linspace(40.01e-9, 49.99e-9, 200),
                           np.linspace(50e-9, 100e-9, 6)))
    current = np.where((time > 40e-9) & (time < 50e-9), -21e-3, -1e-3)
    voltage = np.full(time.size, 1.2)
    power = measure.mean_power_w(time, voltage, current, 0, 100e-9)
    expected = -1.2 * (1e-3 + 20e-3 * 9.98e-9 / 100e-9 + 20e-3 * 0.01e-9 / 100e-9)
    assert power == pytest.approx(expected, rel=1e-9)
    assert abs(np.mean(voltage * current) - expected) > 0.5 * abs(expected)


def test_mean_power_keeps_the_sign_of_v_times_i():
    time = np.linspace(0, 1e-9, 11)
    voltage = np.full(11, 1.2)
    assert measure.mean_power_w(time, voltage, np.full(11, -5e-3), 0, 1e-9) == pytest.approx(-6e-3)
    assert measure.mean_power_w(time, voltage, np.full(11, 5e-3), 0, 1e-9) == pytest.approx(6e-3)


def test_mean_power_clips_the_window_between_samples():
    time = np.array([0.0, 10.0, 20.0])
    voltage = np.array([1.0, 1.0, 1.0])
    current = np.array([0.0, 10.0, 20.0])
    assert measure.mean_power_w(time, voltage, current, 5.0, 15.0) == pytest.approx(10.0)
    assert measure.mean_power_w(time, voltage, current, 0.0, 10.0) == pytest.approx(5.0)


def test_mean_power_rejects_bad_input():
    time = np.linspace(0, 1e-9, 11)
    voltage = np.full(11, 1.2)
    with pytest.raises(ValueError, match="current"):
        measure.mean_power_w(time, voltage, np.full(10, -5e-3), 0, 1e-9)
    with pytest.raises(ValueError, match="current"):
        measure.mean_power_w(time, voltage, None, 0, 1e-9)
    with pytest.raises(ValueError, match="outside"):
        measure.mean_power_w(time, voltage, np.full(11, -5e-3), 0, 2e-9)
    with pytest.raises(ValueError, match="reversed"):
        measure.mean_power_w(time, voltage, np.full(11, -5e-3), 0.5e-9, 0.5e-9)


# Tone amplitude

def test_tone_of_1mv_on_a_ramp():
    time = uneven_grid(60e-9, 2e-12, 20e-12)
    vctrl = (0.55 + 0.1e6 * time
             + 1e-3 * np.sin(2 * math.pi * F_REF * time + 0.7)
             + 5e-3 * np.sin(2 * math.pi * 2 * F_REF * time)
             + 3e-3 * np.cos(2 * math.pi * 3 * F_REF * time))
    amplitude = measure.tone_amplitude(time, vctrl, F_REF, 5e-9, 5e-9 + 10.3 * T_REF)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    amplitude = measure.tone_amplitude(time, vctrl, 2 * F_REF, 5e-9, 50e-9)
    assert amplitude == pytest.approx(5e-3, rel=1e-3)


def test_tone_rejects_short_or_sparse_windows():
    time = uneven_grid(60e-9, 2e-12, 20e-12)
    vctrl = np.sin(2 * math.pi * F_REF * time)
    with pytest.raises(ValueError, match="shorter than two periods"):
        measure.tone_amplitude(time, vctrl, F_REF, 5e-9, 8e-9)
    with pytest.raises(ValueError, match="f:"):
        measure.tone_amplitude(time, vctrl, -F_REF, 5e-9, 50e-9)
    sparse = np.linspace(0, 60e-9, 40)
    with pytest.raises(ValueError, match="8 a period"):
        measure.tone_amplitude(sparse, np.sin(2 * math.pi * F_REF * sparse), F_REF, 5e-9, 50e-9)


# Spur

def test_spur_of_known_numbers():
    # 300 MHz/V * 17 mV / 500 MHz = 0.0102, and 20 log10(0.0102) = -39.83
    assert measure.spur_dbc(300e6, 17e-3, F_REF) == pytest.approx(-39.828, abs=0.005)
    assert measure.spur_dbc(300e6, 34e-3, F_REF) - measure.spur_dbc(300e6, 17e-3, F_REF) == pytest.approx(6.021, abs=0.001)
    for bad in (0, -1e-3, math.nan, None):
        with pytest.raises(ValueError):
            measure.spur_dbc(300e6, bad, F_REF)


# Sampled gain

def test_sampled_gain_slope_and_sign():
    phases = np.linspace(-0.2, 0.2, 9)
    wobble = 1e-4 * np.array([1, -1, 1, -1, 0, 1, -1, 1, -1])
    assert measure.sampled_gain_v_per_rad(phases, 0.3 + 0.5 * phases + wobble) == pytest.approx(0.5, abs=1e-3)
    assert measure.sampled_gain_v_per_rad(phases, 0.3 - 0.5 * phases) == pytest.approx(-0.5, abs=1e-12)
    with pytest.raises(ValueError, match="same"):
        measure.sampled_gain_v_per_rad([0.1, 0.1, 0.1], [0.2, 0.3, 0.4])
    with pytest.raises(ValueError, match="against"):
        measure.sampled_gain_v_per_rad([0.1, 0.2, 0.3], [0.2, 0.3])


# Worst case

def test_worst_in_both_orders():
    spurs = {"typ": -52.0, "slow": -41.5, "fast": -47.0}
    assert measure.worst(spurs, "max") == ("slow", -41.5)
    assert measure.worst(dict(reversed(list(spurs.items()))), "max") == ("slow", -41.5)
    overlaps = [("fast", 41.0), ("typ", 55.0), ("slow", 38.0)]
    assert measure.worst(overlaps, "min") == ("slow", 38.0)
    assert measure.worst(overlaps[::-1], "min") == ("slow", 38.0)
    with pytest.raises(ValueError, match="empty"):
        measure.worst({}, "max")
    with pytest.raises(ValueError, match="key"):
        measure.worst(spurs, "largest")
    with pytest.raises(ValueError, match="finite"):
        measure.worst({"typ": math.nan}, "max")


# Lock plot

def test_plot_lock_draws_a_640_by_400_png(tmp_path):
    import plot_lock

    rows = ["time_ns,error_ps"] + [f"{4 * k:.1f},{25 * 0.8 ** k:.4f}" for k in range(40)]
    table = write_text(tmp_path / "lock.csv", "\n".join(rows) + "\n")
    image = tmp_path / "lock.png"
    assert plot_lock.main([str(table), str(image)]) == 0
    header = image.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")) == (640, 400)

    # Refuse a garbled table
    write_text(table, "time_ns,error_ps\n0.0,25.0\n4.0,x\n")
    assert plot_lock.main([str(table), str(image)]) != 0
    write_text(table, "time,error\n0.0,25.0\n")
    assert plot_lock.main([str(table), str(image)]) != 0


# Cycle slips

def test_cycle_slips_count_wraps_either_way():
    period = 1 / F_OSC
    steady = [10e-12, 5e-12, 2e-12, 1e-12, 0.5e-12]
    assert measure.cycle_slips(steady, period) == 0

    # Slip late then early, one wrap each
    wraps = [40e-12, 55e-12, 61e-12, -62e-12, -50e-12, -61e-12, 62e-12, 50e-12]
    assert measure.cycle_slips(wraps, period) == 2
    assert measure.cycle_slips(wraps[::-1], period) == 2

    # A fast but real move of 60 ps is no slip
    assert measure.cycle_slips([30e-12, -30e-12], period) == 0


def test_cycle_slips_reject_bad_input():
    with pytest.raises(ValueError, match="at least 2"):
        measure.cycle_slips([1e-12], 1 / F_OSC)
    with pytest.raises(ValueError, match="NaN"):
        measure.cycle_slips([1e-12, math.nan], 1 / F_OSC)
    with pytest.raises(ValueError, match="positive"):
        measure.cycle_slips([1e-12, 2e-12], -1 / F_OSC)


# Step comparison

def decaying_step(start, cycles, ratio):
    return start * ratio ** np.arange(cycles)


def test_step_error_is_the_largest_difference_of_the_start():
    measured = decaying_step(25e-12, 40, 0.8)
    modelled = decaying_step(25e-12, 40, 0.7)
    expected = np.max(np.abs(measured - modelled)) / 25e-12 * 100
    assert measure.step_error_pct(measured, modelled, 25e-12) == pytest.approx(expected)
    assert measure.step_error_pct(modelled, measured, -25e-12) == pytest.approx(expected)

    # A model of the wrong sign is off by twice the step at the first edge
    assert measure.step_error_pct(measured, -measured, 25e-12) == pytest.approx(200)


def test_step_error_finds_the_peak_at_either_end():
    base = np.zeros(30)
    early, late = base.copy(), base.copy()
    early[0], early[-1] = 5e-12, 1e-12
    late[0], late[-1] = 1e-12, 5e-12
    assert measure.step_error_pct(early, base, 25e-12) == pytest.approx(20)
    assert measure.step_error_pct(late, base, 25e-12) == pytest.approx(20)


def test_step_error_rejects_garbled_input():
    with pytest.raises(ValueError, match="edges against"):
        measure.step_error_pct(np.zeros(20), np.zeros(19), 25e-12)
    with pytest.raises(ValueError, match="zero"):
        measure.step_error_pct(np.zeros(20), np.zeros(20), 0)
    with pytest.raises(ValueError, match="NaN"):
        measure.step_error_pct([1e-12, math.nan], [0, 0], 25e-12)
    with pytest.raises(ValueError, match="missing"):
        measure.step_error_pct(None, [0, 0], 25e-12)


# Remaining error and settling

def test_remaining_error_against_the_final_point():
    tail = 3e-12 + decaying_step(-4e-12, 80, 0.98)
    expected = np.max(np.abs(tail[-16:] - 3e-12))
    assert measure.remaining_error_s(tail, 3e-12, 16) == pytest.approx(expected)
    assert expected > 1e-12

    # The hold mean hides a slow tail that the final point shows
    assert np.ptp(tail[-16:]) < expected / 2

    # Pick the largest in either order
    assert measure.remaining_error_s(tail[::-1], 3e-12, 80) == pytest.approx(4e-12)
    with pytest.raises(ValueError, match="hold_cycles"):
        measure.remaining_error_s(tail, 3e-12, 81)


def test_cycles_to_settle_counts_the_last_edge_outside():
    errors = np.array([25, 10, -3, 1.5, 0.5, -0.2, 0.1]) * 1e-12
    assert measure.cycles_to_settle(errors, 0, 1e-12) == 4
    assert measure.cycles_to_settle(errors + 2e-12, 2e-12, 1e-12) == 4
    assert measure.cycles_to_settle(errors, 0, 2e-12) == 3
    assert measure.cycles_to_settle(errors[:4], 0, 1e-12) is None
    assert measure.cycles_to_settle(np.zeros(5), 0, 1e-12) == 0
    with pytest.raises(ValueError, match="positive"):
        measure.cycles_to_settle(errors, 0, 0)


# Closed-loop spur from the crossings

def modulated_crossings(peak_rad, stop=70e-9, drift_hz_per_s=0.0, phase=0.3):
    """Rising zero crossings of sin(2 pi f0 t + peak sin(2 pi fref t + phase)) on a fine grid."""
    time = np.arange(0, stop, 0.25e-12)
    carrier = 2 * np.pi * (F_OSC * time + drift_hz_per_s * time ** 2 / 2)
    signal = np.sin(carrier + peak_rad * np.sin(2 * np.pi * F_REF * time + phase))
    return measure.rising_crossings(time, signal)


def test_phase_modulation_of_a_known_tone():
    peak = 2 * np.pi * F_OSC * 92e-15
    crossings = modulated_crossings(peak)
    found = measure.phase_modulation_s(crossings, F_REF, 2e-9, 66e-9)
    assert found == pytest.approx(92e-15, rel=0.03)
    spur = measure.modulation_spur_dbc(2 * np.pi * F_OSC * found)
    assert spur == pytest.approx(-52.7, abs=0.3)


def test_phase_modulation_ignores_a_drifting_frequency():
    peak = 2 * np.pi * F_OSC * 200e-15
    crossings = modulated_crossings(peak, drift_hz_per_s=150e3 / 64e-9)
    assert measure.phase_modulation_s(crossings, F_REF, 2e-9, 66e-9) == pytest.approx(200e-15, rel=0.03)


def test_phase_modulation_of_a_clean_carrier_is_small():
    crossings = modulated_crossings(0.0)
    assert measure.phase_modulation_s(crossings, F_REF, 2e-9, 66e-9) < 2e-15


def test_phase_modulation_rejects_short_or_sparse_trains():
    crossings = modulated_crossings(1e-3)
    with pytest.raises(ValueError, match="two periods"):
        measure.phase_modulation_s(crossings, F_REF, 2e-9, 8e-9)
    with pytest.raises(ValueError, match="8 a period"):
        measure.phase_modulation_s(crossings[::8], F_REF, 2e-9, 66e-9)
    with pytest.raises(ValueError, match="outside"):
        measure.phase_modulation_s(crossings, F_REF, 2e-9, 90e-9)


def test_modulation_spur_of_known_numbers():
    assert measure.modulation_spur_dbc(0.02) == pytest.approx(-40.0)
    assert measure.modulation_spur_dbc(2e-3) == pytest.approx(-60.0)
    with pytest.raises(ValueError):
        measure.modulation_spur_dbc(0)


def test_plot_lock_draws_the_model_beside_the_run(tmp_path):
    import plot_lock

    rows = ["time_ns,error_ps,model_ps"] + [f"{4 * k:.1f},{25 * 0.8 ** k:.4f},{25 * 0.78 ** k:.4f}" for k in range(40)]
    table = write_text(tmp_path / "lock.csv", "\n".join(rows) + "\n")
    time, error, model = plot_lock.read_lock_table(table)
    assert model[1] == pytest.approx(25 * 0.78)
    assert plot_lock.main([str(table), str(tmp_path / "lock.png")]) == 0

    # Centre the band on a hold given from elsewhere
    assert plot_lock.main([str(table), str(tmp_path / "lock.png"), "--hold", "-22.4"]) == 0

    # Refuse a row that lacks the model's value
    write_text(table, "\n".join(rows[:20] + ["80.0,0.1"] + rows[21:]) + "\n")
    assert plot_lock.main([str(table), str(tmp_path / "lock.png")]) != 0


# Folding nearest-crossing errors

def test_wrapped_folds_into_the_period_around_the_centre():
    period = 1 / F_OSC
    folded = measure.wrapped_s([60e-12, -60e-12, 70e-12, 0.0], period, -24e-12)
    assert folded == pytest.approx([-65e-12, -60e-12, -55e-12, 0.0])
    assert measure.wrapped_s([63e-12], period)[0] == pytest.approx(-62e-12)


def test_circular_mean_across_the_fold():
    period = 1 / F_OSC
    assert abs(measure.circular_mean_s([61e-12, -61e-12, 62e-12, -62e-12], period)) == pytest.approx(62.5e-12)
    assert measure.circular_mean_s([-20e-12, -28e-12], period) == pytest.approx(-24e-12, abs=0.2e-12)
    with pytest.raises(ValueError, match="no mean"):
        measure.circular_mean_s([0.0, period / 2], period)


def test_loop_figures_fold_a_start_past_half_a_period():
    period = 1 / F_OSC
    edges = 50e-9 + np.arange(40) * T_REF
    errors = -24e-12 - 36e-12 * 0.5 ** np.arange(40)

    # The first edge's nearest crossing is on the far side of the fold
    errors[0] = -24e-12 - 40e-12 + period
    crossings = np.sort(np.concatenate([edges + errors + k * period for k in (-2, -1, 0, 1, 2)]))
    plain = measure.loop_figures(edges, crossings, F_REF, 32, 16)
    folded = measure.loop_figures(edges, crossings, F_REF, 32, 16, period_s=period)
    assert folded["start_error_ps"] == pytest.approx(40, abs=0.01)
    assert plain["start_error_ps"] == pytest.approx(125 - 40, abs=0.01)
    assert folded["mean_error_ps"] == pytest.approx(-24, abs=0.01)
