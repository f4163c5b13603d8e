# Model parameter measurements

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import characterise  # noqa: E402
from characterise import MeasurementFailed  # noqa: E402

F0 = 8.0e9
TREF = 4e-9


def ramp_crossings(f0, slope, count, start=50e-9):
    """Rising crossings of an oscillator whose frequency is f0 + slope (t - start)."""
    cycles = np.arange(count, dtype=float)
    if slope == 0:
        return start + cycles / f0
    return start + (-f0 + np.sqrt(f0 * f0 + 2 * slope * cycles)) / slope


# Frequency and drift

def test_drift_reads_a_known_ramp_in_hz_per_second():
    slope = 0.2e6 / 1e-9
    frequency, drift = characterise.frequency_and_drift(ramp_crossings(F0, slope, 80))
    assert drift == pytest.approx(slope, rel=0.01)
    assert frequency == pytest.approx(F0 + slope * 79 / F0 / 2, rel=1e-6)


def test_drift_keeps_its_sign_and_is_zero_for_a_steady_tone():
    _, falling = characterise.frequency_and_drift(ramp_crossings(F0, -0.1e15, 80))
    _, steady = characterise.frequency_and_drift(ramp_crossings(F0, 0, 80))
    assert falling == pytest.approx(-0.1e15, rel=0.01)
    assert abs(steady) < 1e9


def test_drift_refuses_short_or_unordered_crossings():
    with pytest.raises(MeasurementFailed, match="at least 8"):
        characterise.frequency_and_drift(ramp_crossings(F0, 0, 5))
    crossings = ramp_crossings(F0, 0, 20)
    crossings[4], crossings[5] = crossings[5], crossings[4]
    with pytest.raises(MeasurementFailed, match="increasing"):
        characterise.frequency_and_drift(crossings)


def test_settled_frequency_reads_a_sine_and_fails_on_drift():
    time_s = np.arange(0, 62e-9, 2.5e-12)
    frequency, drift = characterise.settled_frequency(time_s, np.sin(2 * math.pi * 8.01e9 * time_s), 50e-9, 60e-9)
    assert frequency == pytest.approx(8.01e9, rel=1e-5)
    assert abs(drift) < characterise.DRIFT_LIMIT / 10

    # A 0.1 MHz/ns chirp is twice the limit
    chirp = 0.1e15
    phase = 2 * math.pi * (F0 * time_s + chirp * time_s ** 2 / 2)
    with pytest.raises(MeasurementFailed, match="still drifts"):
        characterise.settled_frequency(time_s, np.sin(phase), 50e-9, 60e-9)


def test_settled_frequency_needs_the_window_inside_the_record():
    time_s = np.arange(0, 40e-9, 2.5e-12)
    with pytest.raises(MeasurementFailed, match="does not hold the window"):
        characterise.settled_frequency(time_s, np.sin(2 * math.pi * F0 * time_s), 50e-9, 60e-9)


def test_lock_band_is_the_nearest_measured_or_fitted_band():
    band, step, expected = characterise.choose_lock_band({6: 7.70e9, 9: 7.97e9, 12: 8.24e9})
    assert (band, step, expected) == (9, pytest.approx(90e6), pytest.approx(7.97e9))
    band, _, expected = characterise.choose_lock_band({12: 8.20e9, 6: 7.66e9, 9: 7.93e9})
    assert band == 10 and expected == pytest.approx(8.02e9)


def test_lock_band_refuses_a_falling_bank_or_one_band():
    with pytest.raises(MeasurementFailed, match="rise with the code"):
        characterise.choose_lock_band({6: 8.24e9, 9: 7.97e9, 12: 7.70e9})
    with pytest.raises(MeasurementFailed, match="two measured bands"):
        characterise.choose_lock_band({9: 8.0e9})


# Detector curve

def sampled_curve(q0, lock, offset=0.0, count=22, seed=3):
    rng = np.random.default_rng(seed)
    phases = np.mod(np.linspace(0, 2 * math.pi, count, endpoint=False) + rng.uniform(0, 0.1, count), 2 * math.pi)
    return phases, q0 * np.sin(phases - lock) + offset * q0


def test_detector_curve_finds_the_rising_zero_and_kd():
    phases, charges = sampled_curve(3e-15, 1.2)
    curve = characterise.detector_curve(phases, charges)
    assert curve["lock_phase_rad"] == pytest.approx(1.2, abs=1e-3)
    assert curve["kd_a_per_rad"] == pytest.approx(3e-15 / TREF, rel=0.005)
    assert len(curve["q_phase_rad"]) == characterise.Q_GRID
    assert np.all(np.diff(curve["q_phase_rad"]) > 0)
    assert curve["q_phase_rad"][0] == 0 and curve["q_phase_rad"][-1] < 2 * math.pi
    assert curve["local_kd_a_per_rad"] == pytest.approx(3e-15 / TREF, rel=0.02)


def test_detector_curve_follows_the_sign_the_size_and_an_offset():
    phases, charges = sampled_curve(3e-15, 1.2)
    swapped = characterise.detector_curve(phases, -charges)
    assert swapped["lock_phase_rad"] == pytest.approx(1.2 + math.pi, abs=1e-3)
    doubled = characterise.detector_curve(phases, 2 * charges)
    assert doubled["kd_a_per_rad"] == pytest.approx(2 * 3e-15 / TREF, rel=0.005)
    phases, charges = sampled_curve(3e-15, 1.2, offset=0.3)
    shifted = characterise.detector_curve(phases, charges)
    assert shifted["lock_phase_rad"] == pytest.approx(1.2 - math.asin(0.3), abs=1e-3)
    assert shifted["kd_a_per_rad"] == pytest.approx(3e-15 * math.sqrt(1 - 0.09) / TREF, rel=0.005)


def test_detector_curve_refuses_gaps_noise_and_garbage():
    phases, charges = sampled_curve(3e-15, 1.2)
    keep = (phases < 2.0) | (phases > 3.5)
    with pytest.raises(MeasurementFailed, match="gap"):
        characterise.detector_curve(phases[keep], charges[keep])
    noise = np.random.default_rng(1).normal(0, 3e-15, phases.size)
    with pytest.raises(MeasurementFailed, match="fits its samples"):
        characterise.detector_curve(phases, charges + noise)
    garbled = charges.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        characterise.detector_curve(phases, garbled)
    with pytest.raises(MeasurementFailed, match="never rises"):
        characterise.detector_curve(phases, np.full(phases.size, 1e-15))


def test_phase_at_an_edge_is_positive_for_a_late_oscillator():
    crossings = np.arange(0, 100) / F0
    late = characterise.phases_at_edges([5e-9 - 10e-12], crossings)
    early = characterise.phases_at_edges([5e-9 + 10e-12], crossings)
    assert late[0] == pytest.approx(2 * math.pi * F0 * 10e-12, rel=1e-6)
    assert early[0] == pytest.approx(2 * math.pi * (1 - F0 * 10e-12), rel=1e-6)


def test_charge_per_cycle_and_pulse_timing():
    time_s = np.linspace(0, 12e-9, 12001)
    edges = np.array([0.0, 4e-9, 8e-9, 12e-9])
    inside = np.mod(time_s, 4e-9)
    current = np.where((inside >= 0.3e-9) & (inside < 1.3e-9), 2e-6, 0.0)
    current[time_s >= 4e-9] *= -1
    charges = characterise.charges_per_cycle(time_s, current, edges)
    assert charges == pytest.approx([2e-15, -2e-15, -2e-15], rel=0.01)
    width, delay = characterise.pulse_timing(edges[:-1], edges[:-1] + 0.3e-9, edges[:-1] + 1.3e-9)
    assert width == pytest.approx(1e-9) and delay == pytest.approx(0.8e-9)
    with pytest.raises(MeasurementFailed, match="never ends"):
        characterise.pulse_timing(edges[:-1], edges[:-1] + 1.3e-9, edges[:-1] + 0.3e-9)
    with pytest.raises(MeasurementFailed, match="inside the current record"):
        characterise.charges_per_cycle(time_s, current, [0, 16e-9])


# Filter, helper and window

def impedance(frequencies, r, c1, c2):
    s = 2j * math.pi * np.asarray(frequencies)
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


@pytest.mark.parametrize("r, c1, c2", [(10e3, 40e-12, 1.5e-12), (10e3, 40e-12, 15e-12), (5e3, 36e-12, 1.8e-12)])
def test_filter_fit_returns_the_drawn_values(r, c1, c2):
    frequencies = np.logspace(4, 8.3, 80)
    fitted = characterise.fit_filter(frequencies, impedance(frequencies, r, c1, c2))
    assert fitted["r_ohm"] == pytest.approx(r, rel=1e-3)
    assert fitted["c1_f"] == pytest.approx(c1, rel=1e-3)
    assert fitted["c2_f"] == pytest.approx(c2, rel=1e-3)


def test_filter_fit_refuses_garbled_input(tmp_path):
    frequencies = np.logspace(4, 8, 20)
    values = impedance(frequencies, 10e3, 40e-12, 1.5e-12)
    with pytest.raises(MeasurementFailed, match="one a frequency"):
        characterise.fit_filter(frequencies, values[:-1])
    values[2] = 0
    with pytest.raises(MeasurementFailed, match="non-zero"):
        characterise.fit_filter(frequencies, values)
    with pytest.raises(MeasurementFailed, match="no such file"):
        characterise.read_impedance(tmp_path / "missing.txt")
    table = tmp_path / "filter.txt"
    table.write_text("frequency zr zi\n1e3 1 2\n1e4 1 x\n1e5 1 2\n")
    with pytest.raises(MeasurementFailed, match="not a number"):
        characterise.read_impedance(table)
    table.write_text("time zr zi\n1e3 1 2\n1e4 1 2\n1e5 1 2\n")
    with pytest.raises(MeasurementFailed, match="must name frequency"):
        characterise.read_impedance(table)


def test_dead_zone_fit_on_the_widest_pulses():
    widths = np.array([500e-12, 200e-12, 600e-12, 300e-12, 400e-12])
    charges = np.where(widths > 150e-12, 200e-6 * (widths - 150e-12), 0.0)
    charges[widths == 200e-12] = 3e-15
    dead, current = characterise.fit_dead_zone(widths, charges)
    assert dead == pytest.approx(150e-12, rel=1e-6)
    assert current == pytest.approx(200e-6, rel=1e-6)
    dead, current = characterise.fit_dead_zone(widths, 2 * charges)
    assert current == pytest.approx(400e-6, rel=1e-6) and dead == pytest.approx(150e-12, rel=1e-6)


def test_dead_zone_fit_refuses_falling_or_mismatched_charges():
    widths = np.array([300e-12, 400e-12, 500e-12])
    with pytest.raises(MeasurementFailed, match="falls with the pulse width"):
        characterise.fit_dead_zone(widths, -200e-6 * (widths - 150e-12))
    with pytest.raises(MeasurementFailed, match="against 3 widths"):
        characterise.fit_dead_zone(widths, [1e-15, 2e-15])
    with pytest.raises(MeasurementFailed, match="outside the fitted widths"):
        characterise.fit_dead_zone(widths, 200e-6 * (widths - 350e-12))


def test_switching_levels_of_a_comparator_with_hysteresis():
    time_s = np.linspace(0, 2e-6, 20001)
    control = np.interp(time_s, [0, 1e-6, 2e-6], [0.7, 1.0, 0.7])
    flag = np.zeros_like(time_s)
    rising = np.argmax(control >= 0.86)
    falling = rising + np.argmax(control[rising:] <= 0.84)
    flag[rising:falling] = 1.2
    on, off = characterise.switching_levels(time_s, control, flag, 0.6)
    assert on == pytest.approx(0.86, abs=1e-3) and off == pytest.approx(0.84, abs=1e-3)
    with pytest.raises(MeasurementFailed, match="never switched"):
        characterise.switching_levels(time_s, control, np.zeros_like(time_s), 0.6)


# Slow tail

def linear_step(params, kv, start_error, stop, step=0.05e-9):
    """Phase error of the linear loop after a step, by RK4 on theta, vctrl and the C1 node."""
    kd, r, c1, c2 = (params[name] for name in ("kd_a_per_rad", "r_ohm", "c1_f", "c2_f"))

    def slope(state):
        theta, v2, v1 = state
        current = kd * theta
        return np.array([-2 * math.pi * kv * v2, (current - (v2 - v1) / r) / c2, (v2 - v1) / r / c1])

    state = np.array([2 * math.pi * F0 * start_error, 0.0, 0.0])
    times, errors = [], []
    for index in range(int(round(stop / step))):
        k1 = slope(state)
        k2 = slope(state + step / 2 * k1)
        k3 = slope(state + step / 2 * k2)
        k4 = slope(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        times.append((index + 1) * step)
        errors.append(state[0] / (2 * math.pi * F0))
    return np.array(times), np.array(errors)


def test_slow_tail_matches_the_linear_loop():
    params = {"kd_a_per_rad": 0.8e-6, "r_ohm": 10e3, "c1_f": 40e-12, "c2_f": 1.5e-12}
    tail = characterise.slow_tail(params, 440e6, 100, 25e-12)
    times, errors = linear_step(params, 440e6, 25e-12, 400e-9)
    at = lambda when: np.interp(when, times, errors)  # noqa: E731
    assert tail["left_s"] == pytest.approx(at(400e-9), rel=0.01)
    assert tail["time_constant_s"] == pytest.approx(-100e-9 / math.log(at(400e-9) / at(300e-9)), rel=0.01)
    assert tail["slow_left_s"] == pytest.approx(tail["left_s"], rel=0.01)
    halved = characterise.slow_tail(params, 220e6, 100, 25e-12)
    times, errors = linear_step(params, 220e6, 25e-12, 400e-9)
    assert halved["left_s"] == pytest.approx(np.interp(400e-9, times, errors), rel=0.01)
    assert halved["slow_left_s"] != pytest.approx(halved["left_s"], rel=0.1)


def test_slow_tail_counts_both_poles_of_a_slow_complex_pair():
    params = {"kd_a_per_rad": 0.5e-6, "r_ohm": 10e3, "c1_f": 40e-12, "c2_f": 1.5e-12}
    tail = characterise.slow_tail(params, 100e6, 100, 25e-12)
    times, errors = linear_step(params, 100e6, 25e-12, 400e-9)
    assert tail["left_s"] == pytest.approx(np.interp(400e-9, times, errors), rel=0.01)
    assert tail["slow_left_s"] == pytest.approx(tail["left_s"], rel=0.01)
    assert tail["time_constant_s"] > 100e-9


# Groups

def test_groups_accept_group_and_parameter_names():
    assert characterise.measurement_groups({"q", "kv"}) == {"q", "kv"}
    assert characterise.measurement_groups({"lock_band", "r_ohm", "delay_s", "temperature_k"}) == {"kv", "filter", "delay"}
    with pytest.raises(MeasurementFailed, match="no measurement gives 'pushing'"):
        characterise.measurement_groups({"pushing"})


def test_the_loop_bench_needs_are_groups_of_this_bench():
    assert characterise.measurement_groups({"busy_threshold_s"}) == {"helper"}
    assert characterise.measurement_groups({"kv", "q", "delay", "filter"}) == {"kv", "q", "delay", "filter"}


def test_characterise_does_not_import_the_loop_bench():
    import subprocess
    benches = str(Path(__file__).resolve().parents[1] / "benches")
    done = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, sys.argv[1]); import characterise; "
                           "print('loop' in sys.modules)", benches], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "False"


def test_reference_and_ratio_come_from_the_model():
    from model import parameters
    assert characterise.TREF == 1 / parameters.FREF_HZ
    assert characterise.TARGET == parameters.RATIO * parameters.FREF_HZ


# Helper pulses

PULSES = {"dead_zone_up_s": 150e-12, "dead_zone_down_s": 170e-12, "dead_zone_s": 160e-12,
          "busy_threshold_s": 25e-12, "busy_threshold_up_s": 20e-12, "busy_threshold_down_s": 25e-12,
          "helper_up_a": 40e-6, "helper_down_a": 44e-6, "helper_current_a": 42e-6}


def test_pulse_figures_carry_the_busy_threshold_into_the_model():
    found = characterise.pulse_figures(PULSES)
    assert found["busy_threshold_s"] == 25e-12
    assert found["dead_zone_up_s"] == 150e-12 and found["dead_zone_down_s"] == 170e-12


@pytest.mark.parametrize("name", ["busy_threshold_s", "dead_zone_down_s", "helper_current_a"])
def test_pulse_figures_refuse_a_missing_figure(name):
    with pytest.raises(MeasurementFailed, match=name):
        characterise.pulse_figures({key: value for key, value in PULSES.items() if key != name})


def test_pulse_figures_refuse_a_negative_threshold():
    with pytest.raises(MeasurementFailed, match="negative"):
        characterise.pulse_figures(PULSES | {"busy_threshold_s": -1e-12})


def test_helper_pulses_is_optional(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "HERE", tmp_path)
    assert characterise.helper_pulses() is None


# Bench model figures

def test_handover_figures_give_no_bound_without_a_busy_threshold(capsys):
    from test_model_parameters import typical
    assert characterise.handover_figures(typical(), {"dead_zone_up_s": 150e-12, "dead_zone_down_s": 150e-12}) is False
    printed = capsys.readouterr().out
    assert "lock_in_low_mhz = " in printed and "lock_in_high_mhz = " in printed
    assert "lock_in_margin" not in printed.replace("and lock_in_margin are not given", "")
    assert "quiet_bound_mhz =" not in printed


def test_handover_figures_judge_the_smaller_end(capsys):
    from test_model_parameters import typical
    from model import loop as loop_model
    values = typical(kv_low_hz_per_v=250e6, kv_high_hz_per_v=500e6)
    assert characterise.handover_figures(values, PULSES) is True
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    bound = loop_model.quiet_bound_hz(150e-12, 170e-12, 25e-12)
    assert float(printed["quiet_bound_mhz"]) == pytest.approx(bound / 1e6, rel=1e-3)
    assert float(printed["lock_in_margin"]) == pytest.approx(
        loop_model.lock_in_hz(values, 250e6) / bound, rel=1e-3)


def test_tail_figures_take_the_step_as_arguments(capsys):
    from test_model_parameters import typical
    characterise.tail_figures(typical(), 80, 30e-12)
    assert "after 80 reference cycles" in capsys.readouterr().out


def test_curve_points_must_hold_mid_window(tmp_path):
    with pytest.raises(MeasurementFailed, match="0.6 V"):
        characterise.measure_parameters(tmp_path / "h", tmp_path / "n", tmp_path, "typ", {"kv"}, 1, (0.35, 0.85))
    with pytest.raises(MeasurementFailed, match="0.6 V"):
        characterise.measure_parameters(tmp_path / "h", tmp_path / "n", tmp_path, "typ", {"kv"}, 1, (0.6, 0.7))


def test_handover_figures_read_the_saved_threshold(capsys):
    from test_model_parameters import typical
    assert characterise.handover_figures(typical() | PULSES, {}) is True
    assert "quiet_bound_mhz = " in capsys.readouterr().out
