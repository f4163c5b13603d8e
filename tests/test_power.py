# Power bench tests

import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import power  # noqa: E402

TOP = """* small top level
.subckt pll vdd33 vdd vss vdd_rf a b
+ c
xldo vdd33 vdd vss en vdd_rf ldo
xcore a b vdd_rf
+ vss core itail=2m
* comment with vdd
xlogic a c vdd vss inv
xw a vss cparasitic c=1f
.ends pll
"""

SMALL = {
    "xldo": ("ldo", ("vdd33", "vdd", "vdd_rf")),
    "xcore": ("core", ("vdd_rf",)),
    "xlogic": ("logic", ("vdd",)),
}


def meters_of(text=TOP, blocks=SMALL):
    print(f"rewriting {len(blocks)} blocks", flush=True)
    return power.sense_netlist(text, blocks)


# Netlist rewriting

def test_every_rail_pin_gets_its_own_source():
    text, meters = meters_of()
    lines = text.splitlines()
    assert "xldo sense_vdd33_xldo sense_vdd_xldo vss en sense_vdd_rf_xldo ldo" in lines
    assert "xcore a b sense_vdd_rf_xcore vss core itail=2m" in lines
    assert "xlogic a c sense_vdd_xlogic vss inv" in lines
    assert "vsense_xcore_vdd_rf vdd_rf sense_vdd_rf_xcore dc 0" in lines
    assert "xw a vss cparasitic c=1f" in lines
    assert len(meters) == 5
    assert ("xldo", "ldo", "vdd_rf", "v.xpll.vsense_xldo_vdd_rf") in meters


def test_sources_sit_inside_the_subcircuit_and_continuations_are_joined():
    text, _ = meters_of()
    lines = text.splitlines()
    ends = lines.index(".ends pll")
    assert all(index < ends for index, line in enumerate(lines) if line.startswith("vsense_"))
    assert "+ vss core itail=2m" not in lines
    assert "+ c" in lines


def test_a_missing_instance_fails():
    with pytest.raises(power.RunFailed, match="no instance xpump"):
        meters_of(blocks=SMALL | {"xpump": ("pump", ("vdd",))})


def test_a_missing_rail_pin_fails():
    with pytest.raises(power.RunFailed, match="xcore touches vdd_rf, expected vdd, vdd_rf"):
        meters_of(blocks=SMALL | {"xcore": ("core", ("vdd", "vdd_rf"))})


def test_an_unnamed_instance_on_a_rail_fails():
    blocks = {key: value for key, value in SMALL.items() if key != "xlogic"}
    with pytest.raises(power.RunFailed, match="xlogic"):
        meters_of(blocks=blocks)


def test_a_netlist_without_the_subcircuit_fails():
    with pytest.raises(power.RunFailed, match="0 definitions"):
        meters_of(text=TOP.replace("pll", "top"))


def test_the_project_top_level_has_every_block():
    _, meters = power.sense_netlist(power.PLL.read_text())
    assert {instance for instance, *_ in meters} == set(power.BLOCKS)
    assert sum(len(rails) for _, rails in power.BLOCKS.values()) == len(meters)


def test_the_deck_include_is_redirected():
    deck = f'Whole-loop lock run\n.include "{power.PLL}"\n.end\n'
    sensed = power.sensed_deck(deck, "/run/pll_sensed.spice")
    assert '.include "/run/pll_sensed.spice"' in sensed
    assert str(power.PLL) not in sensed
    with pytest.raises(power.RunFailed, match="exactly once"):
        power.sensed_deck("title\n.end\n", "/run/pll_sensed.spice")


# Averaging

def run_data(meters, currents, window_only=0.0):
    """Rails at 3.3, 1.2 and 1.1 V with constant currents, plus a pulse outside the window."""
    time = np.linspace(0, 10e-9, 1001)
    data = {"time": time, "v(vdd33)": np.full_like(time, 3.3), "v(vdd)": np.full_like(time, 1.2),
            "v(vdd_rf)": np.full_like(time, 1.1)}
    for (_, _, _, source), current in zip(meters, currents):
        wave = np.full_like(time, current)
        wave[time < 2e-9] += window_only
        data[f"i({source})"] = wave
    return data


def test_block_powers_and_sums_of_known_currents():
    _, meters = meters_of()
    # ldo: 1 mA from vdd33, 0.1 mA from vdd, 3 mA out of vdd_rf; core 2.5 mA; logic 0.2 mA
    currents = [1e-3, 0.1e-3, -3e-3, 2.5e-3, 0.2e-3]
    powers = power.block_powers(run_data(meters, currents, window_only=5e-3), meters, (4e-9, 8e-9))
    assert powers[("ldo", "vdd33")] == pytest.approx(3.3e-3)
    assert powers[("core", "vdd_rf")] == pytest.approx(2.75e-3)
    assert powers[("logic", "vdd")] == pytest.approx(0.24e-3)

    totals, delivered = power.rail_totals(powers, meters)
    assert delivered == pytest.approx(3.3e-3)
    assert totals["vdd_rf"] == pytest.approx(2.75e-3)
    assert totals["vdd"] == pytest.approx(0.36e-3)
    assert totals["vdd33"] == pytest.approx(3.3e-3)

    printed = power.figures(powers, meters)
    assert printed["ldo_vdd_rf_out_mw"] == pytest.approx(3.3)
    assert "ldo_vdd_rf_mw" not in printed
    assert printed["core_vdd_rf_mw"] == pytest.approx(2.75)
    assert printed["blocks_supply_mw"] == pytest.approx(3.66)


def test_the_average_covers_only_the_window():
    _, meters = meters_of()
    data = run_data(meters, [0, 0, 0, 1e-3, 0])
    data[f"i({meters[3][3]})"][data["time"] >= 6e-9] = 3e-3

    # The step is a ramp over one 10 ps sample, so the mean is 2.75 uW high
    powers = power.block_powers(data, meters, (4e-9, 8e-9))
    assert powers[("core", "vdd_rf")] == pytest.approx(1.1 * 2e-3 + 2.75e-6, rel=1e-4)


def test_a_missing_current_fails():
    _, meters = meters_of()
    data = run_data(meters, [0] * 5)
    del data[f"i({meters[1][3]})"]
    with pytest.raises(KeyError):
        power.block_powers(data, meters, (4e-9, 8e-9))


def test_a_window_outside_the_run_fails():
    _, meters = meters_of()
    with pytest.raises(ValueError, match="outside the data"):
        power.block_powers(run_data(meters, [0] * 5), meters, (4e-9, 12e-9))


# Datasheet table

sys.path.insert(0, str(BENCHES.parent / "doc"))

import power_by_block  # noqa: E402


def complete_log(scale=1.0):
    names = [name for name, _, _ in power_by_block.block_rows() + power_by_block.TOTALS]
    names += [name for name, _, _ in power_by_block.RUN_FIGURES]
    return "power: progress line\n" + "".join(f"{name} = {index * scale:.4f}\n" for index, name in enumerate(names))


def test_the_table_takes_each_figure_from_its_own_corner(tmp_path):
    print("rendering two corners", flush=True)
    (tmp_path / "typ.log").write_text(complete_log())
    (tmp_path / "slow.log").write_text(complete_log(2.0))
    runs = {corner: power_by_block.read_figures(tmp_path / f"{corner}.log") for corner in ("typ", "slow")}
    text = power_by_block.render(runs, "a test run")
    assert text.startswith(".. Generated by doc/power_by_block.py from a test run.")
    line = next(line for line in text.splitlines() if line.startswith("oscillator core (xvco)"))
    index = [name for name, _, _ in power_by_block.block_rows()].index("vco_core_vdd_rf_mw")
    assert line.split()[-2:] == [f"{index:.3f}", f"{2 * index:.3f}"]


def test_a_missing_figure_fails(tmp_path):
    (tmp_path / "typ.log").write_text(complete_log().replace("vco_core_vdd_rf_mw", "other_mw"))
    runs = {"typ": power_by_block.read_figures(tmp_path / "typ.log")}
    with pytest.raises(ValueError, match="no vco_core_vdd_rf_mw"):
        power_by_block.render(runs, "a test run")


def test_a_garbled_figure_fails(tmp_path):
    (tmp_path / "typ.log").write_text("core_mw = 1.2x\n")
    with pytest.raises(ValueError, match="not a number"):
        power_by_block.read_figures(tmp_path / "typ.log")
    (tmp_path / "typ.log").write_text("core_mw = nan\n")
    with pytest.raises(ValueError, match="is nan"):
        power_by_block.read_figures(tmp_path / "typ.log")
