# Time-domain model tests

import math
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import loop, stepping  # noqa: E402
from test_model_parameters import LOCK_PHASE_RAD, typical  # noqa: E402

F0 = 8.0e9
PERIOD = 4e-9
LOCK_ERROR_S = LOCK_PHASE_RAD / (2 * math.pi * F0)


def late_by(delay_s, **changes):
    """A loop on frequency at vctrl 0.6 V whose oscillator lags the ideal clock by delay_s."""
    return stepping.Loop(typical(**changes), band=8, vctrl=0.6, phase_rad=2 * math.pi * F0 * delay_s)


def stored_charge(model):
    return model.c2_f * model.vctrl_v + model.c1_f * model.vc1_v


def step_bandwidth(values, cycles=3000, step=1e-12):
    """-3 dB frequency of the transfer implied by a small time-domain phase step."""
    errors = stepping.run_step(values, LOCK_ERROR_S + step, 0.6, cycles)
    response = 1 - (errors - LOCK_ERROR_S) / step
    impulse = np.diff(np.concatenate(([0.0], response)))
    times = np.arange(impulse.size) * PERIOD
    magnitude = lambda f: abs(np.sum(impulse * np.exp(-2j * math.pi * f * times)))  # noqa: E731
    low, high = 1e5, 1e8
    assert magnitude(low) > 1 / math.sqrt(2) > magnitude(high)
    for _ in range(50):
        middle = math.sqrt(low * high)
        if magnitude(middle) >= 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# Filter, oscillator and detector

def test_exact_update_matches_fine_euler():
    model = stepping.Loop(typical(), band=8, vctrl=0.6, vc1=0.55, phase_rad=LOCK_PHASE_RAD + 0.3)
    model.sspd_en = True
    start_cycles = model.cycles
    charge = model.charge_c(LOCK_PHASE_RAD + 0.3)
    model.advance(PERIOD, [0.0])

    # Integrate the same pulse by Euler
    dt = 0.05e-12
    v2, v1, cycles = 0.6, 0.55, start_cycles
    start, stop = 0.75e-9, 1.25e-9
    r, c1, c2 = model.r_ohm, model.c1_f, model.c2_f
    for k in range(int(round(PERIOD / dt))):
        t = (k + 0.5) * dt
        pump = charge / (stop - start) if start <= t < stop else 0.0
        through = (v2 - v1) / r
        cycles += model.frequency_hz(8, v2) * dt
        v2 += (pump - through) / c2 * dt
        v1 += through / c1 * dt
    print(f"vctrl {model.vctrl_v:.9f} against {v2:.9f} V, vc1 {model.vc1_v:.9f} against {v1:.9f} V, "
          f"cycles {model.cycles - start_cycles:.9f} against {cycles - start_cycles:.9f}")
    assert abs(model.vctrl_v - 0.6) > 5e-3
    assert model.vctrl_v == pytest.approx(v2, abs=1e-6)
    assert model.vc1_v == pytest.approx(v1, abs=1e-6)
    assert model.cycles == pytest.approx(cycles, abs=1e-6)


def test_pulse_delivers_q_at_the_edge_phase():
    model = late_by(0.0)
    phase = LOCK_PHASE_RAD + 0.2
    model.phase_rad = phase
    model.sspd_en = True
    before = stored_charge(model)
    model.advance(PERIOD, [0.0])
    expected = 1.2e-6 / 250e6 * math.sin(0.2)
    assert stored_charge(model) - before == pytest.approx(expected, rel=1e-3, abs=0)


def test_trim_scales_the_charge():
    model = late_by(0.0)
    full = model.charge_c(LOCK_PHASE_RAD + 0.4)
    model.trim = 0
    assert model.charge_c(LOCK_PHASE_RAD + 0.4) == pytest.approx(full / 2, rel=1e-9, abs=0)
    model.trim = 7
    assert model.charge_c(LOCK_PHASE_RAD + 0.4) == pytest.approx(full * 11 / 8, rel=1e-9, abs=0)


def test_late_oscillator_reads_positive_and_raises_vctrl():
    errors = stepping.run_step(typical(), LOCK_ERROR_S + 20e-12, 0.6, 3)
    assert errors[0] == pytest.approx(LOCK_ERROR_S + 20e-12, abs=1e-18)
    assert errors[0] > errors[1] > errors[2]


def test_step_settles_at_the_lock_phase():
    errors = stepping.run_step(typical(), LOCK_ERROR_S + 20e-12, 0.6, 3000)
    print(f"last error {errors[-1] * 1e12:.4f} ps against lock {LOCK_ERROR_S * 1e12:.4f} ps")
    assert errors[-1] == pytest.approx(LOCK_ERROR_S, abs=0.02e-12)


@pytest.mark.parametrize("kd", [0.6e-6, 1.2e-6, 2.4e-6])
def test_step_bandwidth_agrees_with_the_transfer_function(kd):
    values = typical(kd_a_per_rad=kd, delay_s=1.5e-9)
    phase = np.array(values["q_phase_rad"])
    values["q_charge_c"] = (kd / 250e6 * np.sin(phase - LOCK_PHASE_RAD)).tolist()
    from_step = step_bandwidth(values)
    from_transfer = loop.bandwidth_hz(values)
    print(f"Kd {kd * 1e6:.2f} uA/rad: step {from_step / 1e6:.4f} MHz, |H| {from_transfer / 1e6:.4f} MHz")
    assert from_step == pytest.approx(from_transfer, rel=0.05, abs=0)


def test_anchor_moves_frequency_and_lock_point():
    values = typical(curve_hz=[7.947e9, 8.007e9, 8.057e9])
    model = stepping.Loop(values, band=8, vctrl=0.62, phase_rad=1.0)
    model.anchor(0.62, 0.8)
    assert model.frequency_hz(8, 0.62) == pytest.approx(F0, abs=1e-3)
    model.sspd_en = True
    for k in range(3000):
        model.advance((k + 1) * PERIOD, [k * PERIOD])
    print(f"settled at {model.vctrl_v:.6f} V, {model.edges[-1][1] * 1e12:.4f} ps")
    assert model.vctrl_v == pytest.approx(0.62, abs=1e-5)
    assert model.edges[-1][1] == pytest.approx(0.8 / (2 * math.pi * F0), abs=0.02e-12)


def test_slow_mode_vc1_shortens_the_settling():
    values = typical()
    start = LOCK_ERROR_S + 25e-12
    vc1 = stepping.slow_mode_vc1(values, start, 0.6)
    plain = stepping.run_step(values, start, 0.6, 250) - LOCK_ERROR_S
    cancelled = stepping.run_step(values, start, 0.6, 250, vc1=vc1) - LOCK_ERROR_S
    print(f"vc1 {vc1:.6f} V; error at 1 us {plain[-1] * 1e12:.4f} ps plain, {cancelled[-1] * 1e12:.4f} ps cancelled")
    assert vc1 != pytest.approx(0.6, abs=1e-4)
    assert abs(cancelled[-1]) < 0.1 * abs(plain[-1])


def test_preset_holds_both_nodes_at_vmid():
    model = stepping.Loop(typical(), band=8, vctrl=0.3, vc1=0.9)
    model.preset = True
    start_cycles = model.cycles
    model.advance(8e-9)
    assert (model.vctrl_v, model.vc1_v) == (0.6, 0.6)
    assert model.cycles - start_cycles == pytest.approx(F0 * 8e-9, rel=1e-12, abs=0)


def test_band_step_shifts_the_curve():
    model = late_by(0.0)
    assert model.frequency_hz(10, 0.6) - model.frequency_hz(8, 0.6) == pytest.approx(160e6, rel=1e-9, abs=0)
    model.band = 5
    assert model.frequency_hz() == pytest.approx(F0 - 3 * 80e6, rel=1e-9, abs=0)


def test_curve_passes_its_points_and_slopes():
    model = late_by(0.0)
    for v, f, kv in zip([0.35, 0.6, 0.85], [7.94e9, 8.0e9, 8.05e9], [150e6, 300e6, 170e6]):
        assert model.curve.value(v) == pytest.approx(f, rel=1e-12, abs=0)
        assert model.curve.slope(v) == pytest.approx(kv, rel=1e-9, abs=0)


def test_curve_bends_to_flat_at_the_rails():
    model = late_by(0.0)
    curve = model.curve

    # Let the slope fall linearly to zero at each rail
    assert curve.slope(0.85 + 0.35 / 2) == pytest.approx(170e6 / 2, rel=1e-9, abs=0)
    assert curve.slope(0.35 / 2) == pytest.approx(150e6 / 2, rel=1e-9, abs=0)
    assert curve.value(1.0) == pytest.approx(8.05e9 + 170e6 * (0.15 - 0.15 ** 2 / 0.7), rel=1e-12, abs=0)
    assert curve.value(1.0) < 8.05e9 + 0.15 * 170e6
    assert curve.value(0.1) == pytest.approx(7.94e9 - 150e6 * (0.25 - 0.25 ** 2 / 0.7), rel=1e-12, abs=0)

    # Hold it flat at and past the rails
    top = 8.05e9 + 170e6 * 0.35 / 2
    bottom = 7.94e9 - 150e6 * 0.35 / 2
    for v, f in [(1.2, top), (1.5, top), (0.0, bottom), (-0.3, bottom)]:
        assert curve.value(v) == pytest.approx(f, rel=1e-12, abs=0)
        assert curve.slope(v) == 0.0


def test_curve_follows_the_supply_given():
    model = stepping.Loop(typical(supply_v=1.05), band=8, vctrl=0.6)
    assert model.rails_v == (0.0, 1.05)
    assert model.curve.value(1.05) == pytest.approx(8.05e9 + 170e6 * 0.2 / 2, rel=1e-12, abs=0)
    assert model.curve.slope(0.95) == pytest.approx(170e6 / 2, rel=1e-9, abs=0)


def test_curve_slope_matches_its_values_past_the_knots():
    curve = late_by(0.0).curve
    for v in (0.05, 0.2, 0.34, 0.86, 0.95, 1.15):
        numeric = (curve.value(v + 1e-6) - curve.value(v - 1e-6)) / 2e-6
        assert curve.slope(v) == pytest.approx(numeric, rel=1e-5, abs=1.0)


@pytest.mark.parametrize("current, rail", [(1e-3, 1.2), (-1e-3, 0.0)])
def test_vctrl_is_held_within_the_rails(current, rail):
    model = stepping.Loop(typical(helper_current_a=abs(current)), band=8, vctrl=0.6)
    model.fll_en = True

    # Pump one way for many cycles with the reference far off
    edges = [k * PERIOD for k in range(400)]
    model.offset_hz = -1e9 if current > 0 else 1e9
    model.advance(400 * PERIOD, edges)
    print(f"vctrl {model.vctrl_v:.4f} V, vc1 {model.vc1_v:.4f} V")
    assert model.vctrl_v == pytest.approx(rail, abs=1e-12)
    assert model.vc1_v == pytest.approx(rail, abs=1e-3)
    assert 0.0 <= model.vc1_v <= 1.2


# Helper PFD and its flag

@pytest.mark.parametrize("width, pumped", [(149e-12, False), (151e-12, True)])
def test_dead_zone_drops_a_short_up_pulse(width, pumped):
    model = late_by(width)
    model.fll_en = True
    before = stored_charge(model)
    model.advance(2e-9, [0.0])
    delivered = stored_charge(model) - before
    print(f"width {width * 1e12:.0f} ps: {delivered * 1e15:.4f} fC")
    assert model.fll_busy is pumped
    if pumped:
        assert delivered == pytest.approx(200e-6 * (width - 150e-12), rel=0.01, abs=0)
        assert model.busy_pulses == [(pytest.approx(150e-12, abs=1e-18), 1)]
    else:
        assert delivered == 0.0
        assert model.busy_pulses == []


@pytest.mark.parametrize("width, pumped", [(149e-12, False), (155e-12, True)])
def test_dead_zone_drops_a_short_down_pulse(width, pumped):
    model = late_by(-width)
    model.fll_en = True
    before = stored_charge(model)
    model.advance(5e-9, [PERIOD])
    delivered = stored_charge(model) - before
    print(f"width {width * 1e12:.0f} ps: {delivered * 1e15:.4f} fC")
    assert model.fll_busy is pumped
    if pumped:
        assert delivered == pytest.approx(-200e-6 * (width - 150e-12), rel=0.01, abs=0)
        assert model.busy_pulses[0][1] == -1
    else:
        assert delivered == 0.0


@pytest.mark.parametrize("width, flagged", [(169e-12, False), (171e-12, True)])
def test_flag_needs_the_busy_threshold(width, flagged):
    model = late_by(width, busy_threshold_s=20e-12)
    model.fll_en = True
    before = stored_charge(model)
    model.advance(2e-9, [0.0])
    assert stored_charge(model) - before == pytest.approx(200e-6 * (width - 150e-12), rel=0.01, abs=0)
    assert model.fll_busy is flagged
    assert len(model.busy_pulses) == int(flagged)


@pytest.mark.parametrize("width, flagged", [(-199e-12, False), (-201e-12, True)])
def test_down_pulse_takes_its_own_dead_zone_and_threshold(width, flagged):
    model = late_by(width, dead_zone_up_s=120e-12, dead_zone_down_s=170e-12,
                    busy_threshold_s=20e-12, busy_threshold_up_s=5e-12, busy_threshold_down_s=30e-12)
    model.fll_en = True
    before = stored_charge(model)
    model.advance(5e-9, [PERIOD])
    assert stored_charge(model) - before == pytest.approx(-200e-6 * (-width - 170e-12), rel=0.01, abs=0)
    assert model.fll_busy is flagged


@pytest.mark.parametrize("width, flagged", [(124e-12, False), (126e-12, True)])
def test_up_pulse_takes_its_own_dead_zone_and_threshold(width, flagged):
    model = late_by(width, dead_zone_up_s=120e-12, dead_zone_down_s=170e-12,
                    busy_threshold_s=20e-12, busy_threshold_up_s=5e-12)
    model.fll_en = True
    before = stored_charge(model)
    model.advance(2e-9, [0.0])
    assert stored_charge(model) - before == pytest.approx(200e-6 * (width - 120e-12), rel=0.01, abs=0)
    assert model.fll_busy is flagged


def test_pulse_arriving_with_the_clear_wins():
    model = late_by(160e-12)
    model.fll_en = True
    model.advance(PERIOD, [0.0])
    assert model.fll_busy

    # Clear while a pulse arrives in the same step
    model.fll_clr = True
    model.advance(2 * PERIOD, [PERIOD])
    assert model.fll_busy
    assert len(model.busy_pulses) == 2


def test_clear_during_a_gated_pulse_keeps_the_flag():
    model = late_by(170e-12)
    model.fll_en = True
    model.advance(160e-12, [0.0])
    assert model.fll_busy and model.pfd_state == 1

    # Clear while the pulse is still past the dead zone
    model.fll_clr = True
    model.advance(PERIOD - 10e-12)
    assert model.fll_busy
    assert len(model.busy_pulses) == 1


def test_clear_acts_on_its_rising_edge_only():
    model = late_by(160e-12)
    model.fll_en = True
    model.advance(PERIOD, [0.0])
    model.fll_en = False

    # Clear with no pulse
    model.fll_clr = True
    model.advance(2 * PERIOD, [PERIOD])
    assert not model.fll_busy

    # Hold the clear high while a pulse sets the flag
    model.fll_en = True
    model.advance(3 * PERIOD, [2 * PERIOD])
    assert model.fll_busy
    model.fll_en = False
    model.advance(4 * PERIOD, [3 * PERIOD])
    assert model.fll_busy

    # Lower and raise the clear again
    model.fll_clr = False
    model.advance(5 * PERIOD, [4 * PERIOD])
    model.fll_clr = True
    model.advance(6 * PERIOD, [5 * PERIOD])
    assert not model.fll_busy


def test_helper_pulls_a_slow_oscillator_into_lock():
    model = stepping.Loop(typical(), band=8, vctrl=0.45)
    model.fll_en = True
    started = time.process_time()
    for k in range(15000):
        if k == 7500:
            model.fll_en, model.sspd_en = False, True
        model.advance((k + 1) * PERIOD, [k * PERIOD])
    spent = time.process_time() - started
    error = model.edges[-1][1]
    print(f"60 us in {spent:.2f} s CPU; vctrl {model.vctrl_v:.5f} V, error {error * 1e12:.4f} ps, "
          f"{len(model.busy_pulses)} helper pulses")
    assert model.busy_pulses and model.busy_pulses[0][1] == 1
    assert model.busy_pulses[-1][0] < 30e-6
    assert model.vctrl_v == pytest.approx(0.6, abs=1e-4)
    assert error == pytest.approx(LOCK_ERROR_S, abs=0.1e-12)
    assert spent < 60


# Count clock and stopped reference

def test_count_clock_toggles_every_64_cycles():
    model = late_by(LOCK_ERROR_S)
    toggles = model.advance(100e-9)
    expected = (64 * np.arange(len(toggles)) + F0 * LOCK_ERROR_S) / F0
    assert len(toggles) == 13
    assert np.allclose(toggles, expected, rtol=0, atol=1e-16)


def test_model_runs_on_when_the_reference_stops():
    model = late_by(LOCK_ERROR_S)
    model.sspd_en = True
    for k in range(100):
        model.advance((k + 1) * PERIOD, [k * PERIOD])
    toggles = model.advance(2.4e-6)
    print(f"{len(toggles)} toggles after the reference stopped, vctrl {model.vctrl_v:.6f} V")
    assert len(model.edges) == 100
    assert model.time_s == 2.4e-6
    assert len(toggles) == pytest.approx(2.0e-6 * F0 / 64, abs=1)
    assert np.allclose(np.diff(toggles), 64 / F0, rtol=1e-6)


def test_stopped_oscillator_gives_no_edges_and_no_rf_good():
    model = late_by(0.0)
    model.running = False
    assert model.advance(1e-6, [k * PERIOD for k in range(250)]) == []
    assert model.edges == [] and model.frequency_hz() == 0.0 and not model.rf_good

    model.running = True
    model.advance(1e-6 + 2e-6 - PERIOD)
    assert not model.rf_good
    model.advance(3e-6)
    assert model.rf_good


# Window comparator

@pytest.mark.parametrize("name, levels, flags", [
    ("drift_low", [0.345, 0.355, 0.361, 0.345, 0.339], [True, True, False, False, True]),
    ("drift_high", [0.855, 0.845, 0.839, 0.855, 0.861], [True, True, False, False, True]),
])
def test_window_flags_have_hysteresis(name, levels, flags):
    model = stepping.Loop(typical(), band=8, vctrl=levels[0])
    seen = [getattr(model, name)]
    for k, level in enumerate(levels[1:]):
        model.vctrl_v = model.vc1_v = level
        model.advance((k + 1) * PERIOD)
        seen.append(getattr(model, name))
    assert seen == flags


# Bad inputs

def test_bad_inputs_fail_clearly():
    model = late_by(0.0)
    model.advance(8e-9)
    with pytest.raises(ValueError, match="before the model time"):
        model.advance(12e-9, [4e-9])
    with pytest.raises(ValueError, match="sorted"):
        model.advance(20e-9, [16e-9, 12e-9])
    with pytest.raises(ValueError, match="before the model time"):
        model.advance(4e-9)
    model.advance(12e-9, [12e-9])
    with pytest.raises(ValueError, match="already given"):
        model.advance(16e-9, [12e-9])
    model.band = 16
    with pytest.raises(ValueError, match="band must be an integer 0..15"):
        model.advance(20e-9)
    with pytest.raises(ValueError, match="C2 > 0"):
        stepping.Loop(typical(c2_f=0.0), band=8, vctrl=0.6)
    with pytest.raises(ValueError, match="missing parameter.*r_ohm"):
        stepping.Loop({k: v for k, v in typical().items() if k != "r_ohm"}, band=8, vctrl=0.6)


# Settling count

def test_settled_after_counts_to_the_last_edge_outside():
    errors = np.array([5.0, -3.0, 0.5, 1.5, -0.9, 0.2]) * 1e-12
    assert stepping.settled_after(errors, 0.0, 1e-12) == 4
    assert stepping.settled_after(errors[::-1], 0.0, 1e-12) is None
    assert stepping.settled_after(errors + 1e-12, 1e-12, 1e-12) == 4
    assert stepping.settled_after(errors[2:3], 0.0, 1e-12) == 0
    with pytest.raises(ValueError, match="no phase errors"):
        stepping.settled_after([], 0.0, 1e-12)


def test_lock_vctrl_settles_where_the_float_grid_alternates():
    # The fast corner's curve in band 5 from a loop run: Newton's last steps there
    # alternate between two floats 2 uHz either side of 8.0 GHz.
    values = typical(lock_band=5, curve_vctrl_v=[0.35, 0.6, 0.85],
                     curve_hz=[7885369632.392595, 7974950576.41516, 8076267412.358414],
                     kv_low_hz_per_v=322901811.3519192, kv_mid_hz_per_v=394445862.9205386,
                     kv_high_hz_per_v=336649666.78306264, band_step_hz=92886534.29460424)
    model = stepping.Loop(values, band=5, vctrl=0.6)
    vctrl = stepping.lock_vctrl(model)
    assert model.frequency_hz(5, vctrl) == pytest.approx(F0, abs=1e-3)
