import os
import re
import sys

import klayout.db as db

# DEVICE SIZES (um)
PAIR_W, PAIR_L, PAIR_FINGER = 50, 0.15, 6.25     # G1 and G2, each side
FB_W, FB_L, FB_FINGER = 5, 0.15, 1.25            # Gf
AUX_W, AUX_L, AUX_FINGER = 40, 0.3, 5.0         # DCOC aux pair
TAIL_FINGERS, TAIL_L, TAIL_FINGER = 20, 0.5, 15  # XT1 and XT2 each, XDS is one more finger
DUMP_W, DUMP_L, DUMP_FINGER = 12.5, 1, 6.25
FB_TAIL_W, FB_TAIL_L, FB_TAIL_FINGER = 40, 1, 10     # unit of the VBF diode in gc_bias
AUX_TAIL_W, AUX_TAIL_L, AUX_TAIL_FINGER = 224, 1, 7
AUX_TAIL_ROWS = 2
LOAD_W, LOAD_L = 6, 7.96
DUMMY_LOAD_W = 2
LOAD_X, DUMMY_X = 3.5, 8.5    # centres from the cell axis

# FLOORPLAN (um)
HALF = 16.0          # half width of a cell
RING = 14.6          # inner edge of the tap ring, under 15 um from every n-diffusion (LU.2)
CELL_GAP = 4.0
CD = 0.30            # contacted source or drain width
BUS_PITCH = 1.1      # drain buses on met2, 0.7 um apart
HEAD = 2.2           # res_high_po head past the body marker
GRID = 0.005

# Vertical met3 trunks, x from the cell axis. Each mirrored pair carries P on the left.
# The common-mode and bias trunks stand outside the signal ones to keep X and OUT light.
TRUNKS = {
    "OUTP": [-7.0], "OUTN": [7.0], "xp": [-3.5], "xn": [3.5],
    "s2": [-8.5, 8.5], "s1": [-9.5, 9.5], "sf": [-10.5, 10.5], "sa": [-11.5, 11.5],
    "ISIG": [-12.5], "VDUMP": [12.5], "VBF": [-13.5], "VBDC": [13.5], "DCP": [-14.5], "DCN": [14.5],
}
BOTTOM_PINS = ["ISIG", "VDUMP", "VBF", "VBDC", "DCP", "DCN"]
# Inputs run to the left edge. The feedback gates stop under their own OUT trunk, where
# vga_cascade drops a via to close the loop.
EDGE = {"INP": -HALF, "INN": -HALF, "FBP": TRUNKS["OUTP"][0] - 0.35, "FBN": TRUNKS["OUTN"][0] + 0.35}

METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS = {  # cut between a metal and the next: layer, size, space, inset
    "li": ("mcon", 0.17, 0.19, 0.06),
    "m1": ("via1", 0.15, 0.17, 0.085),
    "m2": ("via2", 0.20, 0.20, 0.085),
    "m3": ("via3", 0.20, 0.20, 0.09),
}
KIT_NAMES = {
    "diff": "diff.drawing", "tap": "tap.drawing", "poly": "poly.drawing", "polyres": "poly.res",
    "licon": "licon1.drawing", "npc": "npc.drawing", "nsdm": "nsdm.drawing",
    "psdm": "psdm.drawing", "rpm": "rpm.drawing", "li": "li1.drawing", "mcon": "mcon.drawing",
    "m1": "met1.drawing", "via1": "via.drawing", "m2": "met2.drawing", "via2": "via2.drawing",
    "m3": "met3.drawing", "via3": "via3.drawing", "m4": "met4.drawing",
    "li.label": "li1.label", "m1.label": "met1.label", "m2.label": "met2.label",
    "m3.label": "met3.label", "m4.label": "met4.label",
}


def snap(value):
    return round(value / GRID) * GRID


def kit_layers(layout):
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    found = {name: (int(a), int(b)) for name, a, b in
             re.findall(r"<name>(\S+) - (\d+)/(\d+)</name>", open(lyp).read())}
    return {key: layout.layer(*found[name]) for key, name in KIT_NAMES.items()}


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.reach = {}   # trunk net: [low y, high y]

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(LAYERS[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.cell.shapes(LAYERS[layer + ".label"]).insert(db.DText(text, x, y))

    def cuts(self, layer, x0, y0, x1, y1, size, space, inset):
        def spread(lo, hi):
            count = int((hi - lo - 2 * inset + space) / (size + space) + 1e-6)
            slack = (hi - lo - 2 * inset) - (count * size + (count - 1) * space)
            start = lo + inset + int(slack / 2 / GRID + 1e-6) * GRID
            return [start + i * (size + space) for i in range(count)]
        for x in spread(x0, x1):
            for y in spread(y0, y1):
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x0, y0, x1, y1, low, high):
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.box(metal, x0, y0, x1, y1)
        for metal in levels[:-1]:
            self.cuts(CUTS[metal][0], x0, y0, x1, y1, *CUTS[metal][1:])

    def drop(self, net, y, low="m2"):
        """Joins a horizontal line at y to the net's trunks."""
        for x in TRUNKS[net]:
            if low == "m1":
                self.stack(x - 0.25, y - 0.25, x + 0.25, y + 0.25, "m1", "m3")
            elif low == "m2":
                self.stack(x - 0.25, y - 0.2, x + 0.25, y + 0.2, "m2", "m3")
        low_y, high_y = self.reach.get(net, [y, y])
        self.reach[net] = [min(low_y, y), max(high_y, y)]

    def line(self, net, y0, y1, x0, x1, layer="m2"):
        """Horizontal line of a net, stretched to its trunks or its cell edge."""
        for x in TRUNKS.get(net, []):
            x0, x1 = min(x0, x - 0.35), max(x1, x + 0.35)
        if net in EDGE:
            x0, x1 = min(x0, EDGE[net]), max(x1, EDGE[net])
        self.box(layer, x0, y0, x1, y1)
        if net in TRUNKS:
            self.drop(net, (y0 + y1) / 2, "m1" if layer == "m1" else "m2")

    def trunks(self):
        for net, (low, high) in self.reach.items():
            low = 0.25 if net in BOTTOM_PINS else low
            for x in TRUNKS[net]:
                self.box("m3", x - 0.25, low - 0.25, x + 0.25, high + 0.25)

    # MOSFET ROW
    def mos(self, x_center, yb, finger, length, pattern, devices, source, buses):
        """Multi-finger NMOS row.

        pattern: one letter for each unit, two fingers around one drain; "|" breaks the
        diffusion, and a one-finger unit must end its island. devices: letter -> (gate, drain,
        gate side, fingers). buses: drain nets from the lowest met2 bus up.
        """
        pitch = length + CD
        islands = pattern.split("|")
        widths = [sum(devices[u][3] for u in isle) * pitch + CD for isle in islands]
        x0 = snap(x_center - (sum(widths) + 0.5 * (len(islands) - 1)) / 2)
        yt = yb + finger
        count = int((finger - 0.12 + 0.19) / 0.36 + 1e-6)
        first = snap(yb + (finger - (count * 0.17 + (count - 1) * 0.19)) / 2)
        contacts = [first + i * 0.36 for i in range(count)]
        top_bus = {net: yt + 0.9 + BUS_PITCH * k for k, net in enumerate(buses)}
        gate_net = {devices[u][2]: devices[u][0] for u in pattern if u != "|"}

        # fingers, with a contacted poly bar over each unit's drain
        regions, spans, x = [], [], x0
        for isle, width in zip(islands, widths):
            self.box("diff", x, yb, x + width, yt)
            spans.append((x, x + width))
            regions.append((x + CD / 2, source))
            left = x + CD
            for unit in isle:
                gate, drain, side, fingers = devices[unit]
                bar = (yt + 0.25, yt + 0.55) if side == "top" else (yb - 0.55, yb - 0.25)
                for k in range(fingers):
                    self.box("poly", left + k * pitch, min(yb - 0.13, bar[0]),
                             left + k * pitch + length, max(yt + 0.13, bar[1]))
                self.box("poly", left, bar[0], left + (fingers - 1) * pitch + length, bar[1])
                middle = left + length + CD / 2 if fingers == 2 else left + length / 2
                bar_y = (bar[0] + bar[1]) / 2
                self.box("licon", middle - 0.085, bar_y - 0.085, middle + 0.085, bar_y + 0.085)
                regions.append((left + length + CD / 2, drain))
                if fingers == 2:
                    regions.append((left + pitch + length + CD / 2, source))
                left += fingers * pitch
            x += width + 0.5
        x1 = spans[-1][1]
        self.box("nsdm", x0 - 0.125, yb - 0.125, x1 + 0.125, yt + 0.125)

        # contacts and strips on every source and drain
        # Metal1 takes sources in the lower half and drains in the upper half only, which
        # keeps each drain strip clear of its source neighbours and lightens X and OUT.
        middle_y = yb + finger / 2
        for cx, net in regions:
            lower = net == source
            picked = [cy for cy in contacts if (cy + 0.085 < middle_y) == lower] or contacts
            for cy in contacts:
                self.box("licon", cx - 0.085, cy, cx + 0.085, cy + 0.17)
            for cy in picked:
                self.box("mcon", cx - 0.085, cy, cx + 0.085, cy + 0.17)
            self.box("li", cx - 0.085, contacts[0] - 0.08, cx + 0.085, contacts[-1] + 0.25)
            low, high = picked[0] - 0.06, picked[-1] + 0.23
            if lower:
                low = yb - 1.4
            elif net == gate_net.get("top"):
                high = yt + 0.58
                self.box("via1", cx - 0.075, yt + 0.325, cx + 0.075, yt + 0.475)
            else:
                high = top_bus[net] + 0.4
                self.box("via1", cx - 0.075, top_bus[net] + 0.125, cx + 0.075,
                         top_bus[net] + 0.275)
            self.box("m1", cx - 0.13, low, cx + 0.13, high)

        # gate bands: li over the bars, strapped to met2 between the strips
        for side, net in gate_net.items():
            band = (yt + 0.2, yt + 0.6) if side == "top" else (yb - 0.6, yb - 0.2)
            for low_x, high_x in spans:
                self.box("li", low_x, band[0], high_x, band[1])
                self.box("npc", low_x, band[0] + 0.015, high_x, band[1] - 0.015)
            for cx, region_net in regions:
                if (region_net == source) == (side == "top"):
                    cy = (band[0] + band[1]) / 2
                    self.box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
                    self.box("m1", cx - 0.13, band[0] + 0.02, cx + 0.13, band[1] - 0.02)
                    self.box("via1", cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)
            self.line(net, band[0], band[1], x0, x1)

        # buses
        for net, y in top_bus.items():
            self.line(net, y, y + 0.4, x0, x1)
        if source == "VSS":
            self.box("m1", -RING - 0.6, yb - 1.4, RING + 0.6, yb - 0.9)
        else:
            self.line(source, yb - 1.4, yb - 0.9, x0, x1, "m1")
        return x0, x1, yt + 1.3 + BUS_PITCH * (len(buses) - 1)

    def dummy(self, x0, yb, finger, length):
        """One finger with gate, source and drain on VSS, tied to the ring by li."""
        x1 = x0 + 2 * CD + length
        yt = yb + finger
        self.box("diff", x0, yb, x1, yt)
        self.box("nsdm", x0 - 0.125, yb - 0.125, x1 + 0.125, yt + 0.125)
        middle = x0 + CD + length / 2
        self.box("poly", x0 + CD, yb - 0.13, x0 + CD + length, yt + 0.55)
        self.box("poly", middle - 0.165, yt + 0.25, middle + 0.165, yt + 0.55)
        self.box("licon", middle - 0.085, yt + 0.315, middle + 0.085, yt + 0.485)
        self.box("npc", x0, yt + 0.215, x1, yt + 0.585)
        count = int((finger - 0.12 + 0.19) / 0.36 + 1e-6)
        first = snap(yb + (finger - (count * 0.17 + (count - 1) * 0.19)) / 2)
        for cx in (x0 + CD / 2, x1 - CD / 2):
            for i in range(count):
                self.box("licon", cx - 0.085, first + i * 0.36, cx + 0.085, first + i * 0.36 + 0.17)
            self.box("li", cx - 0.085, first - 0.08, cx + 0.085, yt + 0.6)
        ring = -RING if x0 < 0 else RING
        self.box("li", min(x0, ring), yt + 0.2, max(x1, ring), yt + 0.6)
        return x1

    def pair(self, yb, finger, length, width, gates, drains, source):
        """Interdigitated pair ABBA... with a dummy finger at each end."""
        units = int(round(width / finger / 2))
        # ABBA with groups of up to two units, which halves the A-B drain boundaries
        group = 2 if units % 4 == 0 else 1
        pattern = "".join(letter * group for letter in "ABBA") * (units // 2 // group)
        devices = {"A": (gates[0], drains[0], "top", 2), "B": (gates[1], drains[1], "bottom", 2)}
        x_low, x_high, top = self.mos(0.0, yb, finger, length, pattern, devices, source, drains)
        self.dummy(x_low - 0.5 - 2 * CD - length, yb, finger, length)
        x_right = self.dummy(x_high + 0.5, yb, finger, length)
        self.box("nsdm", x_low - 0.625 - 2 * CD - length, yb - 0.125, x_right + 0.125,
                 yb + finger + 0.125)
        return top

    # RES_HIGH_PO
    def res(self, xc, yb, w, l):
        """Body from yb to yb + l with a contacted head at each end; returns the head pads."""
        self.box("poly", xc - w / 2, yb - HEAD, xc + w / 2, yb + l + HEAD)
        self.box("polyres", xc - w / 2, yb, xc + w / 2, yb + l)
        count = int((w - 0.36 + 0.35) / 0.54 + 1e-6)
        start = snap(xc - (count * 0.19 + (count - 1) * 0.35) / 2)
        pads = []
        for y0 in (yb - HEAD, yb + l):
            for i in range(count):
                self.box("licon", start + i * 0.54, y0 + 0.1, start + i * 0.54 + 0.19, y0 + 2.1)
            pads.append((xc - w / 2 + 0.1, y0 + 0.02, xc + w / 2 - 0.1, y0 + 2.18))
        return pads


def build_cell(layout):
    cell = layout.create_cell("vga_cell")
    d = Drawing(cell)

    # VSS RAIL AND BOTTOM OF THE RING
    # met4 over the rail, joined in the middle where no met3 trunk crosses, carries the
    # cascade's 7 to 14 mA with a few mV of drop.
    d.stack(-HALF, 0.5, HALF, 6.5, "m1", "m2")
    d.stack(-11.5, 0.5, 11.5, 6.5, "m2", "m4")
    d.box("m4", -HALF, 0.5, HALF, 6.5)
    y = 7.0

    # AUX TAIL
    units = int(round(AUX_TAIL_W / AUX_TAIL_FINGER / 2 / AUX_TAIL_ROWS))
    for _ in range(AUX_TAIL_ROWS):
        *_, top = d.mos(0.0, y + 1.4, AUX_TAIL_FINGER, AUX_TAIL_L, "A" * units,
                        {"A": ("VBDC", "sa", "top", 2)}, "VSS", ["sa"])
        y = top + 0.5

    # GF TAIL
    units = int(round(FB_TAIL_W / FB_TAIL_FINGER / 2))
    *_, top = d.mos(0.0, y + 1.4, FB_TAIL_FINGER, FB_TAIL_L, "A" * units,
                    {"A": ("VBF", "sf", "top", 2)}, "VSS", ["sf"])
    y = top + 0.5

    # SIGNAL TAILS
    # Two rows of XT1 (A) and XT2 (B) in a common centroid, the second row the mirror of the
    # first. The diode XDS stands alone between the halves of the first row.
    units = TAIL_FINGERS // 4
    half = ("AB" * units)[:units]
    swapped = half.translate(str.maketrans("AB", "BA"))
    tails = {"A": ("ISIG", "s1", "top", 2), "B": ("ISIG", "s2", "top", 2),
             "D": ("ISIG", "ISIG", "top", 1)}
    *_, top = d.mos(0.0, y + 1.4, TAIL_FINGER, TAIL_L, half + "|D|" + swapped, tails, "VSS",
                    ["s1", "s2"])
    y = top + 0.5
    offset = (2 * units * (TAIL_L + CD) + CD) / 2 + 0.5 + (TAIL_L + 2 * CD) / 2
    for xc, pattern in ((-offset, swapped), (offset, half)):
        *_, top = d.mos(xc, y + 1.4, TAIL_FINGER, TAIL_L, pattern, tails, "VSS", ["s1", "s2"])
    y = top + 0.5

    # DUMPS
    units = int(round(DUMP_W / DUMP_FINGER / 2))
    dumps = {"a": ("VDUMP", "OUTP", "top", 2), "b": ("VDUMP", "xp", "top", 2),
             "c": ("VDUMP", "xn", "top", 2), "d": ("VDUMP", "OUTN", "top", 2)}
    *_, top = d.mos(0.0, y + 1.4, DUMP_FINGER, DUMP_L, "abcd" * units, dumps, "VSS",
                    ["OUTP", "OUTN", "xp", "xn"])
    y = top + 0.5
    y_sources = y

    # PAIRS
    top = d.pair(y + 1.4, AUX_FINGER, AUX_L, AUX_W, ("DCP", "DCN"), ("xp", "xn"), "sa")
    y = top + 0.5
    y_in = (y + 1.4 + PAIR_FINGER + 0.4, y + 1.4 - 0.4)
    top = d.pair(y + 1.4, PAIR_FINGER, PAIR_L, PAIR_W, ("INP", "INN"), ("xn", "xp"), "s1")
    y = top + 0.5
    y_fb = (y + 1.4 + FB_FINGER + 0.4, y + 1.4 - 0.4)
    top = d.pair(y + 1.4, FB_FINGER, FB_L, FB_W, ("FBP", "FBN"), ("xp", "xn"), "sf")
    y = top + 0.5
    top = d.pair(y + 1.4, PAIR_FINGER, PAIR_L, PAIR_W, ("xp", "xn"), ("OUTN", "OUTP"), "s2")
    y = top + 1.5

    # LOADS
    # Two rows under VDD, each pair of loads between dummies whose heads both sit on VDD.
    # The X loads take VDD through the dummies' strap, so no supply metal covers an OUT head.
    y_x = y + HEAD
    y_o = y_x + LOAD_L + 2 * HEAD + 1.0
    y_vdd = y_o + LOAD_L + HEAD + 0.6
    for yb, nets in ((y_x, ("xp", "xn")), (y_o, ("OUTP", "OUTN"))):
        for xc, net in ((-LOAD_X, nets[0]), (LOAD_X, nets[1])):
            low, high = d.res(xc, yb, LOAD_W, LOAD_L)
            d.stack(*low, "li", "m1")
            d.stack(xc - 0.25, low[1], xc + 0.25, low[3], "m1", "m3")
            d.stack(*high, "li", "m1")
            side = 1 if xc > 0 else -1
            if net in ("OUTP", "OUTN"):
                middle = (low[1] + low[3]) / 2
                d.box("m3", TRUNKS[net][0], middle - 0.25, xc, middle + 0.25)
                d.box("m1", high[0], high[1], high[2], y_vdd + 1.0)
            else:
                d.box("m1", high[1 + side], high[1], side * DUMMY_X, high[3])
            d.drop(net, (low[1] + low[3]) / 2, "m3")
        for xc in (-DUMMY_X, DUMMY_X):
            low, high = d.res(xc, yb, DUMMY_LOAD_W, LOAD_L)
            d.stack(*low, "li", "m1")
            d.stack(*high, "li", "m1")
            d.box("m1", xc - 0.6, low[1], xc + 0.6, y_vdd + 1.0)
    outer = DUMMY_X + DUMMY_LOAD_W / 2
    for layer, edge in (("rpm", 0.3), ("psdm", 0.2), ("npc", 0.1)):
        d.box(layer, -outer - edge, y_x - HEAD - edge, outer + edge, y_o + LOAD_L + HEAD + edge)

    # VDD RAIL
    d.stack(-HALF, y_vdd + 0.5, HALF, y_vdd + 4.5, "m1", "m4")
    height = y_vdd + 5.0

    # TAP RING
    ring_top = y_vdd + 1.5
    for x0, y0, x1, y1 in ((-RING - 0.6, 2.0, -RING, ring_top + 0.6),
                           (RING, 2.0, RING + 0.6, ring_top + 0.6),
                           (-RING, 2.0, RING, 2.6), (-RING, ring_top, RING, ring_top + 0.6)):
        d.box("tap", x0, y0, x1, y1)
        d.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        d.box("li", x0, y0, x1, y1)
        d.cuts("licon", x0, y0, x1, y1, 0.17, 0.33, 0.12)
    for x0 in (-RING - 0.6, RING):
        d.stack(x0, 2.0, x0 + 0.6, y_vdd - 0.5, "li", "m1")
    # The sides of the ring return the tail and dump currents to the rail, so they widen to
    # the cell edge over the source rows.
    for x0, x1 in ((-HALF, -RING), (RING, HALF)):
        d.box("m1", x0, 0.5, x1, y_sources)
    d.stack(-RING, 2.0, RING, 2.6, "li", "m1")

    # OUTPUTS TO THE RIGHT EDGE
    for net, yo in (("OUTP", y_in[0]), ("OUTN", y_in[1])):
        x = TRUNKS[net][0]
        d.stack(x - 0.25, yo - 0.25, x + 0.25, yo + 0.25, "m3", "m4")
        d.box("m4", x - 0.25, yo - 0.15, HALF, yo + 0.15)

    d.trunks()

    # PORT LABELS
    d.label("m1", "VSS", 0.0, 3.5)
    d.label("m1", "VDD", 0.0, y_vdd + 2.5)
    d.label("m2", "INP", -HALF + 0.3, y_in[0])
    d.label("m2", "INN", -HALF + 0.3, y_in[1])
    d.label("m4", "OUTP", HALF - 0.3, y_in[0])
    d.label("m4", "OUTN", HALF - 0.3, y_in[1])
    d.label("m2", "FBP", EDGE["FBP"] + 0.2, y_fb[0])
    d.label("m2", "FBN", EDGE["FBN"] - 0.2, y_fb[1])
    for net in BOTTOM_PINS:
        d.label("m3", net, TRUNKS[net][0], 0.25)
    return cell, height, y_in, y_fb, y_sources


def build_cascade(layout, cell, height, y_in, y_fb, y_sources):
    top = layout.create_cell("vga_cascade")
    d = Drawing(top)
    pitch = 2 * HALF + CELL_GAP
    centers = [HALF + i * pitch for i in range(3)]
    for xc in centers:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(xc, 0.0)))
    right = centers[-1] + HALF

    # RAILS ACROSS THE GAPS
    # The cuts stay in the gap, clear of the cells' own via arrays.
    for xc in centers[:-1]:
        for y0, y1, high in ((0.5, 6.5, "m2"), (height - 4.5, height - 0.5, "m4")):
            d.stack(xc + HALF + 0.3, y0, xc + HALF + CELL_GAP - 0.3, y1, "m1", high)
            for metal in METALS[1:METALS.index(high) + 1]:
                d.box(metal, xc + HALF - 0.5, y0, xc + HALF + CELL_GAP + 0.5, y1)
        d.box("m4", xc + HALF - 0.5, 0.5, xc + HALF + CELL_GAP + 0.5, 6.5)
        d.box("m1", xc + HALF, 0.5, xc + HALF + CELL_GAP, y_sources)

    # OUTPUT TO NEXT INPUT
    for k, xc in enumerate(centers):
        edge = xc + HALF
        last = k == len(centers) - 1
        for y_out in y_in:
            d.box("m4", edge - 0.5, y_out - 0.15, edge + (2.5 if last else 3.5), y_out + 0.15)
            if not last:
                d.stack(edge + 2.9, y_out - 0.3, edge + 3.5, y_out + 0.3, "m2", "m4")
                d.box("m2", edge + 2.9, y_out - 0.2, edge + CELL_GAP + 0.5, y_out + 0.2)

    # EACH CELL'S FEEDBACK GATES JOIN ITS OWN OUTPUT
    for xc in centers:
        for net, y in (("OUTP", y_fb[0]), ("OUTN", y_fb[1])):
            x = xc + TRUNKS[net][0]
            d.stack(x - 0.25, y - 0.2, x + 0.25, y + 0.2, "m2", "m3")

    # BIAS LINES ALONG THE BOTTOM
    for net, y in (("VDUMP", -1.5), ("VBF", -3.0)):
        d.box("m2", centers[0] - HALF, y - 0.25, right, y + 0.25)
        for xc in centers:
            x = xc + TRUNKS[net][0]
            d.box("m3", x - 0.25, y, x + 0.25, 0.5)
            d.stack(x - 0.3, y - 0.25, x + 0.3, y + 0.25, "m2", "m3")
        d.label("m2", net, centers[0] - HALF + 0.5, y)
    for k, xc in enumerate(centers):
        x = xc + TRUNKS["ISIG"][0]
        d.box("m3", x - 0.25, -4.5, x + 0.25, 0.5)
        d.label("m3", "ISIG%d" % (k + 1), x, -4.2)
    # DCOC inputs reach the first cell; the other two cells hold them at VSS
    for net in ("DCP", "DCN", "VBDC"):
        x = centers[0] + TRUNKS[net][0]
        d.box("m3", x - 0.25, -4.5, x + 0.25, 0.5)
        d.label("m3", net, x, -4.2)
        for xc in centers[1:]:
            x = xc + TRUNKS[net][0]
            d.stack(x - 0.25, 3.0, x + 0.25, 4.0, "m2", "m3")

    # PORTS
    left = centers[0] - HALF
    # VSS is taken at the middle of the rail, which halves the longest return path
    d.label("m4", "VSS", centers[1], 3.5)
    d.box("m1", left, height - 4.5, left + 1.0, height - 0.5)
    d.label("m1", "VDD", left + 0.5, height - 2.5)
    for net, y in (("INP", y_in[0]), ("INN", y_in[1])):
        d.box("m2", left - 1.0, y - 0.2, left + 0.5, y + 0.2)
        d.label("m2", net, left - 0.7, y)
    for net, y in (("OUTP", y_in[0]), ("OUTN", y_in[1])):
        d.label("m4", net, right + 2.2, y)
    return top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(out, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    global LAYERS
    LAYERS = kit_layers(layout)
    cell, height, y_in, y_fb, y_sources = build_cell(layout)
    top = build_cascade(layout, cell, height, y_in, y_fb, y_sources)
    cell.write(os.path.join(out, "vga_cell.gds"))
    top.write(os.path.join(out, "vga_cascade.gds"))
    print("vga_cell %.2f x %.2f um, vga_cascade %.2f x %.2f um" % (
        cell.dbbox().width(), cell.dbbox().height(), top.dbbox().width(), top.dbbox().height()))


if __name__ == "__main__":
    main()
