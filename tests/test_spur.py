# Reference spur bench tests

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import oscillator  # noqa: E402
import spur  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
KV = 320e6
LOCK = 37e-12
V1 = 1.6e-3


class Tuning:
    """Bands 80 MHz apart with a curved tuning line of slope KV at 0.6 V."""

    def __init__(self, base, slope=KV):
        self.base = base
        self.slope = slope
        self.runs = []

    def frequency(self, band, vctrl):
        offset = vctrl - 0.6
        return self.base + 80e6 * band + self.slope * offset + 150e6 * offset ** 2

    def __call__(self, header, netlist, workdir, band, vctrl_values, loads=True):
        self.runs.append((band, list(vctrl_values)))
        frequencies = [self.frequency(band, vctrl) for vctrl in vctrl_values]
        return oscillator.Measurement(frequencies, [0.8] * len(frequencies))


# Band search

@pytest.mark.parametrize("base, band", [
    (7.40e9, 7),
    (7.33e9, 8),
    (7.44e9, 7),
    (8.10e9, 0),
    (6.50e9, 15),
], ids=["0111", "1000", "band 7 on 8 GHz", "all above", "all below"])
def test_lock_band_takes_the_highest_band_at_or_below_8ghz(monkeypatch, tmp_path, base, band):
    tuning = Tuning(base)
    monkeypatch.setattr(spur, "measure_frequency", tuning)
    assert spur.lock_band("header", "cells", tmp_path) == band
    assert [vctrl for _, vctrl in tuning.runs] == [[spur.LOCK_VCTRL]] * 4
    assert tuning.runs[0][0] == 8


# Oscillator gain

def test_kv_is_the_centred_slope_in_hz_per_v(monkeypatch, tmp_path):
    tuning = Tuning(7.40e9)
    monkeypatch.setattr(oscillator, "measure_frequency", tuning)
    kv = oscillator.kv_hz_per_v("header", "cells", tmp_path, 7, 0.6)
    assert kv == pytest.approx(KV, rel=1e-9)
    assert tuning.runs[0][0] == 7
    assert tuning.runs[0][1] == pytest.approx([0.55, 0.65], abs=1e-12)


# Spur figures from a known ripple

def ripple_record(stop):
    """Control voltage with a lock transient, drift, 1.6 mV at 250 MHz and its second harmonic."""
    rng = np.random.default_rng(5)
    steps = rng.uniform(2e-12, 20e-12, int(stop / 10e-12) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop - 2e-12], stop)
    phase = 2 * math.pi * F_REF * time
    control = (0.6 + 0.2e6 * time
               + V1 * np.sin(phase + 0.4)
               + 4e-3 * np.sin(2 * phase)
               + 20e-3 * np.exp(-time / 1.5e-9) * np.sin(phase))
    return time, control


class Simulator:
    """Answers the ripple deck with ripple_record up to stop."""

    def __init__(self, stop):
        self.stop = stop
        self.decks = {}

    def __call__(self, workdir, name, text):
        self.decks[name] = text
        time, control = ripple_record(self.stop)
        np.savetxt(Path(workdir) / (name + ".txt"), np.column_stack([time, control]),
                   fmt="%.9e", header="time control", comments="")
        return ""


def run_bench(monkeypatch, tmp_path, capsys, tuning, simulator):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setattr(spur, "measure_frequency", tuning)
    monkeypatch.setattr(oscillator, "measure_frequency", tuning)
    monkeypatch.setattr(spur, "find_lock", lambda header, netlist, workdir, vdd: LOCK)
    monkeypatch.setattr(spur, "run_deck", simulator)
    try:
        spur.main()
    finally:
        printed = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}


def test_spur_of_a_known_ripple(monkeypatch, tmp_path, capsys):
    simulator = Simulator(spur.REF_EDGE + spur.CYCLES * T_REF + 4 * spur.STEP)
    figures = run_bench(monkeypatch, tmp_path, capsys, Tuning(7.40e9), simulator)

    # Check the ripple deck runs the searched band at the lock delay
    deck = simulator.decks["ripple"]
    assert deck.startswith("* spur at %.3f ps, band 7\n" % (LOCK * 1e12))
    levels = re.findall(r"^vband(\d) band\d_src 0 dc (\S+)$", deck, re.M)
    assert sum(1 << int(bit) for bit, level in levels if level == "{vdd}") == 7

    # 320 MHz/V * 1.6 mV / 500 MHz = 1.024e-3, and 20 log10(1.024e-3) = -59.79
    assert figures["band"] == 7
    assert figures["kv_mhz_per_v"] == pytest.approx(320.0, rel=1e-6)
    assert figures["v1_uv"] == pytest.approx(1600.0, rel=3e-3)
    assert figures["spur_dbc"] == pytest.approx(-59.794, abs=0.03)


def test_spur_stops_on_a_short_ripple_record(monkeypatch, tmp_path, capsys):
    with pytest.raises(ValueError, match="outside the data"):
        run_bench(monkeypatch, tmp_path, capsys, Tuning(7.40e9), Simulator(40e-9))


def test_spur_stops_on_a_falling_tuning_line(monkeypatch, tmp_path, capsys):
    simulator = Simulator(spur.REF_EDGE + spur.CYCLES * T_REF + 4 * spur.STEP)
    with pytest.raises(ValueError, match="kv_hz_per_v"):
        run_bench(monkeypatch, tmp_path, capsys, Tuning(7.40e9, slope=-KV), simulator)
