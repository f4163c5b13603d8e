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
xbuf tank_p tank_n clk_out_p clk_out_n vdd_rf vss ib_buf cml_buffer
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

def test_cycle_counts_of_a_locked_and_a_slow_oscillator():
    edges = np.arange(5) * 4e-9 + 1e-12
    assert split.cycle_counts(edges, np.arange(0, 20e-9, 125e-12)).tolist() == [32] * 4
    assert split.cycle_counts(edges, np.arange(0, 20e-9, 4e-9 / 31)).tolist() == [31] * 4
    with pytest.raises(split.SplitFailed, match="at least 2"):
        split.cycle_counts(edges[:1], np.arange(0, 20e-9, 125e-12))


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
