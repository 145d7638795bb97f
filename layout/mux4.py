import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (GATE_TRACK, LayoutError, Picture, Row, cuts, finger_width, label, rect, start,  # noqa: E402
                  strip_width, tie, write)

# DEVICE SIZES
# As in cells/mux4.spice: total width over all fingers and length, in um.
NMOS = dict(w=5, l=0.45, ng=1)  # XN0 to XN3
PMOS = dict(w=5, l=0.4, ng=1)  # XP0 to XP3
PARK = dict(w=1, l=0.45, ng=1)  # XNpark

GDS = globals().get("gds", "build/layout/mux4.gds")
PNG = globals().get("png", "doc/mux4_layout.png")

top = start("mux4")


# STRIPS
# Two gates share one diffusion and one muxout contact, in0 s0 muxout s1 in1, so each input
# contact has muxout on one side only and muxout carries half the junctions.
def pair_strip(size):
    return dict(w=2 * size["w"], l=size["l"], ng=2)


def dummy_strip(size):
    return dict(w=finger_width(size), l=size["l"], ng=1)


nmos_pair, pmos_pair = pair_strip(NMOS), pair_strip(PMOS)
nmos_dummy, pmos_dummy = dummy_strip(NMOS), dummy_strip(PMOS)
height = finger_width(NMOS)
if finger_width(PMOS) != height:
    raise LayoutError("the NMOS and PMOS fingers must be equally wide, so their contacts meet across the gap")

# The PMOS fingers are 50 nm shorter, so its pairs are placed with their muxout contacts over
# the NMOS ones and the input contacts meet with a small jog.
PAIR_PITCH = 4.0  # room for a select column on each side of every pair
DUMMY_SPACE = PAIR_PITCH - strip_width(nmos_pair)  # the same neighbour distance at the row's ends
nmos_shift = (strip_width(nmos_pair) - strip_width(pmos_pair)) / 2
SELECT_COLUMN = 0.6  # from a strip's edge out to its select column's centre

# FLOORPLAN
# Bottom to top: the select columns' ends, the substrate tie, the NMOS row with its gates down,
# the gap holding muxout between two vss shields, the PMOS row with its gates up, the n-well tie,
# and the ends of the input and inverted select columns. Nothing but the shields lies beside
# muxout, and the select tracks stay at the block's outer edges.
BOTTOM = 0.0
PTAP = 1.0
ROW_N = PTAP + 2.0  # bottom edge of the NMOS diffusion
GAP_BOTTOM = ROW_N + height
LOWER_SHIELD = (GAP_BOTTOM + 0.3, GAP_BOTTOM + 0.8)
MUXOUT = (GAP_BOTTOM + 1.2, GAP_BOTTOM + 1.8)
UPPER_SHIELD = (GAP_BOTTOM + 2.2, GAP_BOTTOM + 2.7)
GAP_TOP = GAP_BOTTOM + 3.0
ROW_P = GAP_TOP + height  # top edge of the PMOS diffusion
NTAP = ROW_P + 1.5
WELL = (GAP_TOP - 0.75, NTAP + 1.0 + 0.75)
TOP = WELL[1] + 0.75
INPUT_LANDING = (GAP_TOP + height / 2 - 0.5, GAP_TOP + height / 2 + 0.5)

FIRST_PAIR = DUMMY_SPACE + strip_width(nmos_dummy) + 0.5
pairs = [FIRST_PAIR + index * PAIR_PITCH for index in range(2)]
PARK_X = pairs[-1] + PAIR_PITCH
RIGHT_DUMMY = PARK_X + strip_width(PARK) + 0.8
RIGHT = RIGHT_DUMMY + strip_width(nmos_dummy) + 1.0


# NMOS ROW
nmos = Row(ROW_N)
nmos.strip(pairs[0] - DUMMY_SPACE - strip_width(nmos_dummy), "nmosHV", nmos_dummy, ["vss"] * 2, ["vss"])
for index, x in enumerate(pairs):
    first, second = 2 * index, 2 * index + 1
    nmos.strip(x, "nmosHV", nmos_pair, [f"in{first}", "muxout", f"in{second}"], [f"s{first}", f"s{second}"])
nmos.strip(PARK_X, "nmosHV", PARK, ["vss", "muxout"], ["park"])  # vss faces in3
nmos.strip(RIGHT_DUMMY, "nmosHV", nmos_dummy, ["vss"] * 2, ["vss"])
selects = {f"s{index}": GATE_TRACK for index in range(4)}
nmos.gates(dict(selects, park=GATE_TRACK))

# PMOS ROW
# n-well at vdd, gates up.
pmos = Row(ROW_P, flip=True)
pmos.strip(pairs[0] + nmos_shift - DUMMY_SPACE - strip_width(pmos_dummy), "pmosHV", pmos_dummy, ["vdd"] * 2, ["vdd"])
for index, x in enumerate(pairs):
    first, second = 2 * index, 2 * index + 1
    pmos.strip(x + nmos_shift, "pmosHV", pmos_pair, [f"in{first}", "muxout", f"in{second}"],
               [f"s{first}b", f"s{second}b"])
pmos.strip(pairs[-1] + nmos_shift + strip_width(pmos_pair) + DUMMY_SPACE, "pmosHV", pmos_dummy, ["vdd"] * 2, ["vdd"])
pmos.gates({f"s{index}b": GATE_TRACK for index in range(4)})

# TIES
ptap = tie("ptap1", nmos.left, RIGHT, PTAP)
ntap = tie("ntap1", pmos.left, pmos.right, NTAP)
rect("nwell", pmos.left - 0.75, WELL[0], pmos.right + 0.75, WELL[1])
rect("tgo", nmos.left - 1.0, PTAP - 0.7, RIGHT + 0.5, WELL[1] + 0.7)

# Dummy gates straight onto their ties in Metal1
for row, tie_y in ((nmos, PTAP + 0.5), (pmos, NTAP + 0.5)):
    for x1, x2, net, _ in row.groups:
        if net in ("vss", "vdd"):
            rect("metal1", x1, row.at(-0.4), x2, tie_y)


# CONTACTS ACROSS THE GAP
# Every input and muxout contact of the NMOS row runs straight up in Metal1 to its PMOS
# contact, so each gate is one pair of Metal1 lines and the four are alike.

def via_pad(x, y1, y2):
    rect("metal1", x - 0.145, y1, x + 0.145, y2)
    cuts("via1", x - 0.145, y1, x + 0.145, y2)


for net in [f"in{index}" for index in range(4)] + ["muxout"]:
    count = sum(1 for _, contact_net in pmos.contacts if contact_net == net)
    for index in range(count):
        low, high = sorted((nmos.contact(net, index), pmos.contact(net, index)))
        rect("metal1", low - 0.08, GAP_BOTTOM - 0.1, high + 0.08, GAP_TOP + 0.1)

# MUXOUT AND ITS SHIELDS
# One strap along the middle of the gap, from a little before in0 to the block's right edge,
# so every input line crosses it once. The vss shields above and below join at the left end.
SHIELD_LEFT = pairs[0] - 2.0
muxout_strap = rect("metal2", pairs[0] - 1.2, MUXOUT[0], RIGHT, MUXOUT[1])
lower_shield = rect("metal2", SHIELD_LEFT, LOWER_SHIELD[0], RIGHT, LOWER_SHIELD[1])
rect("metal2", SHIELD_LEFT, UPPER_SHIELD[0], RIGHT, UPPER_SHIELD[1])
rect("metal2", SHIELD_LEFT, LOWER_SHIELD[0], SHIELD_LEFT + 0.5, UPPER_SHIELD[1])
for x, net in nmos.contacts:
    if net == "muxout":
        via_pad(x, *MUXOUT)

# park: muxout up to the strap, its source up to the lower shield
park_muxout, park_source = nmos.contact("muxout", -1), nmos.contact("vss", -3)
rect("metal1", park_muxout - 0.08, ROW_N + PARK["w"] - 0.1, park_muxout + 0.08, MUXOUT[1])
rect("metal1", park_source - 0.08, ROW_N + PARK["w"] - 0.1, park_source + 0.08, LOWER_SHIELD[1])
via_pad(park_source, *LOWER_SHIELD)


# COLUMNS
# Metal3 from a Metal2 strap to the block's edge.
def column(x, y1, y2, strap, width=0.4):
    box = rect("metal3", x - width / 2, y1, x + width / 2, y2)
    cuts("via2", x - width / 2, strap[1], x + width / 2, strap[3])
    return box


ports = {}
for index, x in enumerate(pairs):
    for net, column_x, side in ((f"s{2 * index}", x - SELECT_COLUMN, "left"),
                                (f"s{2 * index + 1}", x + strip_width(nmos_pair) + SELECT_COLUMN, "right")):
        reach = {side: column_x + (-0.25 if side == "left" else 0.25)}
        track = nmos.gate_track(net, GATE_TRACK, **reach)
        end = column(column_x, BOTTOM, track[3], track)
        ports[net] = (end[0], BOTTOM, end[2], BOTTOM + 0.8)
        track = pmos.gate_track(net + "b", GATE_TRACK, **reach)
        end = column(column_x, track[1], TOP, track)
        ports[net + "b"] = (end[0], TOP - 0.8, end[2], TOP)

park_column = PARK_X - SELECT_COLUMN
track = nmos.gate_track("park", GATE_TRACK, left=park_column - 0.25)
end = column(park_column, BOTTOM, track[3], track)
ports["park"] = (end[0], BOTTOM, end[2], BOTTOM + 0.8)

# inputs: each lands on its PMOS contact, all four lines alike
for index in range(4):
    x = pmos.contact(f"in{index}")
    via_pad(x, *INPUT_LANDING)
    pad = rect("metal2", x - 0.25, INPUT_LANDING[0], x + 0.25, INPUT_LANDING[1])
    end = column(x, INPUT_LANDING[0], TOP, pad)
    ports[f"in{index}"] = (end[0], TOP - 0.8, end[2], TOP)

# vss from the tie to the shields, over the right dummy
vss_x = RIGHT_DUMMY + strip_width(nmos_dummy) / 2
rect("metal3", vss_x - 0.4, ptap[1], vss_x + 0.4, lower_shield[3])
cuts("via2", vss_x - 0.4, ptap[1], vss_x + 0.4, ptap[3])
cuts("via2", vss_x - 0.4, lower_shield[1], vss_x + 0.4, lower_shield[3])

# PORTS
# Labels of neighbouring columns at different heights, so the picture keeps them apart.
for index in range(4):
    x1, _, x2, _ = ports[f"in{index}"]
    label("metal3", f"in{index}", (x1, TOP - 1.8, x2, TOP - 1.0))
    x1, _, x2, _ = ports[f"s{index}b"]
    shift = 2.0 if index % 2 else 0.0
    label("metal3", f"s{index}b", (x1, TOP - 0.8 - shift, x2, TOP - shift))
    x1, _, x2, _ = ports[f"s{index}"]
    shift = 1.2 if index % 2 else 0.0
    label("metal3", f"s{index}", (x1, BOTTOM + shift, x2, BOTTOM + 0.8 + shift))
label("metal3", "park", ports["park"])
label("metal2", "muxout", (RIGHT - 5.0, MUXOUT[0], RIGHT - 3.0, MUXOUT[1]))
label("metal2", "vdd", (ntap[0], ntap[1], ntap[0] + 2.0, ntap[3]))
label("metal2", "vss", (ptap[0], ptap[1], ptap[0] + 2.0, ptap[3]))

write(GDS)

# PICTURE
PICTURE_WIDTH = 1200
NOTE_SIZE = 0.5

if PNG:
    picture = Picture(GDS)
    for row, middle in ((nmos, ROW_N + height / 2), (pmos, ROW_P - height / 2)):
        for x1, x2, net, _ in row.groups:
            if net in ("vss", "vdd"):
                picture.note("dummy", (x1 + x2) / 2, middle, NOTE_SIZE * 0.7)
            elif net == "park":
                picture.note("park", (x1 + x2) / 2, ROW_N + PARK["w"] + 0.6, NOTE_SIZE * 0.7)
            else:
                channel = int(net[1])
                name = f"XN{channel}" if row is nmos else f"XP{channel}"
                picture.note(name, (x1 + x2) / 2, middle + (1.2 if channel % 2 else -1.2), NOTE_SIZE)
    picture.outline(muxout_strap)
    picture.save(PNG, PICTURE_WIDTH)
