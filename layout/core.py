import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (FAR_TRACK, GAP, GATE_TRACK, NEAR_TRACK, LayoutError, Picture, Row, alternate, boxes,  # noqa: E402
                  column, finger_width, label, pcell, place, rect, ring_side, stack, start, strip_width, tie,
                  write)

# DEVICE SIZES
# As in cells/core.spice: total width over all fingers and length, in um.
PAIR = dict(w=24, l=2, ng=4)  # M1, M2
MIRROR = dict(w=64, l=1, ng=4)  # M3A, M3B, M4A, M4B
OUTPUT = dict(w=40, l=0.45, ng=4)  # M6
TAIL = dict(w=28, l=1, ng=4)  # MT
SOURCE = dict(w=224, l=1, ng=32)  # M7
CC_SIDE = 34  # Cc, square

# klayout -rd gds=PATH -rd png=PATH moves the outputs, and an empty png draws no picture.
GDS = globals().get("gds", "build/layout/core.gds")
PNG = globals().get("png", "doc/core_layout.png")

top = start("core")


# STRIPS
# Mirror units of four fingers: vss d3 g d3 vss on the diode side and vss a x a vss on the output
# side, two stacked finger pairs a unit, the two sides in ABBA. A gate-off finger at each end of
# the same diffusion keeps the end units away from the diffusion's edge.
if MIRROR["ng"] % 4:
    raise LayoutError("the mirror's ng must be a multiple of 4")
mirror_units = "DOOD" * (MIRROR["ng"] // 4)
mirror_contacts = ["vss", "vss"]
for unit in mirror_units:
    mirror_contacts += ["d3", "g", "d3", "vss"] if unit == "D" else ["a", "x", "a", "vss"]
mirror_contacts.append("vss")
mirror_gates = ["vss"] + ["g"] * (MIRROR["ng"] * 4) + ["vss"]
mirror_strip = dict(w=finger_width(MIRROR) * len(mirror_gates), l=MIRROR["l"], ng=len(mirror_gates))

# M7 in two halves around MT, on one diffusion when their fingers agree
if SOURCE["ng"] % 4 or TAIL["ng"] % 2:
    raise LayoutError("M7's ng must be a multiple of 4 and MT's even")
half = dict(w=SOURCE["w"] / 2, l=SOURCE["l"], ng=SOURCE["ng"] // 2)
half_contacts = alternate("vdd", "out", half["ng"])
tail_contacts = alternate("vdd", "cs", TAIL["ng"])
if finger_width(TAIL) == finger_width(SOURCE) and TAIL["l"] == SOURCE["l"]:
    fingers = SOURCE["ng"] + TAIL["ng"]
    row3_strips = [(dict(w=finger_width(SOURCE) * fingers, l=SOURCE["l"], ng=fingers),
                    half_contacts + tail_contacts[1:] + half_contacts[1:])]
else:
    row3_strips = [(half, half_contacts), (TAIL, tail_contacts), (half, half_contacts)]
source_dummy = dict(w=2 * finger_width(SOURCE), l=SOURCE["l"], ng=2)

# pair fingers in ABBA, x cs g cs x; A is M1 (x, inp), B is M2 (g, inn)
if PAIR["ng"] % 4:
    raise LayoutError("the pair's ng must be a multiple of 4")
pair_strip = dict(w=PAIR["w"], l=PAIR["l"], ng=PAIR["ng"])
pair_dummy = dict(w=2 * finger_width(PAIR), l=PAIR["l"], ng=2)


def pair_nets(order):
    drains = {"A": "x", "B": "g"}
    contacts, gates = [drains[order[0]]], []
    for unit in order * (PAIR["ng"] // 4):
        near = contacts[-1]
        if near not in ("cs", drains[unit]):
            raise LayoutError(f"the pair order {order} puts a drain of {near} on the other device")
        contacts.append("cs" if near != "cs" else drains[unit])
        gates.append("inp" if unit == "A" else "inn")
    return contacts, gates


# FLOORPLAN
# The output source and tail in the bottom row, the mirror above them with M6 in a ring of ties
# at its left end, and the pair directly over the mirror in a ring of its own, so x and g run
# only from the mirror to the pair. Cc stands beside the mirror and the pair.
row3_width = (sum(strip_width(size) for size, _ in row3_strips) + GAP * (len(row3_strips) - 1)
              + 2 * (strip_width(source_dummy) + GAP))
pair_width = strip_width(pair_strip) + 2 * (strip_width(pair_dummy) + GAP)
ring_half = pair_width / 2 + 2.5  # well 0.75 out, then 0.75 to the tie and the tie itself

VSS_LEFT, OUT_LEFT = 1.2, 3.8
M6_RING = 5.6
M6_LEFT = M6_RING + 1.0 + GAP
M6_RING_RIGHT = M6_LEFT + strip_width(OUTPUT) + GAP + 1.0
MIRROR_LEFT = M6_RING_RIGHT + 1.2
mirror_right = MIRROR_LEFT + strip_width(mirror_strip)
pair_centre = (MIRROR_LEFT + mirror_right) / 2
RING_LEFT, RING_RIGHT = pair_centre - ring_half, pair_centre + ring_half
X_COLUMN = pair_centre  # over the middle x contact of the lower half
CS_COLUMN = pair_centre + 2.5
G_COLUMN = pair_centre + strip_width(pair_strip) / 2 + 0.8
VSS_RIGHT = mirror_right - 1.0
centre = CS_COLUMN  # the tail, under its cs column
A_COLUMN = mirror_right + 1.2
INN_COLUMN = RING_RIGHT + 1.2
INP_COLUMN = RING_RIGHT + 2.8
CC_X = max(INP_COLUMN + 1.6, A_COLUMN + 2.9)
OUT_STACK = CC_X + 2.0
SUPPLY_COLUMN = centre + row3_width / 2 + 1.5
if OUT_STACK + 1.0 > centre + row3_width / 2:
    raise LayoutError("Cc's out stack lies beyond the output source's out strap")

# rows bottom to top, from the finger widths; ties 1 um, wells 0.75 um from ties
mirror_height, output_height = finger_width(MIRROR), finger_width(OUTPUT)
source_height, pair_height = finger_width(SOURCE), finger_width(PAIR)
for name, height, least in (("mirror", mirror_height, 6.0), ("M6", output_height, 5.2),
                            ("M7", source_height, 5.4), ("pair", pair_height, 5.0)):
    if height < least:
        raise LayoutError(f"{name} fingers of {height:g} um leave no room for the straps over them ({least:g} um)")
WELL3 = 0.0
VDD_TIE = WELL3 + 0.75
ROW3 = VDD_TIE + 2.5 + source_height  # top edge, gate side up
WELL3_TOP = ROW3 + 1.3
TIE1 = WELL3_TOP + 0.75
ROW1 = TIE1 + 2.0
X_TRACK = (mirror_height - 1.1, mirror_height - 0.8)  # the mirror's top track, narrow for little capacitance on x
ROW2 = ROW1 + X_TRACK[0] - GATE_TRACK[0]  # M6's top edge, gate side up, its gate track level with x
TIE2 = ROW1 + mirror_height + 1.0
WELL4 = TIE2 + 1.75
LOWER = WELL4 + 3.0
CS_TIE = LOWER + pair_height + 1.2
UPPER = CS_TIE + 2.2 + pair_height  # top edge, gate side up
WELL4_TOP = UPPER + 1.2
RING_TOP = UPPER + 2.8  # above the far gate track of the upper half
CC_Y = TIE1
if ROW2 - output_height < TIE1 + 2.0:
    raise LayoutError("M6 is taller than the mirror's row leaves room for")


# ROW 1: SPLIT MIRROR
row1 = Row(ROW1)
row1.strip(MIRROR_LEFT, "nmosHV", mirror_strip, mirror_contacts, mirror_gates)
row1.gates({"g": GATE_TRACK}, outer={"vss"})
g_row1 = row1.gate_track("g", GATE_TRACK, right=G_COLUMN + 0.4)
a_row1 = row1.track("a", 0.4, 1.0, right=A_COLUMN + 0.6)
row1.track("d3", 1.5, 2.1)
vss_row1 = row1.track("vss", 2.8, mirror_height - 3.2)
x_row1 = row1.track("x", *X_TRACK, left=M6_LEFT + 0.5)

# M6
# Beside the mirror's left end in its own ring of ties, its gate track in line with x.
row2 = Row(ROW2, flip=True)
row2.strip(M6_LEFT, "nmosHV", OUTPUT, alternate("vss", "out", OUTPUT["ng"]), ["x"] * OUTPUT["ng"])
row2.gates({"x": GATE_TRACK})
row2.gate_track("x", GATE_TRACK)
# The few contact strips of M6 carry its whole current, so they are widened to 0.36 um.
vss_row2 = row2.track("vss", 1.4, 3.4, left=VSS_LEFT, widen=0.36)
out_row2 = row2.track("out", output_height - 2.4, output_height - 0.4, left=OUT_LEFT, widen=0.36)

# SUBSTRATE TIES
# Under and over the mirror and M6, the upper one also the bottom of the pair's ring, and the
# sides of the rings around M6 and the pair's well.
tie_right = max(mirror_right, RING_RIGHT) + 0.5
tie1 = tie("ptap1", M6_RING, tie_right, TIE1)
tie1 = rect("metal2", VSS_LEFT - 1.0, TIE1 + 0.1, tie_right, TIE1 + 0.9)
tie2 = tie("ptap1", M6_RING, tie_right, TIE2)
tie2 = rect("metal2", VSS_LEFT - 1.0, TIE2 + 0.1, tie_right, TIE2 + 0.9)
ring_side(M6_RING, TIE1 + 1.0, TIE2)
ring_side(M6_RING_RIGHT - 1.0, TIE1 + 1.0, TIE2)
tie("ptap1", RING_LEFT, RING_RIGHT, RING_TOP)
ring_side(RING_LEFT, TIE2 + 1.0, RING_TOP)
ring_side(RING_RIGHT - 1.0, TIE2 + 1.0, RING_TOP)

# ROW 3: TAIL AND OUTPUT SOURCE
# n-well at vdd; gate side up, towards the mirror.
row3 = Row(ROW3, flip=True)
x = centre - row3_width / 2
x = row3.strip(x, "pmosHV", source_dummy, ["vdd"] * 3, ["vdd"] * 2)
for size, contacts in row3_strips:
    x = row3.strip(x, "pmosHV", size, contacts, ["vbp"] * size["ng"])
row3.strip(x, "pmosHV", source_dummy, ["vdd"] * 3, ["vdd"] * 2)
row3.gates({"vbp": GATE_TRACK})
vbp_row3 = row3.gate_track("vbp", GATE_TRACK)
cs_row3 = row3.track("cs", 0.4, 1.2, left=centre - 0.5, right=centre + 0.5)
out_row3 = row3.track("out", 1.8, 3.8, left=OUT_LEFT)
vdd_row3 = row3.track("vdd", 4.4, source_height - 0.4, right=SUPPLY_COLUMN)
vdd_tie = tie("ntap1", row3.left, row3.right, VDD_TIE, right=SUPPLY_COLUMN)
rect("nwell", row3.left - 0.75, WELL3, row3.right + 0.75, WELL3_TOP)

# ROW 4: INPUT PAIR
# Own n-well at cs, ABBA over BAAB. x and g swap between near and far tracks from one
# half to the other, and so do inp and inn, so both sides see the same wiring. The cs strap
# runs between x and g.
pair = {}
for name, y, flip, order, near, far, first, second in (
        ("lower", LOWER, False, "BAAB", "inn", "inp", "x", "g"),
        ("upper", UPPER, True, "ABBA", "inp", "inn", "g", "x")):
    half_row = Row(y, flip)
    contacts, gates = pair_nets(order)
    x = pair_centre - pair_width / 2
    x = half_row.strip(x, "pmosHV", pair_dummy, ["cs"] * 3, ["cs"] * 2)
    x = half_row.strip(x, "pmosHV", pair_strip, contacts, gates)
    half_row.strip(x, "pmosHV", pair_dummy, ["cs"] * 3, ["cs"] * 2)
    half_row.gates({near: NEAR_TRACK, far: FAR_TRACK})
    columns = {"inn": INN_COLUMN + 0.4, "inp": INP_COLUMN + 0.4}
    ends = {"x": dict(left=X_COLUMN - 0.4, right=X_COLUMN + 0.4), "g": dict(right=G_COLUMN + 0.4)}
    pair[name] = {
        near: half_row.gate_track(near, NEAR_TRACK, right=columns[near]),
        far: half_row.gate_track(far, FAR_TRACK, right=columns[far]),
        first: half_row.track(first, 0.4, 0.9, **ends[first]),
        "cs": half_row.track("cs", 2.1, 2.9, left=CS_COLUMN - 0.5, right=CS_COLUMN + 0.5),
        second: half_row.track(second, 4.1, 4.6, **ends[second]),
    }
cs_tie = tie("ntap1", pair_centre - pair_width / 2, pair_centre + pair_width / 2, CS_TIE)
rect("nwell", pair_centre - pair_width / 2 - 0.75, WELL4, pair_centre + pair_width / 2 + 0.75, WELL4_TOP)

# THICK GATE OXIDE
# One region over every row, so no edge of it falls between devices.
rect("tgo", min(M6_RING, row3.left) - 1.5, -0.7, max(row1.right, row3.right, RING_RIGHT) + 1.5, RING_TOP + 1.7)

# STRAPS BETWEEN ROWS
g_net = column(G_COLUMN, 0.8, [g_row1, pair["lower"]["g"], pair["upper"]["g"]])
x_net = column(X_COLUMN, 0.5, [x_row1, pair["lower"]["x"], pair["upper"]["x"]])
cs_net = column(CS_COLUMN, 1.0, [cs_row3, pair["lower"]["cs"], cs_tie, pair["upper"]["cs"]])
inn_net = column(INN_COLUMN, 0.8, [pair["lower"]["inn"], pair["upper"]["inn"]])
inp_net = column(INP_COLUMN, 0.8, [pair["lower"]["inp"], pair["upper"]["inp"]])
vss_net = column(VSS_LEFT, 2.0, [tie1, vss_row2, tie2])
column(VSS_RIGHT, 1.0, [tie1, vss_row1, tie2])
vdd_net = column(SUPPLY_COLUMN, 2.0, [vdd_tie, vdd_row3])
out_net = column(OUT_LEFT, 2.0, [out_row3, out_row2])

# CC
# Bottom plate (Metal5) on out, straight up from the output source's out strap; top plate
# (TopMetal1) on a through its own Metal5 island.
place(pcell("cmim", w=CC_SIDE, l=CC_SIDE), CC_X, CC_Y)
out_y = (out_row3[1] + out_row3[3]) / 2
stack("Metal2", "Metal5", OUT_STACK, out_y)
rect("metal5", OUT_STACK - 1.0, out_y - 0.8, OUT_STACK + 1.0, CC_Y + 3.0)

a_y = (a_row1[1] + a_row1[3]) / 2
rect("metal2", A_COLUMN - 0.6, a_y - 0.6, A_COLUMN + 0.6, a_y + 0.6)
stack("Metal2", "Metal5", A_COLUMN, a_y)
rect("metal5", A_COLUMN - 1.0, a_y - 0.8, A_COLUMN + 1.0, a_y + 4.0)
stack("Metal5", "TopMetal1", A_COLUMN, a_y + 2.3, columns=2, rows=2)
rect("topmetal1", A_COLUMN - 1.05, a_y + 1.25, CC_X + 3.0, a_y + 3.35)

# PORTS
label("metal3", "inp", inp_net)
label("metal3", "inn", inn_net)
label("metal3", "out", out_net)
label("metal2", "vbp", vbp_row3)
label("metal3", "x", x_net)
label("metal3", "g", g_net)
label("metal2", "a", a_row1)
label("metal3", "vdd", vdd_net)
label("metal3", "vss", vss_net)

write(GDS)

# PICTURE
# The whole core 2000 pixels wide, with names drawn over the devices and the x net outlined.
PICTURE_WIDTH = 2000
NOTE_SIZE = 1.2  # um, and half that on the pair's fingers

if PNG:
    picture = Picture(GDS)

    def note(text, x, y, size=NOTE_SIZE):
        picture.note(text, x, y, size)

    # pair: A is M1 (inp, x), B is M2 (inn, g)
    first_finger = pair_centre - pair_width / 2 + strip_width(pair_dummy) + GAP
    pair_cell = pcell("pmosHV", w=finger_width(PAIR) * PAIR["ng"], l=PAIR["l"], ng=PAIR["ng"])
    centres = [first_finger + (box[0] + box[2]) / 2 for box in boxes(pair_cell, "poly")]
    for y, order in ((LOWER + pair_height / 2, "BAAB"), (UPPER - pair_height / 2, "ABBA")):
        for x, gate in zip(centres, pair_nets(order)[1]):
            note("M1" if gate == "inp" else "M2", x, y, NOTE_SIZE / 2)
    for x in (pair_centre - pair_width / 2 + strip_width(pair_dummy) / 2,
              pair_centre + pair_width / 2 - strip_width(pair_dummy) / 2):
        note("dummy", x, LOWER + pair_height / 2, NOTE_SIZE / 2)
        note("dummy", x, UPPER - pair_height / 2, NOTE_SIZE / 2)

    # mirror: units of four fingers, diode side M3 and output side M4, a gate-off finger at each end
    mirror_y = ROW1 + mirror_height / 2
    gate_off = [group for group in row1.groups if group[2] == "vss"]
    mirror_fingers = [centre for group in row1.groups if group[2] == "g" for centre in group[3]]
    for index, unit in enumerate(mirror_units):
        unit_centres = mirror_fingers[4 * index:4 * index + 4]
        note("M3" if unit == "D" else "M4", sum(unit_centres) / 4, mirror_y)
    for group in gate_off:
        note("off", (group[0] + group[1]) / 2, mirror_y + mirror_height / 2 + 0.9)

    # the other devices
    note("M6", M6_LEFT + strip_width(OUTPUT) / 2, ROW2 - output_height / 2)
    note("MT", centre, ROW3 - source_height / 2)
    note("M7", (row3.left + centre) / 2 - 3.0, ROW3 - source_height / 2)
    note("M7", (centre + row3.right) / 2 + 3.0, ROW3 - source_height / 2)
    note("Cc", CC_X + CC_SIDE / 2, CC_Y + CC_SIDE / 2)

    # x from the mirror's top track to both halves of the pair and M6's gate
    for box in (x_net, x_row1, pair["lower"]["x"], pair["upper"]["x"]):
        picture.outline(box)

    # key, beside the output source and below Cc
    key = ("M1: pair, inp, drain x", "M2: pair, inn, drain g", "M3: mirror, diode side",
           "M4: mirror, output side", "off: gate-off finger", "magenta: the x net")
    for line, text in enumerate(key):
        picture.note(text, SUPPLY_COLUMN + 2.5, CC_Y - 1.5 - 1.3 * line, 0.7, left=True)

    picture.save(PNG, PICTURE_WIDTH)
