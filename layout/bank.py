# Capacitor bank layout

import os
import pya

# Capacitor sides in um, as in circuits/bank.spice
UNIT_SIDE = 5.3
FIXED_SIDE = 8.1
# The fixed capacitors keep the room they were first drawn in (8.9 um a side), so the
# rest of the floorplan does not move with their size.
FIXED_ROOM = 8.9

# Varactor pairs as in circuits/bank.spice, total width in um and fingers
UPPER_PAIR = (24.4, 20)
LOWER_PAIR = (21.25, 17)

# The rfnmos cell has 1.14 um on either side of its fingers, and its Metal2 source
# and drain stripes stop 0.05 um short of both finger ends.
FINGER_START = 1.14

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "bank.gds")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
STDCELLS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
LAYER_PROPERTIES = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "prBoundary": (189, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# Floorplan in um, P half above y = 0
WELL_GAP = 2.3
LIFT_X = 4 * 1.44 + WELL_GAP
FIRST_COLUMN = LIFT_X + 7.74
PITCH = UNIT_SIDE + 1.6
SWITCH_X = 1.2
BITS = [[0], [1, 2], [3, 4, 5, 6], list(range(7, 15))]
GATE_TRACKS = [0.44, 0.88, -0.66, -1.10]
DRIVE_TRACKS = [5.1, 5.55, 6.0, 6.45]
STRAP = (1.85, 2.25)
RESISTOR_ROWS = [2.8, 4.2]
UNIT_CAP_Y = 5.8
VGATE_TRACK = 7.2
BUS = (18.65, 21.65)
DRIVER_Y = -1.89
DIVIDER_LEFT = 0.4
LIFT_SEGMENT = 10.0
LIFT_ROWS = [14.6, 13.2, 11.8, 10.4, 9.0, 7.6]
FIXED_X = FIRST_COLUMN + 15 * PITCH + 1.0
LOWER_CAP_X = FIXED_X + FIXED_ROOM + 1.8
LOWER_PAIR_X = LOWER_CAP_X + 17.1
BOX_X = LOWER_PAIR_X + 2 * FINGER_START + LOWER_PAIR[0] / LOWER_PAIR[1] + 2.05
BOX_L = 7.0
BOX_W = 36.3
UPPER_PAIR_X = BOX_X + 0.8
UPPER_CAP_X = BOX_X + 6.97
DIVIDER_X = UPPER_CAP_X + 18.0
DECAP_X = DIVIDER_X + 24.7
RING_X = (-1.8, DECAP_X + 17.0)
RING_Y = 20.9

# Overlap each varactor pair's guard rails on the centre line so that their contacts coincide.
VARACTOR_Y = -0.19

print("drawing the bank on the kit's PCells")
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("bank")
half = ly.create_cell("bank_half")


def um(value):
    return int(round(value * 1000))


def box(cell, name, x1, y1, x2, y2, datatype=None):
    number, drawing = LAYERS[name]
    index = ly.layer(number, drawing if datatype is None else datatype)
    cell.shapes(index).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def cuts(cell, name, x, y, size, space, columns, rows):
    x0 = x - (columns * size + (columns - 1) * space) / 2
    y0 = y - (rows * size + (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            left = x0 + i * (size + space)
            bottom = y0 + j * (size + space)
            box(cell, name, left, bottom, left + size, bottom + size)


def stack(cell, x, y, bottom, upper, columns=2, rows=2):
    for lower in METALS[METALS.index(bottom):METALS.index(upper)]:
        higher = METALS[METALS.index(lower) + 1]
        if CUTS[lower] == "TopVia1":
            size, space, margins = 0.42, 0.42, (0.1, 0.42)
        else:
            size, space, margins = 0.19, 0.22, (0.05, 0.05)
        cuts(cell, CUTS[lower], x, y, size, space, columns, rows)
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        for metal, margin in zip((lower, higher), margins):
            half_width = max(width / 2 + margin, 0.2)
            half_height = max(height / 2 + margin, 0.2)
            box(cell, metal, x - half_width, y - half_height, x + half_width, y + half_height)


def via(cell, name, x, y):
    box(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def port(cell, metal, name, x1, y1, x2, y2):
    number, _ = LAYERS[metal]
    box(cell, metal, x1, y1, x2, y2)
    box(cell, metal, x1, y1, x2, y2, datatype=2)
    spot = pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))
    for datatype in (2, 25):
        cell.shapes(ly.layer(number, datatype)).insert(pya.Text(name, spot))


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, child, x, y, rotation=0):
    cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, False, um(x), um(y))))


def tie(cell, x1, y1, x2, y2):
    box(cell, "Activ", x1, y1, x2, y2)
    box(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    box(cell, "Metal1", x1, y1, x2, y2)
    length, width = max(x2 - x1, y2 - y1), min(x2 - x1, y2 - y1)
    along = int((length - 0.3) / 0.36) + 1
    across = max(1, int((width + 0.04) / 0.34))
    if x2 - x1 >= y2 - y1:
        cuts(cell, "Cont", (x1 + x2) / 2, (y1 + y2) / 2, 0.16, 0.2, along, across)
    else:
        cuts(cell, "Cont", (x1 + x2) / 2, (y1 + y2) / 2, 0.16, 0.2, across, along)


def resistor(cell, length, x, y):
    place(cell, pcell("rppd", w="0.5u", l="%gu" % length, b=0), x, y + 0.5, rotation=3)
    return (x - 0.28, x + length + 0.28), y + 0.25


def column_x(index):
    return FIRST_COLUMN + index * PITCH


def varactor(cell, pair, x):
    width, fingers = pair
    place(cell, pcell("rfnmos", w="%gu" % width, l="0.3u", ng=fingers), x, VARACTOR_Y)
    return x + FINGER_START + 0.05, x + FINGER_START + width / fingers - 0.05


def join_stripes(cell, pair, stripes, top):
    for finger in range(pair[1] + 1):
        y = VARACTOR_Y + 1.4 + 0.68 * finger
        for x in (stripes[0] + 0.145, stripes[1] - 0.145):
            via(cell, "Via2", x, y)
    box(cell, "Metal3", stripes[0], 0.0, stripes[1], top)


# Copy the switch driver
library = pya.Layout()
library.read(STDCELLS)
inverter = ly.create_cell("sg13g2_inv_1")
inverter.copy_tree(library.cell("sg13g2_inv_1"))

# Drop the cell's own labels, which a flat extraction would merge with the port names.
for index in ly.layer_indexes():
    for shape in list(inverter.shapes(index).each(pya.Shapes.STexts)):
        inverter.shapes(index).erase(shape)

# Place the drivers
# The second inverter of each bit runs from vlift, so the two groups' n-wells sit
# on different nets and are kept WELL_GAP apart.
for bit in range(4):
    place(top, inverter, 1.44 * bit, DRIVER_Y)
    place(top, inverter, LIFT_X + 1.44 * bit, DRIVER_Y)

for bit in range(4):
    first = 1.44 * bit
    second = LIFT_X + 1.44 * bit

    # Label the input
    box(top, "Via1", first + 0.375, DRIVER_Y + 1.61, first + 0.565, DRIVER_Y + 1.80)
    port(top, "Metal2", "b%d" % bit, first + 0.27, -0.35, first + 0.665, 0.13)

    # Run the gate track
    x = first + 0.97
    y = GATE_TRACKS[bit]
    via(top, "Via1", x, y)
    box(top, "Metal2", x - 0.145, y - 0.1, column_x(BITS[bit][-1]) + 1.095, y + 0.1)

    # Drop the gate track to the second inverter
    x = second + 0.47
    box(top, "Via1", second + 0.375, DRIVER_Y + 1.61, second + 0.565, DRIVER_Y + 1.80)
    box(top, "Metal2", second + 0.30, -0.35, second + 0.63, 0.13)
    via(top, "Via2", x, DRIVER_Y + 1.705)
    box(top, "Metal3", x - 0.11, min(y, DRIVER_Y + 1.705) - 0.145, x + 0.11, max(y, DRIVER_Y + 1.705) + 0.145)
    via(top, "Via2", x, y)

    # Lift the drive to Metal4
    x = second + 0.97
    lift = -0.02
    via(top, "Via1", x, lift)
    via(top, "Via2", x, lift)
    via(top, "Via3", x, lift)
    box(top, "Metal2", second + 0.85, lift - 0.145, second + 1.52, lift + 0.145)
    for metal in ("Metal3", "Metal4"):
        box(top, metal, second + 0.80, lift - 0.145, second + 1.56, lift + 0.145)

    # Run the drive track
    y = DRIVE_TRACKS[bit]
    box(half, "Metal4", x - 0.15, 0.0, x + 0.15, y + 0.15)
    via(half, "Via3", x, y)
    box(half, "Metal3", x - 0.15, y - 0.1, x + 0.15, y + 0.1)

# Join the two groups' ground rails, and the ground to the centre track
box(top, "Metal1", 5.76, DRIVER_Y - 0.22, LIFT_X, DRIVER_Y + 0.22)
box(top, "Metal1", LIFT_X + 5.76, DRIVER_Y - 0.22, LIFT_X + 6.64, DRIVER_Y + 0.22)
box(top, "Metal1", LIFT_X + 6.24, DRIVER_Y - 0.22, LIFT_X + 6.64, 0.15)
via(top, "Via1", LIFT_X + 6.44, 0.0)

# Place the lift divider
ends = [resistor(top, LIFT_SEGMENT, DIVIDER_LEFT, row) for row in LIFT_ROWS]
for upper, lower in zip(ends, ends[1:]):
    side = 1 if ends.index(upper) % 2 == 0 else 0
    x = upper[0][side]
    box(top, "Metal1", x - 0.15, lower[1] - 0.2, x + 0.15, upper[1] + 0.2)

# Feed the divider from the drivers' vdd rail
(left_end, _), top_row = ends[0]
box(top, "Metal1", -0.65, DRIVER_Y + 3.56, 0.0, DRIVER_Y + 4.0)
box(top, "Metal1", -0.65, DRIVER_Y + 3.56, -0.35, top_row + 0.15)
box(top, "Metal1", -0.65, top_row - 0.15, left_end + 0.15, top_row + 0.15)

# Ground its foot at the edge ties
(left_end, _), foot = ends[-1]
via(top, "Via1", left_end, foot)
box(top, "Metal2", RING_X[0] + 0.155, foot - 0.1, left_end + 0.145, foot + 0.1)
via(top, "Via1", RING_X[0] + 0.3, foot)

# Run vlift to the second group's vdd rail
(_, right_end), upper = ends[2]
_, lower = ends[3]
tap = (upper + lower) / 2
rail_x = LIFT_X + 5.46
via(top, "Via1", right_end, tap)
box(top, "Metal2", right_end - 0.145, tap - 0.1, rail_x + 0.15, tap + 0.1)
box(top, "Metal2", rail_x - 0.15, DRIVER_Y + 3.635, rail_x + 0.15, tap + 0.1)
via(top, "Via1", rail_x, DRIVER_Y + 3.78)

# Place the switches
for index in range(15):
    left = column_x(index)
    active = left + SWITCH_X
    place(top, pcell("nmos", w="20u", l="0.13u", ng=8), active, -1.25)

    # Join the gate fingers
    box(top, "GatPoly", left + 0.80, -1.60, left + 1.10, 1.60)
    box(top, "GatPoly", left + 0.80, 1.35, active + 4.04, 1.60)
    box(top, "GatPoly", left + 0.80, -1.60, active + 4.04, -1.35)
    box(top, "Cont", left + 0.87, -0.08, left + 1.03, 0.08)

    # Contact the gate track
    y = GATE_TRACKS[next(bit for bit, columns in enumerate(BITS) if index in columns)]
    box(top, "Metal1", left + 0.82, min(-0.13, y - 0.145), left + 1.08, max(0.13, y + 0.145))
    via(top, "Via1", left + 0.95, y)

    # Extend sources up, drains down
    for stripe in range(9):
        x = active + 0.07 + 0.51 * stripe
        if stripe % 2 == 0:
            box(top, "Metal1", x, 1.25, x + 0.16, STRAP[0] + 0.05)
        else:
            box(top, "Metal1", x, -STRAP[0] - 0.05, x + 0.16, -1.25)

# Tie the substrate between switches
for index in range(16):
    left = column_x(index)
    tie(top, left - 0.55, -1.0, left + 0.15, 1.0)
    via(top, "Via1", left - 0.2, 0.0)
box(top, "Metal2", LIFT_X + 6.24, -0.1, column_x(15) + 0.15, 0.1)

# Place the unit capacitors
for columns in BITS:
    box(half, "Metal1", column_x(columns[0]) + SWITCH_X, STRAP[0], column_x(columns[-1]) + SWITCH_X + 4.38, STRAP[1])
    for index in columns:
        left = column_x(index)
        place(half, pcell("cmim", w="%gu" % UNIT_SIDE, l="%gu" % UNIT_SIDE), left + 0.6, UNIT_CAP_Y)
        stack(half, left + 3.15, 2.05, "Metal1", "Metal5")
        box(half, "Metal5", left + 2.65, 1.70, left + 3.65, UNIT_CAP_Y - 0.6)
        box(half, "TopMetal1", left + 1.3, UNIT_CAP_Y + UNIT_SIDE - 0.6, left + UNIT_SIDE - 0.1, BUS[0] + 0.5)

# Place the switch bias resistors
for bit, row, x in ((0, 0, column_x(0) + 2.0), (1, 1, column_x(1) + 2.0),
                    (2, 0, column_x(3) + 4.2), (3, 0, column_x(7) + 2.0)):
    (switch_end, drive_end), y = resistor(half, 20.0, x, RESISTOR_ROWS[row])

    # Drop the switch end
    via(half, "Via1", switch_end, y)
    box(half, "Metal2", switch_end - 0.15, 1.905, switch_end + 0.15, y + 0.145)
    via(half, "Via1", switch_end, 2.05)

    # Lift the drive end
    track = DRIVE_TRACKS[bit]
    via(half, "Via1", drive_end, y)
    box(half, "Metal2", drive_end - 0.15, y - 0.145, drive_end + 0.15, track + 0.145)
    via(half, "Via2", drive_end, track)
    box(half, "Metal3", LIFT_X + 1.44 * bit + 0.82, track - 0.1, drive_end + 0.15, track + 0.1)

# Place the fixed capacitors
place(half, pcell("cmim", w="%gu" % FIXED_SIDE, l="%gu" % FIXED_SIDE), FIXED_X, UNIT_CAP_Y)
box(half, "TopMetal1", FIXED_X + 1.0, UNIT_CAP_Y + FIXED_SIDE - 1.1, FIXED_X + FIXED_SIDE - 1.0, BUS[0] + 0.5)

# Cross each bottom plate over to the other top plate
# Run the TopMetal1 1 um into the capacitor, because the PCell insets the top
# plate's TopMetal1 by up to about 0.5 um, depending on the side.
for x, y in ((FIXED_X + 2.05, -2.5), (FIXED_X + FIXED_SIDE - 2.05, 2.5)):
    side = 1 if y > 0 else -1
    stack(top, x, y, "Metal5", "TopMetal1")
    box(top, "Metal5", x - 0.73, y, x + 0.73, -side * (UNIT_CAP_Y - 0.6))
    box(top, "TopMetal1", x - 1.05, y, x + 1.05, side * (UNIT_CAP_Y + 1.0))

# Place the lower varactor pair
place(half, pcell("cmim", w="16u", l="16u"), LOWER_CAP_X, 1.0)
box(half, "TopMetal1", LOWER_CAP_X + 1.0, 16.0, LOWER_CAP_X + 15.0, BUS[0] + 0.5)
lower_stripes = varactor(half, LOWER_PAIR, LOWER_PAIR_X)

# Join the gate to its capacitor
via(half, "Via1", LOWER_PAIR_X + 0.86, 9.0)
box(half, "Metal2", LOWER_CAP_X + 15.55, 8.85, LOWER_PAIR_X + 0.96, 9.15)
stack(half, LOWER_CAP_X + 15.9, 9.0, "Metal2", "Metal5")

# Join sources and drains
join_stripes(half, LOWER_PAIR, lower_stripes, VARACTOR_Y + 13.11)

# Tie the guard ring to vss
box(half, "Metal1", LOWER_PAIR_X + 1.0, VARACTOR_Y + 14.01, LOWER_PAIR_X + 2.3, RING_Y + 0.1)

# Place the upper pair in its isolation box
place(top, pcell("isolbox", l="%gu" % BOX_L, w="%gu" % BOX_W, cont_ring="O"), BOX_X, 1.05 - BOX_W / 2)
upper_stripes = varactor(half, UPPER_PAIR, UPPER_PAIR_X)
place(half, pcell("cmim", w="16u", l="16u"), UPPER_CAP_X, 1.0)
box(half, "TopMetal1", UPPER_CAP_X + 1.0, 16.0, UPPER_CAP_X + 15.0, BUS[0] + 0.5)

# Join the gate to its capacitor
via(half, "Via1", upper_stripes[1] + 0.33, 9.0)
box(half, "Metal2", upper_stripes[1] + 0.23, 8.85, UPPER_CAP_X - 0.2, 9.15)
stack(half, UPPER_CAP_X - 0.2, 9.0, "Metal2", "Metal5")

# Join sources and drains
join_stripes(half, UPPER_PAIR, upper_stripes, VARACTOR_Y + 15.15)

# Draw the tank bus
box(half, "TopMetal1", FIRST_COLUMN + 0.5, BUS[0], UPPER_CAP_X + 15.5, BUS[1])

# Bias the lower pair's gate from vgate
(far_end, near_end), y = resistor(half, 40.0, LOWER_CAP_X - 42.2, RESISTOR_ROWS[0])
stack(half, near_end, y, "Metal1", "Metal5", 1, 2)
box(half, "Metal5", near_end, y - 0.35, LOWER_CAP_X, y + 0.35)
stack(half, far_end, y, "Metal1", "Metal4", 1, 2)
box(half, "Metal4", far_end - 0.2, y, far_end + 0.2, VGATE_TRACK + 0.15)
box(half, "Metal4", far_end - 0.2, VGATE_TRACK - 0.15, DECAP_X + 1.9, VGATE_TRACK + 0.15)

# Bias the upper pair's gate from vdd_rf
(near_end, far_end), y = resistor(half, 40.0, DIVIDER_X, RESISTOR_ROWS[0])
stack(half, near_end, y, "Metal1", "Metal5", 1, 2)
box(half, "Metal5", UPPER_CAP_X + 16.0, y - 0.35, near_end, y + 0.35)
stack(half, far_end, y, "Metal1", "Metal4", 1, 2)
box(half, "Metal4", far_end - 0.2, 0.0, far_end + 0.2, y)

# Place the divider and varactor feed
(vdd_end, vgate_end), upper_row = resistor(top, 17.7, DIVIDER_X, 1.15)
(vgate_end2, vbody_end), _ = resistor(top, 20.2, DIVIDER_X + 18.8, 1.15)
(vbody_end2, vss_end), _ = resistor(top, 22.7, DIVIDER_X + 17.7, -0.25)
(vsd_end, vctrl_end), lower_row = resistor(top, 30.0, DIVIDER_X, -1.65)

# Route vdd_rf from the box ring
stack(top, BOX_X + 5.44, 1.5, "Metal1", "Metal4")
box(top, "Metal4", BOX_X + 5.09, -0.3, BOX_X + 5.79, 1.5)
box(top, "Metal4", BOX_X + 5.09, -0.3, far_end + 0.2, 0.3)
stack(top, vdd_end, upper_row, "Metal1", "Metal4", 1, 2)
box(top, "Metal4", vdd_end - 0.2, 0.0, vdd_end + 0.2, upper_row)

# Route vgate to both bias tracks
box(top, "Metal1", vgate_end - 0.15, upper_row - 0.23, vgate_end2 + 0.15, upper_row + 0.23)
x = (vgate_end + vgate_end2) / 2
stack(top, x, upper_row, "Metal1", "Metal3", 2, 1)
box(top, "Metal3", x - 0.2, -VGATE_TRACK - 0.15, x + 0.2, VGATE_TRACK + 0.15)
via(top, "Via3", x, VGATE_TRACK)
via(top, "Via3", x, -VGATE_TRACK)

# Route vbody from the guard rails
via(top, "Via1", upper_stripes[1] + 0.535, 0.0)
box(top, "Metal2", upper_stripes[1] + 0.39, -0.15, vbody_end + 0.2, 0.15)
via(top, "Via1", vbody_end, upper_row)
box(top, "Metal2", vbody_end - 0.2, -0.15, vbody_end + 0.2, upper_row + 0.145)
via(top, "Via1", vbody_end2, 0.0)

# Route vsd to the feed
box(top, "Metal3", lower_stripes[0], -0.3, vsd_end + 0.2, 0.3)
stack(top, vsd_end, lower_row, "Metal1", "Metal3", 1, 2)
box(top, "Metal3", vsd_end - 0.2, lower_row, vsd_end + 0.2, 0.3)

# Decouple vgate and vbody
place(top, pcell("cmim", w="10u", l="10u"), DECAP_X, 8.6)
stack(top, DECAP_X + 1.5, VGATE_TRACK, "Metal4", "TopMetal1", 1, 1)
box(top, "TopMetal1", DECAP_X + 0.65, VGATE_TRACK - 0.63, DECAP_X + 2.35, 9.0)
place(top, pcell("cmim", w="10u", l="10u"), DECAP_X, -18.6)
stack(top, DECAP_X + 8.0, -VGATE_TRACK, "Metal3", "TopMetal1", 1, 1)
box(top, "TopMetal1", DECAP_X + 7.15, -9.0, DECAP_X + 8.85, 0.63 - VGATE_TRACK)
box(top, "Metal3", DECAP_X + 7.8, -VGATE_TRACK, DECAP_X + 8.2, 0.15)
via(top, "Via2", DECAP_X + 8.0, 0.0)

# Tie the substrate along the edges
# Leave the Activ open at the corners, because the kit's LVS takes every
# transistor inside a closed tie ring for an RF one.
left, right = RING_X
tie(top, left, RING_Y, right + 0.6, RING_Y + 0.6)
tie(top, left, -RING_Y - 0.6, right + 0.6, -RING_Y)
tie(top, left, 0.6 - RING_Y, left + 0.6, RING_Y - 0.6)
tie(top, right, 0.6 - RING_Y, right + 0.6, RING_Y - 0.6)
box(top, "Metal1", left, -RING_Y, left + 0.6, RING_Y)
box(top, "Metal1", right, -RING_Y, right + 0.6, RING_Y)

# Join the grounds to the ties
box(top, "Metal1", left, DRIVER_Y - 0.22, 0.0, DRIVER_Y + 0.22)
box(top, "Metal1", vss_end - 0.15, -0.23, right, 0.23)
for side in (1, -1):
    stack(top, DECAP_X + 5.0, side * (RING_Y + 0.3), "Metal1", "Metal5", 2, 1)
    box(top, "Metal5", DECAP_X + 4.5, side * 19.0, DECAP_X + 5.5, side * (RING_Y + 0.3))

# Label the ports
port(top, "TopMetal1", "tank_p", FIRST_COLUMN + 0.5, BUS[0], FIRST_COLUMN + 4.5, BUS[1])
port(top, "TopMetal1", "tank_n", FIRST_COLUMN + 0.5, -BUS[1], FIRST_COLUMN + 4.5, -BUS[0])
port(top, "Metal1", "vdd", 0.5, DRIVER_Y + 3.56, 2.5, DRIVER_Y + 4.0)
port(top, "Metal1", "vss", 4.0, -RING_Y - 0.6, 8.0, -RING_Y)
port(top, "Metal4", "vdd_rf", UPPER_CAP_X + 1.7, -0.3, UPPER_CAP_X + 9.7, 0.3)
via(top, "Via1", vctrl_end, lower_row)
port(top, "Metal2", "vctrl", vctrl_end - 0.3, lower_row - 0.3, vctrl_end + 0.3, lower_row + 0.3)

# Mirror the P half
top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(0, False, 0, 0)))
top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(0, True, 0, 0)))
bounds = top.dbbox()
box(top, "prBoundary", bounds.left, bounds.bottom, bounds.right, bounds.top)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
ly.write(GDS, options)
print("wrote %s, %.2f x %.2f um" % (GDS, bounds.width(), bounds.height()))

# Draw the picture, with -rd png=FILE
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # Hide the device annotations
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if properties.source_layer in (40, 51, 52, 63):
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.8")
    view.zoom_fit()
    view.save_image(png, 2400, 540)
    print("wrote", png)
