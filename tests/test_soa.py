# Device-voltage bench tests

import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import soa  # noqa: E402
import terminals  # noqa: E402

CELLS = """* cells
.subckt inv_pair in out vdd vss
xa mid in vdd vss sg13g2_inv_1
xb out mid vdd vss sg13g2_inv_1
.ends inv_pair

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
+ ng=1 m=1
.ends

.subckt block high low in out vss
xhv high in drop vss sg13_hv_nmos w=1u l=0.45u
xr drop low vss rppd w=0.5u l=10u b=0
xq high in low vss npn13G2 Nx=2
xpair in out low vss inv_pair
c1 drop vss 5f
.ends block
"""

DECK = """* bench
vhigh high 0 dc 3.3
xdut high low in out 0 block
xload out 0 cparasitic c=5f
xbench_sink low low 0 0 sg13_lv_nmos w=1u l=1u
"""


def devices():
    texts = [DECK, CELLS]
    return terminals.design_devices(texts, terminals.design_instances(texts))


# Netlist reading

def test_devices_reach_the_kit_cells_with_top_level_nodes():
    found = {device.path: device for device in devices()}
    assert set(found) == {"xdut.xhv", "xdut.xq", "xdut.xpair.xa.xn0", "xdut.xpair.xa.xp0",
                          "xdut.xpair.xb.xn0", "xdut.xpair.xb.xp0"}
    assert found["xdut.xhv"].kind == "thick"
    assert found["xdut.xhv"].nodes == ("high", "in", "xdut.drop", "0")
    assert found["xdut.xpair.xa.xp0"].kind == "thin"
    assert found["xdut.xpair.xa.xp0"].nodes == ("xdut.xpair.mid", "in", "low", "low")
    assert found["xdut.xq"].kind == "npn"


def test_bench_devices_are_left_out():
    assert all(not device.path.startswith("xbench") for device in devices())


@pytest.mark.parametrize("line, reason", [
    ("xodd a b c d sg13_lv_nmos_rf w=1u l=1u", "does not know"),
    ("xodd a b mystery", "neither a subcircuit"),
    ("xodd a b c sg13_lv_nmos w=1u l=1u", "3 nodes"),
    ("modd a b c d nmos", "cannot read the element"),
])
def test_an_unparsed_device_fails(line, reason):
    cells = CELLS.replace("c1 drop vss 5f", line)
    with pytest.raises(terminals.NetlistError, match=reason):
        terminals.design_devices([DECK, cells], ["xdut"])


def test_a_missing_cell_or_instance_fails():
    with pytest.raises(terminals.NetlistError, match="neither a subcircuit"):
        terminals.design_devices([DECK, CELLS.replace(".subckt inv_pair", ".subckt other_pair")
                                  .replace(".ends inv_pair", ".ends other_pair")], ["xdut"])
    with pytest.raises(terminals.NetlistError, match="no instance xpll"):
        terminals.design_devices([DECK, CELLS], ["xpll"])


def test_a_cell_defined_twice_differently_fails():
    twice = CELLS + ".subckt inv_pair in out vdd vss\nxa out in vdd vss sg13g2_inv_1\n.ends\n"
    with pytest.raises(terminals.NetlistError, match="defined twice"):
        terminals.read_subcircuits([twice])


# Worst voltages

def waves(time, **levels):
    return {node: np.full(time.size, value, dtype=float) if np.isscalar(value) else np.asarray(value, float)
            for node, value in levels.items()}


def test_known_pair_and_time():
    time = np.linspace(0, 1e-9, 11)
    gate = np.where(np.arange(11) == 7, 1.9, 1.2)
    device = terminals.Device("xm", "sg13_lv_nmos", "thin", ("d", "g", "s", "b"), ("d", "g", "s", "0"))
    found = terminals.pair_stress(device, waves(time, d=0.6, g=gate, s=-0.3), time, "lock")
    assert found.volts == pytest.approx(2.2)
    assert found.pair == "g-s"
    assert found.time == pytest.approx(0.7e-9)
    assert found.state == "lock"


def test_collector_base_keeps_its_sign():
    time = np.linspace(0, 1e-9, 5)
    device = terminals.Device("xq", "npn13g2", "npn", ("c", "b", "e", "bn"), ("c", "b", "e", "0"))
    reverse = terminals.collector_base(device, waves(time, c=3.0, b=0.8, e=0.0), time, "s")
    forward = terminals.collector_base(device, waves(time, c=0.8, b=3.0, e=0.0), time, "s")
    assert reverse.volts == pytest.approx(2.2)
    assert forward.volts == pytest.approx(-2.2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_device_in_either_order(order):
    time = np.linspace(0, 1e-9, 5)
    low = terminals.Device("xlow", "sg13_hv_nmos", "thick", ("d", "g", "s", "b"), ("a", "b", "0", "0"))
    high = terminals.Device("xhigh", "sg13_hv_pmos", "thick", ("d", "g", "s", "b"), ("c", "a", "0", "0"))
    listed = [[low, high][index] for index in order]
    found = terminals.worst_by_kind(listed, waves(time, a=1.0, b=2.0, c=3.4), time, "s")
    assert found["thick"].device == "xhigh"
    assert found["thick"].volts == pytest.approx(3.4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_merge_keeps_the_worst_state_in_either_order(order):
    first = {"thin": terminals.Worst(1.1, "xa", "d-s", 0.0, "lock")}
    second = {"thin": terminals.Worst(1.5, "xb", "g-d", 1e-9, "band15_vctrl_0")}
    merged = terminals.merge([[first, second][index] for index in order])
    assert merged["thin"].state == "band15_vctrl_0"
    assert merged["thin"].volts == 1.5


def test_a_missing_node_fails():
    with pytest.raises(terminals.NetlistError, match="no voltage for b"):
        terminals.node_voltages({"v(a)": np.zeros(3)}, ["a", "b"])


# Raw files

def write_raw(path, names, table, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())


def test_raw_file_round_trip(tmp_path):
    table = [[0.0, 1.0, 2.0], [1e-9, 1.5, -0.5]]
    write_raw(tmp_path / "run.raw", ["time", "v(xpll.a)", "V(B)"], table)
    vectors = terminals.read_raw(tmp_path / "run.raw")
    assert np.allclose(vectors["v(xpll.a)"], [1.0, 1.5])
    assert np.allclose(terminals.node_voltages(vectors, ["b"])["b"], [2.0, -0.5])


def test_a_short_or_missing_raw_file_fails(tmp_path):
    write_raw(tmp_path / "short.raw", ["time", "v(a)"], [[0.0, 1.0]], points=4)
    with pytest.raises(terminals.NetlistError, match="data bytes"):
        terminals.read_raw(tmp_path / "short.raw")
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nNo. Points: 2\n")
    with pytest.raises(terminals.NetlistError, match="header"):
        terminals.read_raw(tmp_path / "garbled.raw")
    with pytest.raises(terminals.NetlistError, match="no such file"):
        terminals.read_raw(tmp_path / "absent.raw")


# Deck assembly

def test_saves_replace_the_control_block():
    deck = "title\nr1 a 0 1\n.control\nset num_threads=1\nwrdata x v(a)\n.endc\n.end\n"
    text = soa.with_saves(deck, terminals.save_lines(["a", "xpll.b"]), 1e-9, 2.5e-12, "run.raw")
    assert ".save v(a) v(xpll.b)" in text
    assert "wrdata" not in text and "write run.raw" in text
    assert text.count(".control") == 1 and text.rstrip().endswith(".end")
    with pytest.raises(soa.BenchFailed):
        soa.with_saves("title\n.end\n", "", 1e-9, 2.5e-12, "run.raw")


def test_rail_states_only_at_fast():
    assert soa.states("typ") == ["lock", "lock4", "vdd33_first", "vdd_first"]
    assert "band15_vctrl_0" in soa.states("fast")
    with pytest.raises(soa.BenchFailed):
        soa.states("typ", ["band16_vctrl_0"])


def test_by_block_keeps_each_block_worst_first():
    ranked = [terminals.Worst(2.0, "xpll.xldo.xmnr", "d-s", 0.0, "lock"),
              terminals.Worst(1.5, "xpll.xbank.x2", "d-g", 0.0, "lock"),
              terminals.Worst(1.4, "xpll.xldo.xmnd", "d-s", 0.0, "lock"),
              terminals.Worst(1.35, "xpll.xpfd.xref_flop.xp5", "d-s", 0.0, "lock"),
              terminals.Worst(1.3, "xbank.x7", "g-s", 0.0, "band15_vctrl_0")]
    assert soa.by_block(ranked) == ("xpll.xldo xmnr d-s 2.000 V, xpll.xbank x2 d-g 1.500 V, "
                                    "xpll.xpfd xref_flop.xp5 d-s 1.350 V, xbank x7 g-s 1.300 V")


# Lock state

def tank_voltages(swing, frequency, stop=20e-9):
    time = np.arange(0, stop, 2e-12)
    half = swing * np.sin(2 * np.pi * frequency * time) / 2
    return time, {"xpll.tank_p": 0.9 + half, "xpll.tank_n": 0.9 - half}


def test_lock_figures_read_swing_and_offset():
    swing, offset = soa.lock_figures(*tank_voltages(0.6, 8.002e9))
    assert swing == pytest.approx(0.6, rel=1e-3)
    assert offset == pytest.approx(2e6, abs=0.5e6)
    swing, offset = soa.lock_figures(*tank_voltages(0.0, 8e9))
    assert swing == 0.0 and offset == np.inf


def lock_runs(monkeypatch, tmp_path, runs):
    """lock_state over judged runs given as (swing, frequency), one an attempt."""
    monkeypatch.setattr(soa, "lock_estimate", lambda *args: (6, 0.543))
    monkeypatch.setattr(soa.loop, "deck", lambda *args, **kwargs: "deck")
    held = []

    def judge(folder, name, deck, paths, stop, step, start):
        swing, frequency = runs[len(held)]
        held.append(name)
        return 1.2, *tank_voltages(swing, frequency)

    monkeypatch.setattr(soa, "judge", judge)
    return held


def test_a_dead_lock_state_runs_again(monkeypatch, tmp_path, capsys):
    held = lock_runs(monkeypatch, tmp_path, [(0.0, 8e9), (0.6, 8.001e9)])
    assert soa.lock_state(tmp_path, "header", "netlist", (6, 0.543)) == 1.2
    out = capsys.readouterr().out
    assert len(held) == 2
    assert "vctrl_lock_v = 0.5500" in out and "so it is held 10 mV higher" in out


def test_the_4ghz_lock_state_runs_with_out_div2_high(monkeypatch, tmp_path, capsys):
    held = lock_runs(monkeypatch, tmp_path, [(0.6, 8.001e9)])
    modes = []
    monkeypatch.setattr(soa.loop, "deck", lambda *args, **kwargs: modes.append(kwargs["out_div2"]) or "deck")
    assert soa.lock_state(tmp_path, "header", "netlist", (6, 0.543), out_div2=1) == 1.2
    out = capsys.readouterr().out
    assert held == ["lock4"] and modes == [1]
    assert "vctrl_lock4_v = 0.5400" in out and "band =" not in out


def test_no_lock_state_fails(monkeypatch, tmp_path):
    lock_runs(monkeypatch, tmp_path, [(0.6, 8.4e9)] * soa.OP_ATTEMPTS)
    with pytest.raises(soa.BenchFailed, match="no lock state was judged"):
        soa.lock_state(tmp_path, "header", "netlist", (6, 0.543))
