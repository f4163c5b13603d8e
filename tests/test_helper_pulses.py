# Helper pulse measurement

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import helper_pulses  # noqa: E402
from helper_pulses import MeasurementFailed  # noqa: E402

PS = 1e-12


def bisect(threshold, bracket, rounds):
    """Run the bookkeeping against a known step at threshold."""
    for points in rounds:
        widths = helper_pulses.interior(bracket, points)
        bracket = helper_pulses.narrow(bracket, widths, [width >= threshold for width in widths])
    return bracket


# Bisection bookkeeping

def test_interior_splits_the_bracket_evenly():
    widths = helper_pulses.interior((100 * PS, 130 * PS), 5)
    assert widths == pytest.approx([105 * PS, 110 * PS, 115 * PS, 120 * PS, 125 * PS])


def test_narrow_keeps_the_step_between_its_ends():
    widths = [105 * PS, 110 * PS, 115 * PS, 120 * PS, 125 * PS]
    assert helper_pulses.narrow((100 * PS, 130 * PS), widths, [False, False, True, True, True]) == \
        pytest.approx((110 * PS, 115 * PS))
    assert helper_pulses.narrow((100 * PS, 130 * PS), widths, [False] * 5) == pytest.approx((125 * PS, 130 * PS))
    assert helper_pulses.narrow((100 * PS, 130 * PS), widths, [True] * 5) == pytest.approx((100 * PS, 105 * PS))


def test_narrow_reads_widths_in_any_order():
    widths = [125 * PS, 105 * PS, 115 * PS]
    assert helper_pulses.narrow((100 * PS, 130 * PS), widths, [True, False, True]) == \
        pytest.approx((105 * PS, 115 * PS))


def test_rounds_reach_one_picosecond_around_a_known_step():
    widths = helper_pulses.FIRST_GRID
    bracket = helper_pulses.first_bracket(widths, [width >= 147.3 * PS for width in widths], "test")
    assert bracket == pytest.approx((120 * PS, 180 * PS))
    lo, hi = bisect(147.3 * PS, bracket, helper_pulses.ROUND_POINTS)
    assert lo < 147.3 * PS <= hi
    assert hi - lo <= helper_pulses.RESOLUTION
    assert helper_pulses.crossing((lo, hi)) == pytest.approx(147.3 * PS, abs=0.7 * PS)


def test_a_step_that_turns_back_fails():
    widths = [105 * PS, 110 * PS, 115 * PS]
    with pytest.raises(MeasurementFailed, match="monotonic"):
        helper_pulses.narrow((100 * PS, 130 * PS), widths, [True, False, True])


def test_a_width_outside_the_bracket_or_a_missing_outcome_fails():
    with pytest.raises(MeasurementFailed):
        helper_pulses.narrow((100 * PS, 130 * PS), [95 * PS], [True])
    with pytest.raises(MeasurementFailed):
        helper_pulses.narrow((100 * PS, 130 * PS), [105 * PS, 110 * PS], [True])


def test_a_grid_without_a_crossing_fails():
    widths = helper_pulses.FIRST_GRID
    with pytest.raises(MeasurementFailed, match="narrowest"):
        helper_pulses.first_bracket(widths, [True] * len(widths), "test")
    with pytest.raises(MeasurementFailed, match="widest"):
        helper_pulses.first_bracket(widths, [False] * len(widths), "test")
    with pytest.raises(MeasurementFailed):
        helper_pulses.first_bracket([], [], "test")


# Currents and flags

def test_current_from_two_wide_pulses_keeps_factor_and_sign():
    current = 200e-6
    charges = tuple(current * (width - 150 * PS) for width in helper_pulses.WIDE)
    assert helper_pulses.pump_current(charges) == pytest.approx(current)
    assert helper_pulses.pump_current(tuple(2 * charge for charge in charges)) == pytest.approx(2 * current)
    with pytest.raises(MeasurementFailed):
        helper_pulses.pump_current(tuple(-charge for charge in charges))
    with pytest.raises(MeasurementFailed):
        helper_pulses.pump_current((float("nan"), 1e-15))


def test_flag_levels_read_set_clear_and_fail_between():
    assert helper_pulses.flag_level(1.19, 1.2) is True
    assert helper_pulses.flag_level(0.01, 1.2) is False
    for level in (0.6, 2.0, float("nan")):
        with pytest.raises(MeasurementFailed):
            helper_pulses.flag_level(level, 1.2)


# Measurement on synthetic runs

def fake_side(dead, threshold, current, sign):
    """A stand-in for run_side: charge past the dead zone, flag past the threshold."""
    def run(header, netlist, folder, side, widths, tag, flag_channel=False):
        assert side == sign
        found = {helper_pulses.femtoseconds(width): (current * max(0.0, width - dead) + 0.02e-15,
                                                     width >= dead + threshold)
                 for width in widths}
        return found, ({"busy_after_pulse": True, "busy_after_clear": False} if flag_channel else {})
    return run


def test_measure_picks_the_larger_threshold_in_both_orders(monkeypatch):
    sides = {1: (150 * PS, 18 * PS, 210e-6), -1: (130 * PS, 26 * PS, 190e-6)}

    def run(header, netlist, folder, sign, widths, tag, flag_channel=False):
        return fake_side(*sides[sign], sign)(header, netlist, folder, sign, widths, tag, flag_channel)

    monkeypatch.setattr(helper_pulses, "run_side", run)
    values = helper_pulses.measure("header", "netlist", "folder")
    assert values["dead_zone_up_s"] == pytest.approx(151 * PS, abs=1.2 * PS)
    assert values["dead_zone_down_s"] == pytest.approx(131 * PS, abs=1.2 * PS)
    assert values["busy_threshold_up_s"] == pytest.approx(17 * PS, abs=1.5 * PS)
    assert values["busy_threshold_s"] == values["busy_threshold_down_s"]
    assert values["helper_up_a"] == pytest.approx(210e-6)
    assert values["helper_down_a"] == pytest.approx(190e-6)
    assert values["helper_current_a"] == pytest.approx(200e-6)
    assert values["busy_after_pulse"] == 1 and values["busy_after_clear"] == 0

    sides[1], sides[-1] = sides[-1], sides[1]
    values = helper_pulses.measure("header", "netlist", "folder")
    assert values["busy_threshold_s"] == values["busy_threshold_up_s"]
    assert values["busy_threshold_up_s"] == pytest.approx(25 * PS, abs=1.5 * PS)


def test_measure_fails_on_a_missing_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(helper_pulses.spice, "run", lambda deck, folder, name: "supply = 1.2\nq_u0 = 1e-17\n")
    with pytest.raises(helper_pulses.spice.SimulationFailed, match="no value"):
        helper_pulses.measure("header", "netlist", tmp_path)


def test_measure_fails_on_a_garbled_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(helper_pulses.spice, "run", lambda deck, folder, name: "supply = 1.2\nq_u0 = 1.0e-1x7\n")
    with pytest.raises(helper_pulses.spice.SimulationFailed):
        helper_pulses.measure("header", "netlist", tmp_path)


def test_deck_holds_one_channel_per_width_with_the_sign_in_its_divider():
    text, names = helper_pulses.deck("head.lib", "cells.spice", -1, [100 * PS, 150 * PS], flag_channel=True)
    assert names == ["d100000", "d150000"]
    assert text.count(" fll_pump\n") == 3
    assert f"{helper_pulses.TEST_EDGE - 100 * PS:.6g} 0" in text
    assert "print pulse_flag" in text
