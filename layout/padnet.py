import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import (GAP, LayoutError, Picture, Row, boxes, cuts, label, pcell, rect,  # noqa: E402
                  ring_side, start, strip_width, tie, write)

# DEVICE SIZES
# As in cells/padnet.spice: total width over all fingers and length, in um.
RSIL = dict(w=3, l=42)  # XR
CLAMP_N = dict(w=10, l=0.5, ng=2)  # XMCN, gate off
CLAMP_P = dict(w=10, l=1, ng=2)  # XMCP, gate off

# klayout -rd gds=PATH -rd png=PATH moves the outputs, and an empty png draws no picture.
GDS = globals().get("gds", "build/layout/padnet.gds")
PNG = globals().get("png", "doc/padnet_layout.png")

top = start("padnet")


def place_across(cell, x, y):
    """Places a cell turned a quarter left, so a PCell drawn along y runs along x."""
    draw.top.insert(pya.DCellInstArray(cell.cell_index(),
                                       pya.DTrans(pya.DTrans.R90, pya.DVector(draw.snap(x), draw.snap(y)))))


def landing(x1, y1, x2, y2):
    """Metal1 to Metal3 over one rectangle, with full via arrays between."""
    for metal in ("metal1", "metal2", "metal3"):
        rect(metal, x1, y1, x2, y2)
    cuts("via1", x1, y1, x2, y2)
    cuts("via2", x1, y1, x2, y2)
    return (x1, y1, x2, y2)


# FLOORPLAN
# rsil runs along x from pad on the left to out on the right, level with the clamps' out strap.
# The NMOS clamp sits in its guard ring right of the out end, and the PMOS clamp in its own well
# beyond it, so out runs straight from the resistor head over both drains.
TIE = 0.0  # bottom ties of both clamps
ROW = TIE + 2.0  # diffusion edge, gate side down towards the ties
finger = CLAMP_N["w"] / CLAMP_N["ng"]
if CLAMP_P["w"] / CLAMP_P["ng"] != finger:
    raise LayoutError("both clamps need the same finger width to share the out strap")
RING_TOP = ROW + finger + 1.0
OUT_STRAP = (0.5, finger - 0.5)  # above the diffusion edge, 4 um, wider than rsil
RSIL_Y = ROW + finger / 2 - RSIL["w"] / 2  # body centred on the out strap
LANDING = 3.6  # beyond each head and as tall, 7 by 7 cuts a via layer for the ESD current

PAD_LEFT = 0.0
RSIL_LEFT = PAD_LEFT + LANDING + 0.35  # the head's poly reaches 0.35 um past the body
RSIL_RIGHT = RSIL_LEFT + RSIL["l"]
RING_LEFT = RSIL_RIGHT + 0.35 + LANDING + 0.8
CLAMP_N_LEFT = RING_LEFT + 1.0 + GAP
RING_RIGHT = CLAMP_N_LEFT + strip_width(CLAMP_N) + GAP + 1.0
WELL_LEFT = RING_RIGHT + 1.5
CLAMP_P_LEFT = WELL_LEFT + 0.75
WELL_RIGHT = CLAMP_P_LEFT + strip_width(CLAMP_P) + 0.75

# RSIL
# The PCell as drawn, one body with its own contact bar and Metal1 at each head, turned to run
# along x. The landings reach away from the body, so no metal lies over it.
resistor = pcell("rsil", w=RSIL["w"], l=RSIL["l"])
place_across(resistor, RSIL_RIGHT, RSIL_Y)
heads = boxes(resistor, "metal1")
if len(heads) != 2:
    raise LayoutError(f"rsil: {len(heads)} heads drawn, 2 wanted")
out_head, pad_head = sorted(heads, key=lambda box: box[1])
low, high = RSIL_Y - (LANDING - RSIL["w"]) / 2, RSIL_Y + (LANDING + RSIL["w"]) / 2
pad_landing = landing(PAD_LEFT, low, RSIL_RIGHT - pad_head[1], high)
out_landing = landing(RSIL_RIGHT - out_head[3], low, RSIL_RIGHT + 0.35 + LANDING, high)

# NMOS CLAMP
# Drain in the middle, both sources tied to the gate bar and the bar to the ring below.
clamp_n = Row(ROW)
clamp_n.strip(CLAMP_N_LEFT, "nmosHV", CLAMP_N, ["vss", "out", "vss"], ["vss"] * CLAMP_N["ng"])
clamp_n.gates({})
out_n = clamp_n.track("out", *OUT_STRAP, widen=0.36)
rect("metal1", CLAMP_N_LEFT, TIE + 0.5, clamp_n.right, ROW - 0.28)

# GUARD RING
vss_tie = tie("ptap1", RING_LEFT, RING_RIGHT, TIE)
tie("ptap1", RING_LEFT, RING_RIGHT, RING_TOP)
ring_side(RING_LEFT, TIE + 1.0, RING_TOP)
ring_side(RING_RIGHT - 1.0, TIE + 1.0, RING_TOP)

# PMOS CLAMP
# Own n-well on vdd, tied along its bottom.
clamp_p = Row(ROW)
clamp_p.strip(CLAMP_P_LEFT, "pmosHV", CLAMP_P, ["vdd", "out", "vdd"], ["vdd"] * CLAMP_P["ng"])
clamp_p.gates({})
out_p = clamp_p.track("out", *OUT_STRAP, widen=0.36)
rect("metal1", CLAMP_P_LEFT, TIE + 0.5, clamp_p.right, ROW - 0.28)
vdd_tie = tie("ntap1", CLAMP_P_LEFT, clamp_p.right, TIE)
rect("nwell", WELL_LEFT, TIE - 0.75, WELL_RIGHT, ROW + finger + 0.75)

# THICK GATE OXIDE
# One region over both clamps and the ring, clear of rsil.
rect("tgo", RING_LEFT - 0.8, TIE - 1.5, WELL_RIGHT + 0.8, RING_TOP + 1.8)

# OUT STRAP
# From the out landing over both drains, 4 um wide.
out_strap = rect("metal2", out_landing[0], ROW + OUT_STRAP[0], out_p[2], ROW + OUT_STRAP[1])
if out_strap[3] - out_strap[1] < RSIL["w"]:
    raise LayoutError("the out strap is narrower than rsil")

# PORTS
label("metal3", "out", out_landing)
label("metal3", "pad", pad_landing)
label("metal2", "vdd", vdd_tie)
label("metal2", "vss", vss_tie)

write(GDS)

# PICTURE
# The whole block 1200 pixels wide, with a strip below it for the names and the key. The rsil
# body is drawn on PolyRes, which the shared picture leaves out, so it is added here.
PICTURE_WIDTH = 1200
NOTE_SIZE = 1.0  # um
KEY_ROOM = 4.5  # um below the block
FRAME_LAYER = (1002, 0)  # not shown, it only widens the view

if PNG:
    draw.SHOWN.add((128, 0))
    picture = Picture(GDS)
    frame = picture.top.layout().layer(*FRAME_LAYER)
    picture.top.shapes(frame).insert(pya.DBox(picture.area.left, picture.area.bottom - KEY_ROOM,
                                              picture.area.right, picture.area.top))
    picture.area = picture.top.dbbox()

    picture.note("XR: rsil, w 3 um, l 42 um", (RSIL_LEFT + RSIL_RIGHT) / 2, RSIL_Y + RSIL["w"] + 1.6, NOTE_SIZE)
    picture.note("pad", (pad_landing[0] + pad_landing[2]) / 2, pad_landing[1] - 1.0, NOTE_SIZE)
    picture.note("out", (out_landing[0] + out_landing[2]) / 2, out_landing[1] - 1.0, NOTE_SIZE)
    below = picture.area.bottom + 1.2
    picture.note("XMCN", (RING_LEFT + RING_RIGHT) / 2, below + 1.5, NOTE_SIZE)
    picture.note("XMCP", (WELL_LEFT + WELL_RIGHT) / 2, below + 1.5, NOTE_SIZE)
    key = ("XMCN: gate-off NMOS clamp in a ring of substrate ties (vss)",
           "XMCP: gate-off PMOS clamp in its own n-well (vdd)", "magenta: the out strap, Metal2")
    for line, text in enumerate(key):
        picture.note(text, PAD_LEFT + 0.5, below + 1.4 * (len(key) - 1 - line), 0.8, left=True)
    picture.outline(out_strap)
    picture.save(PNG, PICTURE_WIDTH)
