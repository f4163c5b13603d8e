# Lock bench tests

import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import loop  # noqa: E402

F_OSC = 8.0e9
T_OSC = 1 / F_OSC


# Detector zero from the run's held samples

def held_run(zero, cycles=30):
    """Held samples that fall through zero at a phase error of zero, each held during its pulse."""
    edges = 50e-9 + np.arange(cycles) * 4e-9
    errors = zero - 27e-12 * 0.85 ** np.arange(cycles)
    time = np.arange(49e-9, edges[-1] + 2e-9, 5e-12)
    held = np.zeros_like(time)
    for edge, error in zip(edges, errors):
        held[(time >= edge + 0.3e-9) & (time < edge + 1.2e-9)] = 0.3 * np.sin(2 * np.pi * F_OSC * (zero - error))
    return time, held, edges, errors


@pytest.mark.parametrize("zero", [-25e-12, 3e-12, 40e-12])
def test_held_zero_of_a_known_detector(zero):
    time, held, edges, errors = held_run(zero)
    assert loop.held_zero(time, held, edges, errors, 0.7e-9, 0.4e-9) == pytest.approx(zero, abs=0.1e-12)


def test_held_zero_counts_the_pedestal():
    # A pedestal of a tenth of the swing moves the zero by asin(0.1) of the period, later
    time, held, edges, errors = held_run(-25e-12)
    shifted = loop.held_zero(time, held + 0.03, edges, errors, 0.7e-9, 0.4e-9)
    assert shifted - (-25e-12) == pytest.approx(math.asin(0.1) / (2 * np.pi * F_OSC), abs=0.1e-12)


def test_held_zero_needs_samples_in_the_pulse():
    time, held, edges, errors = held_run(-25e-12)
    with pytest.raises(loop.RunFailed, match="no samples"):
        loop.held_zero(time, held, edges, errors, 0.7e-9, 1e-12)


# Start of the lock run from the probe

def held_probe(kv=440e6, delay=20e-12, held=0.6):
    """A probe whose tank runs at 8 GHz at the vctrl it held."""
    crossings = np.arange(1, 480) * T_OSC + 3e-12
    return {"edge_delay": delay, "held": held, "crossings": crossings, "kv": kv}


def test_lock_start_places_the_edge_ahead_of_the_zero():
    probed = held_probe()
    edge, source = loop.lock_start(probed, 0.6, -37e-12)
    assert source == pytest.approx(edge - probed["edge_delay"])
    assert edge < loop.QUIET - 0.1e-9

    # At the probe's vctrl the crossings stay put, so the error at the edge is the one asked for
    crossings = probed["crossings"]
    nearest = crossings[np.abs(crossings - edge).argmin()]
    assert nearest - edge == pytest.approx(-37e-12, abs=0.05e-12)

    # A late start is placed as exactly
    late, _ = loop.lock_start(probed, 0.6, 20e-12)
    nearest = crossings[np.abs(crossings - late).argmin()]
    assert nearest - late == pytest.approx(20e-12, abs=0.05e-12)


def test_lock_start_moves_the_crossings_earlier_for_a_higher_vctrl():
    probed = held_probe()
    low, _ = loop.lock_start(probed, 0.58, -37e-12)
    high, _ = loop.lock_start(probed, 0.585, -37e-12)

    # 5 mV at 440 MHz/V over the quiet time moves the crossings by 2.2 MHz x QUIET x 125 ps
    shift = (low - high) % T_OSC
    assert shift == pytest.approx(0.005 * 440e6 * loop.QUIET * T_OSC, rel=0.15)


def test_deck_holds_the_filter_until_the_release():
    text = loop.deck("header", "cells", 9, 0.545, loop.pulse(50e-9, 2), 60e-9, "x.data", ["v(vdd)"],
                     c1=0.547, release=49.4e-9)
    assert "vhold_v hold_v 0 dc 0.545000" in text and "vhold_c hold_c 0 dc 0.547000" in text
    assert "shold_v hold_v xpll.vctrl release 0 hold_switch" in text
    assert "pwl(0 1 4.94e-08 1 4.941e-08 0)" in text
    assert "hold_switch" not in loop.deck("header", "cells", 9, 0.545, loop.pulse(1e-9, 2), 5e-9, "x.data",
                                          ["v(vdd)"])

    # The split form's phase is held by the same release
    split_deck = loop.deck("header", "cells", 9, 0.545, loop.pulse(50e-9, 2), 60e-9, "x.data", ["v(vdd)"],
                           release=19.5e-9, top="split.spice", cell="pll_split", extra=loop.PHASE_HOLD)
    assert "sosc xpll.osc_adv 0 release 0 hold_switch" in split_deck and ".model hold_switch sw" in split_deck
    assert "xpll vdd33 " in split_deck and " pll_split\n" in split_deck


def test_deck_takes_the_step_ceiling_it_is_given():
    whole = loop.deck("header", "cells", 9, 0.545, loop.pulse(50e-9, 2), 60e-9, "x.data", ["v(vdd)"])
    split_deck = loop.deck("header", "cells", 9, 0.545, loop.pulse(50e-9, 2), 60e-9, "x.data", ["v(vdd)"],
                           ceiling=loop.SPLIT_STEP_CEILING)
    assert "tran 1p 6e-08 0 2.5e-12\n" in whole
    assert "tran 1p 6e-08 0 5e-12\n" in split_deck


# Plan from a model

def fake_stepping(fast=0.7, slow=0.985, slow_per_volt=4e-9, slow_bias=1.5e-12, cancel=-1.5e-12 / 4e-9):
    """A model whose slow mode grows with the C1 offset, and which names the offset that cancels it."""

    class Loop:
        def __init__(self, params, band, vctrl, vc1=None, phase_rad=0.0, trim=4, grid_s=4e-9):
            self.start = phase_rad / (2 * math.pi * F_OSC)
            self.offset = (vctrl if vc1 is None else vc1) - vctrl
            self.lock = 0.0
            self.edges = []

        def anchor(self, vctrl_v, phase_rad):
            self.lock = phase_rad / (2 * math.pi * F_OSC)

        def advance(self, until_s, reference_edges):
            step = self.start - self.lock
            tail = slow_bias + slow_per_volt * self.offset
            for k, edge in enumerate(reference_edges):
                error = self.lock + (step - tail) * fast ** k + tail * slow ** k
                self.edges.append((edge, error))
            return []

    def slow_mode_vc1(params, start_error_s, vctrl, anchor=None):
        return vctrl + cancel

    return types.SimpleNamespace(Loop=Loop, slow_mode_vc1=slow_mode_vc1)


def test_plan_counts_the_cycles_with_and_without_the_offset():
    offset, needed, plain = loop.plan(fake_stepping(), {}, 9, 0.6, -19e-12, 5e-12)
    assert offset == pytest.approx(-1.5e-12 / 4e-9)

    # The fast pole alone needs ln(1 ps / 24 ps) / ln 0.7 edges; the plain step waits for the slow one
    assert needed == math.ceil(math.log(1e-12 / 24e-12) / math.log(0.7))
    assert plain == math.ceil(math.log(1e-12 / 1.5e-12) / math.log(0.985))
    assert plain > 2 * needed

    # An offset of the wrong sign doubles the tail
    _, wrong, _ = loop.plan(fake_stepping(cancel=1.5e-12 / 4e-9), {}, 9, 0.6, -19e-12, 5e-12)
    assert wrong == math.ceil(math.log(1e-12 / 3e-12) / math.log(0.985))


def test_plan_wraps_the_start_to_the_nearest_cycle():
    seen = []
    stepping = fake_stepping()
    stepping.slow_mode_vc1 = lambda params, start, vctrl, anchor=None: seen.append(start) or vctrl
    loop.plan(stepping, {}, 9, 0.6, -19e-12 + T_OSC, 5e-12)
    assert seen[0] == pytest.approx(-19e-12)


def test_plan_fails_when_the_model_never_settles():
    with pytest.raises(loop.RunFailed, match="does not settle"):
        loop.plan(fake_stepping(fast=-1.0), {}, 9, 0.6, -19e-12, 5e-12)


def test_step_parameters_fill_only_what_the_step_ignores():
    measured = {name: 1.0 for name in loop.NEEDS}
    filled = loop.step_parameters(measured)
    assert {name: filled[name] for name in loop.NEEDS} == measured
    assert filled["window_low_v"] < 0 < filled["window_high_v"]
    del measured["kd_a_per_rad"]
    with pytest.raises(loop.RunFailed, match="kd_a_per_rad"):
        loop.step_parameters(measured)


def test_model_errors_count_every_edge():
    errors = loop.model_errors(fake_stepping(), {}, 9, 0.6, 0.6, 10e-12, 0.6, 2e-12, 40)
    assert errors.size == 40
    assert errors[0] == pytest.approx(10e-12)
    assert errors[-1] == pytest.approx(2e-12 + 1.5e-12 * 0.985 ** 39, abs=1e-15)


# Run cost from the log

def test_cost_reads_the_log_and_rejects_a_garbled_one():
    log = "Transient analysis time = 1187.25\n...\nNo. of Data Rows : 123200\n"
    assert loop.cost(log) == (1187.25, 123200)
    with pytest.raises(loop.RunFailed, match="no analysis time"):
        loop.cost("No. of Data Rows : 12\n")


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["loop.py"])
    with pytest.raises(SystemExit) as stop:
        loop.main()
    assert stop.value.code == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# Comparison with the run

def printed(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("loop"))}


def compare_run(capsys, errors, settled=True, slips=0, **fake):
    found = {"errors": np.asarray(errors), "slips": slips, "hold_error": 0.0, "hold_vctrl": 0.6,
             "start_vctrl": 0.6, "start_c1": 0.6}
    loop.compare(fake_stepping(**fake), {}, 9, found, settled)
    return printed(capsys.readouterr().out)


def test_compare_gives_the_agreement_over_the_whole_settled_run(capsys):
    model = fake_stepping(slow_bias=0.0)
    cycles = 48
    model_errors = loop.model_errors(model, {}, 9, 0.6, 0.6, -30e-12, 0.6, 0.0, cycles)

    # A run that ends 3 ps off the model is 10% of a 30 ps step, wherever it happens
    late = model_errors.copy()
    late[-1] += 3e-12
    assert compare_run(capsys, late, slow_bias=0.0)["step_error_pct"] == pytest.approx(10, rel=1e-3)
    early = model_errors.copy()
    early[1] -= 3e-12
    assert compare_run(capsys, early, slow_bias=0.0)["step_error_pct"] == pytest.approx(10, rel=1e-3)

    # The split form looks at the first cycles only
    figures = compare_run(capsys, late, settled=False, slow_bias=0.0)
    assert figures["step_error_pct"] == pytest.approx(0, abs=1e-9)


def test_compare_shows_the_plain_step_tail(capsys):
    errors = loop.model_errors(fake_stepping(), {}, 9, 0.6, 0.6, -30e-12, 0.6, 0.0, 60)
    figures = compare_run(capsys, errors)
    tail = 1.5e-12 * 0.985 ** np.arange(44, 60)
    assert figures["model_plain_remaining_error_ps"] == pytest.approx(tail.max() * 1e12, rel=0.01)
    assert figures["model_remaining_error_ps"] == pytest.approx(tail.max() * 1e12, rel=0.01)

    # The tail's slope over the hold window is the frequency error, with and without the preset
    slope = np.polyfit(np.arange(16) * 4e-9, tail, 1)[0]
    assert figures["model_plain_frequency_error_hz"] == pytest.approx(abs(slope) * F_OSC, rel=0.01)
    assert figures["model_frequency_error_hz"] == pytest.approx(abs(slope) * F_OSC, rel=0.01)


def test_hold_frequency_error_of_a_known_slope():
    # 1 MHz fast moves each crossing 0.5 ps earlier a reference cycle
    errors = 10e-12 - 0.5e-12 * np.arange(16)
    assert loop.hold_frequency_error(errors) == pytest.approx(1e6, rel=1e-6)
    assert loop.hold_frequency_error(errors[::-1]) == pytest.approx(1e6, rel=1e-6)
    with pytest.raises(loop.RunFailed, match="no slope"):
        loop.hold_frequency_error(errors[:1])


def test_compare_gives_no_agreement_for_a_run_that_slipped(capsys):
    errors = loop.model_errors(fake_stepping(), {}, 9, 0.6, 0.6, -30e-12, 0.6, 0.0, 40)
    figures = compare_run(capsys, errors, slips=1)
    assert "step_error_pct" not in figures
    assert "model_remaining_error_ps" in figures


# Lock point from the settled curve

def straight_curve():
    params = {name: 1.0 for name in loop.NEEDS}
    params |= {"lock_band": 8, "band_step_hz": 80e6, "curve_vctrl_v": [0.35, 0.6, 0.85],
               "curve_hz": [7.9e9, 8.0e9, 8.1e9], "kv_low_hz_per_v": 400e6, "kv_mid_hz_per_v": 400e6,
               "kv_high_hz_per_v": 400e6, "q_phase_rad": list(np.linspace(0, 2 * np.pi, 16, endpoint=False)),
               "q_charge_c": list(1e-15 * np.sin(np.linspace(0, 2 * np.pi, 16, endpoint=False) - 0.3)),
               "lock_phase_rad": 0.3, "kd_a_per_rad": 1e-6, "pulse_s": 1e-9, "delay_s": 2e-9,
               "r_ohm": 1e4, "c1_f": 40e-12, "c2_f": 1.5e-12}
    return loop.step_parameters(params)


def test_lock_point_in_the_lock_band_and_its_neighbour():
    stepping = loop.load_model()
    kv, vlock = loop.lock_point(stepping, straight_curve(), 8)
    assert (kv, vlock) == (pytest.approx(400e6), pytest.approx(0.6, abs=1e-6))

    # One band up runs 80 MHz higher, so 8.0 GHz lies 0.2 V lower
    _, higher = loop.lock_point(stepping, straight_curve(), 9)
    assert higher == pytest.approx(0.4, abs=1e-6)


def test_trace_holds_the_model_beside_the_run(tmp_path):
    path = tmp_path / "lock.csv"
    loop.write_trace(path, [50e-9, 54e-9], [-20e-12, -15e-12], np.array([-20e-12, -14e-12]))
    assert path.read_text().splitlines() == ["time_ns,error_ps,model_ps", "50.0000,-20.0000,-20.0000",
                                             "54.0000,-15.0000,-14.0000"]
    loop.write_trace(path, [50e-9], [-20e-12])
    assert path.read_text().splitlines() == ["time_ns,error_ps", "50.0000,-20.0000"]


# Probe of the whole deck

def write_probe(folder, frequency, kv=440e6, zero=-21e-12):
    """A probe record whose tank follows vctrl with gain kv, vctrl held then rising, and a held sample."""
    time = np.arange(0, loop.QUIET + loop.PROBE_CYCLES * loop.TREF + 0.2e-9, 2.5e-12)
    split = np.zeros_like(time)
    control = 0.58 + np.where(time > loop.QUIET, 1e4 * (time - loop.QUIET), 0.0)

    # Reference edges 20 ps after each period starts, rising over 30 ps
    edge = loop.QUIET + 20e-12
    since = (time - edge + loop.TREF / 2) % loop.TREF - loop.TREF / 2
    reference = np.where((time > edge - loop.TREF / 2) & (since < 1e-9), np.clip(since / 30e-12 + 0.5, 0, 1), 0.0)
    at_edge = float(np.interp(edge, time, control))
    rate = frequency + kv * (control - at_edge)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(np.diff(time) * (rate[1:] + rate[:-1]) / 2)))
    tank = 0.6 * np.sin(phase)

    # Hold a sample that falls through zero where the tank crosses at the edge plus zero
    held = 0.3 * np.sin(phase)
    edges = edge + np.arange(loop.PROBE_CYCLES + 1) * loop.TREF
    errors = loop.measure.phase_errors_s(edges, loop.measure.rising_crossings(time, tank))
    for start, error in zip(edges, errors):
        held[(time >= start + 0.3e-9) & (time < start + loop.TREF)] = 0.3 * np.sin(2 * np.pi * 8e9 * (zero - error))
    columns = {"v(xpll.tank_p)": 0.9 + tank / 2, "v(xpll.tank_n)": 0.9 - tank / 2, "v(ref_in)": 1.2 * reference,
               "v(xpll.vctrl)": control, "v(xpll.xfilt.nz)": control - split,
               "v(xpll.hold_p)": 0.3 + held / 2, "v(xpll.hold_n)": 0.3 - held / 2, "v(vdd)": np.full_like(time, 1.2)}
    names = ["time"] + loop.PROBED
    table = np.column_stack([time] + [columns[name] for name in loop.PROBED])
    np.savetxt(folder / "probe.data", table, fmt="%.12e", header=" ".join(names), comments="")
    return edge, at_edge


def test_probe_reads_the_preset_and_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.spice, "run", lambda text, folder, name: "")
    edge, at_edge = write_probe(tmp_path, 7.99e9)
    probed = loop.probe("header", "cells", tmp_path, 9, 0.58, 440e6, 0.7e-9, 0.4e-9)

    # 10 MHz low at the first edge's vctrl asks for 10 MHz / Kv more
    assert probed["corrected"] == pytest.approx(at_edge + 10e6 / 440e6, abs=0.05e-3)
    assert probed["sampling_hz"] == pytest.approx(7.99e9, rel=5e-6)
    assert probed["edge_delay"] == pytest.approx(20e-12, abs=1e-12)
    assert probed["held"] == 0.58
    assert probed["zero"] == pytest.approx(-21e-12, abs=0.2e-12)
    assert probed["amplitude"] == pytest.approx(0.3, rel=0.01)
    assert probed["common"] == pytest.approx(0.9, abs=1e-3)

    # A gain read twice too high halves the correction
    doubled = loop.probe("header", "cells", tmp_path, 9, 0.58, 880e6, 0.7e-9, 0.4e-9)
    assert doubled["corrected"] - at_edge == pytest.approx((probed["corrected"] - at_edge) / 2, rel=0.05)


def test_probe_fails_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.spice, "run", lambda text, folder, name: "")
    with pytest.raises(ValueError, match="no such file"):
        loop.probe("header", "cells", tmp_path, 9, 0.58, 440e6, 0.7e-9, 0.4e-9)


# Oscillator drift before and during the run

def test_fit_drift_of_a_known_settling():
    times = np.arange(16e-9, 50e-9, 4e-9)
    frequencies = 8.0e9 + 7.8e6 * np.exp(-times / 27e-9)
    amplitude, tau = loop.fit_drift(times, frequencies)
    assert amplitude == pytest.approx(7.8e6, rel=0.02)
    assert tau == pytest.approx(27e-9, rel=0.02)

    # A rising frequency gives a negative amplitude
    amplitude, _ = loop.fit_drift(times, 8.0e9 - 3e6 * np.exp(-times / 40e-9))
    assert amplitude == pytest.approx(-3e6, rel=0.02)
    with pytest.raises(loop.RunFailed, match="four windows"):
        loop.fit_drift(times[:3], frequencies[:3])


def test_drift_after_is_zero_at_the_reference_time():
    drift = loop.drift_after((7.8e6, 27e-9), 50e-9, 200e-9)
    assert drift(150e-9) == pytest.approx(0.0, abs=1e-6)
    assert drift(0.0) == pytest.approx(7.8e6 * (math.exp(-50 / 27) - math.exp(-200 / 27)))


def test_settled_preset_places_the_lock_past_the_drift():
    kv, amplitude, tau = 400e6, 2e6, 25e-9
    vlock, at_edge = loop.settled_preset({"corrected": 0.55, "drift": (amplitude, tau)}, kv)
    read_at = loop.QUIET + (loop.PROBE_CYCLES + 1) / 2 * loop.TREF
    # The frequency falls, so the settled loop needs more vctrl than the probe read
    assert vlock == pytest.approx(0.55 + amplitude * math.exp(-read_at / tau) / kv)
    # At the first edge the drift still to come stands in for the difference
    assert kv * (vlock - at_edge) == pytest.approx(amplitude * math.exp(-loop.QUIET / tau))
    assert loop.settled_preset({"corrected": 0.55, "drift": (0.0, tau)}, kv) == (0.55, 0.55)


def test_model_errors_follow_a_drift_with_the_detector_silent():
    params = straight_curve()
    params["q_charge_c"] = list(np.asarray(params["q_charge_c"]) * 1e-9)
    stepping = loop.load_model()
    steady = loop.model_errors(stepping, params, 8, 0.6, 0.6, 0.0, 0.6, 0.0, 10)
    assert np.ptp(steady) < 1e-16

    # 1 MHz fast moves each crossing earlier by 1 MHz x 4 ns x 125 ps a cycle
    fast = loop.model_errors(stepping, params, 8, 0.6, 0.6, 0.0, 0.6, 0.0, 10, drift=lambda since: 1e6)
    assert np.diff(fast) == pytest.approx(np.full(9, -1e6 * 4e-9 / 8e9), rel=1e-3)


def test_probe_without_a_zero_leaves_it_to_the_detector_curve(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.spice, "run", lambda text, folder, name: "")
    write_probe(tmp_path, 7.99e9)

    # Make every held sample sit on a pedestal above its swing, so no zero exists
    data = np.loadtxt(tmp_path / "probe.data", skiprows=1)
    names = ["time"] + loop.PROBED
    data[:, names.index("v(xpll.hold_p)")] += 0.5
    np.savetxt(tmp_path / "probe.data", data, fmt="%.12e", header=" ".join(names), comments="")
    probed = loop.probe("header", "cells", tmp_path, 9, 0.58, 440e6, 0.7e-9, 0.4e-9)
    assert probed["zero"] is None
    assert probed["sampling_hz"] == pytest.approx(7.99e9, rel=5e-6)


def test_plan_with_a_drift_puts_the_hold_window_on_the_lock():
    # A detector of about 0.86 uA/rad, as at typical, so that the slowest mode is real
    params = straight_curve()
    params["q_charge_c"] = list(np.asarray(params["q_charge_c"]) * 3.44)
    stepping = loop.load_model()
    lock = 0.3 / (2 * math.pi * 8e9)
    drift = loop.drift_after((3e6, 25e-9), 50e-9, math.inf)
    at_edge = 0.6 - 3e6 * math.exp(-2) / 400e6
    offset, _, _ = loop.plan(stepping, params, 8, 0.6, lock - 30e-12, lock, at_edge, drift)
    errors = loop.model_errors(stepping, params, 8, at_edge, 0.6 + offset, lock - 30e-12, 0.6, lock,
                               loop.MIN_CYCLES, drift)
    assert errors[-loop.HOLD_CYCLES:].mean() == pytest.approx(lock, abs=0.05e-12)

    # The linearised step alone leaves the drift's share of the slow mode
    plain, _, _ = loop.plan(stepping, params, 8, 0.6, lock - 30e-12, lock)
    assert abs(plain - offset) > 0.1e-3


# Swing of the tank

def test_swing_of_a_known_sine():
    time = np.arange(0, 10e-9, 2e-12)
    positive = 1.1 + 0.2 * np.sin(2 * np.pi * 8e9 * time)
    negative = 1.1 - 0.2 * np.sin(2 * np.pi * 8e9 * time)
    amplitude, common = loop.swing(time, positive, negative, 2e-9, 9e-9)
    assert amplitude == pytest.approx(0.2, rel=2e-3)
    assert common == pytest.approx(1.1, abs=1e-6)
    with pytest.raises(loop.RunFailed, match="too few samples"):
        loop.swing(time, positive, negative, 2e-9, 2.01e-9)


# Agreement over the whole deck's lock run in the split form

def lock_found(errors, hold_error, slips=0):
    figures = {"start_error_ps": abs(errors[0] - hold_error) * 1e12}
    return {"name": "lock", "figures": figures, "errors": np.asarray(errors), "hold_error": hold_error,
            "hold_vctrl": 0.6, "start_vctrl": 0.6, "start_c1": 0.6, "slips": slips}


CHECKED = {"hold": 4e-12, "lock_vctrl": 0.6, "hold_time": 7e-8}


def test_lock_agreement_of_a_run_off_the_model_either_way(capsys):
    model = fake_stepping(slow_bias=0.0)
    anchor = 4e-12
    errors = loop.model_errors(model, {}, 9, 0.6, 0.6, anchor - 30e-12, 0.6, anchor, 31)

    # A run 3 ps off the model at one edge is 10% of a 30 ps step, either way
    for shift in (3e-12, -3e-12):
        late = errors.copy()
        late[12] += shift
        modelled = loop.lock_agreement(model, {}, 9, lock_found(late, anchor), CHECKED, None)
        figures = printed(capsys.readouterr().out)
        assert figures["step_error_pct"] == pytest.approx(10, rel=1e-3)
        assert figures["lock_edges"] == 31
        assert modelled.size == 31


def test_lock_agreement_is_anchored_at_the_hold_of_run_check():
    anchors = []

    class Loop:
        def __init__(self, params, band, vctrl, vc1=None, phase_rad=0.0, trim=4, grid_s=4e-9):
            self.edges = []

        def anchor(self, vctrl_v, phase_rad):
            anchors.append((vctrl_v, phase_rad / (2 * math.pi * F_OSC)))

        def advance(self, until_s, reference_edges):
            self.edges += [(edge, anchors[-1][1]) for edge in reference_edges]

    model = types.SimpleNamespace(Loop=Loop)
    errors = np.full(31, 4e-12)
    errors[0] = -26e-12
    loop.lock_agreement(model, {}, 9, lock_found(errors, 4e-12), {**CHECKED, "lock_vctrl": 0.617}, None)
    assert anchors[-1] == pytest.approx((0.617, 4e-12))


def test_lock_agreement_refuses_a_slipped_run():
    model = fake_stepping(slow_bias=0.0)
    errors = loop.model_errors(model, {}, 9, 0.6, 0.6, -26e-12, 0.6, 4e-12, 31)
    with pytest.raises(loop.RunFailed, match="slipped"):
        loop.lock_agreement(model, {}, 9, lock_found(errors, 4e-12, slips=1), CHECKED, None)


def test_compare_without_agreement_prints_only_the_remaining_errors(capsys):
    errors = loop.model_errors(fake_stepping(), {}, 9, 0.6, 0.6, -30e-12, 0.6, 0.0, 60)
    found = {"errors": errors, "slips": 0, "hold_error": 0.0, "hold_vctrl": 0.6, "start_vctrl": 0.6,
             "start_c1": 0.6}
    loop.compare(fake_stepping(), {}, 9, found, True, run="settle", agreement=False)
    figures = printed(capsys.readouterr().out)
    assert "step_error_pct" not in figures
    assert "model_frequency_error_hz" in figures


def test_split_form_reads_the_rows_from_their_runs(monkeypatch, capsys, tmp_path):
    model = fake_stepping(slow_bias=0.0)
    anchor = 4e-12
    errors = loop.model_errors(model, {}, 9, 0.6, 0.6, anchor - 30e-12, 0.6, anchor, 31)
    locked = lock_found(errors, anchor)
    locked.update(figures={"start_error_ps": 31.0}, edges=50e-9 + np.arange(31) * 4e-9, zero=anchor)
    settled = {"name": "settle", "figures": {"start_error_ps": 22.0, "hold_error_ps": 0.1,
                                             "frequency_error_hz": 1.2e4, "settle_ns": 300.0},
               "slips": 0, "zero": anchor, "hold_error": anchor, "start_vctrl": 0.6, "start_c1": 0.6,
               "hold_vctrl": 0.6, "edges": np.zeros(3), "errors": np.zeros(3)}
    checked = {"name": "check", "modulation": 1e-13, "spur": -60.0, "core": 1e-3, "regulated": 2e-2,
               "supply33": 6e-2, **CHECKED, "check_frequency_hz": 8.0001e9}
    placed = []

    def lock_run(*args, hold=None):
        placed.append((args[7], hold))
        return locked, (2.0, 20)

    monkeypatch.setattr(loop, "lock_check", lambda *args: (checked, (1.0, 10)))
    monkeypatch.setattr(loop, "lock_run", lock_run)
    monkeypatch.setattr(loop, "lock_start", lambda probed, vctrl, start: (5e-8 + start, 4.9e-8 + start))
    monkeypatch.setattr(loop, "plan", lambda *args: (2e-3, 40, 150))
    monkeypatch.setattr(loop, "settling_run", lambda *args: (settled, 150, 166, (3.0, 30)))
    monkeypatch.setattr(loop, "compare", lambda *args, **kwargs: np.zeros(3))
    monkeypatch.setattr(loop, "report_check", lambda *args: None)
    monkeypatch.setattr(loop, "write_trace", lambda *args: None)
    monkeypatch.setattr(loop, "drift_after", lambda *args: None)
    probed = {"drift": (0.0, 15e-9)}
    loop.split_form("", "", tmp_path, model, {}, 9, 4e8, 0.6, probed, -1e-12, anchor, 0.6, 0.6)
    figures = printed(capsys.readouterr().out)

    # Run lock starts 30 ps before the hold of run check, for 30 cycles, folded about it
    (edge, source, c1, cycles), hold = placed[0]
    assert edge == pytest.approx(5e-8 + 4e-12 - 30e-12)
    assert (c1, cycles, hold) == (pytest.approx(0.602), 30, 4e-12)
    assert figures["start_error_ps"] == pytest.approx(31.0)
    assert figures["frequency_error_hz"] == pytest.approx(1.2e4)
    assert figures["hold_error_ps"] == pytest.approx(0.1)
    assert figures["check_hold_ps"] == pytest.approx(4.0)
    assert figures["check_hold_from_zero_ps"] == pytest.approx(5.0)
    assert figures["check_frequency_error_hz"] == pytest.approx(1e5, rel=1e-3)
    assert figures["step_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["cycles"] == 166
    assert "lock_frequency_error_hz" not in figures


# Hold of run check

def check_record(hold, frequency=8e9, skip_kick=0.0):
    """A check run relaxing towards a hold, its filter charged by a known detector, vctrl off lock."""
    edges = 50e-9 + np.arange(11) * 4e-9
    errors = hold - 6e-12 * 0.9 ** np.arange(11)
    shape = np.sin(2 * np.pi * F_OSC * (errors - hold))
    charges = 0.3e-15 * shape[:-1]
    charges[0] += skip_kick
    c1, c2 = 40e-12, 1.5e-12
    node = 0.6 + np.concatenate([[0.0], np.cumsum(charges)]) / (c1 + c2)
    time = np.linspace(49e-9, edges[-1] + 1e-9, 20001)
    return {
        "edges": edges, "errors": errors, "time": time, "control": np.interp(time, edges, node),
        "node": np.interp(time, edges, node), "crossings": np.arange(-10, 800) / frequency + 49e-9,
    }, {"c1_f": c1, "c2_f": c2, "q_phase_rad": list(np.linspace(0, 2 * np.pi, 64, endpoint=False)),
        "q_charge_c": list(1e-15 * np.sin(np.linspace(0, 2 * np.pi, 64, endpoint=False) - 1.0))}


@pytest.mark.parametrize("hold", [-48.87e-12, 2e-12])
def test_hold_point_where_the_filter_takes_no_charge(hold):
    found, params = check_record(hold, skip_kick=0.5e-15)
    point = loop.hold_point(found, params, 400e6)
    assert point["hold"] == pytest.approx(hold, abs=0.05e-12)
    assert point["hold_time"] == pytest.approx(50e-9 + 24e-9)


@pytest.mark.parametrize("frequency, vctrl", [(8.0004e9, 0.599), (7.9996e9, 0.601)])
def test_hold_point_lock_vctrl_corrects_the_frequency_either_way(frequency, vctrl):
    found, params = check_record(1e-12, frequency)
    found["control"] = np.full_like(found["time"], 0.6)
    point = loop.hold_point(found, params, 400e6)
    assert point["lock_vctrl"] == pytest.approx(vctrl, abs=2e-6)
    assert point["check_mean_vctrl"] == pytest.approx(0.6)


def test_hold_point_fails_on_a_flat_charge():
    found, params = check_record(1e-12)
    found["node"] = np.full_like(found["time"], 0.6)
    found["control"] = found["node"]
    with pytest.raises(loop.split.SplitFailed, match="falls|fits"):
        loop.hold_point(found, params, 400e6)


# Operating point retry

def test_a_failed_operating_point_runs_again_with_more_gmin(monkeypatch, tmp_path, capsys):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        if len(decks) == 1:
            (folder / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
            raise loop.spice.SimulationFailed("op")
        return "log"

    monkeypatch.setattr(loop.spice, "run", run)
    assert loop.run_deck(".options klu gmin=1e-11\n", tmp_path, "probe") == "log"
    assert decks == [".options klu gmin=1e-11\n", ".options klu gmin=1e-10\n"]
    assert "runs again with gmin=1e-10" in capsys.readouterr().out


def test_other_failures_are_not_run_again(monkeypatch, tmp_path):
    def run(text, folder, name):
        (folder / f"{name}.log").write_text("Error: measure fs1b out of interval\n")
        raise loop.spice.SimulationFailed("measure")

    monkeypatch.setattr(loop.spice, "run", run)
    with pytest.raises(loop.spice.SimulationFailed):
        loop.run_deck(".options klu gmin=1e-11\n", tmp_path, "probe")
