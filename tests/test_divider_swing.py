# Smallest-swing divider measurement

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402

START = "* First stage at the smallest swing"


def measurement_lines():
    text = (ROOT / "benches" / "divider.sp").read_text()
    if START not in text:
        pytest.fail("benches/divider.sp has no smallest-swing section")
    block = text[text.index(START):]
    return block[:block.index(".endc")]


def run(tmp_path, input_peak, output_hz, output_peak=0.12):
    """The bench's own measurement lines on ideal sine sources."""
    deck = "\n".join([
        "* smallest-swing measurement on ideal sources",
        "vsp sinp 0 sin(1.2 %g 8g 0 0 0)" % (input_peak / 2),
        "vsn sinn 0 sin(1.2 %g 8g 0 0 0)" % (-input_peak / 2),
        "vop s1p 0 sin(1.0 %g %g 0 0 0)" % (output_peak / 2, output_hz),
        "von s1n 0 sin(1.0 %g %g 0 0 0)" % (-output_peak / 2, output_hz),
        ".tran 2.5p 44n 0 2.5p",
        ".control",
        "run",
        "let tstart = 12n",
        "let tstop = 44n",
        measurement_lines(),
        ".endc",
        ".end",
    ]) + "\n"
    log = spice.run(deck, tmp_path, "swing")
    return {name: spice.printed(log, name)
            for name in ("small_in_swing_v", "small_out_swing_v", "small_div1_ratio")}


def test_half_rate_output_reads_one_half(tmp_path):
    print("divide by 2 at 0.26 V")
    values = run(tmp_path, 0.26, 4e9)
    assert values["small_div1_ratio"] == pytest.approx(0.5, abs=1e-3)
    assert values["small_in_swing_v"] == pytest.approx(0.26, rel=0.01)
    assert values["small_out_swing_v"] == pytest.approx(0.12, rel=0.01)


def test_output_at_the_input_rate_reads_one(tmp_path):
    print("output follows the input")
    values = run(tmp_path, 0.26, 8e9)
    assert values["small_div1_ratio"] == pytest.approx(1.0, abs=2e-3)


def test_slightly_fast_output_reads_its_own_ratio(tmp_path):
    print("output 5% fast")
    values = run(tmp_path, 0.26, 4.2e9)
    assert values["small_div1_ratio"] == pytest.approx(0.525, abs=1e-3)


def test_output_at_a_third_fails(tmp_path):
    print("divide by 3, too few crossings in the window")
    with pytest.raises(spice.SimulationFailed):
        run(tmp_path, 0.26, 8e9 / 3)


def test_stalled_output_fails(tmp_path):
    print("output without crossings")
    with pytest.raises(spice.SimulationFailed):
        run(tmp_path, 0.26, 4e9, output_peak=0.0)
