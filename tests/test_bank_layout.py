"""Drawn bank against its schematic, by the kit's own LVS deck"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
LVS = os.path.join(KIT, "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
STDCELLS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")
GDS = os.path.join(ROOT, "build", "layout", "bank.gds")
EXTRACTED = os.path.join(ROOT, "build", "layout", "bank.spice")
SCHEMATIC = os.path.join(ROOT, "circuits", "bank.spice")
PREFIX = {"cap_cmim": "C", "sg13_lv_nmos": "M", "rppd": "R", "isolbox": "D", "sg13g2_inv_1": "X"}

sys.path.insert(0, os.path.join(ROOT, "layout"))
import extract  # noqa: E402


def cdl(schematic):
    """The schematic in the form the kit's LVS reader takes."""
    lines = []
    for line in open(schematic):
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            lines.append(line.rstrip())
            continue
        at = next(index for index, field in enumerate(fields) if field in PREFIX)
        nets, model, parameters = fields[1:at], fields[at], fields[at + 1:]

        # name the isolation box's buried layer apart
        # The kit's deck never joins the buried n-layer to the box's contacted ring, so it
        # extracts that terminal as a net of its own.
        if model == "isolbox":
            nets[1] = "iso_tub"
        lines.append(" ".join([PREFIX[model] + fields[0][1:]] + nets + [model] + parameters))
    return open(STDCELLS).read() + "\n" + "\n".join(lines) + "\n"


def test_layout_matches_the_schematic_in_the_kit_deck(tmp_path):
    if not os.path.exists(GDS):
        pytest.fail("build/layout/bank.gds is missing: run make layout")
    print("kit LVS of build/layout/bank.gds", flush=True)
    netlist = tmp_path / "bank.cdl"
    netlist.write_text(cdl(SCHEMATIC))
    python = os.environ.get("PYTHON_EXE", sys.executable)
    result = subprocess.run([python, LVS, "--layout=%s" % GDS, "--netlist=%s" % netlist,
                             "--run_dir=%s" % (tmp_path / "lvs"), "--topcell=bank"],
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert "Netlists match" in log, log[-3000:]


def test_extraction_keeps_every_port_and_the_isolation_box():
    if not os.path.exists(EXTRACTED):
        pytest.fail("build/layout/bank.spice is missing: run make layout")
    text = open(EXTRACTED).read()
    ports = extract.schematic_ports(SCHEMATIC, "bank")
    assert ".subckt bank %s" % " ".join(ports) in text
    boxes = [line for line in text.splitlines() if " isolbox " in line]
    assert len(boxes) == 1 and boxes[0].split()[2:4] == ["vdd_rf", "vss"]


def test_resistor_body_is_shared_between_its_ends(tmp_path):
    ext = tmp_path / "cell.ext"
    ext.write_text('device rsubckt rppd 0 0 1 1 w=100 l=4000 "vss" "a_1#" 0 0 "top" 100 8600,372 "end" 100 8600,372\n')
    bodies = extract.resistor_bodies(str(ext))
    assert bodies == {"a_1#": ("top", "end")}
    assert extract.spread("a_1#", bodies) == [("top", 0.5), ("end", 0.5)]
    assert extract.spread("vss", bodies) == [("vss", 1.0)]
