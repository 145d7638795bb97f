import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (FAR_TRACK, GAP, GATE_TRACK, NEAR_TRACK, LayoutError, Picture, Row, column, cuts,  # noqa: E402
                  finger_width, label, rect, ring_side, start, strip_width, tie, write)

# DEVICE SIZES
# As in cells/bias.spice: total width over all fingers and length, in um.
UNIT = dict(w=2, l=2, ng=1)  # one unit of XMB0 (4 units), XMB1 (1) and XMB2 (7)
SOURCE_UNIT = dict(w=7, l=1, ng=1)  # one unit of XMP0 (2 units) and XMRP
ENABLE = dict(w=4, l=0.5, ng=1)  # XSW1
SERIES = dict(w=4, l=0.5, ng=2)  # XSW2, XSW3
PARK = dict(w=1, l=0.5, ng=1)  # XPX, XPG, XPA, XPRD, XPRF
PULL_DOWN = dict(w=8, l=0.5, ng=2)  # XPO
VBP_PARK = dict(w=2, l=0.5, ng=1)  # XPV
LEG_SWITCH = dict(w=2, l=0.5, ng=1)  # XMRS
CLAMP = dict(w=2, l=1, ng=1)  # XMRC, XCL
COPY = dict(w=160, l=0.45, ng=16)  # XMR6

# klayout -rd gds=PATH -rd png=PATH moves the outputs, and an empty png draws no picture.
GDS = globals().get("gds", "build/layout/bias.gds")
PNG = globals().get("png", "doc/bias_layout.png")

top = start("bias")


def fingers(size, count):
    """A strip of count fingers of the size's own finger width."""
    return dict(w=finger_width(size) * count, l=size["l"], ng=count)


# MIRROR ORDER
# D is the ibias diode XMB0, A the slow leg XMB1 and B the fast leg XMB2. The centre of twelve
# units lies between the sixth and the seventh, where no single unit can sit. In BBBDDABDDBBB the
# diode and the eight leg units together are both centred there, so a linear gradient leaves the
# fast current as drawn, and A is half a unit off centre, the nearest that a lone unit gets.
MIRROR_ORDER = "BBBDDABDDBBB"
MIRROR_DRAIN = {"D": "ibias", "A": "n1", "B": "n2"}
if (MIRROR_ORDER.count("D"), MIRROR_ORDER.count("A"), MIRROR_ORDER.count("B")) != (4, 1, 7):
    raise LayoutError("the mirror order must hold 4 diode units, 1 slow unit and 7 fast units")
positions = {name: [index for index, unit in enumerate(MIRROR_ORDER) if unit == name] for name in "DAB"}
centroid = {name: sum(found) / len(found) for name, found in positions.items()}
legs = positions["A"] + positions["B"]
if abs(sum(legs) / len(legs) - centroid["D"]) > 1e-9 or abs(centroid["D"] - (len(MIRROR_ORDER) - 1) / 2) > 1e-9:
    raise LayoutError("the legs together and the diode must share the row's centre")


# STRAP HELPERS
# Row.track keeps its Metal1 on the diffusion. Here a contact reaches a strap or a tie beyond
# the diffusion's far edge on Metal1 as well, so the short park switches take their straps
# above themselves.
def strap(row, net, level, left=None, right=None):
    """A Metal2 strap at level (low, high) above the gate edge, every contact of net on it."""
    xs = [x for x, contact_net in row.contacts if contact_net == net]
    if not xs:
        raise LayoutError(f"no contact of {net} in the row at {row.y:g}")
    y1, y2 = row.span(*level)
    for x in xs:
        rect("metal1", x - 0.145, row.at(0), x + 0.145, row.at(level[1]))
        cuts("via1", x - 0.145, y1, x + 0.145, y2)
    x1 = min(xs + ([left] if left is not None else [])) - 0.3
    x2 = max(xs + ([right] if right is not None else [])) + 0.3
    return rect("metal2", x1, y1, x2, y2)


def to_tie(row, net, tie_y):
    """Metal1 from every contact of net to the middle of a tie's Metal1."""
    for x, contact_net in row.contacts:
        if contact_net == net:
            rect("metal1", x - 0.145, row.at(0), x + 0.145, tie_y + 0.5)



# STRIPS
# Every unit on its own diffusion, source on the left, so all units see the same edges and
# carry current the same way. Strips that share a diffusion share a source or a series node.
unit_strip = fingers(UNIT, 1)
source_strip = fingers(SOURCE_UNIT, 1)
series_strip = fingers(SERIES, 2)
pair_park = fingers(PARK, 2)  # XPG and XPA on one vss contact, or XPRD and XPRF on one r contact
park = fingers(PARK, 1)  # XPX alone, beside the clamp
pull_down = fingers(PULL_DOWN, 2)

# FLOORPLAN
# The mirror row is at the bottom, its gates below it and the leg straps above, with the mode and
# enable switches at its right end. Above it the park switches and the clamp devices share one
# NMOS row, beside the PMOS row in its own well, and both upper rows have their gates towards the
# mirror. on, fast and vbp come down over the switches on Metal3, x is reached from above on
# Metal3, and g, a, out, onb and ibias leave at the left edge on Metal2.
LEVEL_A = (0.15, 0.55)  # straps above the gate edge, Metal2
LEVEL_B = (0.8, 1.2)
LEVEL_C = (1.45, 1.85)
LEVEL_D = (2.3, 2.7)
LEVEL_E = (2.95, 3.35)
PITCH = strip_width(unit_strip) + GAP
MIRROR_LEFT = 0.0
mirror_right = MIRROR_LEFT + (len(MIRROR_ORDER) + 2) * PITCH - GAP
SWITCH_LEFT = mirror_right + GAP
PORT_EDGE = MIRROR_LEFT - 0.6
VSS_COLUMN = PORT_EDGE - 1.5
TIE_LEFT = MIRROR_LEFT - 0.4

TIE0 = 0.0
MIRROR_Y = TIE0 + 1.0 + FAR_TRACK[1] + 0.45  # gate side down
TIE1 = MIRROR_Y + finger_width(ENABLE) + 0.8
UPPER_Y = TIE1 + 1.0 + FAR_TRACK[1] + 0.45  # park and clamp row and PMOS row, gate side down
NTAP = UPPER_Y + finger_width(SOURCE_UNIT) + 1.0
WELL_BOTTOM = UPPER_Y - 1.3
WELL_TOP = NTAP + 1.75
TIE2 = max(UPPER_Y + finger_width(COPY) + 1.0, WELL_TOP + 1.25)
if finger_width(UNIT) < LEVEL_C[1] + 0.1 or finger_width(SERIES) < LEVEL_C[1] + 0.1:
    raise LayoutError("the mirror units and switches are too short for three straps over them")


# MIRROR ROW, MODE AND ENABLE SWITCHES
# XSW2 (n2 n3 n2) and XSW3 (vbp n3 vbp) on diffusions of their own, so n2 and vbp can share a
# strap level, then XSW1 (n1 vbp).
mirror_row = Row(MIRROR_Y)
x = MIRROR_LEFT
x = mirror_row.strip(x, "nmosHV", unit_strip, ["vss", "vss"], ["vss"])
for unit in MIRROR_ORDER:
    x = mirror_row.strip(x, "nmosHV", unit_strip, ["vss", MIRROR_DRAIN[unit]], ["ibias"])
mirror_row.strip(x, "nmosHV", unit_strip, ["vss", "vss"], ["vss"])
x = SWITCH_LEFT
sw2_left = x
x = mirror_row.strip(x, "nmosHV", series_strip, ["n2", "n3", "n2"], ["fast", "fast"])
sw3_left = x
x = mirror_row.strip(x, "nmosHV", series_strip, ["vbp", "n3", "vbp"], ["on", "on"])
sw1_left = x
switch_right = mirror_row.strip(x, "nmosHV", fingers(ENABLE, 1), ["n1", "vbp"], ["on"]) - GAP

FAST_COLUMN = sw2_left + strip_width(series_strip) / 2
VBP_COLUMN = sw3_left + strip_width(series_strip) / 2
ON_COLUMN = sw1_left + strip_width(fingers(ENABLE, 1)) / 2
FASTB_COLUMN = ON_COLUMN + 1.6
BLOCK_RIGHT = FASTB_COLUMN + 0.6

mirror_row.gates({"ibias": GATE_TRACK, "on": NEAR_TRACK, "fast": FAR_TRACK})
ibias_mirror = mirror_row.gate_track("ibias", GATE_TRACK, left=PORT_EDGE)
on_mirror = mirror_row.gate_track("on", NEAR_TRACK, right=ON_COLUMN + 0.4)
fast_mirror = mirror_row.gate_track("fast", FAR_TRACK, right=FAST_COLUMN + 0.4)
strap(mirror_row, "n2", LEVEL_A)
vbp_mirror = strap(mirror_row, "vbp", LEVEL_A)
strap(mirror_row, "n1", LEVEL_B)
strap(mirror_row, "n3", LEVEL_C)
to_tie(mirror_row, "vss", TIE1)

# PARK SWITCHES AND CLAMP
# The park switches are at the left, where x, g, a and out leave the block, and the clamp's copy
# of M6 and its diode next to the PMOS row, which feeds r. XPX stands beside the clamp, which
# shares x with it.
park_row = Row(UPPER_Y)
x = MIRROR_LEFT
pull_down_left = x
x = park_row.strip(x, "nmosHV", pull_down, ["vss", "out", "vss"], ["onb", "onb"])
pair_left = x
x = park_row.strip(x, "nmosHV", pair_park, ["g", "vss", "a"], ["onb", "onb"])
r_park_left = x
x = park_row.strip(x, "nmosHV", pair_park, ["r", "vss", "r"], ["onb", "fast"])
x_park_left = x
x = park_row.strip(x, "nmosHV", park, ["vss", "x"], ["onb"])
clamp_left = x
x = park_row.strip(x, "nmosHV", fingers(CLAMP, 1), ["x", "vdd"], ["r"])
diode_left = x
x = park_row.strip(x, "nmosHV", fingers(CLAMP, 1), ["r", "r6"], ["r"])
copy_left = x
park_right = park_row.strip(x, "nmosHV", COPY, ["vss", "r6"] * (COPY["ng"] // 2) + ["vss"], ["r6"] * COPY["ng"]) - GAP

# PMOS ROW
# The clamp leg's source sits between the vbp diode's two units, on the diode's centre, with
# dummies at both ends, then XPV and XMRS.
RING_LEFT = park_right + 1.2
PMOS_LEFT = RING_LEFT + 1.0 + 0.75 + 0.75
pmos_row = Row(UPPER_Y)
x = PMOS_LEFT
x = pmos_row.strip(x, "pmosHV", source_strip, ["vdd", "vdd"], ["vdd"])
for drain in ("vbp", "rp", "vbp"):
    x = pmos_row.strip(x, "pmosHV", source_strip, ["vdd", drain], ["vbp"])
x = pmos_row.strip(x, "pmosHV", source_strip, ["vdd", "vdd"], ["vdd"])
vbp_park_left = x
x = pmos_row.strip(x, "pmosHV", fingers(VBP_PARK, 1), ["vdd", "vbp"], ["on"])
leg_switch_left = x
pmos_right = pmos_row.strip(x, "pmosHV", fingers(LEG_SWITCH, 1), ["rp", "r"], ["fast"]) - GAP
if pmos_right + 0.75 > FAST_COLUMN - 0.6:
    raise LayoutError("the PMOS well reaches the columns over the switches")

# GATES OF THE UPPER ROWS
# onb, r and vbp on the gates' own level, fast and on below them, across to the columns.
park_row.gates({"onb": GATE_TRACK, "r": GATE_TRACK, "fast": NEAR_TRACK})
pmos_row.gates({"vbp": GATE_TRACK, "fast": NEAR_TRACK, "on": FAR_TRACK})
onb_park = park_row.gate_track("onb", GATE_TRACK, left=PORT_EDGE)
park_row.gate_track("r", GATE_TRACK)
pmos_row.gate_track("vbp", GATE_TRACK)
fast_upper = park_row.gate_track("fast", NEAR_TRACK, right=FAST_COLUMN + 0.4)
pmos_row.gate_track("fast", NEAR_TRACK)
on_upper = pmos_row.gate_track("on", FAR_TRACK, right=ON_COLUMN + 0.4)

# STRAPS OF THE UPPER ROWS
# Level A: x, r6, vbp. B: g, rp. C: r from the park switches to XMRS. D: a, and vdd from XCL's
# drain into the PMOS row. E: out.
x_strap = strap(park_row, "x", LEVEL_A)
strap(park_row, "r6", LEVEL_A)
vbp_upper = strap(pmos_row, "vbp", LEVEL_A, right=VBP_COLUMN + 0.4)
g_net = strap(park_row, "g", LEVEL_B, left=PORT_EDGE)
strap(pmos_row, "rp", LEVEL_B)
strap(park_row, "r", LEVEL_C, right=pmos_row.contact("r"))
strap(pmos_row, "r", LEVEL_C)
a_net = strap(park_row, "a", LEVEL_D, left=PORT_EDGE)
strap(park_row, "vdd", LEVEL_D, right=pmos_row.contact("vdd"))
strap(pmos_row, "vdd", LEVEL_D)
out_net = strap(park_row, "out", LEVEL_E, left=PORT_EDGE)

# x ends on a Metal3 landing over its short strap above XPX and XCL, where the route from the
# core comes down from above, so x runs beside no other net of the block. A few fF more on x
# delay the output NMOS's turn-on after a fast rising slew and raise the overshoot.
X_LANDING = (x_strap[0] + x_strap[2]) / 2
x_net = rect("metal3", X_LANDING - 0.3, x_strap[1], X_LANDING + 0.3, x_strap[3])
cuts("via2", *x_net)

# SUBSTRATE TIES AND WELL
# Under and over the mirror row, over the upper NMOS row, and between that row and the well.
tie0 = tie("ptap1", TIE_LEFT, switch_right + 0.4, TIE0)
tie1 = tie("ptap1", TIE_LEFT, switch_right + 0.4, TIE1)
tie2 = tie("ptap1", TIE_LEFT, pmos_right + 0.75, TIE2)
spans = [rect("metal2", VSS_COLUMN - 1.0, y + 0.1, TIE_LEFT + 0.5, y + 0.9) for y in (TIE0, TIE1, TIE2)]
ring_side(RING_LEFT, TIE1 + 1.0, TIE2)
to_tie(park_row, "vss", TIE2)
vdd_net = tie("ntap1", PMOS_LEFT, pmos_right, NTAP)
to_tie(pmos_row, "vdd", NTAP)
rect("nwell", PMOS_LEFT - 0.75, WELL_BOTTOM, pmos_right + 0.75, WELL_TOP)

# THICK GATE OXIDE
# One region over every row, so no edge of it falls between devices.
rect("tgo", VSS_COLUMN - 2.5, TIE0 - 0.7, BLOCK_RIGHT + 1.5, TIE2 + 1.7)

# COLUMNS
vss_net = column(VSS_COLUMN, 2.0, spans)
vbp_net = column(VBP_COLUMN, 0.8, [vbp_mirror, vbp_upper])
on_net = column(ON_COLUMN, 0.8, [on_mirror, on_upper])
fast_net = column(FAST_COLUMN, 0.8, [fast_mirror, fast_upper])
# fastb reaches no device, so it has a labelled piece of Metal3 beside fast and on.
fastb_net = rect("metal3", FASTB_COLUMN - 0.4, fast_mirror[1], FASTB_COLUMN + 0.4, on_upper[3])

# PORTS
for name, layer_name, box in (("ibias", "metal2", ibias_mirror), ("on", "metal3", on_net),
                              ("onb", "metal2", onb_park), ("fast", "metal3", fast_net),
                              ("fastb", "metal3", fastb_net), ("vbp", "metal3", vbp_net),
                              ("x", "metal3", x_net), ("g", "metal2", g_net), ("a", "metal2", a_net),
                              ("out", "metal2", out_net), ("vdd", "metal2", vdd_net),
                              ("vss", "metal3", vss_net)):
    label(layer_name, name, box)

write(GDS)

# PICTURE
# The whole block 1200 pixels wide, with names drawn over the devices, the mirror's units one by
# one, and the park switches named above their straps.
PICTURE_WIDTH = 1200
NOTE_SIZE = 0.6  # um

if PNG:
    picture = Picture(GDS)

    def note(text, left, size, y, note_size=NOTE_SIZE):
        picture.note(text, left + strip_width(size) / 2, y, note_size)

    unit_names = {"D": "MB0", "A": "MB1", "B": "MB2"}
    mirror_y = MIRROR_Y + finger_width(UNIT) / 2
    for index, unit in enumerate(MIRROR_ORDER):
        note(unit_names[unit], MIRROR_LEFT + (index + 1) * PITCH, unit_strip, mirror_y)
    for left in (MIRROR_LEFT, MIRROR_LEFT + (len(MIRROR_ORDER) + 1) * PITCH):
        note("dummy", left, unit_strip, mirror_y, 0.4)
    note("SW2", sw2_left, series_strip, mirror_y)
    note("SW3", sw3_left, series_strip, mirror_y)
    note("SW1", sw1_left, fingers(ENABLE, 1), MIRROR_Y + finger_width(ENABLE) / 2)

    park_y = UPPER_Y + 5.0
    note("PO", pull_down_left, pull_down, park_y)
    note("PG PA", pair_left, pair_park, park_y + 1.0)
    note("PRD PRF", r_park_left, pair_park, park_y)
    note("PX", x_park_left, park, park_y + 1.0)
    note("CL", clamp_left, fingers(CLAMP, 1), park_y)
    note("MRC", diode_left, fingers(CLAMP, 1), park_y + 1.0)
    note("MR6", copy_left, COPY, UPPER_Y + finger_width(COPY) / 2, 1.2)

    source_y = UPPER_Y + finger_width(SOURCE_UNIT) / 2
    for index, name in enumerate(["dummy", "MP0", "MRP", "MP0", "dummy"]):
        left = PMOS_LEFT + index * (strip_width(source_strip) + GAP)
        note(name, left, source_strip, source_y, 0.4 if name == "dummy" else NOTE_SIZE)
    note("PV", vbp_park_left, fingers(VBP_PARK, 1), UPPER_Y + 3.4)
    note("MRS", leg_switch_left, fingers(LEG_SWITCH, 1), UPPER_Y + 4.2)

    # key, above the columns
    key = ("MB0: ibias diode", "MB1: slow leg", "MB2: fast leg", "SW1 SW3: enable",
           "SW2: mode", "MP0: vbp diode", "MRP MRS: clamp leg", "P: park switches",
           "CL MRC MR6: x clamp")
    for line, text in enumerate(key):
        picture.note(text, pmos_right + 1.2, TIE2 + 0.6 - 0.8 * line, 0.45, left=True)

    picture.save(PNG, PICTURE_WIDTH)
