# Crossings script tests

import re
import subprocess
import sys
import tomllib
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = next(folder for folder in Path(__file__).resolve().parents if (folder / "signoff").is_dir())
HERE = ROOT / "benches" / "crossings"
sys.path.insert(0, str(HERE))

import band_ends  # noqa: E402
import op_probe  # noqa: E402
import run  # noqa: E402


def test_detector_pool_is_made_serial():
    text = "a\n    with ThreadPoolExecutor(max_workers=2) as pool:\nb\n"
    assert run.one_worker(text) == "a\n    with ThreadPoolExecutor(max_workers=1) as pool:\nb\n"


@pytest.mark.parametrize("pools", [0, 2])
def test_detector_pool_count_is_checked(pools):
    text = "with ThreadPoolExecutor(max_workers=4) as pool:\n" * pools
    with pytest.raises(ValueError, match="found %d" % pools):
        run.one_worker(text)


def test_helper_pulses_are_made_serial():
    print("run: helper pulse decks one at a time")
    text = 'a\n    workers = int(os.environ.get("HELPER_WORKERS", "2"))\nb\n'
    assert run.one_helper_worker(text) == 'a\n    workers = int(os.environ.get("HELPER_WORKERS", "1"))\nb\n'
    with pytest.raises(ValueError, match="found 0"):
        run.one_helper_worker("workers = 2\n")


def test_every_copied_bench_is_in_the_copy_list():
    print("run: files that crossings.toml takes from build/crossings/benches")
    config = tomllib.loads((HERE / "crossings.toml").read_text())
    named = set()
    for bench in config["bench"]:
        for key in ("deck", "command", "post"):
            named.update(re.findall(r"build/crossings/benches/([\w.]+)", bench.get(key, "")))
    assert named and named <= set(run.BENCH_FILES)
    assert {bench["name"] for bench in config["bench"]} == set(run.BENCHES)
    assert [corner["name"] for corner in config["corner"]] == run.CORNERS


def test_copied_benches_exist_at_head():
    print("run: copy list against the benches folder")
    for name in run.BENCH_FILES:
        assert (ROOT / "benches" / name).is_file(), name


def fake_oscillator(table):
    module = types.ModuleType("oscillator")

    def measure_frequency(header, netlist, workdir, band, vctrl_values, loads=True):
        low, high = table[band]
        assert list(vctrl_values) == [0.35, 0.85]
        return np.array([low, high]), np.array([0.61, 0.58])

    module.measure_frequency = measure_frequency
    return module


def test_band_ends_prints_each_end(monkeypatch, tmp_path, capsys):
    print("band_ends: stubbed oscillator, bands 0 and 15")
    monkeypatch.setitem(sys.modules, "oscillator", fake_oscillator({0: (7.52e9, 7.66e9), 15: (8.61e9, 8.77e9)}))
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "slow_cold")):
        monkeypatch.setenv(name, value)
    band_ends.main()
    printed = capsys.readouterr().out
    assert "band0_low_ghz = 7.5200" in printed
    assert "band0_high_ghz = 7.6600" in printed
    assert "band15_low_ghz = 8.6100" in printed
    assert "band15_high_ghz = 8.7700" in printed
    assert "band15_amplitude_v = 0.580" in printed


def test_band_ends_fails_outside_signoff(tmp_path):
    print("band_ends: run without the signoff settings")
    environment = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    done = subprocess.run([sys.executable, str(HERE / "band_ends.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER is not set" in done.stderr


def test_unknown_crossing_is_refused():
    print("run: unknown crossing")
    done = subprocess.run([sys.executable, str(HERE / "run.py"), "--corner", "nocorner"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "unknown bench or crossing 'nocorner'" in done.stderr


DECK = """* run at ss, 1.14 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.temp -40
.include cells.spice
.ic v(a)=1
.tran 1p 1n
.control
run
meas tran x avg v(a)
.endc
.param vdd=1.14
.end
"""


def test_probe_variants_change_one_line():
    print("op_probe: variants of a small deck")
    found = op_probe.variants(DECK)
    assert found["as run"] == DECK
    assert ".temp -20" in found["temp -20"] and ".temp -40" not in found["temp -20"]
    assert "cornerRES.lib res_typ" in found["RES res_typ"] and "cap_wcs" in found["RES res_typ"]
    assert "cornerMOSlv.lib mos_tt" in found["MOSlv mos_tt"]
    assert ".options rshunt=1e12" in found["rshunt 1e12"]
    assert ".ic" not in found["no .ic"] and ".tran 1p 1n" in found["no .ic"]


def test_probe_keeps_only_an_operating_point():
    print("op_probe: two-step transient in place of the bench's")
    deck = op_probe.operating_point(DECK)
    assert ".tran 1p 2p" in deck and ".tran 1p 1n" not in deck and "meas tran" not in deck
    assert ".ic v(a)=1" in deck
    assert deck.rstrip().endswith(".end")
    assert "\nrun\n" in deck and ".param vdd=1.14" in deck


def test_probe_refuses_a_deck_it_cannot_change():
    print("op_probe: deck without a corner library")
    with pytest.raises(ValueError, match="unchanged"):
        op_probe.variants("* title\n.temp 27\n.include cells.spice\n.end\n")
    with pytest.raises(ValueError, match="one .tran line, found 0"):
        op_probe.operating_point("* title\n.temp 27\n.end\n")
    with pytest.raises(ValueError, match="no .end"):
        op_probe.operating_point("* title\n.tran 1p 1n\n")
