# Phase noise and jitter tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import loop, noise  # noqa: E402
from test_model_parameters import typical  # noqa: E402

CARRIER_HZ = 8.0e9
F_WIDE = np.logspace(2, 10, 81)


def flat(kind, level):
    return kind, F_WIDE, np.full(F_WIDE.size, level)


# Integration against closed forms

def test_flat_spectrum_integrates_to_level_times_span():
    f = noise.log_grid(1e4, 1e8)
    assert noise.integrate(f, np.full(f.size, 3e-15)) == pytest.approx(3e-15 * (1e8 - 1e4), rel=1e-4, abs=0)


def test_inverse_square_spectrum_integrates_to_closed_form():
    f = noise.log_grid(1e4, 1e8)
    a = 2e-3
    assert noise.integrate(f, a / f ** 2) == pytest.approx(a * (1 / 1e4 - 1 / 1e8), rel=1e-4, abs=0)


def test_jitter_of_flat_oscillator_noise_outside_a_narrow_loop():
    # Shrink Kd until 1 - H is 1 over the whole band
    values = typical(kd_a_per_rad=1e-13)
    level = 1e-16
    total, shares = noise.jitter_s(values, {"tank": flat("oscillator", level)})
    expected = math.sqrt(level * (1e8 - 1e4)) / (2 * math.pi * CARRIER_HZ)
    print(f"jitter {total * 1e15:.3f} fs against {expected * 1e15:.3f} fs")
    assert total == pytest.approx(expected, rel=1e-3, abs=0)
    assert shares["tank"] == pytest.approx(total, rel=1e-12, abs=0)


def test_shares_add_in_power():
    values = typical()
    sources = {"tank": ("oscillator", F_WIDE, 2e2 / F_WIDE ** 2),
               "pump": flat("pump_current", 1e-24)}
    total, shares = noise.jitter_s(values, sources)
    print({name: share * 1e15 for name, share in shares.items()})
    assert total == pytest.approx(math.hypot(shares["tank"], shares["pump"]), rel=1e-9, abs=0)
    assert total < 0.9 * (shares["tank"] + shares["pump"])


# Each kind through its own transfer

def test_pump_current_passes_as_phase_over_kd_inside_the_loop():
    values = typical()
    output = noise.output_phase_noise(values, {"pump": flat("pump_current", 1e-24)}, [1e4])
    assert output["pump"][0] == pytest.approx(1e-24 / values["kd_a_per_rad"] ** 2, rel=1e-3, abs=0)


def test_oscillator_noise_passes_outside_and_is_cut_inside():
    values = typical()
    output = noise.output_phase_noise(values, {"tank": flat("oscillator", 1e-12)}, [1e4, 1e9])
    h = loop.closed_loop(values, [1e4])[0]
    assert output["tank"][0] == pytest.approx(1e-12 * abs(1 - h) ** 2, rel=1e-6, abs=0)
    assert output["tank"][0] < 1e-16
    assert output["tank"][1] == pytest.approx(1e-12, rel=0.05, abs=0)


def test_control_voltage_gives_kv_over_f_outside_the_loop():
    values = typical()
    f = 5e8
    output = noise.output_phase_noise(values, {"v": flat("control_voltage", 1e-16)}, [f])
    expected = 1e-16 * (values["kv_mid_hz_per_v"] / f) ** 2
    assert output["v"][0] == pytest.approx(expected, rel=0.02, abs=0)
    low_kv = noise.output_phase_noise(values, {"v": flat("control_voltage", 1e-16)}, [f],
                                      kv=values["kv_low_hz_per_v"])
    assert low_kv["v"][0] == pytest.approx(expected * (150 / 300) ** 2, rel=0.02, abs=0)


def test_supply_noise_needs_and_uses_the_pushing():
    sources = {"vdd_rf": flat("supply_voltage", 1e-16)}
    with pytest.raises(ValueError, match="pushing_hz_per_v"):
        noise.output_phase_noise(typical(), sources, [1e6])
    f = 5e8
    output = noise.output_phase_noise(typical(pushing_hz_per_v=40e6), sources, [f])
    assert output["vdd_rf"][0] == pytest.approx(1e-16 * (40e6 / f) ** 2, rel=0.02, abs=0)


def test_filter_resistor_source_ends():
    values = typical()
    r, c1, c2, temperature = values["r_ohm"], values["c1_f"], values["c2_f"], values["temperature_k"]
    kind, f, psd = noise.filter_resistor_source(values, np.array([1e2, 1e11]))
    four_ktr = 4 * noise.BOLTZMANN_J_PER_K * temperature * r
    assert kind == "control_voltage"
    assert psd[0] == pytest.approx(four_ktr * (c1 / (c1 + c2)) ** 2, rel=1e-6, abs=0)
    assert psd[1] == pytest.approx(four_ktr / (2 * math.pi * 1e11 * r * c2) ** 2, rel=1e-3, abs=0)


# Leeson check

def test_leeson_against_a_hand_number():
    # 2 F k T / P = 1.6567e-17; (f0 / 2 Q df)^2 = 400^2; product 2.6508e-12
    value = noise.leeson_dbc_hz(1e6, 8e9, 10, 1e-3, 300, noise_factor=2)
    assert value == pytest.approx(-115.766, abs=0.005)


def test_dbc_to_psd_doubles():
    assert noise.dbc_to_psd(-100) == pytest.approx(2e-10, rel=1e-9, abs=0)


# Garbled sources

@pytest.mark.parametrize("source, message", [
    (("tank", F_WIDE, np.ones(F_WIDE.size)), "unknown kind"),
    (("oscillator", F_WIDE, np.ones(3)), "needs at least 2 frequencies"),
    (("oscillator", F_WIDE[::-1], np.ones(F_WIDE.size)), "positive and increasing"),
    (("oscillator", np.array([1e5, 1e6]), np.ones(2)), "covers"),
    (("oscillator", F_WIDE, -np.ones(F_WIDE.size)), "negative"),
    (("oscillator", F_WIDE), "expected \\(kind, f_hz, psd\\)"),
])
def test_garbled_source_fails_clearly(source, message):
    with pytest.raises(ValueError, match=message):
        noise.jitter_s(typical(), {"bad": source})
