# Sampling detector bench tests

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import detector  # noqa: E402

F_OSC = 8.0e9
PERIOD = 1 / F_OSC
T_REF = 4e-9
REF_EDGE = 1e-9
EDGE = 30e-12
COARSE = np.arange(8) / (8 * F_OSC)

# wrdata prints the stop time as 9e-9, a little below REF_EDGE + 2 * T_REF in floating point
RECORD_STOP = 9e-9


def uneven_grid(stop, smallest, largest, seed=11):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(2 * stop / (smallest + largest)) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - smallest], stop)


def circular_ps(first, second):
    """Distance between two delays on the oscillator period, in ps."""
    gap = (first - second) % PERIOD
    return min(gap, PERIOD - gap) * 1e12


# lock_delay

def held_fit(lock, swing, offset):
    """Cosine and sine parts, and the rising zero, of a held curve falling through zero at lock."""
    spread = math.acos(-offset / swing)
    alpha = 2 * math.pi * F_OSC * lock - spread
    rising = (alpha - spread) / (2 * math.pi * F_OSC)
    return swing * math.cos(alpha), swing * math.sin(alpha), rising


def held_at(delays, a, b, offset):
    theta = 2 * math.pi * F_OSC * np.asarray(delays)
    return offset + a * np.cos(theta) + b * np.sin(theta)


@pytest.mark.parametrize("a, b, offset, expected_ps", [
    (0.3, 0.0, 0.0, 31.25),
    (-0.3, 0.0, 0.0, 93.75),
    (0.0, 0.3, 0.0, 62.5),
    (0.0, -0.3, 0.0, 0.0),
    (0.3, 0.0, 0.15, 125 / 3),
    (0.3, 0.0, -0.15, 125 / 6),
], ids=["cos", "minus cos", "sin", "minus sin", "cos lifted", "cos lowered"])
def test_lock_delay_of_known_curves(a, b, offset, expected_ps):
    zero, amplitude = detector.lock_delay(COARSE, held_at(COARSE, a, b, offset))
    assert 0 <= zero < PERIOD
    assert circular_ps(zero, expected_ps * 1e-12) < 0.1
    assert amplitude == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("lock_ps", [2.0, 37.5, 80.0, 123.0])
@pytest.mark.parametrize("offset", [0.08, 0.0, -0.08])
def test_lock_delay_takes_the_falling_zero_not_the_rising_one(lock_ps, offset):
    a, b, rising = held_fit(lock_ps * 1e-12, 0.35, offset)
    zero, amplitude = detector.lock_delay(list(COARSE), list(held_at(COARSE, a, b, offset)))
    assert circular_ps(zero, lock_ps * 1e-12) < 0.1
    assert circular_ps(zero, rising) > 40
    assert amplitude == pytest.approx(0.35, rel=1e-9)

    # Check that the held curve falls through the returned delay
    before, after = held_at([zero - 1e-12, zero + 1e-12], a, b, offset)
    assert before > 0 > after


@pytest.mark.parametrize("offset", [0.5, -0.5])
def test_lock_delay_rejects_a_curve_without_a_zero(offset):
    held = held_at(COARSE, 0.2, 0.2, offset)
    with pytest.raises(RuntimeError, match="never crosses zero"):
        detector.lock_delay(COARSE, held)


@pytest.mark.parametrize("delays, held, message", [
    (COARSE, held_at(COARSE, 0.3, 0, 0)[:7], "as many held values"),
    (COARSE, None, "as many held values"),
    (COARSE, np.where(np.arange(8) == 3, np.nan, held_at(COARSE, 0.3, 0, 0)), "NaN"),
    (COARSE[:2], held_at(COARSE[:2], 0.3, 0, 0), "3 needed"),
    (np.arange(8) * PERIOD, np.full(8, 0.1), "3 needed"),
    (COARSE, ["high"] * 8, "could not convert"),
], ids=["short held", "missing held", "nan", "two delays", "one phase", "text"])
def test_lock_delay_rejects_garbled_sweeps(delays, held, message):
    with pytest.raises(ValueError, match=message):
        detector.lock_delay(delays, held)


# cycle_figures

def cycle_record(pulses, vdd=1.2, stop=RECORD_STOP):
    """Record with one trapezoid pulse per (cycle, delay, width, current, held_first, held_last)."""
    time = uneven_grid(stop, 0.5e-12, 2.5e-12)
    gate = np.zeros_like(time)
    pump = np.zeros_like(time)
    held = np.full_like(time, -0.3)
    common = np.full_like(time, 0.95)
    for cycle, delay, width, current, held_first, held_last in pulses:
        rise = REF_EDGE + cycle * T_REF + delay
        shape = np.clip(np.minimum(time - rise, rise + width - time) / EDGE + 0.5, 0, 1)
        gate += shape
        pump += current * shape
        inside = (time >= rise) & (time <= rise + width)
        held[inside] = held_first + (held_last - held_first) * (time[inside] - rise) / width
        common[inside] = 0.78
    return {
        "time": time,
        "held": held,
        "common": common,
        "ipump": 0.05e-6 + pump,
        "irf": 2.4e-3 + 0.3e-3 * np.sin(2 * math.pi * F_OSC * time),
        "isspd": 0.9e-3 + 1.6e-3 * gate,
        "ipulse": vdd * gate,
    }


TWO_PULSES = [(0, 120e-12, 380e-12, 20e-6, 0.10, 0.14),
              (1, 200e-12, 450e-12, -30e-6, -0.05, -0.09)]


@pytest.mark.parametrize("vdd", [1.14, 1.26])
def test_cycle_figures_of_two_unequal_pulses(vdd):
    data = cycle_record(TWO_PULSES, vdd)
    for cycle, delay, width, current, held_first, held_last in TWO_PULSES:
        figures = detector.cycle_figures(data, cycle, vdd)
        assert figures["pulse"] == pytest.approx(width, abs=0.1e-12)
        assert figures["pulse_delay"] == pytest.approx(delay, abs=0.1e-12)
        assert figures["held"] == pytest.approx((held_first + held_last) / 2, abs=0.5e-3)
        assert figures["common"] == pytest.approx(0.78, abs=0.5e-3)

        # Count the pulse and the leakage over the whole cycle
        charge = current * width + 0.05e-6 * T_REF
        assert figures["charge"] == pytest.approx(charge, rel=1e-3)
        assert figures["irf"] == pytest.approx(2.4e-3, rel=1e-3)
        assert figures["isspd"] == pytest.approx(0.9e-3 + 1.6e-3 * width / T_REF, rel=1e-3)


@pytest.mark.parametrize("pulses, cycle", [
    (TWO_PULSES + [(1, 1.5e-9, 0.4e-9, 20e-6, 0.1, 0.1)], 1),
    (TWO_PULSES[:1], 1),
    ([(0, -0.2e-9, 0.4e-9, 20e-6, 0.1, 0.1)], 0),
    ([(0, 3.8e-9, 0.4e-9, 20e-6, 0.1, 0.1)], 0),
], ids=["two pulses", "no pulse", "high at the start", "high at the end"])
def test_cycle_figures_reject_a_cycle_without_one_pulse(pulses, cycle):
    with pytest.raises(RuntimeError, match="expected one pulse"):
        detector.cycle_figures(cycle_record(pulses), cycle, 1.2)


def test_cycle_figures_reject_garbled_records():
    data = cycle_record(TWO_PULSES)
    with pytest.raises(ValueError, match="lacks ipump"):
        detector.cycle_figures({k: v for k, v in data.items() if k != "ipump"}, 1, 1.2)
    with pytest.raises(ValueError, match="held holds .* against"):
        detector.cycle_figures(dict(data, held=data["held"][:-1]), 1, 1.2)
    with pytest.raises(ValueError, match="common holds NaN"):
        detector.cycle_figures(dict(data, common=np.where(data["time"] > 6e-9, np.nan, 0.8)), 1, 1.2)
    with pytest.raises(ValueError, match="time holds 0"):
        detector.cycle_figures({k: v[:0] for k, v in data.items()}, 1, 1.2)
    with pytest.raises(ValueError, match="cycle 2 .* not inside the record"):
        detector.cycle_figures(data, 2, 1.2)
    short = cycle_record(TWO_PULSES, stop=7.5e-9)
    with pytest.raises(ValueError, match="cycle 1 .* not inside the record"):
        detector.cycle_figures(short, 1, 1.2)


# Bench figures against a known detector

LOCK = 37e-12
SWING = 0.42
OFFSET = 0.04
PULSE_DELAY = 60e-12
PULSE = 0.4e-9
COMMON = 0.8


def known_gm(code, vctrl):
    return 24e-6 * (0.5 + code / 8) * (1 - 0.2 * (vctrl - 0.6))


def known_held(delay):
    a, b, _ = held_fit(LOCK, SWING, OFFSET)
    return float(held_at([delay], a, b, OFFSET)[0])


def fake_run_deck(workdir, name, text):
    """Answer a deck as a detector with known held curve, pulse and pump gm would."""
    if name == "gm":
        log = []
        for tag, vctrl in re.findall(r"^vout_(\S+) out_\S+ 0 dc (\S+)$", text, re.M):
            plus = float(re.search(r"^vip_%s \S+ 0 dc (\S+)$" % tag, text, re.M).group(1))
            minus = float(re.search(r"^vin_%s \S+ 0 dc (\S+)$" % tag, text, re.M).group(1))
            assert (plus + minus) / 2 == pytest.approx(COMMON, abs=1e-6)
            code = sum(1 << bit for bit in range(3)
                       if re.search(r"^v%strim%d \S+ 0 dc \{vdd\}$" % (tag, bit), text, re.M))
            log.append("i(vout_%s) = %.9e" % (tag, known_gm(code, float(vctrl)) * (plus - minus)))
        return "\n".join(log) + "\n"

    # Write two cycles of the phase deck's record
    delay = float(re.match(r"\* detector at (\S+) ps", text).group(1)) * 1e-12
    time = np.arange(1801) * 5e-12
    gate = np.zeros_like(time)
    for cycle in range(2):
        rise = REF_EDGE + cycle * T_REF + PULSE_DELAY
        gate += np.clip(np.minimum(time - rise, rise + PULSE - time) / EDGE + 0.5, 0, 1)
    held = np.full_like(time, known_held(delay))

    # Source -gm times the held difference, as the pump's inp takes hold_n
    columns = [time, held, np.full_like(time, COMMON), -known_gm(4, 0.6) * held * gate,
               np.full_like(time, 2.4e-3), np.full_like(time, 2.8e-3), 1.2 * gate]
    np.savetxt(Path(workdir) / (name + ".txt"), np.column_stack(columns), fmt="%.9e",
               header="time held common ipump irf isspd ipulse", comments="")
    return ""


def bench_figures(capsys):
    detector.main()
    printed = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}


def test_bench_figures_of_a_known_detector(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setattr(detector, "run_deck", fake_run_deck)
    figures = bench_figures(capsys)

    assert figures["lock_delay_ps"] == pytest.approx(LOCK * 1e12, abs=0.1)
    assert figures["pulse_ns"] == pytest.approx(PULSE * 1e9, abs=1e-4)
    assert figures["pulse_delay_ps"] == pytest.approx(PULSE_DELAY * 1e12, abs=0.1)
    assert figures["held_common_v"] == pytest.approx(COMMON, abs=1e-6)
    assert figures["follower_ma"] == pytest.approx(1.2, rel=1e-6)
    assert figures["sspd_vdd_ma"] == pytest.approx(2.8, rel=1e-6)

    # Take the gain from the same five points, since the fit over 40 ps sits below the slope at the zero
    steps = np.array(detector.FINE_PS) * 1e-12
    phases = 2 * math.pi * F_OSC * steps
    slope = np.polyfit(phases, [known_held(LOCK + step) for step in steps], 1)[0]
    assert slope < 0
    assert figures["gain_v_per_rad"] == pytest.approx(-slope, rel=1e-3)

    # Check every pump gm and that both Kd figures agree
    for name, code, vctrl in [("gm_us", 4, 0.6), ("gm_code0_us", 0, 0.6), ("gm_code7_us", 7, 0.6),
                              ("gm_vctrl_low_us", 4, 0.25), ("gm_vctrl_high_us", 4, 0.95)]:
        assert figures[name] == pytest.approx(known_gm(code, vctrl) * 1e6, rel=1e-6), name
    kd = -slope * known_gm(4, 0.6) * PULSE / T_REF * 1e6
    assert figures["kd_ua_per_rad"] == pytest.approx(kd, rel=1e-3)
    assert figures["kd_charge_ua_per_rad"] == pytest.approx(kd, rel=1e-2)


def test_bench_stops_on_a_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(detector, "run_deck", lambda workdir, name, text: "")
    with pytest.raises(ValueError, match="no such file"):
        detector.main()
    assert " = " not in capsys.readouterr().out
