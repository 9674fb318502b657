import json
import os
import re

import klayout.db as db

GRID = 0.005
CD = 0.30            # contacted source or drain width
BUS_PITCH = 1.1      # drain buses on met2, 0.7 um apart
HEAD = 2.2           # res_high_po head past the body marker

METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
CUTS = {  # cut between a metal and the next: layer, size, space, inset
    "li": ("mcon", 0.17, 0.19, 0.06),
    "m1": ("via1", 0.15, 0.17, 0.085),
    "m2": ("via2", 0.20, 0.20, 0.085),
    "m3": ("via3", 0.20, 0.20, 0.09),
    "m4": ("via4", 0.80, 0.80, 0.31),
}
KIT_NAMES = {
    "nwell": "nwell.drawing", "diff": "diff.drawing", "tap": "tap.drawing",
    "poly": "poly.drawing", "polyres": "poly.res", "licon": "licon1.drawing",
    "npc": "npc.drawing", "nsdm": "nsdm.drawing", "psdm": "psdm.drawing",
    "rpm": "rpm.drawing", "li": "li1.drawing", "mcon": "mcon.drawing",
    "m1": "met1.drawing", "via1": "via.drawing", "m2": "met2.drawing", "via2": "via2.drawing",
    "m3": "met3.drawing", "via3": "via3.drawing", "m4": "met4.drawing", "via4": "via4.drawing",
    "m5": "met5.drawing",
    "li.label": "li1.label", "m1.label": "met1.label", "m2.label": "met2.label",
    "m3.label": "met3.label", "m4.label": "met4.label", "m5.label": "met5.label",
}
LAYERS = {}


def snap(value):
    return round(value / GRID) * GRID


def start(dbu=0.001):
    """A layout on the kit's layer map."""
    layout = db.Layout()
    layout.dbu = dbu
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    found = {name: (int(a), int(b)) for name, a, b in
             re.findall(r"<name>(\S+) - (\d+)/(\d+)</name>", open(lyp).read())}
    LAYERS.update({key: layout.layer(*found[name]) for key, name in KIT_NAMES.items()})
    return layout


def write(cell, folder, drawing):
    """The cell's GDS and the current map that tools/em.py checks it against."""
    os.makedirs(folder, exist_ok=True)
    cell.write(os.path.join(folder, cell.name + ".gds"))
    drawing.write_currents(os.path.join(folder, cell.name + ".em.json"))


class Drawing:
    """Shapes of one cell, and the DC current that each of its contact arrays carries.

    Every cut that is drawn must lie in a box registered with current(): a box names the
    transistors whose current it carries, as terms of drain, gate and source nets with a
    share, or says why it carries none. tools/em.py fails on any cut outside every box.
    """

    def __init__(self, cell, trunks=None, edge=None, bottom_pins=()):
        self.cell = cell
        self.trunk_x = trunks or {}   # vertical met3 trunks: net -> x positions
        self.edge = edge or {}        # net -> x that its horizontal lines must reach
        self.bottom_pins = set(bottom_pins)
        self.reach = {}               # trunk net: [low y, high y]
        self.arrays = []
        self.fingers = {}             # (drain, gate, source): fingers drawn

    # SHAPES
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
        for x in spread(min(x0, x1), max(x0, x1)):
            for y in spread(min(y0, y1), max(y0, y1)):
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x0, y0, x1, y1, low, high, current=None):
        """Metals from low to high over one box, with full cut arrays between them."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.box(metal, x0, y0, x1, y1)
        for metal in levels[:-1]:
            self.cuts(CUTS[metal][0], x0, y0, x1, y1, *CUTS[metal][1:])
        if current is not None:
            self.current((x0, y0, x1, y1), current)

    # CURRENT MAP
    def current(self, box, terms):
        """terms: a list of (selector, share), selector a dict of d, g, s (and 'in', an
        instance path) that names transistors; or a string that says why no DC flows."""
        x0, y0, x1, y1 = box
        entry = {"box": [min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)]}
        if isinstance(terms, str):
            entry["none"] = terms
        else:
            entry["terms"] = [dict(selector, share=share) for selector, share in terms]
        self.arrays.append(entry)

    def finger_terms(self, counts, divide=1):
        """Terms for fingers of known devices, resolved once every finger is drawn."""
        return [({"d": d, "g": g, "s": s}, ("fingers", n, divide)) for (d, g, s), n in counts.items()]

    def write_currents(self, path):
        arrays = []
        for entry in self.arrays:
            entry = dict(entry)
            if "terms" in entry:
                resolved = []
                for term in entry["terms"]:
                    term = dict(term)
                    if isinstance(term["share"], tuple):
                        _, n, divide = term["share"]
                        triple = (term["d"], term["g"], term["s"])
                        term["share"] = n / self.fingers[triple] / divide
                    resolved.append(term)
                entry["terms"] = resolved
            arrays.append(entry)
        with open(path, "w") as stream:
            json.dump({"cell": self.cell.name, "arrays": arrays}, stream, indent=1)

    # TRUNKS
    def drop(self, net, y, low="m2", current=None):
        """Joins a horizontal line at y to the net's trunks."""
        for x in self.trunk_x[net]:
            if low == "m1":
                self.stack(x - 0.25, y - 0.25, x + 0.25, y + 0.25, "m1", "m3", current)
            elif low == "m2":
                self.stack(x - 0.25, y - 0.2, x + 0.25, y + 0.2, "m2", "m3", current)
        low_y, high_y = self.reach.get(net, [y, y])
        self.reach[net] = [min(low_y, y), max(high_y, y)]

    def line(self, net, y0, y1, x0, x1, layer="m2", current=None):
        """Horizontal line of a net, stretched to its trunks or its cell edge."""
        for x in self.trunk_x.get(net, []):
            x0, x1 = min(x0, x - 0.35), max(x1, x + 0.35)
        if net in self.edge:
            x0, x1 = min(x0, self.edge[net]), max(x1, self.edge[net])
        self.box(layer, x0, y0, x1, y1)
        if net in self.trunk_x:
            self.drop(net, (y0 + y1) / 2, "m1" if layer == "m1" else "m2", current)

    def trunks(self):
        for net, (low, high) in self.reach.items():
            low = 0.25 if net in self.bottom_pins else low
            for x in self.trunk_x[net]:
                self.box("m3", x - 0.25, low - 0.25, x + 0.25, high + 0.25)

    # MOSFET ROW
    def mos(self, x_center, yb, finger, length, pattern, devices, source, buses, kind="n",
            rail_x=None):
        """Multi-finger row of one polarity.

        pattern: one letter for each unit, two fingers around one drain; "|" breaks the
        diffusion, and a one-finger unit must end its island. devices: letter -> (gate, drain,
        gate side, fingers). buses: drain nets from the lowest met2 bus up. A source on a rail
        runs on met1 out to rail_x (both sides).
        """
        implant = "nsdm" if kind == "n" else "psdm"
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
            regions.append([x + CD / 2, source, {}])
            left = x + CD
            for unit in isle:
                gate, drain, side, fingers = devices[unit]
                triple = (drain, gate, source)
                self.fingers[triple] = self.fingers.get(triple, 0) + fingers
                bar = (yt + 0.25, yt + 0.55) if side == "top" else (yb - 0.55, yb - 0.25)
                for k in range(fingers):
                    self.box("poly", left + k * pitch, min(yb - 0.13, bar[0]),
                             left + k * pitch + length, max(yt + 0.13, bar[1]))
                self.box("poly", left, bar[0], left + (fingers - 1) * pitch + length, bar[1])
                middle = left + length + CD / 2 if fingers == 2 else left + length / 2
                bar_y = (bar[0] + bar[1]) / 2
                self.box("licon", middle - 0.085, bar_y - 0.085, middle + 0.085, bar_y + 0.085)
                adjoining = regions[-1][2]
                adjoining[triple] = adjoining.get(triple, 0) + 1
                regions.append([left + length + CD / 2, drain, {triple: fingers}])
                if fingers == 2:
                    regions.append([left + pitch + length + CD / 2, source, {triple: 1}])
                left += fingers * pitch
            x += width + 0.5
        x1 = spans[-1][1]
        self.box(implant, x0 - 0.125, yb - 0.125, x1 + 0.125, yt + 0.125)

        # contacts and strips on every source and drain
        # Metal1 takes sources in the lower half and drains in the upper half only, which
        # keeps each drain strip clear of its source neighbours and lightens the drain nets.
        middle_y = yb + finger / 2
        for cx, net, adjoining in regions:
            lower = net == source
            picked = [cy for cy in contacts if (cy + 0.085 < middle_y) == lower] or contacts
            for cy in contacts:
                self.box("licon", cx - 0.085, cy, cx + 0.085, cy + 0.17)
            for cy in picked:
                self.box("mcon", cx - 0.085, cy, cx + 0.085, cy + 0.17)
            self.box("li", cx - 0.085, contacts[0] - 0.08, cx + 0.085, contacts[-1] + 0.25)
            low, high = picked[0] - 0.06, picked[-1] + 0.23
            reach = high
            if lower:
                low = yb - 1.4
            elif net == gate_net.get("top"):
                high = reach = yt + 0.58
                self.box("via1", cx - 0.075, yt + 0.325, cx + 0.075, yt + 0.475)
            else:
                high = reach = top_bus[net] + 0.4
                self.box("via1", cx - 0.075, top_bus[net] + 0.125, cx + 0.075,
                         top_bus[net] + 0.275)
            self.box("m1", cx - 0.13, low, cx + 0.13, high)
            self.current((cx - 0.13, picked[0] - 0.06, cx + 0.13, reach),
                         self.finger_terms(adjoining) if adjoining else "no current")

        # gate bands: li over the bars, strapped to met2 between the strips
        for side, net in gate_net.items():
            band = (yt + 0.2, yt + 0.6) if side == "top" else (yb - 0.6, yb - 0.2)
            for low_x, high_x in spans:
                self.box("li", low_x, band[0], high_x, band[1])
                self.box("npc", low_x, band[0] + 0.015, high_x, band[1] - 0.015)
            self.current((x0, band[0], x1, band[1]), "gate")
            for cx, region_net, _ in regions:
                if (region_net == source) == (side == "top"):
                    cy = (band[0] + band[1]) / 2
                    self.box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
                    self.box("m1", cx - 0.13, band[0] + 0.02, cx + 0.13, band[1] - 0.02)
                    self.box("via1", cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)
            self.line(net, band[0], band[1], x0, x1, current="gate")

        # buses, each drop carrying its share of the row's drain current
        row = {}
        for isle in islands:
            for unit in isle:
                gate, drain, _, fingers = devices[unit]
                key = (drain, gate, source)
                row[key] = row.get(key, 0) + fingers
        for net, y in top_bus.items():
            drains = {key: n for key, n in row.items() if key[0] == net}
            self.line(net, y, y + 0.4, x0, x1,
                      current=self.finger_terms(drains, len(self.trunk_x.get(net, [1]))))
        if rail_x is not None:
            self.box("m1", -rail_x, yb - 1.4, rail_x, yb - 0.9)
        else:
            self.line(source, yb - 1.4, yb - 0.9, x0, x1, "m1",
                      current=self.finger_terms(row, len(self.trunk_x.get(source, [1]))))
        return x0, x1, yt + 1.3 + BUS_PITCH * (len(buses) - 1)

    def dummy(self, x0, yb, finger, length, tie_x, kind="n"):
        """One finger with gate, source and drain on the rail, tied out to tie_x by li."""
        implant = "nsdm" if kind == "n" else "psdm"
        x1 = x0 + 2 * CD + length
        yt = yb + finger
        self.box("diff", x0, yb, x1, yt)
        self.box(implant, x0 - 0.125, yb - 0.125, x1 + 0.125, yt + 0.125)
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
        self.box("li", min(x0, tie_x), yt + 0.2, max(x1, tie_x), yt + 0.6)
        return x1

    def pair(self, yb, finger, length, width, gates, drains, source, tie_x):
        """Interdigitated pair ABBA... with a dummy finger at each end."""
        units = int(round(width / finger / 2))
        # ABBA with groups of up to two units, which halves the A-B drain boundaries
        group = 2 if units % 4 == 0 else 1
        pattern = "".join(letter * group for letter in "ABBA") * (units // 2 // group)
        devices = {"A": (gates[0], drains[0], "top", 2), "B": (gates[1], drains[1], "bottom", 2)}
        x_low, x_high, top = self.mos(0.0, yb, finger, length, pattern, devices, source, drains)
        self.dummy(x_low - 0.5 - 2 * CD - length, yb, finger, length, -tie_x)
        x_right = self.dummy(x_high + 0.5, yb, finger, length, tie_x)
        self.box("nsdm", x_low - 0.625 - 2 * CD - length, yb - 0.125, x_right + 0.125,
                 yb + finger + 0.125)
        return top

    # RES_HIGH_PO
    def res(self, xc, yb, w, l):
        """Body from yb to yb + l with a contacted head at each end; returns the head pads.
        The caller draws rpm, psdm and npc around its group of resistors."""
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

    # TAPS
    def tap(self, x0, y0, x1, y1, kind="p", current="substrate tap"):
        """A contacted tap strip with li and met1 over it: p taps the substrate, n a well."""
        self.box("tap", x0, y0, x1, y1)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.box("li", x0, y0, x1, y1)
        self.cuts("licon", x0, y0, x1, y1, 0.17, 0.33, 0.12)
        self.current((x0, y0, x1, y1), current)

    def tap_ring(self, x0, y0, x1, y1, width=0.6, kind="p"):
        """A closed ring of tap between outer corners (x0, y0) and (x1, y1)."""
        for box in ((x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1),
                    (x0 + width, y0, x1 - width, y0 + width), (x0 + width, y1 - width, x1 - width, y1)):
            self.tap(*box, kind=kind)
