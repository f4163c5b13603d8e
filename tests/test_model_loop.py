# Loop transfer function tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import loop  # noqa: E402
from test_model_parameters import typical  # noqa: E402


def second_order(r_ohm):
    """C2 = 0 and no delay: H = (K + K tau s) / (s^2 + K tau s + K)."""
    values = typical(c2_f=0.0, delay_s=0.0, r_ohm=r_ohm)
    k = values["kd_a_per_rad"] * 2 * math.pi * values["kv_mid_hz_per_v"] / values["c1_f"]
    tau = values["r_ohm"] * values["c1_f"]
    omega_n = math.sqrt(k)
    zeta = tau * omega_n / 2
    return values, omega_n, zeta


# Closed forms of the second-order loop

@pytest.mark.parametrize("r_ohm", [3e3, 10e3])
def test_bandwidth_matches_second_order(r_ohm):
    values, omega_n, zeta = second_order(r_ohm)
    a = 4 * zeta ** 2
    x = ((2 + a) + math.sqrt((2 + a) ** 2 + 4)) / 2
    expected = omega_n * math.sqrt(x) / (2 * math.pi)
    print(f"R {r_ohm:g}: zeta {zeta:.3f}, bandwidth {expected / 1e6:.4f} MHz")
    assert loop.bandwidth_hz(values) == pytest.approx(expected, rel=1e-3, abs=0)


@pytest.mark.parametrize("r_ohm", [3e3, 10e3])
def test_peaking_matches_second_order(r_ohm):
    values, omega_n, zeta = second_order(r_ohm)
    a = 4 * zeta ** 2
    x = (math.sqrt(1 + 2 * a) - 1) / a
    peak = (1 + a * x) / ((1 - x) ** 2 + a * x)
    expected = 10 * math.log10(peak)
    print(f"R {r_ohm:g}: zeta {zeta:.3f}, peaking {expected:.4f} dB")
    assert loop.peaking_db(values) == pytest.approx(expected, rel=1e-3, abs=1e-4)


def test_delay_only_turns_the_phase():
    f = np.array([1e5, 3e6, 2e7])
    values = typical()
    bare = loop.open_loop(dict(values, delay_s=0.0), f)
    delayed = loop.open_loop(values, f)
    assert np.allclose(delayed / bare, np.exp(-2j * math.pi * f * values["delay_s"]))


def test_open_loop_at_low_frequency_is_kd_kv_over_c_s_squared():
    values = typical()
    f = 10.0
    s = 2j * math.pi * f
    expected = (values["kd_a_per_rad"] * 2 * math.pi * values["kv_mid_hz_per_v"]
                / ((values["c1_f"] + values["c2_f"]) * s * s))
    assert loop.open_loop(values, [f])[0] == pytest.approx(expected, rel=1e-4, abs=0)


def test_trim_scales_the_detector_gain():
    values = typical()
    halved = dict(values, kd_a_per_rad=values["kd_a_per_rad"] / 2)
    assert loop.bandwidth_hz(values, trim=0) == pytest.approx(loop.bandwidth_hz(halved), rel=1e-9, abs=0)


def test_plan_loop_has_the_plan_figures():
    values = typical(kv_mid_hz_per_v=300e6, delay_s=2e-9)
    bandwidth, peaking = loop.bandwidth_hz(values), loop.peaking_db(values)
    print(f"bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB")
    assert bandwidth == pytest.approx(5.3e6, rel=0.02, abs=0)
    assert peaking == pytest.approx(0.85, abs=0.03)


# Worst of the three Kv

@pytest.mark.parametrize("low, high, worst", [(120e6, 200e6, "kv_low"), (200e6, 120e6, "kv_high")])
def test_worst_is_the_lowest_bandwidth_and_highest_peaking(low, high, worst):
    result = loop.worst_dynamics(typical(kv_low_hz_per_v=low, kv_high_hz_per_v=high))
    print(result)
    assert result["worst_bandwidth_kv"] == worst
    assert result["worst_bandwidth_hz"] == min(result["bandwidth_hz"].values())
    assert result["worst_peaking_kv"] == worst
    assert result["worst_peaking_db"] == max(result["peaking_db"].values())


def test_worst_bandwidth_can_be_the_highest():
    result = loop.worst_dynamics(typical(kv_mid_hz_per_v=1.2e9, kv_low_hz_per_v=300e6, kv_high_hz_per_v=400e6))
    print(result["bandwidth_hz"])
    assert result["bandwidth_hz"]["kv_mid"] > loop.BANDWIDTH_HIGH_HZ
    assert result["worst_bandwidth_kv"] == "kv_mid"


def test_bandwidth_margin_is_signed():
    assert loop.bandwidth_margin(5e6) == pytest.approx(math.log(2), rel=1e-9, abs=0)
    assert loop.bandwidth_margin(2e6) < 0 < loop.bandwidth_margin(9e6)
    assert loop.bandwidth_margin(12e6) < 0


def test_missing_parameter_is_named():
    values = typical()
    del values["kd_a_per_rad"]
    with pytest.raises(ValueError, match="missing parameter kd_a_per_rad"):
        loop.bandwidth_hz(values)


# Quiet-test bound and lock-in

def test_quiet_bound_at_the_plan_limits():
    bound = loop.quiet_bound_hz(200e-12, 200e-12, 40e-12)
    print(f"quiet bound {bound / 1e6:.3f} MHz at 200 ps a side and 40 ps busy threshold")
    assert bound == pytest.approx(440e-12 / (512 * 4e-9) * 8e9, rel=1e-12)
    assert 1.70e6 < bound < 1.73e6
    assert loop.quiet_bound_hz(100e-12, 100e-12, 20e-12) == pytest.approx(bound / 2)
    assert loop.quiet_bound_hz(200e-12, 200e-12, 40e-12, cycles=256) == pytest.approx(2 * bound)
    with pytest.raises(ValueError):
        loop.quiet_bound_hz(200e-12, -1e-12, 40e-12)


def test_lock_in_from_the_peak_of_q():
    values = typical()
    peak = max(abs(charge) for charge in values["q_charge_c"])
    kv = values["kv_high_hz_per_v"]
    expected = peak / 4e-9 * values["r_ohm"] * kv
    print(f"lock-in {expected / 1e6:.3f} MHz from a {peak * 1e15:.2f} fC peak")
    assert loop.lock_in_hz(values, kv) == pytest.approx(expected, rel=1e-12)
    assert loop.lock_in_hz(values | {"q_charge_c": [-2 * q for q in values["q_charge_c"]]}, kv) == \
        pytest.approx(2 * expected)
    with pytest.raises(ValueError):
        loop.lock_in_hz(values, -kv)
    with pytest.raises(ValueError):
        loop.lock_in_hz({key: value for key, value in values.items() if key != "q_charge_c"}, kv)


def test_handover_takes_the_smaller_end_in_either_order():
    values = typical(kv_low_hz_per_v=200e6, kv_high_hz_per_v=500e6)
    result = loop.handover(values, 150e-12, 150e-12, 20e-12)
    assert result["margin"] == pytest.approx(result["lock_in_low_hz"] / result["quiet_bound_hz"])
    swapped = loop.handover(values | {"kv_low_hz_per_v": 500e6, "kv_high_hz_per_v": 200e6},
                            150e-12, 150e-12, 20e-12)
    assert swapped["margin"] == pytest.approx(result["margin"])
    assert swapped["lock_in_high_hz"] == pytest.approx(result["lock_in_low_hz"])
