import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

OUTPUT = "build/layout/piadac_array.gds"

# the kit's library imports psutil, which imports the standard module array: this file's folder
# leaves the path first, or the import finds this script
if db.Library.library_by_name("SG13_dev") is None:
    here = os.path.dirname(os.path.abspath(__file__))
    sys.path = [folder for folder in sys.path if os.path.abspath(folder or os.curdir) != here]
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

    # the library writes its preprocessed modules under fixed names in the temporary folder, so two
    # drawings at once (as the fault runs make) would overwrite each other's: each gets a folder of its own
    tempfile.tempdir = tempfile.mkdtemp(prefix="piadac_layout_")
    atexit.register(shutil.rmtree, tempfile.tempdir, True)
    import sg13g2_pycell_lib  # noqa: F401

layout = db.Layout()
layout.dbu = 0.001
layers = {name: layout.layer(number, 0) for name, number in [
    ("activ", 1), ("poly", 5), ("cont", 6), ("metal1", 8), ("via1", 19), ("metal2", 10), ("via2", 29),
    ("metal3", 30), ("via3", 49), ("metal4", 50), ("via4", 66), ("metal5", 67)]}
METALS = {"metal2": 10, "metal4": 50}


def nm(value):
    return int(round(value * 200)) * 5


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layers[layer]).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def via(cell, lower, upper, x, y, lower_pad=(0.29, 0.29), upper_pad=(0.29, 0.29)):
    """One 0.19 um cut; a pad narrower than 0.29 um must sit on a wire that runs on past the cut."""
    for layer, (width, height) in ((lower, lower_pad), (upper, upper_pad)):
        box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    square(cell, {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4"}[lower], x, y, 0.095)


def stack(cell, x, y, top, across=()):
    """Cuts from metal1 up to top. A lone pad is 0.5 um long (minimum area), upright unless its layer is in across."""
    order = ["metal1", "metal2", "metal3", "metal4", "metal5"]
    pads = {layer: (0.5, 0.29) if layer in across else (0.29, 0.5) for layer in order[1:-1]} | {"metal1": (0.29, 0.29), "metal5": (0.29, 0.29)}
    for lower, upper in zip(order, order[1:order.index(top) + 1]):
        via(cell, lower, upper, x, y, pads[lower], pads[upper])


def via_array(cell, cut, x1, y1, x2, y2):
    """Cuts at a 0.5 um pitch, at least 0.1 um inside the box."""
    columns, rows = max(1, int((x2 - x1 - 0.39) / 0.5) + 1), max(1, int((y2 - y1 - 0.39) / 0.5) + 1)
    left, bottom = (x1 + x2 - 0.5 * (columns - 1)) / 2, (y1 + y2 - 0.5 * (rows - 1)) / 2
    for i in range(columns):
        for j in range(rows):
            square(cell, cut, left + 0.5 * i, bottom + 0.5 * j, 0.095)


def label(cell, metal, text, x, y):
    number = METALS[metal]
    square(cell, metal, x, y, 0.1)
    cell.shapes(layout.layer(number, 2)).insert(db.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))
    cell.shapes(layout.layer(number, 25)).insert(db.Text(text, nm(x), nm(y)))


def place(parent, child, x, y):
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(nm(x), nm(y))))


# unit pitch and the fixed places inside a unit
PITCH_X, PITCH_Y = 6.8, 10.9
DRAIN_P, DRAIN_N = (5.23, 9.5), (6.25, 8.5)
# the OUTN leaf sits half a pitch from the OUTP leaf, over the next unit's source, so that the two
# trees' M5 lines lie 3.4 um apart. Side by side the trees coupled 84 fF. Each drain reaches its leaf
# over an equal metal2 run, which keeps OUTP and OUTN within a few percent of each other.
LEAF_P, LEAF_N = (4.04, 9.5), (7.44, 8.5)
SW_GATE, SWB_GATE = (5.485, 7.25), (5.995, 6.60)
VBN_GATE, VBC_GATE = (1.74, 1.58), (4.09, 5.48)
VSS_BOTTOM, VBN_STRAP, VBC_STRAP, VSS_TOP = (0.20, 1.05), (1.30, 1.82), (7.55, 7.90), (9.90, 10.70)
TRACK_FIRST, TRACK_LAST = 2.57, 6.39
# VSS lines between the bias straps and the switch tracks. A switch line beside VBN kicked it by a
# few millivolts, which the bias takes nanoseconds to recover from: 0.5 LSB of static INL at tt
# without mismatch. A kick on VBC reaches VBN through the reference branch.
SHIELDS = [(2.06, 2.26), (7.10, 7.30)]

# kit devices, each drawn once
source = layout.create_cell("nmos", "SG13_dev", {"w": "8u", "l": "2u", "ng": "1"})
cascode = layout.create_cell("nmos", "SG13_dev", {"w": "4u", "l": "0.5u", "ng": "1"})
switches = layout.create_cell("nmos", "SG13_dev", {"w": "4u", "l": "0.13u", "ng": "2"})
tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{PITCH_X - 0.6:.2f}u", "l": "0.8u"})

# unit core, common to live and dummy units
core = layout.create_cell("piadac_array_core")
place(core, tap, 0.30, 0.35)
place(core, source, 0.40, 2.00)
place(core, cascode, 3.50, 6.00)
place(core, switches, 5.08, 8.00)

# source gate contacts below the channel, source strip down to the tap
box(core, "poly", 0.74, 1.43, 2.74, 1.82)
for x in (1.38, 1.74, 2.10):
    square(core, "cont", x, 1.58, 0.08)
box(core, "metal1", 1.25, 1.40, 2.23, 1.76)
box(core, "metal1", 0.47, 1.00, 0.63, 2.00)

# cascode gate contact below its channel
box(core, "poly", 3.84, 5.25, 4.34, 5.82)
square(core, "cont", 4.09, 5.48, 0.08)
box(core, "metal1", 3.90, 5.30, 4.28, 5.66)

# switch gates: SW on the left finger, SWB on the right, contacts staggered
box(core, "poly", 5.42, 7.10, 5.55, 7.82)
box(core, "poly", 5.335, 7.10, 5.635, 7.40)
square(core, "cont", 5.485, 7.25, 0.08)
box(core, "metal1", 5.33, 7.10, 5.64, 7.42)
box(core, "poly", 5.93, 6.45, 6.06, 7.82)
box(core, "poly", 5.845, 6.45, 6.145, 6.75)
square(core, "cont", 5.995, 6.60, 0.08)
box(core, "metal1", 5.84, 6.44, 6.15, 6.76)

# source drain to cascode source, cascode drain to the switches' common source
box(core, "metal1", 2.85, 9.50, 3.73, 10.00)
box(core, "metal1", 4.45, 10.00, 4.61, 10.60)
box(core, "metal1", 5.66, 10.00, 5.82, 10.60)
box(core, "metal1", 4.45, 10.25, 5.82, 10.60)

# switch drains widened for their cuts
for x, y in (DRAIN_P, DRAIN_N):
    box(core, "metal1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)

# VSS plate over the source gate, which shields VBN from the OUTN leaf of the unit to the left
box(core, "metal1", 0.47, 7.20, 2.62, 8.80)

# VSS from the tap and the top of the source strip
for x in (0.9, 3.0, 5.0):
    stack(core, x, 0.75, "metal3")
box(core, "metal1", 0.40, 9.60, 0.70, 10.00)
stack(core, 0.55, 9.85, "metal3")

# live unit: bias gates to their straps, drains up to the output trees
unit = layout.create_cell("piadac_array_unit")
place(unit, core, 0, 0)
stack(unit, *VBN_GATE, "metal3")
via(unit, "metal1", "metal2", *VBC_GATE)
box(unit, "metal2", VBC_GATE[0] - 0.1, VBC_GATE[1], VBC_GATE[0] + 0.1, 7.72)
via(unit, "metal2", "metal3", VBC_GATE[0], 7.72)
via(unit, "metal1", "metal2", *SW_GATE)
via(unit, "metal1", "metal2", *SWB_GATE)
for drain, leaf in ((DRAIN_P, LEAF_P), (DRAIN_N, LEAF_N)):
    via(unit, "metal1", "metal2", *drain)
    box(unit, "metal2", drain[0] - 0.145, min(drain[1], leaf[1]) - 0.145, drain[0] + 0.145, max(drain[1], leaf[1]) + 0.145)
    box(unit, "metal2", min(drain[0], leaf[0]) - 0.145, leaf[1] - 0.145, max(drain[0], leaf[0]) + 0.145, leaf[1] + 0.145)
    for lower, upper in (("metal2", "metal3"), ("metal3", "metal4")):
        via(unit, lower, upper, *leaf, (0.5, 0.29), (0.5, 0.29))

# dummy unit: every gate and drain on VSS, inner nodes as in a live unit
dummy = layout.create_cell("piadac_array_dummy")
place(dummy, core, 0, 0)
box(dummy, "metal1", 1.25, 1.00, 2.23, 1.76)
via(dummy, "metal1", "metal2", *VBC_GATE)
box(dummy, "metal2", VBC_GATE[0] - 0.1, 0.75, VBC_GATE[0] + 0.1, VBC_GATE[1])
via(dummy, "metal1", "metal2", VBC_GATE[0], 0.75)
box(dummy, "metal1", 5.15, 7.10, 5.40, 8.30)
box(dummy, "metal1", 6.03, 6.44, 6.33, 8.30)
for x, y in (DRAIN_P, DRAIN_N):
    stack(dummy, x, y, "metal3", ("metal3",))
    box(dummy, "metal3", x - 0.145, y, x + 0.145, VSS_TOP[0] + 0.1)

# common-centroid plan of one quadrant, outer corner first; the other three are its mirror images.
# Cells are numbered as in the schematic: 1 to 7 are T1 to T7, then B2, B1 and B0. An 8-unit cell
# keeps both of its quadrant units in one row, so that most rows carry the lines of two cells only.
QUADRANT = [[1, 2, 1, 2],
            [3, 4, 3, 4],
            [5, 6, 5, 6],
            [7, 7, 8, 0]]
SPARE = 0
plan = [[0] * 8 for _ in range(8)]
for row in range(4):
    for column in range(4):
        cell_number = QUADRANT[row][column]
        for r, c in ((row, column), (row, 7 - column), (7 - row, column), (7 - row, 7 - column)):
            plan[r][c] = cell_number
plan[3][4], plan[4][3] = 9, 9
plan[3][3], plan[4][4] = SPARE, 10
EIGHT_UNIT = range(1, 8)

# switch tracks in each row, top slot first. Every 8-unit pair sits between two VSS shields with
# the same gaps; the 8-unit cells take the top slot in one of their rows and the bottom one in the other.
# B0 is fed from the right, so it shares a slot with the left-fed B1 in row 4.
SLOTS = {0: [[1], [2]], 1: [[3], [4]], 2: [[5], [6]], 3: [[7], [8], [9]],
         4: [[9, 10], [8], [7]], 5: [[6], [5]], 6: [[4], [3]], 7: [[2], [1]]}
RIGHT_FED = {10}
PAIR_GAP = 0.64
BAND = (SHIELDS[0][1], SHIELDS[1][0])


def band_layout(slots):
    """Returns the SW and SWB track heights of each slot and the shields between slots."""
    span = BAND[1] - BAND[0]
    pair_height = 3 * PAIR_GAP + 0.4
    small = [slot for slot in slots if slot[0] not in EIGHT_UNIT]
    if small:
        shield_width = 0.2
        small_gap = ((span - pair_height * (len(slots) - len(small)) - shield_width * (len(slots) - 1)) / len(small) - 0.4) / 3
    else:
        shield_width = (span - pair_height * len(slots)) / (len(slots) - 1)
    tracks, shields, top = [], [], BAND[1]
    for index, slot in enumerate(slots):
        gap = PAIR_GAP if slot[0] in EIGHT_UNIT else small_gap
        tracks.append((top - gap - 0.1, top - 2 * gap - 0.3))
        top -= 3 * gap + 0.4
        if index < len(slots) - 1:
            shields.append((top - shield_width, top))
            top -= shield_width
    return tracks, shields


# array of units with a ring of dummies, switch spines on the left and B0's on the right
top = layout.create_cell("piadac_array")
SPINE_GAP = 0.8
LEFT_CELLS = [7, 6, 5, 4, 3, 2, 1, 8, 9]
spine_x, left_shields = {}, [(0.0, 0.2)]
for cell_number in LEFT_CELLS:
    edge = left_shields[-1][1]
    spine_x[f"SW{cell_number}"] = edge + SPINE_GAP + 0.1
    spine_x[f"SWB{cell_number}"] = edge + 2 * SPINE_GAP + 0.3
    edge += 3 * SPINE_GAP + 0.4
    left_shields.append((edge, edge + 0.2))
X0 = left_shields[-1][1] + 0.6
Y0 = 0.0
WIDTH, HEIGHT = 10 * PITCH_X, 10 * PITCH_Y
RIGHT = X0 + WIDTH
VSS_SPINE, VBN_SPINE, VBC_SPINE = (RIGHT + 0.6, RIGHT + 2.6), (RIGHT + 3.2, RIGHT + 4.2), (RIGHT + 4.8, RIGHT + 5.8)
right_shields = [(VBC_SPINE[1] + 1.2, VBC_SPINE[1] + 1.4)]
for cell_number in sorted(RIGHT_FED):
    edge = right_shields[-1][1]
    spine_x[f"SW{cell_number}"] = edge + SPINE_GAP + 0.1
    spine_x[f"SWB{cell_number}"] = edge + 2 * SPINE_GAP + 0.3
    edge += 3 * SPINE_GAP + 0.4
    right_shields.append((edge, edge + 0.2))
EDGE = right_shields[-1][1]


def origin(column, row):
    return X0 + column * PITCH_X, Y0 + row * PITCH_Y


for row in range(10):
    for column in range(10):
        grid_row, grid_column = row - 1, column - 1
        live = 0 <= grid_row < 8 and 0 <= grid_column < 8 and plan[grid_row][grid_column] != SPARE
        place(top, unit if live else dummy, *origin(column, row))

# VSS straps and shields across the whole width, tied to every VSS spine they cross
shield_spines = left_shields + right_shields + [VSS_SPINE]


def vss_strap(y1, y2):
    box(top, "metal3", left_shields[0][0] - 0.2, y1, EDGE + 0.2, y2)
    for x1, x2 in shield_spines:
        via_array(top, "via2", x1, y1, x2, y2)


for row in range(10):
    _, y = origin(0, row)
    for low, high in (VSS_BOTTOM, VSS_TOP):
        vss_strap(y + low, y + high)
    if 1 <= row <= 8:
        for low, high in SHIELDS + band_layout(SLOTS[row - 1])[1]:
            vss_strap(y + low, y + high)
        for (low, high), spine in ((VBN_STRAP, VBN_SPINE), (VBC_STRAP, VBC_SPINE)):
            box(top, "metal3", X0, y + low, spine[1], y + high)
            via_array(top, "via2", spine[0], y + low, spine[1], y + high)
for x1, x2 in left_shields + right_shields:
    box(top, "metal2", x1, Y0, x2, Y0 + HEIGHT)
for name, (left, right) in (("VSS", VSS_SPINE), ("VBN", VBN_SPINE), ("VBC", VBC_SPINE)):
    box(top, "metal2", left, Y0, right, Y0 + HEIGHT)
    label(top, "metal2", name, (left + right) / 2, Y0 + 0.3)

# switch tracks, each from its cell's pair of spines to the last unit of the cell in the row; the
# 8-unit tracks all end over the last column
gate_x = {name: [origin(column + 1, 0)[0] + gate[0] for column in range(8)] for name, gate in (("SW", SW_GATE), ("SWB", SWB_GATE))}
eight_end = gate_x["SWB"][7] + 0.145
spine_top, wire = {}, {}
for grid_row, slots in SLOTS.items():
    _, y = origin(0, grid_row + 1)
    for slot, heights in zip(slots, band_layout(slots)[0]):
        for cell_number in slot:
            columns = [column for column in range(8) if plan[grid_row][column] == cell_number]
            pair = [spine_x[f"SW{cell_number}"], spine_x[f"SWB{cell_number}"]]
            if cell_number in RIGHT_FED:
                start, end = gate_x["SW"][min(columns)] - 0.145, max(pair) + 0.145
            else:
                start = min(pair) - 0.145
                end = eight_end if cell_number in EIGHT_UNIT else gate_x["SWB"][max(columns)] + 0.145
            for kind, gate, height in (("SW", SW_GATE, heights[0]), ("SWB", SWB_GATE, heights[1])):
                name, track = f"{kind}{cell_number}", y + height
                for column in columns:
                    x = gate_x[kind][column]
                    box(top, "metal2", x - 0.1, track - 0.25, x + 0.1, y + gate[1])
                    via(top, "metal2", "metal3", x, track, (0.2, 0.29), (0.29, 0.2))
                box(top, "metal3", start, track - 0.1, end, track + 0.1)
                via(top, "metal2", "metal3", spine_x[name], track, (0.2, 0.29), (0.29, 0.2))
                spine_top[name] = max(spine_top.get(name, 0.0), track)
                wire[name] = wire.get(name, 0.0) + end - start

# an 8-unit cell with a low top row has its spines farther out, so its longer tracks make up for the
# shorter spines; the spines are then run on until every 8-unit line has the same length
for number in range(1, 11):
    reach = max(spine_top[f"SW{number}"], spine_top[f"SWB{number}"])
    for kind in ("SW", "SWB"):
        spine_top[f"{kind}{number}"] = reach
eight_length = max(wire[f"{kind}{number}"] + spine_top[f"{kind}{number}"] for kind in ("SW", "SWB") for number in EIGHT_UNIT)
for name, x in spine_x.items():
    reach = spine_top[name]
    if int(name.lstrip("SWB")) in EIGHT_UNIT:
        reach = eight_length - wire[name]
    box(top, "metal2", x - 0.1, Y0, x + 0.1, reach + 0.145)
    label(top, "metal2", name, x, Y0 + 0.3)


# output trees: an H-tree over the 64 grid places for each output, pairs of columns joined first on
# metal4, fed from its root on metal4 out to the right edge
def segment(layer, x1, y1, x2, y2, width):
    extend = max(0.15, width / 2)
    if y1 == y2:
        box(top, layer, min(x1, x2) - extend, y1 - width / 2, max(x1, x2) + extend, y1 + width / 2)
    else:
        box(top, layer, x1 - width / 2, min(y1, y2) - extend, x1 + width / 2, max(y1, y2) + extend)


def tree(leaf, offset, column, row, columns, rows, depth=0):
    """Draws the tree over a block of grid places and returns its tap point."""
    if columns == 1 and rows == 1:
        x, y = origin(column + 1, row + 1)
        return x + leaf[0], y + leaf[1]
    width = [0.5, 0.4, 0.3, 0.3, 0.2, 0.2][depth]
    if columns > rows:
        first = tree(leaf, offset, column, row, columns // 2, rows, depth + 1)
        second = tree(leaf, offset, column + columns // 2, row, columns // 2, rows, depth + 1)
        segment("metal4", first[0], first[1], second[0], second[1], width)
    else:
        first = tree(leaf, offset, column, row, columns, rows // 2, depth + 1)
        second = tree(leaf, offset, column, row + rows // 2, columns, rows // 2, depth + 1)
        segment("metal5", first[0], first[1], second[0], second[1], width)
    # no cut where two leaves are joined, since their stacks end on metal4
    if columns * rows > 2:
        for x, y in (first, second):
            via(top, "metal4", "metal5", x, y)
    if rows == 2:
        return first[0], origin(0, row + 2)[1] + offset
    return (first[0] + second[0]) / 2, (first[1] + second[1]) / 2


# the tap of each pair of rows is moved from mid-row onto the VSS straps between the two rows, OUTP
# on the lower one and OUTN on the upper one. Every metal4 run of the trees above the leaves then lies
# over VSS rather than over switch tracks or bias straps.
for name, leaf, offset in (("OUTP", LEAF_P, -0.6), ("OUTN", LEAF_N, 0.6)):
    x, y = tree(leaf, offset, 0, 0, 8, 8)
    via(top, "metal4", "metal5", x, y)
    box(top, "metal4", x - 0.15, y - 0.25, VBC_SPINE[1] + 0.6, y + 0.25)
    label(top, "metal4", name, VBC_SPINE[1] + 0.3, y)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
# no time stamps, so that the same drawing gives the same file
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(OUTPUT, options)
