# ------------------------------------------------------------------------------
# draw.py    klayout.db layout of the drawn DELIS blocks
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "activ":     (1, 0),
    "poly":      (5, 0),
    "cont":      (6, 0),
    "psd":       (14, 0),
    "nsd":       (7, 0),
    "salblock":  (28, 0),
    "nwell":     (31, 0),
    "tgo":       (44, 0),
    "metal1":    (8, 0),
    "via1":      (19, 0),
    "metal2":    (10, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "extblock":  (111, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS   = ["via1", "via2", "via3", "via4", "topvia1"]

GRID       = 0.005
CONT       = 0.16   # Cnt.a
CONT_GAP   = 0.20   # Cnt.b1, also used outside arrays
VIA        = 0.19   # V1.a to V4.a
VIA_GAP    = 0.29   # Vn.b1, also used outside arrays
VIA_EDGE   = 0.06   # metal endcap around a via array, above Mn.c1
TAP        = 0.60   # tap stripe and ring Activ width
PSD_OVER   = 0.03   # pSD.c1
NWELL_OVER = 0.62   # NWell beyond Activ inside thick oxide
TGO_OVER   = 0.50   # ThickGateOx beyond everything it covers, above TGO.a and TGO.c
WIDE_GAP   = 0.30   # between wide lines on one metal, above M1.e and Mn.e

# OTA, converter and comparator
PAD        = 0.39   # landing pad, meets the 0.144 um2 metal area rule
TRACK      = 0.29   # Metal2 track and Metal3 column width
PITCH      = 0.60   # track and column pitch
RING       = 0.50   # tap ring Activ width
RING_GAP   = 1.20   # tap ring to transistor Activ
RING_CLEAR = 0.50   # tap ring to the nearest track pad
DEVICE_GAP = 0.80   # Activ space between transistors of a row
RES_GAP    = 0.30   # poly space between rppd segments
TOP_VIA    = 0.42   # TopVia1 size
TM1_MIN    = 1.64   # TopMetal1 width
WELL_EDGE  = 0.62   # thick-oxide n-well enclosure and space of taps
WELL_SPACE = 1.80   # p-well between n-wells on different nets
TGO_EDGE   = 0.27   # ThickGateOx extension over Activ


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

class Drawing:
    """One top cell in um, with the kit's PCells placed as subcells."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.name = name
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def pcell(self, name, x, y, **params):
        """Place one PCell with its lower left Activ corner at (x, y); return its shapes by layer, in place."""
        master = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if master is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        activ = master.dbbox_per_layer(self.index["activ"])
        move = db.DTrans(snap(x - activ.left), snap(y - activ.bottom))
        self.cell.insert(db.DCellInstArray(master.cell_index(), move))
        shapes = {}
        for key, index in self.index.items():
            boxes = [shape.dbbox().transformed(move) for shape in master.shapes(index).each() if not shape.is_text()]
            shapes[key] = sorted(boxes, key=lambda found: (found.left, found.bottom))
        return shapes

    def pcell_at(self, name, x, y, **params):
        """Place one PCell with its origin at (x, y); return its shapes by layer, in place."""
        master = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if master is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        move = db.DTrans(snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(master.cell_index(), move))
        shapes = {}
        for key, index in self.index.items():
            boxes = [shape.dbbox().transformed(move) for shape in master.shapes(index).each() if not shape.is_text()]
            shapes[key] = sorted(boxes, key=lambda found: (found.left, found.bottom))
        return shapes

    def label(self, layer, text, x, y):
        """A port label on a metal's text layer, in the top cell."""
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, snap(x), snap(y)))

    def bbox(self):
        return self.cell.dbbox()

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def cuts(drawing, layer, x0, y0, x1, y1, size, gap):
    """Fill a box with square cuts on a regular grid, centred, at least one."""
    count_x = max(1, int((x1 - x0 + gap + 1e-6) // (size + gap)))
    count_y = max(1, int((y1 - y0 + gap + 1e-6) // (size + gap)))
    left = snap((x0 + x1 - count_x * size - (count_x - 1) * gap) / 2)
    bottom = snap((y0 + y1 - count_y * size - (count_y - 1) * gap) / 2)
    for column in range(count_x):
        for row in range(count_y):
            x, y = left + column * (size + gap), bottom + row * (size + gap)
            drawing.box(layer, x, y, x + size, y + size)


def via_stack(drawing, x0, y0, x1, y1, bottom, top):
    """Metal on every level from bottom to top over the box, and via arrays between them."""
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last + 1):
        drawing.box(METALS[level], x0, y0, x1, y1)
    for level in range(first, last):
        cuts(drawing, VIAS[level], x0 + VIA_EDGE, y0 + VIA_EDGE, x1 - VIA_EDGE, y1 - VIA_EDGE, VIA, VIA_GAP)


def tap(drawing, x0, y0, x1, y1, kind):
    """A contacted tap of Activ under Metal1; a ptap gets its pSD, an ntap relies on the well drawn over it."""
    drawing.box("activ", x0, y0, x1, y1)
    drawing.box("metal1", x0, y0, x1, y1)
    cuts(drawing, "cont", x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07, CONT, CONT_GAP)
    if kind == "ptap":
        drawing.box("psd", x0 - PSD_OVER, y0 - PSD_OVER, x1 + PSD_OVER, y1 + PSD_OVER)


def guard_ring(drawing, x0, y0, x1, y1, kind, width=TAP):
    """A tap ring whose Activ outer edge is the box given, kind 'ptap' or 'ntap'."""
    tap(drawing, x0, y0, x1, y0 + width, kind)
    tap(drawing, x0, y1 - width, x1, y1, kind)
    tap(drawing, x0, y0 + width, x0 + width, y1 - width, kind)
    tap(drawing, x1 - width, y0 + width, x1, y1 - width, kind)


def port(drawing, metal, text, x0, y0, x1, y1):
    """A port: pin shape and label on the metal's pin and text layers, over drawn metal."""
    number = LAYERS[metal][0]
    box = db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
    drawing.box(metal, x0, y0, x1, y1)
    drawing.cell.shapes(drawing.layout.layer(number, 2)).insert(box)
    drawing.cell.shapes(drawing.layout.layer(number, 25)).insert(db.DText(text, box.center().x, box.center().y))


def cover(drawing, layer, margin):
    """One rectangle of a layer over the whole drawing so far."""
    around = drawing.bbox().enlarged(margin, margin)
    drawing.box(layer, around.left, around.bottom, around.right, around.top)


# ------------------------------------------------------------------------------
# Footer
# ------------------------------------------------------------------------------
# Rows of 0.5 um fingers run along x with their sources down to a ptap stripe
# and their drains up to a Metal1 bus. Each row ends in a dummy finger at each
# side, and the middle row holds the two sense fingers at its centre.

FOOTER_ROWS    = 25
FOOTER_FINGERS = 80      # main fingers a row, 25 rows give 2000
FOOTER_ROW     = 3.70    # row pitch, stripe centre to stripe centre
FOOTER_ACTIV   = 1.20    # Activ bottom above the stripe centre
FOOTER_STRAPS  = 16      # Metal3 straps, vss_dom and vss in turn
FOOTER_STRAP   = 2.00    # Metal3 strap width


def footer_row(drawing, x, y, fingers, sense):
    """One row; returns its strips' centres by net, and its extent in x."""
    gates = fingers + 2 + (2 if sense else 0)
    shapes = drawing.pcell("nmosHV", x, y, w=f"{gates * 0.5:g}u", l="0.45u", ng=str(gates))
    strips = [box for box in shapes["metal1"] if box.height() < 1.0]
    poly = [box for box in shapes["poly"] if box.bottom < y]
    if len(strips) != gates + 1 or len(poly) != gates:
        raise RuntimeError(f"nmosHV ng={gates} drew {len(strips)} strips and {len(poly)} gates")
    middle = gates // 2
    nets = {}
    for number, strip in enumerate(strips):
        if number in (0, gates):
            net = "edge"
        elif sense and number == middle:
            net = "sense"
        else:
            net = "source" if number % 2 else "drain"
        nets.setdefault(net, []).append(strip)
    top = y + 0.5

    # gate bar below the Activ, contacted under each drain strip
    bar = (poly[1].left, y - 0.50, poly[-2].right, y - 0.15)
    drawing.box("poly", *bar)
    for strip in nets["drain"] + nets.get("sense", []):
        centre = strip.center().x
        drawing.box("cont", centre - CONT / 2, y - 0.43, centre + CONT / 2, y - 0.27)
        drawing.box("metal1", centre - 0.15, y - 0.50, centre + 0.15, y - 0.20)
        drawing.box("via1", centre - VIA / 2, y - 0.445, centre + VIA / 2, y - 0.255)

    # sources and edge strips down to the stripe bus
    for strip in nets["source"] + nets["edge"]:
        drawing.box("metal1", strip.left, y - FOOTER_ACTIV + 0.40, strip.right, top)

    # dummy gates tied to their outer strips above the Activ
    for gate, outer, inner in ((poly[0], nets["edge"][0], strips[1]), (poly[-1], nets["edge"][1], strips[-2])):
        centre = gate.center().x
        drawing.box("poly", gate.left, top, gate.right, y + 1.08)
        drawing.box("cont", centre - CONT / 2, y + 0.82, centre + CONT / 2, y + 0.98)
        drawing.box("metal1", min(outer.left, inner.left), y + 0.82, max(outer.right, inner.right), y + 0.98)
        drawing.box("metal1", outer.left, top, outer.right, y + 0.98)
        drawing.box("metal1", inner.left, top, inner.right, y + 0.98)

    # drains up to the bus, which breaks around the sense strip
    bus = (y + 0.86, y + 1.86)
    for strip in nets["drain"] + nets.get("sense", []):
        drawing.box("metal1", strip.left, top, strip.right, bus[0] + 0.1)
    drains = nets["drain"]
    if sense:
        centre = nets["sense"][0].center().x
        left = [strip for strip in drains if strip.right < centre]
        right = [strip for strip in drains if strip.left > centre]
        pieces = [(left[0].left, left[-1].right), (right[0].left, right[-1].right)]
        via_stack(drawing, centre - 0.30, bus[0], centre + 0.30, bus[1], "metal1", "metal4")
    else:
        pieces = [(drains[0].left, drains[-1].right)]
    for piece in pieces:
        drawing.box("metal1", piece[0], bus[0], piece[1], bus[1])
    return pieces, (strips[0].left, strips[-1].right)


def draw_footer(path):
    drawing = Drawing("footer")
    pitch = 0.45 + 0.38
    middle = FOOTER_ROWS // 2
    buses, extent = {}, None

    # rows, the middle one two fingers wider
    for row in range(FOOTER_ROWS):
        sense = row == middle
        y = row * FOOTER_ROW + FOOTER_ACTIV
        pieces, span = footer_row(drawing, 0.0 if sense else pitch, y, FOOTER_FINGERS, sense)
        buses[row] = pieces
        if sense:
            extent = span
            centre = (span[0] + span[1]) / 2

    # ptap stripes under the source buses, the ring's bottom and top sides among them
    left, right = extent[0] - 2.6, extent[1] + 2.6
    top = FOOTER_ROWS * FOOTER_ROW
    for row in range(1, FOOTER_ROWS):
        tap(drawing, left + TAP, row * FOOTER_ROW - TAP / 2, right - TAP, row * FOOTER_ROW + TAP / 2, "ptap")
        drawing.box("metal1", left, row * FOOTER_ROW - 0.40, right, row * FOOTER_ROW + 0.40)
    guard_ring(drawing, left, -TAP / 2, right, top + TAP / 2, "ptap")
    drawing.box("metal1", left, -0.40, right, 0.40)
    drawing.box("metal1", left, top - 0.40, right, top + 0.40)

    # gate lines on Metal2 to a vdd strap at each side
    for row in range(FOOTER_ROWS):
        y = row * FOOTER_ROW + FOOTER_ACTIV
        drawing.box("metal2", left - 0.4, y - 0.50, right + 0.4, y - 0.20)
    drawing.box("metal2", left - 2.4, -0.40, left - 0.4, top + 0.40)
    drawing.box("metal2", right + 0.4, -0.40, right + 2.4, top + 0.40)

    # Metal3 straps, vss_dom to the drain buses and vss to the stripes
    # The middle column stays free for the sense stack and its Metal4 line.
    width = extent[1] - extent[0]
    step = (width - FOOTER_STRAP) / (FOOTER_STRAPS - 1)
    straps = []
    for number in range(FOOTER_STRAPS):
        x = extent[0] + number * step
        if abs(x + FOOTER_STRAP / 2 - centre) < 2.0:
            continue
        straps.append((x, "vss_dom" if number % 2 == 0 else "vss"))
    lowest, highest = -4.0, top + 4.0
    for x, net in straps:
        x1 = x + FOOTER_STRAP
        if net == "vss_dom":
            for row, pieces in buses.items():
                y = row * FOOTER_ROW + FOOTER_ACTIV
                if any(piece[0] <= x and x1 <= piece[1] for piece in pieces):
                    via_stack(drawing, x, y + 0.86, x1, y + 1.86, "metal1", "metal3")
            drawing.box("metal3", x, FOOTER_ACTIV + 0.86, x1, highest)
        else:
            for row in range(FOOTER_ROWS + 1):
                via_stack(drawing, x, row * FOOTER_ROW - 0.40, x1, row * FOOTER_ROW + 0.40, "metal1", "metal3")
            drawing.box("metal3", x, lowest, x1, top + 0.40)

    # ports
    sense_y = middle * FOOTER_ROW + FOOTER_ACTIV + 0.86
    drawing.box("metal4", centre - 0.30, sense_y, centre + 0.30, highest + 2.0)
    port(drawing, "metal4", "sense", centre - 0.30, highest + 1.2, centre + 0.30, highest + 2.0)
    port(drawing, "metal3", "vss_dom", left, top + 1.6, right, highest)
    port(drawing, "metal3", "vss", left, lowest, right, -1.2)
    port(drawing, "metal2", "vdd", left - 2.4, -0.40, left - 0.4, top + 0.40)

    cover(drawing, "tgo", TGO_OVER)
    drawing.write(path)


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------
# Rows of 100 um units, ten 10 um fingers each, with ntap stripes between the
# rows. Metal2 bands across each row alternate vdd and vdd_dom; vdd leaves to
# the left and vdd_dom to the right on Metal3. The replica unit heads the
# middle row, and the gate is collected on Metal4 at the right.

HEADER_ROWS  = 3
HEADER_UNITS = 6
HEADER_ROW   = 11.90   # row pitch
HEADER_BANDS = [(0.10, 2.10, "vdd"), (2.60, 4.60, "vdd_dom"), (5.10, 7.10, "vdd"), (7.60, 9.60, "vdd_dom")]
HEADER_STRAP = 4.00    # Metal3 strap width


def header_unit(drawing, x, y):
    """One unit; returns its gates and strips, sources first."""
    shapes = drawing.pcell("pmosHV", x, y, w="100u", l="0.4u", ng="10")
    strips = [box for box in shapes["metal1"] if box.height() > 5.0]
    gates = [box for box in shapes["poly"] if box.height() > 5.0]
    if len(strips) != 11 or len(gates) != 10:
        raise RuntimeError(f"pmosHV drew {len(strips)} strips and {len(gates)} gates")
    return gates, strips[0::2], strips[1::2]


def header_bands(drawing, strips, y, net, x0, x1):
    """Metal2 bands of one net over a run of strips, with Via1 columns on the strips."""
    for bottom, top, band_net in HEADER_BANDS:
        if band_net != net:
            continue
        drawing.box("metal2", x0, y + bottom, x1, y + top)
        for strip in strips:
            centre = strip.center().x
            cuts(drawing, "via1", centre - 0.13, y + bottom + VIA_EDGE, centre + 0.13, y + top - VIA_EDGE, VIA, 0.22)


def header_gate(drawing, gates, y, bottom, top):
    """Gate bar above the Activ, contacted on every finger, and its Metal1 line."""
    drawing.box("poly", gates[0].left, y + 10.13, gates[-1].right, y + 10.53)
    for gate in gates:
        centre = gate.center().x
        drawing.box("cont", centre - CONT / 2, y + 10.25, centre + CONT / 2, y + 10.41)
    drawing.box("metal1", gates[0].left, y + bottom, gates[-1].right, y + top)


def draw_header(path):
    drawing = Drawing("header")
    pitch = 10 * 0.78
    start = pitch
    end = start + HEADER_UNITS * pitch + 0.3
    middle = HEADER_ROWS // 2
    left, right = -2.4, end + 3.0

    for row in range(HEADER_ROWS):
        y = row * HEADER_ROW
        gates, sources, drains = [], [], []
        for unit in range(HEADER_UNITS):
            found = header_unit(drawing, start + unit * pitch, y)
            gates += found[0]
            sources += found[1]
            drains += found[2]
        for strip in sources + drains:
            drawing.box("metal1", strip.center().x - 0.13, y, strip.center().x + 0.13, y + 10.0)
        header_bands(drawing, sources, y, "vdd", left - HEADER_STRAP, end)
        header_bands(drawing, drains, y, "vdd_dom", drains[0].left - 0.3, right + HEADER_STRAP)
        header_gate(drawing, gates, y, 10.23, 10.43)

        # gate stack past the last unit
        drawing.box("metal1", gates[-1].right - 0.2, y + 10.23, end + 1.2, y + 10.43)
        via_stack(drawing, end + 0.6, y + 10.13, end + 1.2, y + 10.53, "metal1", "metal4")

        # replica unit, diode connected, at the head of the middle row
        if row == middle:
            gates, sources, drains = header_unit(drawing, 0.0, y)
            for strip in sources + drains:
                drawing.box("metal1", strip.center().x - 0.13, y, strip.center().x + 0.13, y + 10.0)
            header_bands(drawing, sources, y, "vdd", left - HEADER_STRAP, start)
            header_bands(drawing, drains, y, "vdd_dom", drains[0].left - 0.3, drains[-1].right + 0.3)
            header_gate(drawing, gates, y, 10.19, 10.48)
            drawing.box("metal2", drains[0].left - 0.3, y + 7.60, drains[-1].right + 0.3, y + 10.53)
            cuts(drawing, "via1", drains[0].left, y + 10.19, drains[-1].right, y + 10.47, VIA, VIA_GAP)
            port(drawing, "metal2", "replica", drains[0].left, y + 8.0, drains[-1].right, y + 9.2)

    # ntap stripes between the rows, the ring's sides among them
    bottom, top = -1.10, (HEADER_ROWS - 1) * HEADER_ROW + 11.40
    for row in range(1, HEADER_ROWS):
        stripe = row * HEADER_ROW - 0.50
        tap(drawing, left + TAP, stripe - TAP, right - TAP, stripe, "ntap")
    guard_ring(drawing, left, bottom, right, top, "ntap")

    # vdd on the left: ring taps to Metal2, all to the Metal3 strap
    drawing.box("metal2", left - HEADER_STRAP, bottom, left + TAP, top)
    cuts(drawing, "via1", left + VIA_EDGE, bottom + TAP, left + TAP - VIA_EDGE, top - TAP, VIA, VIA_GAP)
    via_stack(drawing, left - HEADER_STRAP, bottom, left - 0.4, top, "metal2", "metal3")

    # vdd_dom on the right
    drawing.box("metal2", right + 0.4, bottom, right + HEADER_STRAP, top)
    via_stack(drawing, right + 0.8, bottom, right + HEADER_STRAP, top, "metal2", "metal3")

    # gate column on Metal4
    drawing.box("metal4", end + 0.6, 10.13, end + 1.2, (HEADER_ROWS - 1) * HEADER_ROW + 10.53)

    port(drawing, "metal3", "vdd", left - HEADER_STRAP, bottom, left - 0.4, top)
    port(drawing, "metal3", "vdd_dom", right + 0.8, bottom, right + HEADER_STRAP, top)
    port(drawing, "metal4", "gate", end + 0.6, 10.13, end + 1.2, 10.53)

    well = (left - NWELL_OVER, bottom - NWELL_OVER, right + NWELL_OVER, top + NWELL_OVER)
    drawing.box("nwell", *well)
    drawing.box("tgo", well[0] - TGO_OVER, well[1] - TGO_OVER, well[2] + TGO_OVER, well[3] + TGO_OVER)
    drawing.write(path)


# ------------------------------------------------------------------------------
# OTA, converter and comparator
# ------------------------------------------------------------------------------
# Transistor rows whose strips run to Metal2 tracks, a Metal3 channel of one
# column a net at the left, tap rings round each region, rppd and cmim.

def via(drawing, lower, x, y):
    """One via from METALS[lower] to the metal above, centred at (x, y), with pads on both."""
    if VIAS[lower] == "topvia1":
        drawing.box("topvia1", x - TOP_VIA / 2, y - TOP_VIA / 2, x + TOP_VIA / 2, y + TOP_VIA / 2)
        drawing.box("metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        drawing.box("topmetal1", x - TM1_MIN / 2, y - TM1_MIN / 2, x + TM1_MIN / 2, y + TM1_MIN / 2)
        return
    drawing.box(VIAS[lower], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for metal in (METALS[lower], METALS[lower + 1]):
        drawing.box(metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via_column(drawing, x, y, bottom, top):
    """Vias from metal bottom up to metal top, named as in METALS."""
    for lower in range(METALS.index(bottom), METALS.index(top)):
        via(drawing, lower, x, y)


def contacts(drawing, x0, y0, x1, y1):
    """As many contacts as fit in a box at least one contact wide, centred."""
    count_x = max(1, int((x1 - x0 + CONT_GAP) // (CONT + CONT_GAP)))
    count_y = max(1, int((y1 - y0 + CONT_GAP) // (CONT + CONT_GAP)))
    left = (x0 + x1 - count_x * CONT - (count_x - 1) * CONT_GAP) / 2
    bottom = (y0 + y1 - count_y * CONT - (count_y - 1) * CONT_GAP) / 2
    for column in range(count_x):
        for row in range(count_y):
            x, y = left + column * (CONT + CONT_GAP), bottom + row * (CONT + CONT_GAP)
            drawing.box("cont", x, y, x + CONT, y + CONT)


def core_ring(drawing, x0, y0, x1, y1, tap):
    """A tap ring whose Activ outer edge is the box given; tap is "ptap" or "ntap".

    The ring is contacted all round and covered by Metal1. An ntap ring gets
    the n-well over the whole box, a ptap ring a band of pSD. Both lie in thick
    oxide, so the taps take the thick-oxide well rules.
    """
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
             (x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING)]
    for side in sides:
        drawing.box("activ", *side)
        drawing.box("metal1", *side)
    inset = (RING - CONT) / 2
    contacts(drawing, x0 + inset, y0 + inset, x1 - inset, y0 + RING - inset)
    contacts(drawing, x0 + inset, y1 - RING + inset, x1 - inset, y1 - inset)
    contacts(drawing, x0 + inset, y0 + RING + CONT_GAP, x0 + RING - inset, y1 - RING - CONT_GAP)
    contacts(drawing, x1 - RING + inset, y0 + RING + CONT_GAP, x1 - inset, y1 - RING - CONT_GAP)
    if tap == "ptap":
        outer = db.DBox(x0, y0, x1, y1).enlarged(0.18, 0.18)
        inner = db.DBox(x0 + RING, y0 + RING, x1 - RING, y1 - RING).enlarged(-0.18, -0.18)
        band = db.Region(outer.to_itype(drawing.layout.dbu)) - db.Region(inner.to_itype(drawing.layout.dbu))
        drawing.cell.shapes(drawing.index["psd"]).insert(band)
    else:
        drawing.box("nwell", x0 - WELL_EDGE, y0 - WELL_EDGE, x1 + WELL_EDGE, y1 + WELL_EDGE)
    drawing.box("tgo", x0 - TGO_EDGE, y0 - TGO_EDGE, x1 + TGO_EDGE, y1 + TGO_EDGE)


# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------

class Row:
    """Transistors side by side on one Activ baseline.

    Every source and drain strip runs down in Metal1 to a Metal2 track of its
    net below the row, and every gate is contacted above the Activ and runs up
    to a track of its net above the row.
    """

    SD_FIRST   = 0.70   # baseline to the first source and drain track
    GATE_FIRST = 0.95   # tallest Activ top to the first gate track

    def __init__(self, drawing, x):
        self.drawing, self.x = drawing, x
        self.devices = []

    def add(self, kind, w, l, ng, left, gate, right):
        """One PCell of ng fingers w wide; its strips alternate left, right, left, ..."""
        self.devices.append(dict(kind=kind, w=w, l=l, ng=ng, left=left, gate=gate, right=right))

    def nets(self, keys):
        found = []
        for device in self.devices:
            for key in keys:
                if device[key] not in found:
                    found.append(device[key])
        return found

    def depth(self, order=None):
        """Baseline to the bottom of the lowest track pad."""
        return self.SD_FIRST + PITCH * (len(order or self.nets(("left", "right"))) - 1) + PAD / 2

    def draw(self, y, order=None):
        """Draw with the baseline at y and the source and drain tracks in order, top first."""
        drawing = self.drawing
        order = order or self.nets(("left", "right"))
        tallest = y + max(device["w"] for device in self.devices)
        track_y = {net: y - self.SD_FIRST - PITCH * index for index, net in enumerate(order)}
        gate_y = {net: tallest + self.GATE_FIRST + PITCH * index for index, net in enumerate(self.nets(("gate",)))}
        reach = []

        x = self.x
        for device in self.devices:
            name = "pmosHV" if device["kind"] == "pmos" else "nmosHV"
            shapes = drawing.pcell_at(name, x, y, w=f"{device['w'] * device['ng']:g}u", l=f"{device['l']:g}u", ng=device["ng"])
            activ = max(shapes["activ"], key=lambda found: found.area())

            # sources and drains
            for index, strip in enumerate(shapes["metal1"]):
                net = device["left"] if index % 2 == 0 else device["right"]
                centre, track = strip.center().x, track_y[net]
                drawing.box("metal1", centre - TRACK / 2, track - PAD / 2, centre + TRACK / 2, activ.bottom + 0.3)
                via(drawing, 0, centre, track)
                reach.append((net, track, centre))

            # gate contacts, bar and riser
            # The contacts sit 0.25 um above the Activ, so the bar over them
            # keeps the Metal1 space to the ends of the strips.
            for gate in shapes["poly"]:
                drawing.box("poly", gate.left, activ.top, gate.right, activ.top + 0.48)
                contacts(drawing, gate.left + 0.07, activ.top + 0.25, gate.right - 0.07, activ.top + 0.25 + CONT)
            bar = db.DBox(shapes["poly"][0].left - 0.05, activ.top + 0.20, shapes["poly"][-1].right + 0.05, activ.top + 0.46)
            if bar.width() < 0.36:
                bar = bar.enlarged((0.36 - bar.width()) / 2, 0)
            drawing.box("metal1", bar.left, bar.bottom, bar.right, bar.top)
            centre, track = bar.center().x, gate_y[device["gate"]]
            drawing.box("metal1", centre - TRACK / 2, bar.bottom, centre + TRACK / 2, track + PAD / 2)
            via(drawing, 0, centre, track)
            reach.append((device["gate"], track, centre))

            x = activ.right + DEVICE_GAP

        self.right = x - DEVICE_GAP
        self.bottom = min(track_y.values()) - PAD / 2
        self.top = max(gate_y.values()) + PAD / 2
        self.tracks = {}
        for net, track, _ in reach:
            end = max(found for other, height, found in reach if (other, height) == (net, track))
            if (track, end) not in self.tracks.setdefault(net, []):
                self.tracks[net].append((track, end))


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

class Channel:
    """Metal3 columns, one a net, left of the cell, that Metal2 tracks reach from the right."""

    def __init__(self, drawing, x, nets):
        self.drawing = drawing
        self.x = {net: x + PITCH * index for index, net in enumerate(nets)}
        self.taps = {net: [] for net in nets}
        self.right = x + PITCH * (len(nets) - 1) + TRACK / 2

    def tap(self, net, y, x):
        """Metal2 at height y from point x to the net's column."""
        column = self.x[net]
        self.drawing.box("metal2", column - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2)
        via(self.drawing, 1, column, y)
        self.taps[net].append(y)

    def draw(self, ports):
        """The columns, with a label on each port's."""
        for net, heights in self.taps.items():
            if heights:
                column, low, high = self.x[net], min(heights), max(heights)
                self.drawing.box("metal3", column - TRACK / 2, low - PAD / 2, column + TRACK / 2, high + PAD / 2)
                if net in ports:
                    self.drawing.label("metal3", net, column, (low + high) / 2)


def region(drawing, channel, rows, tap, net, left):
    """A tap ring on net round rows already drawn, and their tracks out to the channel.

    The ring's lower side is strapped to the net's column, and every track of
    the net drops a via onto the ring's left side. Returns the ring's outer box.
    """
    bottom = min(row.bottom for row in rows) - RING_CLEAR - RING
    top = max(row.top for row in rows) + RING_CLEAR + RING
    right = max(row.right for row in rows) + RING_GAP + RING
    core_ring(drawing, left, bottom, right, top, tap)
    side = left + RING / 2
    for y in [bottom + RING / 2] + [y for row in rows for y, _ in row.tracks.get(net, [])]:
        drawing.box("via1", side - VIA / 2, y - VIA / 2, side + VIA / 2, y + VIA / 2)
    channel.tap(net, bottom + RING / 2, side)
    for row in rows:
        for found, tracks in row.tracks.items():
            for y, end in tracks:
                channel.tap(found, y, end)
    return db.DBox(left, bottom, right, top)


# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

def resistor(drawing, x, y, w, lengths):
    """rppd segments side by side, joined in series by Metal1 from the left.

    Returns the centres of the two free end pads and the array's right edge.
    pSD and EXTBlock are drawn over the whole array, because the gaps between
    the segments' own layers would break their space rules.
    """
    pitch = w + RES_GAP
    ends = []
    for index, length in enumerate(lengths):
        shapes = drawing.pcell_at("rppd", x + index * pitch, y, w=f"{w:g}u", l=f"{length:g}u", b=0)
        ends.append(sorted(shapes["metal1"], key=lambda found: found.bottom))
    right = x + (len(lengths) - 1) * pitch + w
    drawing.box("psd", x - 0.18, y - 0.61, right + 0.18, y + max(lengths) + 0.61)
    drawing.box("extblock", x - 0.2, y - 0.61, right + 0.2, y + max(lengths) + 0.61)
    for index in range(len(lengths) - 1):
        end = 0 if index % 2 == 0 else 1
        drawing.box("metal1", ends[index][end].left, ends[index][end].bottom, ends[index + 1][end].right, ends[index + 1][end].top)
    last = ends[-1][1] if len(lengths) % 2 == 0 else ends[-1][0]
    return ends[0][1].center(), last.center(), right


def resistor_taps(drawing, channel, first, last, first_net, last_net, rise=0.0):
    """Both ends of a resistor, ends at its top, out to the channel rise above them.

    Returns the height of the upper strap.
    """
    for point, net, height in ((first, first_net, rise), (last, last_net, rise + 0.9)):
        via(drawing, 0, point.x, point.y)
        drawing.box("metal2", point.x - TRACK / 2, point.y, point.x + TRACK / 2, point.y + height)
        channel.tap(net, point.y + height, point.x)
    return last.y + rise + 0.9


def mim(drawing, x, y, side):
    """cap_cmim with its MIM at (x, y), both plates brought up to Metal2 above it.

    Returns the Metal2 points of the top plate and of the bottom plate. The top
    plate leaves through a TopMetal1 strap over the MIM's upper edge. The stacks
    keep 1 um of Metal5 space from the plate.
    """
    drawing.pcell_at("cmim", x, y, w=f"{side:g}u", l=f"{side:g}u")
    plate_top = y + side + 0.6
    top = db.DPoint(x + 2.0, plate_top + 1.0 + 0.31)
    drawing.box("topmetal1", top.x - TM1_MIN / 2, y + side - 2.0, top.x + TM1_MIN / 2, top.y + TM1_MIN / 2)
    via_column(drawing, top.x, top.y, "metal2", "topmetal1")
    bottom = db.DPoint(top.x + 3.0, top.y + PITCH + 0.2)
    drawing.box("metal5", bottom.x - PAD / 2, plate_top - 0.1, bottom.x + PAD / 2, bottom.y)
    via_column(drawing, bottom.x, bottom.y, "metal2", "metal5")
    return top, bottom


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def draw_ota(path):
    drawing = Drawing("ota")
    channel = Channel(drawing, 0.3, ["vss_dom", "kelvin", "sense", "isense", "vdd", "vss", "pbias", "tail", "fold", "out"])
    ring_left = channel.right + 1.5
    inside = ring_left + RING + RING_GAP

    # load and pass device
    loads = Row(drawing, inside)
    loads.add("nmos", 2, 2, 1, "fold", "fold", "vss")
    loads.add("nmos", 2, 2, 1, "vss", "fold", "out")
    loads.add("nmos", 5, 0.45, 2, "sense", "out", "isense")
    order = ["fold", "vss", "out", "sense", "isense"]
    loads.draw(RING + RING_CLEAR + loads.depth(order), order)
    nmos = region(drawing, channel, [loads], "ptap", "vss", ring_left)

    # bias and tail
    bias = Row(drawing, inside)
    bias.add("pmos", 2, 2, 1, "vdd", "pbias", "pbias")
    bias.add("pmos", 2, 2, 3, "vdd", "pbias", "tail")
    bias.draw(nmos.top + 1.0 + WELL_EDGE + RING + RING_CLEAR + bias.depth())

    # input pair, ABBA
    pair = Row(drawing, inside)
    pair.add("pmos", 4, 1, 1, "fold", "vss_dom", "tail")
    pair.add("pmos", 4, 1, 1, "tail", "kelvin", "out")
    pair.add("pmos", 4, 1, 1, "out", "kelvin", "tail")
    pair.add("pmos", 4, 1, 1, "tail", "vss_dom", "fold")
    pair.draw(bias.top + PITCH + pair.depth())
    pmos = region(drawing, channel, [bias, pair], "ntap", "vdd", ring_left)

    # compensation capacitor
    top, bottom = mim(drawing, ring_left + 1.0, pmos.top + WELL_EDGE + 1.5, 7.0)
    channel.tap("out", top.y, top.x)
    channel.tap("vss", bottom.y, bottom.x)

    # bias resistor, 2200 um in 50 segments
    length = 44.0
    first, last, _ = resistor(drawing, max(pmos.right, nmos.right) + 2.5, bottom.y + 1.0 - length, 0.5, [length] * 50)
    resistor_taps(drawing, channel, first, last, "pbias", "vss")

    channel.draw(["vss_dom", "kelvin", "sense", "isense", "vdd", "vss"])
    drawing.write(path)
    return drawing


def draw_converter(path):
    drawing = Drawing("converter")
    channel = Channel(drawing, 0.3, ["isense", "vsense", "reclose", "vdd", "vss", "iv", "shunt"])
    left = channel.right + 1.5

    # shunt and current-to-voltage resistors, 2 um wide in 19.125 um segments
    # Even counts put both ends of each at its top.
    first, last, right = resistor(drawing, left, 0.0, 2.0, [19.125] * 12)
    resistor_taps(drawing, channel, first, last, "shunt", "vss")
    first, last, _ = resistor(drawing, right + 1.0, 0.0, 2.0, [19.125] * 4)
    floor = resistor_taps(drawing, channel, first, last, "iv", "vss", 1.8) + 1.0

    # filter resistor, 1 um wide in 19.25 um segments
    first, last, right = resistor(drawing, left, floor + 0.61, 1.0, [19.25] * 6)
    ring_left = right + 2.0
    inside = ring_left + RING + RING_GAP

    # shunt switch
    switch = Row(drawing, inside)
    switch.add("nmos", 2, 0.45, 1, "shunt", "reclose", "iv")
    switch.draw(floor + RING + RING_CLEAR + switch.depth())
    nmos = region(drawing, channel, [switch], "ptap", "vss", ring_left)

    # mirror, ABBA
    mirror = Row(drawing, inside)
    mirror.add("pmos", 4, 1, 1, "isense", "isense", "vdd")
    mirror.add("pmos", 4, 1, 1, "vdd", "isense", "iv")
    mirror.add("pmos", 4, 1, 1, "iv", "isense", "vdd")
    mirror.add("pmos", 4, 1, 1, "vdd", "isense", "isense")
    mirror.draw(nmos.top + 1.0 + WELL_EDGE + RING + RING_CLEAR + mirror.depth())
    pmos = region(drawing, channel, [mirror], "ntap", "vdd", ring_left)

    # filter capacitor, top plate on vsense
    top, bottom = mim(drawing, pmos.right + 2.0, floor + 0.6, 25.8)
    channel.tap("vsense", top.y, top.x)
    channel.tap("vss", bottom.y, bottom.x)
    resistor_taps(drawing, channel, first, last, "iv", "vsense")

    channel.draw(["isense", "vsense", "reclose", "vdd", "vss"])
    drawing.write(path)
    return drawing


def draw_comparator(path):
    drawing = Drawing("comparator")
    channel = Channel(drawing, 0.3, ["inp", "inn", "out", "vdd", "vss", "pbias", "tail1", "tail2", "hs",
                                     "pc", "nb", "na", "d2", "d1", "o1"])
    ring_left = channel.right + 1.5
    inside = ring_left + RING + RING_GAP

    # inverter NMOS and stage 2 mirrors
    # The o1 and out devices come first, so their tracks to the channel are
    # the shortest, and vss runs between the o1 and out tracks, because out
    # swings against o1 and coupling between them slows the flip.
    loads = Row(drawing, inside)
    loads.add("nmos", 0.5, 1.5, 1, "out", "o1", "vss")
    loads.add("nmos", 1, 0.5, 1, "vss", "na", "o1")
    loads.add("nmos", 1, 0.5, 1, "na", "na", "vss")
    loads.add("nmos", 1, 0.5, 1, "vss", "nb", "nb")
    loads.add("nmos", 1, 0.5, 1, "pc", "nb", "vss")
    order = ["na", "o1", "vss", "out", "nb", "pc"]
    loads.draw(RING + RING_CLEAR + loads.depth(order), order)
    nmos = region(drawing, channel, [loads], "ptap", "vss", ring_left)

    # inverter PMOS, PMOS mirror, steering switch and stage 2 pair
    # They sit next to the NMOS row, so na, nb, pc and o1 stay short.
    pairs = Row(drawing, inside)
    pairs.add("pmos", 2, 0.4, 1, "out", "o1", "vdd")
    pairs.add("pmos", 2, 0.5, 1, "vdd", "pc", "o1")
    pairs.add("pmos", 0.5, 1, 1, "hs", "o1", "d2")
    pairs.add("pmos", 2, 0.5, 1, "pc", "pc", "vdd")
    pairs.add("pmos", 4, 0.5, 1, "na", "d1", "tail2")
    pairs.add("pmos", 4, 0.5, 1, "tail2", "d2", "nb")
    order = ["pc", "na", "nb", "tail2", "d2", "hs", "o1", "vdd", "out"]
    pairs.draw(nmos.top + 1.0 + WELL_EDGE + RING + RING_CLEAR + pairs.depth(order), order)

    # bias and current sources
    sources = Row(drawing, inside)
    sources.add("pmos", 2, 2, 1, "vdd", "pbias", "pbias")
    sources.add("pmos", 2, 2, 2, "vdd", "pbias", "vdd")
    sources.add("pmos", 2, 2, 4, "vdd", "pbias", "tail1")
    sources.add("pmos", 2.5, 2, 2, "vdd", "pbias", "tail2")
    sources.add("pmos", 1.8, 3, 1, "vdd", "pbias", "hs")
    sources.draw(pairs.top + PITCH + sources.depth())
    pmos = region(drawing, channel, [pairs, sources], "ntap", "vdd", ring_left)

    # input pair, ABBA
    # The pair's bodies are on tail1, so it has an n-well of its own inside an
    # ntap ring tied to tail1.
    pair = Row(drawing, inside)
    pair.add("pmos", 2, 0.5, 2, "tail1", "inp", "d1")
    pair.add("pmos", 2, 0.5, 2, "tail1", "inn", "d2")
    pair.add("pmos", 2, 0.5, 2, "tail1", "inn", "d2")
    pair.add("pmos", 2, 0.5, 2, "tail1", "inp", "d1")
    pair.draw(pmos.top + 2 * WELL_EDGE + WELL_SPACE + RING + RING_CLEAR + pair.depth())
    well = region(drawing, channel, [pair], "ntap", "tail1", ring_left)

    # load resistors, 168 um in seven segments
    # An odd count puts the d1 and d2 ends at the bottom, next to the pair,
    # and the vss ends at the top. The d2 end drops lower than the d1 end so
    # that their Metal2 runs to the channel do not meet.
    floor = well.top + WELL_EDGE + 1.5
    x = ring_left
    for index, net in enumerate(("d1", "d2")):
        ground, end, right = resistor(drawing, x, floor, 0.5, [24.0] * 7)
        height = floor - 1.0 - PITCH * index
        via(drawing, 0, end.x, end.y)
        drawing.box("metal2", end.x - TRACK / 2, height, end.x + TRACK / 2, end.y)
        channel.tap(net, height, end.x)
        via(drawing, 0, ground.x, ground.y)
        x = right + 1.5
    channel.tap("vss", ground.y, ground.x)

    # bias resistor, 2200 um in 50 segments
    length = 44.0
    first, last, _ = resistor(drawing, x + 1.0, floor, 0.5, [length] * 50)
    resistor_taps(drawing, channel, first, last, "pbias", "vss")

    channel.draw(["inp", "inn", "out", "vdd", "vss"])
    drawing.write(path)
    return drawing


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

CELLS = {"footer": draw_footer, "ota": draw_ota, "converter": draw_converter,
         "comparator": draw_comparator, "header": draw_header}

if __name__ == "__main__":
    names = sys.argv[1:] or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        sys.exit(f"draw.py: no cell {', '.join(unknown)}; known: {', '.join(CELLS)}")
    for name in names:
        CELLS[name](os.path.join(ROOT, "build", "gds", f"{name}.gds"))
        print(f"draw.py: build/gds/{name}.gds")
