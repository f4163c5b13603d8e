# Noise source measurements

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import noise  # noqa: E402

F0 = 8e9
SHARE = 0.01


def true_gamma(theta):
    return 0.9 * np.cos(theta) + 0.15


def kicked_pair(gamma=true_gamma, frequency=F0):
    """A clean sine and the same sine with a phase step after each kick."""
    period = 1 / frequency
    kicks = noise.kick_times(frequency, 4 * period)
    time = np.arange(0, kicks[-1] + 7 * period, period / noise.POINTS_PER_CYCLE)
    theta = (2 * math.pi * frequency * kicks) % (2 * math.pi)
    phase = np.zeros_like(time)
    for kick, angle in zip(kicks, theta):
        phase += np.where(time > kick, gamma(angle) * SHARE, 0.0)
    clean = (time, np.sin(2 * math.pi * frequency * time))
    kicked = (time, np.sin(2 * math.pi * frequency * time + phase))
    return clean, kicked, kicks


# Impulse sensitivity function

def test_isf_of_a_kicked_sine():
    clean, kicked, kicks = kicked_pair()
    theta, gamma = noise.isf(clean, kicked, kicks, SHARE * 1e-12, 1e-12, F0)
    assert len(theta) == noise.KICKS
    assert np.all(np.diff(theta) > 0)
    assert np.max(np.abs(gamma - true_gamma(theta))) < 0.01


def test_isf_statistics():
    clean, kicked, kicks = kicked_pair()
    theta, gamma = noise.isf(clean, kicked, kicks, SHARE * 1e-12, 1e-12, F0)
    rms, mean = noise.gamma_stats(theta, gamma)
    assert rms == pytest.approx(math.sqrt(0.9 ** 2 / 2 + 0.15 ** 2), rel=0.02)
    assert mean == pytest.approx(0.15, abs=0.01)


def test_isf_sign_follows_the_kick():
    clean, kicked, kicks = kicked_pair()
    theta, gamma = noise.isf(clean, kicked, kicks, -SHARE * 1e-12, 1e-12, F0)
    assert np.max(np.abs(gamma + true_gamma(theta))) < 0.01


def test_isf_scales_with_qmax():
    clean, kicked, kicks = kicked_pair()
    _, gamma = noise.isf(clean, kicked, kicks, SHARE * 1e-12, 1e-12, F0)
    _, doubled = noise.isf(clean, kicked, kicks, SHARE * 1e-12, 2e-12, F0)
    assert np.allclose(doubled, 2 * gamma)


def test_isf_needs_crossings():
    time = np.linspace(0, 20e-9, 4000)
    flat = (time, np.zeros_like(time))
    with pytest.raises(ValueError, match="crossings"):
        noise.isf(flat, flat, noise.kick_times(F0, 1e-9), 1e-14, 1e-12, F0)


def test_isf_needs_quiet_cycles():
    clean, kicked, kicks = kicked_pair()
    crowded = kicks[0] + np.arange(len(kicks)) * 2 / F0
    with pytest.raises(ValueError, match="quiet"):
        noise.isf(clean, kicked, crowded, SHARE * 1e-12, 1e-12, F0)


def test_gamma_gap_is_refused():
    theta = np.linspace(0, math.pi, 10)
    with pytest.raises(ValueError, match="gap"):
        noise.gamma_stats(theta, np.cos(theta))


def test_kicks_walk_through_the_cycle():
    kicks = noise.kick_times(F0, 1e-9)
    cycles = (kicks - kicks[0]) * F0
    assert np.all(np.diff(cycles) > noise.QUIET_CYCLES)
    assert np.diff(cycles % 1)[0] == pytest.approx(1 / noise.KICKS)


# Conversions

def test_hajimiri_lee_hand_number():
    # Gamma_rms 0.5, 1e-22 A^2/Hz, qmax 1 pC at 1 MHz:
    # 0.25 * 1e-22 / (2 * 1e-24 * (2 pi 1e6)^2) = 3.1663e-13, so -124.99 dBc/Hz
    s_phi = noise.tank_phase_noise(0.5 ** 2 * 1e-22, 1e-12, 1e6)
    assert noise.dbc_hz(s_phi) == pytest.approx(-124.994, abs=0.01)


def test_tank_phase_noise_falls_20_db_a_decade():
    s_phi = noise.tank_phase_noise(0.7 ** 2 * 1e-22, 4e-13, np.array([1e5, 1e6]))
    assert 10 * math.log10(s_phi[0] / s_phi[1]) == pytest.approx(20, abs=1e-9)


def test_coil_noise_is_4kt_over_rp():
    # 0.6 nH with 2.7 Ohm at 8 GHz: Q 11.17, Rp = Rs (1 + Q^2) = 339.6 Ohm
    psd = noise.coil_current_psd(0.6e-9, 2.7, F0, 300)
    assert psd == pytest.approx(4 * 1.380649e-23 * 300 / 339.6, rel=2e-3)


def test_cycle_phase_noise_weights_by_gamma():
    f = np.logspace(3, 10.5, 76)
    white = np.full_like(f, 1e-22)
    spectra = [{"d": white}, {"d": white}]
    s_phi = noise.cycle_phase_noise([1.0, -0.5], spectra, f, F0, 1e-12, np.array([1e6]))["d"]
    assert s_phi[0] == pytest.approx(noise.tank_phase_noise(0.625e-22, 1e-12, 1e6), rel=1e-6)


def test_cycle_phase_noise_flicker_follows_the_mean_of_gamma():
    f = np.logspace(3, 10.5, 76)
    spectra = [{"d": 1e-22 * (1 + 1e6 / f)}] * 2
    grid = np.array([1e4])
    # At 10 kHz the flicker excess is 1e-20; Gamma 1 and 1 keep it, 1 and -1 cancel it
    kept = noise.cycle_phase_noise([1.0, 1.0], spectra, f, F0, 1e-12, grid)["d"]
    cancelled = noise.cycle_phase_noise([1.0, -1.0], spectra, f, F0, 1e-12, grid)["d"]
    assert kept[0] == pytest.approx(noise.tank_phase_noise(1e-22 + 1e-20, 1e-12, 1e4), rel=0.01)
    assert cancelled[0] == pytest.approx(noise.tank_phase_noise(1e-22, 1e-12, 1e4), rel=0.01)
    with pytest.raises(ValueError, match="same devices"):
        noise.cycle_phase_noise([1.0, 1.0], [{"d": f}, {"e": f}], f, F0, 1e-12, grid)


def test_pushing_from_two_frequencies():
    assert noise.pushing_hz_per_v(7.99e9, 8.01e9, 1.19, 1.21) == pytest.approx(1e9)
    assert noise.pushing_hz_per_v(8.01e9, 7.99e9, 1.19, 1.21) == pytest.approx(-1e9)


def test_pushing_refuses_bad_inputs():
    with pytest.raises(ValueError):
        noise.pushing_hz_per_v(7.99e9, 8.01e9, 1.21, 1.19)
    with pytest.raises(ValueError):
        noise.pushing_hz_per_v(float("nan"), 8.01e9, 1.19, 1.21)


def test_sampled_current_hand_number():
    # 2 * 250e6 * (14e-6 * 0.4e-9)^2 * 2 * 1.380649e-23 * 300 / 60e-15
    value = noise.sampled_current_psd(14e-6, 0.4e-9, 60e-15, 300)
    assert value == pytest.approx(2.1649e-27, rel=1e-3)
    with pytest.raises(ValueError):
        noise.sampled_current_psd(14e-6, 0.4e-9, 0, 300)


def test_gated_noise():
    f = np.logspace(3, 9, 61)
    psd = 1e-22 * (1 + 1e5 / f)
    gated = noise.gated_psd(f, psd, 0.1)
    assert gated[0] == pytest.approx(0.1 * 1.001e-22 + 0.01 * 1e-20, rel=0.01)
    assert gated[-1] == pytest.approx(0.1 * 1.000001e-22, rel=0.01)


def test_tank_q_of_a_parallel_tank():
    resistance, inductance = 300.0, 0.6e-9
    capacitance = 1 / ((2 * math.pi * F0) ** 2 * inductance)
    f = np.linspace(6e9, 10e9, 4001)
    s = 2j * math.pi * f
    z = 1 / (1 / resistance + 1 / (s * inductance) + s * capacitance)
    peak, ohms, q = noise.tank_q(f, z)
    assert peak == pytest.approx(F0, rel=1e-3)
    assert ohms == pytest.approx(resistance, rel=1e-3)
    assert q == pytest.approx(resistance / (2 * math.pi * F0 * inductance), rel=0.01)
    with pytest.raises(ValueError, match="outside"):
        noise.tank_q(f[:1000], z[:1000])


# Netlists and raw files

def test_coil_values_from_the_project_coil():
    text = open(os.path.join(ROOT, "circuits", "coil.spice")).read()
    inductance, resistance = noise.coil_values(text)
    assert inductance == pytest.approx(0.6e-9)
    assert resistance == pytest.approx(2.7)
    with pytest.raises(ValueError, match="coil"):
        noise.coil_values(".subckt other a b\n.ends other\n")


def test_held_core_brings_out_the_bases():
    text = open(os.path.join(ROOT, "circuits", "vco_core.spice")).read()
    held = noise.held_core(text)
    assert held.splitlines()[0].split() == [".subckt", "vco_core_held", "tank_p", "tank_n",
                                           "vdd_rf", "vss", "ib", "base_p", "base_n"]
    with pytest.raises(ValueError):
        noise.held_core(".subckt vco_core a b c d e\nr1 a b 1k\n.ends vco_core\n")


def test_spice_numbers():
    assert noise.spice_number("0.2n") == pytest.approx(2e-10)
    assert noise.spice_number("1.35") == 1.35
    assert noise.spice_number("2meg") == 2e6
    with pytest.raises(ValueError):
        noise.spice_number("abc")


RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_q.xvco.xq1.qnpn13g2\tvoltage-density
\t2\tonoise_q.xvco.xq1.qnpn13g2_ic\tvoltage-density
\t3\tonoise_n.xload.xr.nr1\tvoltage-density
\t4\tonoise_n.xvco.xr.nr1\tvoltage-density
Values:
 0\t1e3
\t2e-11
\t1e-11
\t5e-11
\t1e-12
 1\t1e6
\t3e-11
\t2e-11
\t5e-11
\t1e-12
"""


def test_raw_devices(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = noise.read_raw(path)
    assert list(vectors["frequency"]) == [1e3, 1e6]
    devices = noise.device_psd(vectors, ("xvco",))
    assert list(devices) == ["q.xvco.xq1.qnpn13g2", "n.xvco.xr.nr1"]
    assert devices["q.xvco.xq1.qnpn13g2"] == pytest.approx([4e-22, 9e-22])
    with pytest.raises(ValueError, match="no device"):
        noise.device_psd(vectors, ("xbank",))


def test_raw_garbled(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW[:RAW.index("\t3e-11")])
    with pytest.raises(ValueError, match="values"):
        noise.read_raw(path)
    path.write_text("not a rawfile\n")
    with pytest.raises(ValueError, match="rawfile"):
        noise.read_raw(path)
    with pytest.raises(ValueError, match="no such file"):
        noise.read_raw(tmp_path / "missing.raw")


# Settling

def test_settled_time_of_a_growing_sine():
    time = np.arange(0, 8e-9, 1 / F0 / 100)
    envelope = 1 - np.exp(-time / 1e-9)
    settled = noise.settled_time(time, envelope * np.sin(2 * math.pi * F0 * time), tolerance=0.01)
    # 1 - exp(-t / 1 ns) reaches 99% of its final 0.99966 at 4.57 ns, which the
    # cycle's later half-wave reaches when the cycle starts up to one period sooner
    assert 4.57e-9 - 1 / F0 <= settled <= 4.57e-9


def test_settled_time_refuses_a_growing_end():
    time = np.arange(0, 4e-9, 1 / F0 / 100)
    envelope = 1 - np.exp(-time / 3e-9)
    with pytest.raises(ValueError, match="still moves"):
        noise.settled_time(time, envelope * np.sin(2 * math.pi * F0 * time))


# Saved sources and the plot's table

def test_sources_round_trip(tmp_path):
    f = noise.GRID_HZ
    sources = {"oscillator": ("oscillator", f, 1e-3 / f ** 2),
               "supply": ("supply_voltage", f, np.full_like(f, 1e-16))}
    noise.save_sources(tmp_path, sources, {"pushing_hz_per_v": -1.3e8, "isf_gamma": np.ones(3)})
    loaded, info = noise.load_sources(tmp_path)
    assert info == {"pushing_hz_per_v": -1.3e8}
    assert loaded["supply"][0] == "supply_voltage"
    assert np.allclose(loaded["oscillator"][2], sources["oscillator"][2], rtol=1e-12)


def test_sources_garbled(tmp_path):
    with pytest.raises(ValueError, match="no saved noise sources"):
        noise.load_sources(tmp_path)
    (tmp_path / "sources.csv").write_text("f_hz,oscillator\n1,2\n")
    (tmp_path / "info.json").write_text("{}")
    with pytest.raises(ValueError, match="name:kind"):
        noise.load_sources(tmp_path)


def test_plot_table_round_trip(tmp_path):
    import plot_noise
    f = np.logspace(3, 9, 61)
    output = {"oscillator": 2e-3 / f ** 2, "pump": np.full_like(f, 2e-14)}
    output["total"] = output["oscillator"] + output["pump"]
    path = tmp_path / "table.csv"
    plot_noise.write_table(path, f, output, "noise run at typ")
    run, f_read, columns = plot_noise.read_table(path)
    assert run == "noise run at typ"
    assert list(columns) == ["oscillator", "pump", "total"]
    # S_phi = 2e-14 rad^2/Hz is L = -140 dBc/Hz
    assert columns["pump"] == pytest.approx(np.full_like(f, -140.0), abs=1e-4)
    # 2e-14 rad^2/Hz over 10 kHz to 100 MHz is 1.414 mrad, 28.1 fs at 8 GHz
    assert plot_noise.jitter_fs(f_read, columns["pump"]) == pytest.approx(28.13, rel=0.01)


def test_plot_table_garbled(tmp_path):
    import plot_noise
    path = tmp_path / "table.csv"
    path.write_text("# run: x\nf_hz,oscillator\n1,2\n3,4\n")
    with pytest.raises(ValueError, match="total"):
        plot_noise.read_table(path)
    path.write_text("# run: x\nf_hz,oscillator,total\n1,2,3\n3,four,5\n")
    with pytest.raises(ValueError, match="not a number"):
        plot_noise.read_table(path)
    with pytest.raises(ValueError, match="no such file"):
        plot_noise.read_table(tmp_path / "missing.csv")


def test_lock_vctrl():
    params = {"curve_vctrl_v": [0.35, 0.6, 0.85], "curve_hz": [7.9e9, 7.95e9, 8.05e9], "vmid_v": 0.6}
    assert noise.lock_vctrl(params) == pytest.approx(0.725)
    params["curve_hz"] = [7.7e9, 7.8e9, 7.9e9]
    assert noise.lock_vctrl(params) == 0.6


def test_raw_nan_noise_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t2e-11", "\tnan"))
    with pytest.raises(ValueError, match="NaN"):
        noise.device_psd(noise.read_raw(path), ("xvco",))


def test_lock_vctrl_without_vmid_takes_the_curve_middle():
    params = {"curve_vctrl_v": [0.35, 0.6, 0.85], "curve_hz": [7.7e9, 7.8e9, 7.9e9]}
    assert noise.lock_vctrl(params) == 0.6


def test_bench_jitter_writes_the_plot_table(tmp_path, capsys):
    sys.path.insert(0, os.path.join(ROOT, "tests"))
    from test_model_parameters import typical
    import plot_noise
    grid = noise.GRID_HZ
    sources = {"oscillator": ("oscillator", grid, 1e-2 / grid ** 2),
               "pump": ("pump_current", grid, np.full(grid.size, 1e-24)),
               "supply": ("supply_voltage", grid, np.full(grid.size, 1e-16))}
    info = {"pushing_hz_per_v": 20e6, "l_1mhz_dbc_hz": -110.0, "leeson_1mhz_dbc_hz": -115.0}
    total = noise.jitter_figures(tmp_path, typical(), sources, info, "test run")
    printed = capsys.readouterr().out
    shares = {line.split()[0]: float(line.split()[-1]) for line in printed.splitlines()
              if line.startswith("jitter_") and line.split()[0] != "jitter_fs"}
    print(printed)
    assert set(shares) == {"jitter_oscillator_fs", "jitter_pump_fs", "jitter_supply_fs"}
    assert math.sqrt(sum(value ** 2 for value in shares.values())) == pytest.approx(total * 1e15, rel=1e-3)
    assert "jitter_fs = %.2f" % (total * 1e15) in printed
    run, f, columns = plot_noise.read_table(tmp_path / "phase_noise.csv")
    assert run == "test run"
    assert set(columns) == {"oscillator", "pump", "supply", "total"}

    # A pushing twice as large quadruples the supply's power share
    noise.jitter_figures(tmp_path, typical(), sources, info | {"pushing_hz_per_v": 40e6}, "test run")
    doubled = {line.split()[0]: float(line.split()[-1]) for line in capsys.readouterr().out.splitlines()
               if line.startswith("jitter_supply_fs")}
    assert doubled["jitter_supply_fs"] == pytest.approx(2 * shares["jitter_supply_fs"], rel=0.01)


def test_bench_needs_the_signoff_settings(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(noise.spice.SimulationFailed, match="SIGNOFF_HEADER"):
        noise.bench(1)


def test_bench_takes_the_reference_from_the_model():
    from model import parameters
    assert noise.FREF_HZ is parameters.FREF_HZ and noise.RATIO is parameters.RATIO


def test_lock_vctrl_of_one_point_follows_its_kv():
    params = {"curve_vctrl_v": [0.6], "curve_hz": [7.98e9], "kv_mid_hz_per_v": 400e6}
    assert noise.lock_vctrl(params) == pytest.approx(0.65)
    assert noise.lock_vctrl(params | {"curve_hz": [8.02e9]}) == pytest.approx(0.55)
    assert noise.lock_vctrl(params | {"curve_hz": [7.5e9]}) == 0.85
    with pytest.raises(ValueError):
        noise.lock_vctrl(params | {"kv_mid_hz_per_v": -400e6})
