"""Drawn bank against its schematic, by the kit's own LVS deck"""

import os
import shutil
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
RING_OPEN = os.path.join(ROOT, "tests", "faults", "bank_isolation_ring_open.patch")
PREFIX = {"cap_cmim": "C", "sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "rppd": "R", "isolbox": "D",
          "sg13g2_inv_1": "X"}
SIZES_ONLY = ("ad", "as", "pd", "ps")

sys.path.insert(0, os.path.join(ROOT, "layout"))
import extract  # noqa: E402


def cdl(netlist, tub=False, cells=True):
    """A netlist in the form the kit's LVS reader takes, without wiring capacitance.

    tub: put the isolation box's buried layer on a net of its own, as the kit's
    deck extracts it, because that deck never joins the buried layer to the ring.
    cells: add the standard cells' subcircuits, which a flat extraction must not
    carry, or the deck compares them as cells and skips the bank.
    """
    lines = []
    for line in open(netlist):
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            lines.append(line.rstrip())
            continue
        if fields[0][0] in "Cc" and not any(field in PREFIX for field in fields):
            continue
        at = next(index for index, field in enumerate(fields) if field in PREFIX)
        nets, model = fields[1:at], fields[at]
        parameters = [field for field in fields[at + 1:] if field.split("=")[0] not in SIZES_ONLY]
        if model == "isolbox" and tub:
            nets[1] = "iso_tub"
        lines.append(" ".join([PREFIX[model] + fields[0][1:]] + nets + [model] + parameters))
    return (open(STDCELLS).read() + "\n" if cells else "") + "\n".join(lines) + "\n"


def kit_lvs(folder, schematic, gds=None, layout_netlist=None):
    """Run the kit's deck on a layout or on a netlist of one; True when the netlists match."""
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, "schematic.cdl")
    options = ["--netlist=%s" % netlist, "--run_dir=%s" % os.path.join(folder, "lvs"), "--topcell=bank"]
    if layout_netlist:
        given = os.path.join(folder, "layout.cdl")
        with open(given, "w") as handle:
            handle.write(cdl(layout_netlist, cells=False))
        options.append("--layout_netlist=%s" % given)
        with open(netlist, "w") as handle:
            handle.write(cdl(schematic))
    else:
        options.append("--layout=%s" % gds)
        with open(netlist, "w") as handle:
            handle.write(cdl(schematic, tub=True))
    python = os.environ.get("PYTHON_EXE", sys.executable)
    result = subprocess.run([python, LVS] + options, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    return "Netlists match" in log, log


def build_copy(folder, patch):
    """Draw and extract the bank in a copy of the tree with a patch applied."""
    for part in ("layout", "circuits"):
        shutil.copytree(os.path.join(ROOT, part), os.path.join(folder, part))
    subprocess.run(["git", "apply", patch], cwd=folder, check=True)
    environment = dict(os.environ, KLAYOUT_PATH=os.path.join(KIT, "libs.tech", "klayout"))
    for command in (["klayout", "-zz", "-r", "layout/bank.py"], [sys.executable, "layout/extract.py"]):
        subprocess.run(command, cwd=folder, env=environment, check=True, capture_output=True, timeout=900)
    return os.path.join(folder, "build", "layout")


def test_layout_matches_the_schematic_in_the_kit_deck(tmp_path):
    if not os.path.exists(GDS) or not os.path.exists(EXTRACTED):
        pytest.fail("build/layout is missing the bank's layout or extraction: run make layout")

    # check the drawn devices with the deck's own extraction
    print("kit LVS of build/layout/bank.gds", flush=True)
    matched, log = kit_lvs(str(tmp_path / "drawn"), SCHEMATIC, gds=GDS)
    assert matched, log[-3000:]

    # hold the isolation box's terminals on the project's extraction
    print("kit LVS of build/layout/bank.spice, isolation box as drawn", flush=True)
    matched, log = kit_lvs(str(tmp_path / "extracted"), SCHEMATIC, layout_netlist=EXTRACTED)
    assert matched, log[-3000:]


def test_kit_lvs_refuses_an_open_isolation_ring(tmp_path):
    print("drawing the bank with %s" % os.path.basename(RING_OPEN), flush=True)
    built = build_copy(str(tmp_path / "tree"), RING_OPEN)
    boxes = [line for line in open(os.path.join(built, "bank.spice")) if " isolbox " in line]
    assert len(boxes) == 1 and boxes[0].split()[2] != "vdd_rf", boxes
    print("kit LVS of the open ring's extraction", flush=True)
    matched, log = kit_lvs(str(tmp_path / "lvs"), os.path.join(str(tmp_path / "tree"), "circuits", "bank.spice"),
                           layout_netlist=os.path.join(built, "bank.spice"))
    assert not matched and "Netlists don't match" in log, log[-3000:]


def test_extraction_keeps_every_port_and_the_isolation_box():
    if not os.path.exists(EXTRACTED):
        pytest.fail("build/layout/bank.spice is missing: run make layout")
    text = open(EXTRACTED).read()
    ports = extract.schematic_ports(SCHEMATIC, "bank")
    assert ".subckt bank %s" % " ".join(ports) in text
    boxes = [line for line in text.splitlines() if " isolbox " in line]
    assert len(boxes) == 1 and boxes[0].split()[2:4] == ["vdd_rf", "vss"]


def test_ring_nets_are_read_in_order_and_garbled_ones_fail(tmp_path):
    (tmp_path / "rings.txt").write_text("vdd_rf\ndw_30146_n3550#\n")
    assert extract.ring_nets(str(tmp_path), 2) == ["vdd_rf", "dw_30146_n3550#"]
    with pytest.raises(RuntimeError):
        extract.ring_nets(str(tmp_path), 1)
    (tmp_path / "rings.txt").write_text("\n")
    with pytest.raises(RuntimeError):
        extract.ring_nets(str(tmp_path), 1)
    with pytest.raises(RuntimeError):
        extract.ring_nets(str(tmp_path / "missing"), 1)
    assert extract.ring_nets(str(tmp_path / "missing"), 0) == []


def test_resistor_body_is_shared_between_its_ends(tmp_path):
    ext = tmp_path / "cell.ext"
    ext.write_text('device rsubckt rppd 0 0 1 1 w=100 l=4000 "vss" "a_1#" 0 0 "top" 100 8600,372 "end" 100 8600,372\n')
    bodies = extract.resistor_bodies(str(ext))
    assert bodies == {"a_1#": ("top", "end")}
    assert extract.spread("a_1#", bodies) == [("top", 0.5), ("end", 0.5)]
    assert extract.spread("vss", bodies) == [("vss", 1.0)]
