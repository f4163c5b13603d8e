# Oscillator bench tests: the tail replica of benches/vco.sp against the tail of circuits/vco_core.spice

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def device_line(path, name):
    """The parameters of the instance NAME in a netlist, as a dict."""
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            return dict(word.split("=", 1) for word in words if "=" in word)
    raise AssertionError(f"{name} not found in {path}")


def test_replica_is_one_finger_of_the_tail():
    tail = device_line("circuits/vco_core.spice", "xmt")
    replica = device_line("benches/vco.sp", "xrep")
    for key in ("w", "l", "ng"):
        assert replica[key] == tail[key], key
    assert "m" not in replica


def test_tail_ratio_is_the_tail_multiplier():
    tail = device_line("circuits/vco_core.spice", "xmt")
    text = (ROOT / "benches/vco.sp").read_text()
    ratio = re.search(r"^let tail_ratio = (\d+)\s*$", text, re.M)
    assert ratio is not None
    assert int(ratio.group(1)) == int(tail["m"])
