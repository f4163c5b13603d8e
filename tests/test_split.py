# Split form tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import split  # noqa: E402

COIL = """.subckt coil p n ct sub
l1 p a 0.2n
r1 a ct 1.35
l2 ct b 0.2n
r2 b n 1.35
k12 l1 l2 0.5
.ends coil
"""


class Quadratic:
    def value(self, vctrl):
        return 8.01e9 + 300e6 * (vctrl - 0.55) - 400e6 * (vctrl - 0.55) ** 2


# Tank and curve

def test_tank_resistance_of_a_known_coil():
    # 0.6 nH with 2.7 Ohm in series at 8 GHz, half on each side
    reactance = 2 * math.pi * 8e9 * 0.6e-9
    assert split.tank_resistance(COIL, 8e9) == pytest.approx(reactance ** 2 / 2.7 / 2, rel=1e-9)
    assert split.tank_resistance(COIL.replace("r2 b n 1.35", "r2 b n 2.7"), 8e9) == pytest.approx(
        reactance ** 2 / 4.05 / 2, rel=1e-9)
    with pytest.raises(split.SplitFailed, match="k12"):
        split.tank_resistance(COIL.replace("k12 l1 l2 0.5", ""), 8e9)


def test_spice_numbers_with_scales():
    assert split.spice_number("0.2n") == pytest.approx(0.2e-9)
    assert split.spice_number("3m") == pytest.approx(3e-3)
    assert split.spice_number("1.5MEG") == pytest.approx(1.5e6)
    with pytest.raises(split.SplitFailed):
        split.spice_number("x1")


def test_curve_polynomial_keeps_the_gain_and_bend():
    curve = Quadratic()
    vlock = 0.55 - 10e6 / 300e6
    coefficients, miss = split.curve_polynomial(curve, vlock, curve.value(vlock))
    assert miss < 1.0
    # Local slope and bend at vlock
    assert coefficients[0] == pytest.approx(300e6 - 800e6 * (vlock - 0.55), rel=1e-6)
    assert coefficients[1] == pytest.approx(-400e6, rel=1e-6)


# Behavioural top level

PLL = """.subckt pll vdd33 vdd vss vdd_rf ref_in
xcoil tank_p tank_n vdd_rf vss coil
xvco tank_p tank_n vdd_rf vss ib_vco vco_core
xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd vdd_rf vss bank
xbuf tank_p tank_n d4g_p d4g_n clk_out_p clk_out_n out_div2 vdd vdd_rf vss ib_buf cml_buffer
xsspd tank_p tank_n ref_in hold_p hold_n pulse pulse_b sspd_en vdd vdd_rf vss ib_sspd sspd
xdiv1 tank_p tank_n d4g_p d4g_n vdd_rf vss ib_div1 cml_div2 itail=3m
xdiv2 d4g_p d4g_n d2g_p d2g_n vdd_rf vss ib_div2 cml_div2 itail=2m
xdiv3 d2g_p d2g_n d1g_p d1g_n vdd_rf vss ib_div3 cml_div2 itail=1.5m
xc2c d1g_p d1g_n d1g vdd vss ib_c2c cml2cmos
xdiv4 d1g d500m d500m_b vdd vss tspc_div2
xdiv5 d500m div div_b vdd vss tspc_div2
xcnt1 div cnt125 cnt125_b vdd vss tspc_div2
xcnt2 cnt125 cnt_clk cnt_clk_b vdd vss tspc_div2
.ends pll
"""


def test_settling_top_replaces_the_oscillator_and_dividers():
    text = split.settling_top(PLL, 0.55, [3e8, -4e8, 0.0], 0.2, 1.1, 170.0, 8e9, 64)
    assert text.startswith(".subckt pll_split ")
    assert text.rstrip().endswith(".ends pll_split")
    for name in split.REPLACED:
        assert not any(line.split()[0] == name for line in text.splitlines() if line.strip())
    assert "xbuf " in text and "xsspd " in text
    assert "rosc_p osc_p tank_p 170" in text
    assert "idiv vdd_rf vss dc 0.0065" in text
    assert "fosc vdd_rf vss vosc_ib 64" in text

    # A top level without one of the replaced blocks cannot be split
    with pytest.raises(split.SplitFailed, match="xbank"):
        split.settling_top(PLL.replace("xbank", "* xbank"), 0.55, [3e8, 0.0, 0.0], 0.2, 1.1, 170.0, 8e9, 64)


def test_settling_top_drops_the_stage_couplers():
    coupled = PLL.replace("xdiv3 ", "xcouple3 d2g_p d2g_n c2g_p c2g_n vdd_rf vss cml_couple\nxdiv3 ")
    assert "xcouple3" in coupled
    text = split.settling_top(coupled, 0.55, [3e8, 0.0, 0.0], 0.2, 1.1, 170.0, 8e9, 64)
    assert "cml_couple" not in text


def test_tail_ratio_reads_the_tail_device():
    assert split.tail_ratio("xmt tail tail_gate vss vss sg13_lv_nmos w=20u l=1u ng=4 m=64\n") == 64
    assert split.tail_ratio("xmt tail g vss vss sg13_lv_nmos w=10u l=1u m=70\n") == 70
    with pytest.raises(split.SplitFailed, match="xmt"):
        split.tail_ratio("xmd ib ib vss vss sg13_lv_nmos w=20u l=1u ng=4\n")


def test_source_crossings_follow_the_phase_lead():
    crossings = split.source_crossings(0.0, 8e9, 1e-9)
    assert crossings[0] == pytest.approx(0.0) and np.diff(crossings) == pytest.approx(np.full(7, 125e-12))

    # A lead of a quarter cycle moves every crossing 31.25 ps earlier
    leading = split.source_crossings(math.pi / 2, 8e9, 1e-9)
    assert leading[0] == pytest.approx(125e-12 - 31.25e-12)


# Lock check

def locked_crossings(errors, edges, period=125e-12, ratio=32):
    """Rising crossings of an oscillator whose crossing nearest each edge lies errors[k] after it."""
    errors = np.interp(np.arange(-2 * ratio, (len(edges) + 1) * ratio) / ratio, np.arange(len(edges)), errors)
    times = edges[0] + np.arange(-2 * ratio, (len(edges) + 1) * ratio) * period
    return times + errors


def test_cycle_counts_of_a_locked_and_a_slow_oscillator():
    edges = np.arange(5) * 4e-9 + 1e-12
    assert split.cycle_counts(edges, np.arange(0, 20e-9, 125e-12)).tolist() == [32] * 4
    assert split.cycle_counts(edges, np.arange(0, 20e-9, 4e-9 / 31)).tolist() == [31] * 4
    assert split.cycle_counts(edges, np.arange(0, 20e-9, 250e-12)).tolist() == [16] * 4
    with pytest.raises(split.SplitFailed, match="at least 2"):
        split.cycle_counts(edges[:1], np.arange(0, 20e-9, 125e-12))


@pytest.mark.parametrize("start, end", [(-2e-12, 2e-12), (2e-12, -2e-12)])
def test_cycle_counts_of_a_lock_drifting_across_the_edge(start, end):
    # A crossing that drifts across the reference edge moves no cycle between intervals
    edges = 50e-9 + np.arange(11) * 4e-9
    crossings = locked_crossings(np.linspace(start, end, 11), edges)
    inside = [np.count_nonzero((crossings >= a) & (crossings < b)) for a, b in zip(edges[:-1], edges[1:])]
    assert sorted(set(inside)) != [32]
    assert split.cycle_counts(edges, crossings).tolist() == [32] * 10


@pytest.mark.parametrize("slip, count", [(125e-12, 31), (-125e-12, 33)])
def test_cycle_counts_catch_a_slip_either_way(slip, count):
    # A phase that walks a whole cycle over the run shows one wrong interval
    edges = 50e-9 + np.arange(11) * 4e-9
    crossings = locked_crossings(np.linspace(0.0, slip, 11), edges)
    counts = split.cycle_counts(edges, crossings)
    assert counts.sum() == 320 + count - 32
    assert sorted(counts.tolist()) == sorted([32] * 9 + [count])


def test_cycle_counts_catch_a_missing_crossing():
    edges = 50e-9 + np.arange(11) * 4e-9
    crossings = locked_crossings(np.zeros(11), edges)
    lost = np.delete(crossings, np.searchsorted(crossings, edges[4] + 1e-9))
    assert split.cycle_counts(edges, lost).tolist() == [32] * 4 + [31] + [32] * 5


def test_cycle_counts_refuse_edges_outside_the_crossings():
    edges = 50e-9 + np.arange(11) * 4e-9
    crossings = locked_crossings(np.zeros(11), edges)
    with pytest.raises(split.SplitFailed, match="leave"):
        split.cycle_counts(edges, crossings[crossings < edges[-1]])
    with pytest.raises(split.SplitFailed, match="NaN"):
        split.cycle_counts(edges, np.where(np.arange(crossings.size) == 9, np.nan, crossings))
    with pytest.raises(split.SplitFailed, match="rise"):
        split.cycle_counts(edges[::-1], crossings)


def test_mean_frequency_of_a_known_oscillator():
    crossings = np.arange(0, 20e-9, 1 / 8.001e9) + 7e-12
    assert split.mean_frequency_hz([2e-9, 18e-9], crossings) == pytest.approx(8.001e9, abs=100)
    assert split.mean_frequency_hz([2e-9, 18e-9], crossings[::2]) == pytest.approx(4.0005e9, abs=100)


def test_filter_charges_from_both_capacitors():
    time = np.array([0.0, 4e-9, 8e-9])
    vctrl = np.array([0.60, 0.61, 0.61])
    node = np.array([0.60, 0.60, 0.605])
    charges = split.filter_charges(time, vctrl, node, [0.0, 4e-9, 8e-9], 40e-12, 2e-12)
    assert charges == pytest.approx([2e-12 * 0.01, 40e-12 * 0.005])


def test_correction_slope_sign_in_both_orders():
    errors = np.linspace(-6e-12, -1e-12, 10)
    right = split.correction_slope(errors, 0.0, 0.2e-15 * errors / 1e-12)
    assert right == pytest.approx(0.2e-15 / 1e-12)
    wrong = split.correction_slope(errors[::-1], 0.0, -0.2e-15 * errors[::-1] / 1e-12)
    assert wrong < 0
    with pytest.raises(split.SplitFailed, match="too little"):
        split.correction_slope(np.full(10, 3e-12), 0.0, np.zeros(10))
    with pytest.raises(split.SplitFailed, match="at least 3"):
        split.correction_slope(errors[:2], 0.0, np.zeros(2))


# Hold from the filter's charge

def detector_shape(error):
    """A detector curve that is not a plain sine: steeper on its way up than down."""
    phase = 2 * math.pi * 8e9 * np.asarray(error)
    return np.sin(phase) + 0.25 * np.sin(2 * phase) - 0.1 * (1 - np.cos(phase))


@pytest.mark.parametrize("hold", [-48.9e-12, 0.7e-12, 5.6e-12])
@pytest.mark.parametrize("side", [1, -1])
def test_charge_zero_of_a_known_hold_from_either_side(hold, side):
    # Nine cycles that relax from 12 ps to 5 ps on either side of the hold
    errors = hold + side * 12e-12 * 0.9 ** np.arange(9)
    charges = 0.4e-15 * detector_shape(errors - hold)
    found = split.charge_zero(errors, charges, detector_shape, 125e-12)
    assert found == pytest.approx(hold, abs=0.02e-12)

    # A straight line through the same charges misses by more than the fit
    slope, intercept = np.polyfit(errors, charges, 1)
    assert abs(-intercept / slope - hold) > 0.1e-12


def test_charge_zero_ignores_the_scale_and_refuses_a_falling_charge():
    errors = np.linspace(-6e-12, -2e-12, 8)
    for scale in (0.2e-15, 0.8e-15):
        found = split.charge_zero(errors, scale * detector_shape(errors - 1e-12), detector_shape, 125e-12)
        assert found == pytest.approx(1e-12, abs=0.02e-12)
    with pytest.raises(split.SplitFailed, match="falls"):
        split.charge_zero(errors, -0.4e-15 * detector_shape(errors - 1e-12), detector_shape, 125e-12)


def test_charge_zero_refuses_a_short_or_garbled_record():
    errors = np.linspace(-6e-12, -2e-12, 8)
    charges = 0.4e-15 * detector_shape(errors)
    with pytest.raises(split.SplitFailed, match="at least 3"):
        split.charge_zero(errors[:2], charges[:2], detector_shape, 125e-12)
    with pytest.raises(split.SplitFailed, match="at least 3"):
        split.charge_zero(errors, charges[:-1], detector_shape, 125e-12)
    with pytest.raises(split.SplitFailed, match="NaN"):
        split.charge_zero(errors, np.where(np.arange(8) == 3, np.nan, charges), detector_shape, 125e-12)
    with pytest.raises(split.SplitFailed, match="too little"):
        split.charge_zero(np.full(8, -3e-12), charges, detector_shape, 125e-12)
