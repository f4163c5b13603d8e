"""Largest terminal-pair voltage of the bank's transistors"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import bank_stress  # noqa: E402

NETLIST = """* bank
.subckt bank tank_p tank_n b0 vdd vss
xm0 s0p g0 s0n vss sg13_lv_nmos w=20u l=0.13u ng=8
xvap vsd vga_p vsd vbody sg13_lv_nmos w=24.4u l=0.3u ng=20 rfmode=1
xi0 g0 b0 vdd vss sg13g2_inv_1
X9 a_1# b0 vdd vdd sg13_lv_pmos w=1.12u ng=1
+ l=0.13u
xr0 s0p d0 vss rppd w=0.5u l=20u
.ends bank
"""


def test_reads_every_transistor_of_the_cell():
    ports, devices = bank_stress.bank_transistors(NETLIST)
    assert ports == ["tank_p", "tank_n", "b0", "vdd", "vss"]
    assert [device for device, _, _ in devices] == ["xm0", "xvap", "X9"]
    assert devices[0][1] == ("s0p", "g0", "s0n", "vss")
    assert devices[2][2]["l"] == "0.13u"


def test_tells_switches_from_other_devices():
    _, devices = bank_stress.bank_transistors(NETLIST)
    assert [bank_stress.is_switch(parameters) for _, _, parameters in devices] == [True, False, False]


def test_missing_cell_or_devices_fail():
    with pytest.raises(RuntimeError):
        bank_stress.bank_transistors(NETLIST.replace("bank", "other"))
    with pytest.raises(RuntimeError):
        bank_stress.bank_transistors(".subckt bank a b\nxr a b vss rppd w=1u l=1u\n.ends\n")


def test_probes_ports_at_top_and_inner_nets_in_the_instance():
    ports = ["tank_p", "vss"]
    assert bank_stress.probe("tank_p", ports) == "tank_p"
    assert bank_stress.probe("vss", ports) is None
    assert bank_stress.probe("a_3#", ports) == "xbank.a_3#"


def test_largest_pair_known_answer():
    time = np.linspace(0, 1, 201)
    waveforms = {
        "d": 0.6 + 0.5 * np.sin(2 * np.pi * 4 * time),
        "g": np.zeros_like(time),
        "s": 0.6 - 0.5 * np.sin(2 * np.pi * 4 * time),
        "vss": np.zeros_like(time),
    }
    volts, first, second = bank_stress.largest_pair(waveforms, ("d", "g", "s", "vss"))
    assert volts == pytest.approx(1.1, abs=1e-3)
    assert (first, second) == ("d", "g")


def test_largest_pair_picks_the_worst_in_either_order():
    low = {"a": np.array([0.0, 0.2]), "b": np.array([0.0, -1.0]), "c": np.array([0.5, 0.5])}
    assert bank_stress.largest_pair(low, ("a", "b", "c", "c"))[0] == pytest.approx(1.5)
    high = {"a": np.array([0.0, 0.2]), "b": np.array([0.0, -0.1]), "c": np.array([-1.3, 0.5])}
    assert bank_stress.largest_pair(high, ("a", "b", "c", "c"))[0] == pytest.approx(1.3)


def test_missing_or_garbled_waveform_fails():
    with pytest.raises(RuntimeError):
        bank_stress.largest_pair({"d": np.zeros(3)}, ("d", "g", "s", "b"))
    garbled = {"d": np.array([0.0, np.nan]), "g": np.zeros(2), "s": np.zeros(2), "b": np.zeros(2)}
    with pytest.raises(RuntimeError):
        bank_stress.largest_pair(garbled, ("d", "g", "s", "b"))
