import sys

import klayout.db as db

from devices import CD, HEAD, METALS, Drawing, start, write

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
RAIL_X = RING + 0.6   # sources on VSS run out to the ring


def build_cell(layout):
    cell = layout.create_cell("vga_cell")
    d = Drawing(cell, TRUNKS, EDGE, BOTTOM_PINS)
    rail = [({"s": "VSS"}, 1.0)]

    # VSS RAIL AND BOTTOM OF THE RING
    # met4 over the rail, joined in the middle where no met3 trunk crosses, carries the
    # cascade's 7 to 14 mA with a few mV of drop.
    d.stack(-HALF, 0.5, HALF, 6.5, "m1", "m2", rail)
    d.stack(-11.5, 0.5, 11.5, 6.5, "m2", "m4", rail)
    d.box("m4", -HALF, 0.5, HALF, 6.5)
    y = 7.0

    # AUX TAIL
    units = int(round(AUX_TAIL_W / AUX_TAIL_FINGER / 2 / AUX_TAIL_ROWS))
    for _ in range(AUX_TAIL_ROWS):
        *_, top = d.mos(0.0, y + 1.4, AUX_TAIL_FINGER, AUX_TAIL_L, "A" * units,
                        {"A": ("VBDC", "sa", "top", 2)}, "VSS", ["sa"], rail_x=RAIL_X)
        y = top + 0.5

    # GF TAIL
    units = int(round(FB_TAIL_W / FB_TAIL_FINGER / 2))
    *_, top = d.mos(0.0, y + 1.4, FB_TAIL_FINGER, FB_TAIL_L, "A" * units,
                    {"A": ("VBF", "sf", "top", 2)}, "VSS", ["sf"], rail_x=RAIL_X)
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
                    ["s1", "s2"], rail_x=RAIL_X)
    y = top + 0.5
    offset = (2 * units * (TAIL_L + CD) + CD) / 2 + 0.5 + (TAIL_L + 2 * CD) / 2
    for xc, pattern in ((-offset, swapped), (offset, half)):
        *_, top = d.mos(xc, y + 1.4, TAIL_FINGER, TAIL_L, pattern, tails, "VSS", ["s1", "s2"], rail_x=RAIL_X)
    y = top + 0.5

    # DUMPS
    units = int(round(DUMP_W / DUMP_FINGER / 2))
    dumps = {"a": ("VDUMP", "OUTP", "top", 2), "b": ("VDUMP", "xp", "top", 2),
             "c": ("VDUMP", "xn", "top", 2), "d": ("VDUMP", "OUTN", "top", 2)}
    *_, top = d.mos(0.0, y + 1.4, DUMP_FINGER, DUMP_L, "abcd" * units, dumps, "VSS",
                    ["OUTP", "OUTN", "xp", "xn"], rail_x=RAIL_X)
    y = top + 0.5
    y_sources = y

    # PAIRS
    top = d.pair(y + 1.4, AUX_FINGER, AUX_L, AUX_W, ("DCP", "DCN"), ("xp", "xn"), "sa", RING)
    y = top + 0.5
    y_in = (y + 1.4 + PAIR_FINGER + 0.4, y + 1.4 - 0.4)
    top = d.pair(y + 1.4, PAIR_FINGER, PAIR_L, PAIR_W, ("INP", "INN"), ("xn", "xp"), "s1", RING)
    y = top + 0.5
    y_fb = (y + 1.4 + FB_FINGER + 0.4, y + 1.4 - 0.4)
    top = d.pair(y + 1.4, FB_FINGER, FB_L, FB_W, ("FBP", "FBN"), ("xp", "xn"), "sf", RING)
    y = top + 0.5
    top = d.pair(y + 1.4, PAIR_FINGER, PAIR_L, PAIR_W, ("xp", "xn"), ("OUTN", "OUTP"), "s2", RING)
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
            load = [({"d": net}, 1.0)]
            d.stack(*low, "li", "m1", load)
            d.stack(xc - 0.25, low[1], xc + 0.25, low[3], "m1", "m3", load)
            d.stack(*high, "li", "m1", load)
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
            d.stack(*low, "li", "m1", "dummy resistor")
            d.stack(*high, "li", "m1", "dummy resistor")
            d.box("m1", xc - 0.6, low[1], xc + 0.6, y_vdd + 1.0)
    outer = DUMMY_X + DUMMY_LOAD_W / 2
    for layer, edge in (("rpm", 0.3), ("psdm", 0.2), ("npc", 0.1)):
        d.box(layer, -outer - edge, y_x - HEAD - edge, outer + edge, y_o + LOAD_L + HEAD + edge)

    # VDD RAIL
    d.stack(-HALF, y_vdd + 0.5, HALF, y_vdd + 4.5, "m1", "m4", rail)
    height = y_vdd + 5.0

    # TAP RING
    ring_top = y_vdd + 1.5
    d.tap_ring(-RING - 0.6, 2.0, RING + 0.6, ring_top + 0.6)
    for x0 in (-RING - 0.6, RING):
        d.stack(x0, 2.0, x0 + 0.6, y_vdd - 0.5, "li", "m1", "substrate tap")
    # The sides of the ring return the tail and dump currents to the rail, so they widen to
    # the cell edge over the source rows.
    for x0, x1 in ((-HALF, -RING), (RING, HALF)):
        d.box("m1", x0, 0.5, x1, y_sources)
    d.stack(-RING, 2.0, RING, 2.6, "li", "m1", "substrate tap")

    # OUTPUTS TO THE RIGHT EDGE
    for net, yo in (("OUTP", y_in[0]), ("OUTN", y_in[1])):
        x = TRUNKS[net][0]
        d.stack(x - 0.25, yo - 0.25, x + 0.25, yo + 0.25, "m3", "m4", "gates of the next cell")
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
    return cell, d, height, y_in, y_fb, y_sources


def build_cascade(layout, cell, height, y_in, y_fb, y_sources):
    top = layout.create_cell("vga_cascade")
    d = Drawing(top)
    # VDD enters at the left edge and VSS at the middle cell, so each gap carries the
    # current of the cells beyond it
    cell_rail = [[({"in": "xc%d" % k, "s": "VSS"}, 1.0) for k in cells] for cells in ((1,), (3,))]
    cell_supply = [[({"in": "xc%d" % k, "s": "VSS"}, 1.0) for k in cells] for cells in ((2, 3), (3,))]
    pitch = 2 * HALF + CELL_GAP
    centers = [HALF + i * pitch for i in range(3)]
    for xc in centers:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(xc, 0.0)))
    right = centers[-1] + HALF

    # RAILS ACROSS THE GAPS
    # The cuts stay in the gap, clear of the cells' own via arrays.
    for gap, xc in enumerate(centers[:-1]):
        for y0, y1, high, current in ((0.5, 6.5, "m2", cell_rail[gap]),
                                      (height - 4.5, height - 0.5, "m4", cell_supply[gap])):
            d.stack(xc + HALF + 0.3, y0, xc + HALF + CELL_GAP - 0.3, y1, "m1", high, current)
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
                d.stack(edge + 2.9, y_out - 0.3, edge + 3.5, y_out + 0.3, "m2", "m4", "gates of the next cell")
                d.box("m2", edge + 2.9, y_out - 0.2, edge + CELL_GAP + 0.5, y_out + 0.2)

    # EACH CELL'S FEEDBACK GATES JOIN ITS OWN OUTPUT
    for xc in centers:
        for net, y in (("OUTP", y_fb[0]), ("OUTN", y_fb[1])):
            x = xc + TRUNKS[net][0]
            d.stack(x - 0.25, y - 0.2, x + 0.25, y + 0.2, "m2", "m3", "feedback gates")

    # BIAS LINES ALONG THE BOTTOM
    for net, y in (("VDUMP", -1.5), ("VBF", -3.0)):
        d.box("m2", centers[0] - HALF, y - 0.25, right, y + 0.25)
        for xc in centers:
            x = xc + TRUNKS[net][0]
            d.box("m3", x - 0.25, y, x + 0.25, 0.5)
            d.stack(x - 0.3, y - 0.25, x + 0.3, y + 0.25, "m2", "m3", "bias gates")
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
            d.stack(x - 0.25, 3.0, x + 0.25, 4.0, "m2", "m3", "gates tied off")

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
    return top, d


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    layout = start()
    cell, drawing, height, y_in, y_fb, y_sources = build_cell(layout)
    top, top_drawing = build_cascade(layout, cell, height, y_in, y_fb, y_sources)
    write(cell, out, drawing)
    write(top, out, top_drawing)
    print("vga_cell %.2f x %.2f um, vga_cascade %.2f x %.2f um" % (
        cell.dbbox().width(), cell.dbbox().height(), top.dbbox().width(), top.dbbox().height()))


if __name__ == "__main__":
    main()
