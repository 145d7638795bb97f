"""Placing and strap helpers shared by the block scripts of layout/.

A script calls start() with its cell's name, places the kit's PCells where it says, draws straight
straps between them, and calls write(). Nothing here chooses a place or routes a net: every
coordinate comes from the script. The scripts run inside klayout (klayout -zz -r layout/NAME.py),
where the kit's PCells load with KLAYOUT_PATH on the kit's klayout folder.
"""

import os

import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "metal5": (67, 0),
    "topmetal1": (126, 0), "nwell": (31, 0), "tgo": (44, 0), "psd": (14, 0),
}
LABEL_PURPOSE = 25

GRID = 0.005
CUT = 0.19  # Via1 to Via4
CUT_PITCH = 0.48  # space 0.29, so long rows of vias also pass V1.b1
GAP = 0.8  # between diffusions of one row
CONTACT_ROOM = 0.38  # one finger pitch is L plus this

# GATE SIDE
# Offsets outward from the diffusion edge.
POLY_BAR = (0.18, 0.68)
GATE_CONT = (0.35, 0.51)
GATE_METAL1 = (0.28, 0.58)
GATE_TRACK = (0.28, 0.70)
NEAR_TRACK = (1.0, 1.5)
FAR_TRACK = (1.9, 2.4)

# THE CELL BEING DRAWN
# Set by start(); every helper below draws into it.
layout = None
top = None
layer = {}
pcells = {}


class LayoutError(RuntimeError):
    """Stops klayout with a non-zero status, which SystemExit with a message does not."""


def start(name):
    """A new layout with one top cell, which the helpers then draw into."""
    global layout, top, layer, pcells
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layer = {key: layout.layer(*number) for key, number in LAYERS.items()}
    pcells = {}
    return top


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def label(name, text, box):
    index = layout.layer(LAYERS[name][0], LABEL_PURPOSE)
    x, y = snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)
    top.shapes(index).insert(pya.DText(text, pya.DTrans(x, y)))


def pcell(device, **params):
    key = (device, tuple(sorted(params.items())))
    if key not in pcells:
        values = {}
        for name, value in params.items():
            values[name] = f"{value:g}u" if name in ("w", "l") else (str(value) if name == "ng" else value)
        cell = layout.create_cell(device, "SG13_dev", values)
        if cell is None:
            raise LayoutError(f"the kit's PCell {device} did not load (KLAYOUT_PATH must name the kit's klayout folder)")
        pcells[key] = cell
    return pcells[key]


def place(cell, x, y, flip=False):
    rotation = pya.DTrans.M0 if flip else pya.DTrans.R0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(snap(x), snap(y)))))


def boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    found = [polygon.bbox() for polygon in region.each()]
    return sorted((box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
                  for box in found)


def cuts(name, x1, y1, x2, y2, margin=0.05):
    """A centred array of square cuts inside a rectangle."""
    starts = []
    for low, high in ((x1, x2), (y1, y2)):
        room = high - low - 2 * margin
        if room < CUT - 1e-6:
            raise LayoutError(f"{name} at ({x1:.3f}, {y1:.3f}): {high - low:.3f} um holds no cut")
        count = int((room - CUT) / CUT_PITCH + 1e-6) + 1
        first = snap((low + high) / 2 - ((count - 1) * CUT_PITCH + CUT) / 2)
        starts.append([first + index * CUT_PITCH for index in range(count)])
    for x in starts[0]:
        for y in starts[1]:
            rect(name, x, y, x + CUT, y + CUT)


def finger_width(size):
    width = size["w"] / size["ng"]
    if abs(width * 100 - round(width * 100)) > 1e-6 or width < 0.3:
        raise LayoutError(f"a finger of {width:g} um is under 0.3 um or no multiple of 10 nm")
    return round(width, 2)


def strip_width(size):
    return size["ng"] * (size["l"] + CONTACT_ROOM) + 0.3


def alternate(first, second, fingers):
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


class Row:
    """Strips on one diffusion edge, the gate side down or, flipped, up."""

    def __init__(self, y, flip=False):
        self.y = y
        self.flip = flip
        self.contacts = []  # (x, net)
        self.groups = []  # [x1, x2, net, finger centres]
        self.left = self.right = None

    def at(self, offset):
        return self.y - offset if self.flip else self.y + offset

    def span(self, low, high):
        return tuple(sorted((self.at(low), self.at(high))))

    def strip(self, x, device, size, contacts, gates):
        cell = pcell(device, w=finger_width(size) * len(gates), l=size["l"], ng=len(gates))
        place(cell, x, self.y, self.flip)
        metal = boxes(cell, "metal1")
        poly = boxes(cell, "poly")
        if len(metal) != len(contacts) or len(poly) != len(gates):
            raise LayoutError(f"{device}: {len(metal)} contacts and {len(poly)} gates drawn, "
                             f"{len(contacts)} and {len(gates)} wanted")
        right = x + boxes(cell, "activ")[-1][2]
        if abs(right - x - strip_width(size)) > 1e-3:
            raise LayoutError(f"{device}: the strip is {right - x:.3f} um wide, {strip_width(size):.3f} um expected")
        for box, net in zip(metal, contacts):
            self.contacts.append((x + (box[0] + box[2]) / 2, net))
        fingers = [(x + box[0], x + box[2]) for box in poly]
        start = 0
        for index in range(1, len(gates) + 1):
            if index == len(gates) or gates[index] != gates[start]:
                group = fingers[start:index]
                self.groups.append([group[0][0], group[-1][1], gates[start], [(a + b) / 2 for a, b in group]])
                start = index
        self.left = x if self.left is None else self.left
        self.right = right
        self.height = finger_width(size)
        return right + GAP

    def gates(self, tracks, outer=()):
        """Poly bars with their contacts, each strip of the gate's own net tied to its bar.

        A net in outer is tied only where no other gate group is near, so a dummy finger at the
        end of a strip takes its end contact and leaves the one it shares with the next device.
        """
        spans = [(group[0], group[1]) for group in self.groups]
        for index, group in enumerate(self.groups):
            x1, x2, net, centres = group
            others = spans[:index] + spans[index + 1:]
            for x, contact_net in self.contacts:
                if net in outer and any(low - 0.5 < x < high + 0.5 for low, high in others):
                    continue
                if contact_net == net and x1 - 0.5 < x < x2 + 0.5:
                    rect("metal1", x - 0.08, self.at(0), x + 0.08, self.at(-GATE_METAL1[0]))
                    group[0], group[1] = min(group[0], x - 0.08), max(group[1], x + 0.08)
            rect("poly", x1, self.at(-POLY_BAR[0]), x2, self.at(-POLY_BAR[1]))
            for x in centres:
                rect("cont", x - 0.08, self.at(-GATE_CONT[0]), x + 0.08, self.at(-GATE_CONT[1]))
            rect("metal1", group[0], self.at(-GATE_METAL1[0]), group[1], self.at(-GATE_METAL1[1]))
            if net not in tracks:
                continue
            reach = tracks[net]
            if reach == GATE_TRACK:
                low, high = self.span(-GATE_METAL1[0], -GATE_METAL1[1])
                for x in centres:
                    cuts("via1", x - 0.15, low, x + 0.15, high, margin=0.01)
            else:
                middle = (x1 + x2) / 2
                rect("metal1", middle - 0.3, self.at(-GATE_METAL1[0]), middle + 0.3, self.at(-reach[1]))
                low, high = self.span(-reach[0], -reach[1])
                cuts("via1", middle - 0.3, low, middle + 0.3, high)

    def gate_track(self, net, reach, left=None, right=None):
        groups = [group for group in self.groups if group[2] == net]
        x1 = min([group[0] for group in groups] + ([left] if left is not None else []))
        x2 = max([group[1] for group in groups] + ([right] if right is not None else []))
        low, high = self.span(-reach[0], -reach[1])
        return rect("metal2", x1, low, x2, high)

    def contact(self, net, index=0):
        """The centre of a contact of net, counted from the left."""
        found = [x for x, contact_net in self.contacts if contact_net == net]
        if not found:
            raise LayoutError(f"no contact of {net} in the row at {self.y:g}")
        return found[index]

    def track(self, net, low, high, left=None, right=None, widen=None):
        """A Metal2 strap over the diffusion, with vias down to every contact of its net."""
        xs = [x for x, contact_net in self.contacts if contact_net == net]
        y1, y2 = self.span(low, high)
        for x in xs:
            if widen:
                rect("metal1", x - widen / 2, self.at(0), x + widen / 2, self.at(self.height))
            rect("metal1", x - 0.145, y1, x + 0.145, y2)
            cuts("via1", x - 0.145, y1, x + 0.145, y2)
        x1 = min(xs + ([left] if left is not None else [])) - 0.3
        x2 = max(xs + ([right] if right is not None else [])) + 0.3
        return rect("metal2", x1, y1, x2, y2)


def tie(device, x1, x2, y, right=None):
    """A tie strip 1 um wide (NBL.a for ntap1), with its Metal2 strap."""
    place(pcell(device, w=round(x2 - x1, 2), l=1), x1, y)
    x = x1 + 0.6
    while x + 0.6 < x2:
        cuts("via1", x, y + 0.2, x + 0.4, y + 0.8, margin=0.0)
        x += 2.0
    return rect("metal2", x1, y + 0.1, x2 if right is None else right, y + 0.9)


def ring_side(x, y1, y2):
    """A vertical tie from the top of one horizontal tie to the bottom of the next.

    The PCell puts its end contacts 0.08 um from its ends, too close to the contacts of the tie
    it meets, so it stops 0.1 um short of each, and bare diffusion and Metal1 close the gaps.
    """
    place(pcell("ptap1", w=1, l=round(y2 - y1 - 0.2, 2)), x, y1 + 0.1)
    for low, high in ((y1, y1 + 0.1), (y2 - 0.1, y2)):
        rect("activ", x, low, x + 1.0, high)
        rect("psd", x - 0.03, low, x + 1.03, high)
    rect("metal1", x + 0.08, y1 - 0.1, x + 0.92, y1 + 0.4)
    rect("metal1", x + 0.08, y2 - 0.4, x + 0.92, y2 + 0.1)


def column(x, width, spans):
    """A vertical Metal3 strap with vias onto the Metal2 straps of its net."""
    x1, x2 = x - width / 2, x + width / 2
    y1 = min(span[1] for span in spans)
    y2 = max(span[3] for span in spans)
    box = rect("metal3", x1, y1, x2, y2)
    for span in spans:
        cuts("via2", max(x1, span[0]), span[1], min(x2, span[2]), span[3])
    return box


def stack(bottom, upper, x, y, columns=3, rows=3):
    names = ("vt1_columns", "vt1_rows") if upper == "TopMetal1" else ("vn_columns", "vn_rows")
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, **{names[0]: columns, names[1]: rows}), x, y)


def write(path):
    """Writes the GDS and prints the cell's size; returns its bounding box in um."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
    area = top.dbbox()
    print(f"{top.name}: {area.width():.2f} um by {area.height():.2f} um, "
          f"{area.width() * area.height():.0f} um2, written to {path}")
    return area


# PICTURE
# The layers shown: diffusion, poly, Metal1 to Metal3, Metal5, TopMetal1, n-well, the MIM and the
# port labels. Notes and outlines go into the picture's copy of the layout only, never the GDS.
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (67, 0), (126, 0), (31, 0), (36, 0), (10, 25), (30, 25)}
NOTE_LAYER, OUTLINE_LAYER = (1000, 0), (1001, 0)
LABEL_SIZE = 0.5  # um, the port labels


class Picture:
    """A PNG of a written GDS, with centred notes, a left-aligned key and outlined boxes."""

    def __init__(self, gds):
        self.view = pya.LayoutView()
        self.view.load_layout(gds, False)
        technology = os.path.join(os.environ.get("KLAYOUT_PATH", "").split(":")[0], "tech", "sg13g2.lyp")
        if os.path.exists(technology):
            self.view.load_layer_props(technology)
        entry = self.view.begin_layers()
        while not entry.at_end():
            properties = entry.current()
            properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
            self.view.set_layer_properties(entry, properties)
            entry.next()
        picture = self.view.cellview(0).layout()
        self.top = picture.top_cell()
        self.area = self.top.dbbox()
        self.notes = picture.layer(*NOTE_LAYER)
        self.outlines = picture.layer(*OUTLINE_LAYER)

    def note(self, text, x, y, size, left=False):
        item = pya.DText(text, pya.DTrans(snap(x), snap(y)), size, -1)
        item.halign = pya.DText.HAlignLeft if left else pya.DText.HAlignCenter
        item.valign = pya.DText.VAlignCenter
        self.top.shapes(self.notes).insert(item)

    def outline(self, box):
        self.top.shapes(self.outlines).insert(pya.DBox(*box))

    def save(self, path, width):
        for layer_number, colour, line in ((NOTE_LAYER, 0xffffff, 1), (OUTLINE_LAYER, 0xff40ff, 3)):
            properties = pya.LayerPropertiesNode()
            properties.source = f"{layer_number[0]}/{layer_number[1]}@1"
            properties.frame_color = colour
            properties.fill_color = colour
            properties.dither_pattern = 1  # hollow
            properties.width = line
            self.view.insert_layer(self.view.end_layers(), properties)
        self.view.set_config("text-font", "2")
        self.view.set_config("text-visible", "true")
        self.view.set_config("apply-text-trans", "true")
        self.view.set_config("default-text-size", str(LABEL_SIZE))
        self.view.set_config("grid-visible", "false")
        self.view.max_hier()
        self.view.zoom_fit()
        self.view.save_image(path, width, int(width * self.area.height() / self.area.width()))
        print(f"picture written to {path}")
