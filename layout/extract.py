"""Capacitance extraction of the drawn bank"""

import argparse
import os
import re
import subprocess
import sys

import klayout.db as kdb

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
NBULAY = (32, 0)
NBULAY_INSET_UM = 0.4
VARACTOR_LENGTH = "0.3u"

MAGIC_SCRIPT = """gds readonly true
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract path {folder}
extract all
{probes}
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -p {folder} -o {folder}/{cell}_flat.spice {cell}_flat
quit -noprompt
"""


def schematic_ports(schematic, cell):
    """Port order of the schematic's subcircuit."""
    text = open(schematic).read()
    match = re.search(r"^\.subckt\s+%s\s+([^\n]*)$" % cell, text, re.M | re.I)
    if not match:
        raise RuntimeError("%s has no subcircuit %s" % (schematic, cell))
    return match.group(1).split()


RING_PROBE = """set probe [open {path} w]
{points}
close $probe"""

# Magic joins a box's buried layer to its ring and to whatever the ring is wired to, so the
# net at the box's centre is the ring's. getnode names an unlabelled net after the tile it
# is asked about, which matches the extraction only for a one-tile layer such as this, so
# main() refuses a name that the netlist does not hold.
RING_POINT = """box position {x:.3f}um {y:.3f}um
box size 0.01um 0.01um
select clear
select area dnwell
puts $probe [getnode]"""


def isolation_boxes(gds, cell):
    """Outer size (l along x, w along y) and centre of every drawn isolation box, in um."""
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise RuntimeError("%s holds no cell %s" % (gds, cell))
    layer = layout.find_layer(*NBULAY)
    if layer is None:
        return []
    region = kdb.Region(top.begin_shapes_rec(layer)).merged()
    boxes = []
    for polygon in region.each():
        box = polygon.bbox()
        boxes.append((box.width() * layout.dbu + 2 * NBULAY_INSET_UM,
                      box.height() * layout.dbu + 2 * NBULAY_INSET_UM,
                      box.center().x * layout.dbu, box.center().y * layout.dbu))
    return boxes


def ring_probe(folder, boxes):
    """Magic commands that write the net of each box's buried layer and ring, one a line."""
    if not boxes:
        return ""
    points = "\n".join(RING_POINT.format(x=x, y=y) for _, _, x, y in boxes)
    return RING_PROBE.format(path=os.path.join(folder, "rings.txt"), points=points)


def ring_nets(folder, count):
    """The nets that Magic found on the boxes' rings, in the boxes' order."""
    path = os.path.join(folder, "rings.txt")
    if count == 0:
        return []
    if not os.path.exists(path):
        raise RuntimeError("Magic wrote no ring nets (%s)" % path)
    nets = [line.strip() for line in open(path)]
    if len(nets) != count or not all(nets) or any(len(net.split()) != 1 for net in nets):
        raise RuntimeError("unread ring nets in %s: %s" % (path, nets))
    return nets


def run_magic(gds, cell, folder, boxes=()):
    """Flatten, extract and write Magic's netlist with every coupling capacitance."""
    os.makedirs(folder, exist_ok=True)
    script = os.path.abspath(os.path.join(folder, "extract.tcl"))
    for stale in ("rings.txt", "%s_flat.spice" % cell):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    with open(script, "w") as handle:
        handle.write(MAGIC_SCRIPT.format(gds=os.path.abspath(gds), cell=cell, folder=os.path.abspath(folder),
                                         probes=ring_probe(os.path.abspath(folder), boxes)))
    with open(os.path.join(folder, "magic.log"), "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=900)
    flat = os.path.join(folder, "%s_flat.spice" % cell)
    if result.returncode != 0 or not os.path.exists(flat):
        raise RuntimeError("Magic failed on %s (see %s/magic.log)" % (gds, folder))
    return open(flat).read().splitlines()


def resistor_bodies(ext):
    """Body node of each extracted resistor, with its two terminals."""
    bodies = {}
    for line in open(ext):
        if line.startswith("device rsubckt"):
            names = re.findall(r'"([^"]+)"', line)
            if len(names) != 4:
                raise RuntimeError("unread resistor in %s: %s" % (ext, line.strip()))
            bodies[names[1]] = (names[2], names[3])
    return bodies


def spread(node, bodies):
    """A node, or a resistor body shared half and half between its terminals."""
    if node in bodies:
        return [(terminal, 0.5) for terminal in bodies[node]]
    return [(node, 1.0)]


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE value with its scale letter."""
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def merge_fingers(lines):
    """Join transistors that share every terminal, model and length into one of ng fingers."""
    groups = {}
    order = []
    others = []
    for line in lines:
        fields = line.split()
        if not (fields[0].upper().startswith("X") and len(fields) > 5 and fields[5].startswith("sg13_lv_")):
            others.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        values = dict(field.split("=", 1) for field in fields[6:])
        flags = tuple(sorted((key, value) for key, value in values.items()
                             if key not in ("w", "ad", "as", "pd", "ps")))
        key = (tuple(sorted((drain, source))), gate, bulk, model, flags)
        if key not in groups:
            groups[key] = {"name": fields[0], "nets": (drain, gate, source, bulk), "fingers": 0,
                           "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        for size in ("w", "ad", "as", "pd", "ps"):
            group[size] += number(values.get(size, "0"))
    merged = []
    for key in order:
        group = groups[key]
        flags = " ".join("%s=%s" % pair for pair in key[4])
        merged.append("%s %s %s w=%.4gu ng=%d ad=%.4gp as=%.4gp pd=%.4gu ps=%.4gu %s" % (
            group["name"], " ".join(group["nets"]), key[3], group["w"] * 1e6, group["fingers"],
            group["ad"] * 1e12, group["as"] * 1e12, group["pd"] * 1e6, group["ps"] * 1e6, flags))
    return merged + others


def body_nets(lines, substrate):
    """Bulk nets of the n-channel devices that sit off the substrate."""
    nets = set()
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[0].upper().startswith("X") and fields[5] == "sg13_lv_nmos":
            if fields[4] != substrate:
                nets.add(fields[4])
    return nets


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="bank")
    parser.add_argument("--gds", default="build/layout/bank.gds")
    parser.add_argument("--schematic", default="circuits/bank.spice")
    parser.add_argument("--out", default="build/layout/bank.spice")
    parser.add_argument("--substrate", default="vss")
    args = parser.parse_args()

    # extract with Magic
    folder = os.path.join(os.path.dirname(args.out), "magic")
    print("extract: Magic on %s" % args.gds, flush=True)
    boxes = isolation_boxes(args.gds, args.cell)
    lines = run_magic(args.gds, args.cell, folder, boxes)
    rings = [args.substrate if ring == "sub" else ring for ring in ring_nets(folder, len(boxes))]
    ports = schematic_ports(args.schematic, args.cell)

    # join Magic's substrate node to the ground port
    body = []
    for line in lines:
        if not line.strip() or line.startswith("*") or line.startswith(".end"):
            continue
        fields = [args.substrate if field == "sub" else field for field in line.split()]
        body.append(" ".join(fields))

    # move the resistor bodies' capacitance to their ends
    # Magic gives each poly resistor's body a node of its own that only capacitors reach,
    # which leaves it floating at DC, so its coupling is split between the two terminals.
    bodies = resistor_bodies(os.path.join(folder, "%s_flat.ext" % args.cell))
    shared = {}
    kept = []
    for line in body:
        fields = line.split()
        if fields[0].upper().startswith("C") and (fields[1] in bodies or fields[2] in bodies):
            farads = float(fields[3].rstrip("f")) * 1e-15 if fields[3].endswith("f") else float(fields[3])
            for first, first_share in spread(fields[1], bodies):
                for second, second_share in spread(fields[2], bodies):
                    if first != second:
                        pair = tuple(sorted((first, second)))
                        shared[pair] = shared.get(pair, 0.0) + farads * first_share * second_share
        else:
            kept.append(line)
    body = kept + ["Cr%d %s %s %.5gf" % (index, first, second, farads * 1e15)
                   for index, ((first, second), farads) in enumerate(sorted(shared.items()))]

    # name the RF transistors' fingers
    # The varactors are the kit's RF MOSFET cells, which Magic extracts finger by finger
    # as plain transistors, so each finger gets the RF model's gate and bulk network back.
    for index, line in enumerate(body):
        fields = line.split()
        if fields[0].upper().startswith("X") and "l=%s" % VARACTOR_LENGTH in fields and "sg13_lv_nmos" in fields:
            body[index] = line + " rfmode=1"

    # join each transistor's fingers
    # Magic writes every finger as a transistor of its own; joined as ng fingers they
    # simulate as the schematic's devices do, at a fifth of the cost in the loop deck.
    body = merge_fingers(body)

    # add the isolation box that Magic leaves out
    # Magic extracts the isolated p-well and the ring as nets but has no isolbox device, so
    # the box's two junctions are added from the drawn buried layer, on the nets found there.
    wells = sorted(body_nets(body, args.substrate))
    if len(boxes) != len(wells):
        raise RuntimeError("%d isolation boxes but %d isolated bulk nets (%s)" % (len(boxes), len(wells), wells))
    text = "\n".join(body)
    for ring in rings:
        if ring != args.substrate and not re.search(r"(^|\s)%s(\s|$)" % re.escape(ring), text, re.M):
            raise RuntimeError("ring net %s is not in the extracted netlist" % ring)
    for index, ((length, width, _, _), well, ring) in enumerate(zip(boxes, wells, rings)):
        body.append("xiso%d %s %s %s isolbox l=%.3fu w=%.3fu" % (index, well, ring, args.substrate, length, width))

    # check that every port is there
    text = "\n".join(body)
    missing = [port for port in ports if not re.search(r"(^|\s)%s(\s|$)" % re.escape(port), text, re.M)]
    if missing:
        raise RuntimeError("ports missing from the extraction: %s" % " ".join(missing))

    # write the netlist in the schematic's port order
    with open(args.out, "w") as handle:
        handle.write("* %s, extracted by layout/extract.py (Magic, capacitance only)\n" % args.cell)
        handle.write(".subckt %s %s\n" % (args.cell, " ".join(ports)))
        handle.write("\n".join(body) + "\n")
        handle.write(".ends %s\n" % args.cell)
    devices = sum(1 for line in body if line[:1].upper() in "XMDRQ")
    capacitors = sum(1 for line in body if line[:1].upper() == "C")
    print("extract: %d devices, %d capacitors, %d isolation boxes -> %s"
          % (devices, capacitors, len(boxes), args.out), flush=True)


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print("extract: %s" % error, file=sys.stderr)
        sys.exit(1)
