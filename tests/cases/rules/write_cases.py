import os
import sys

import klayout.db as db

if len(sys.argv) != 2:
    raise SystemExit("usage: write_cases.py FOLDER")
OUT = sys.argv[1]

# SG13G2 layer numbers, typed from the kit's layer table
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "no_rule": (235, 4),
}
METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]


def write(name, shapes, top="kholdo_core", dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(top)
    for layer, shape in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    path = os.path.join(OUT, name + ".gds")
    layout.write(path)
    return path


def box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top)


# LU.B
def tie(left, bottom, right, top):
    return [("Activ", box(left, bottom, right, top)), ("pSD", box(left, bottom, right, top))]


def n_plus(left, bottom, right, top):
    return [("Activ", box(left, bottom, right, top))]


def ring(outer, inner):
    polygon = db.DPolygon(box(*outer))
    polygon.insert_hole(box(*inner))
    return [("Activ", polygon), ("pSD", polygon)]


ONE_TIE = tie(0, 0, 1, 1)
cases = {
    "lu_inside": ONE_TIE + n_plus(5, 0, 20.9, 1),
    "lu_outside": ONE_TIE + n_plus(5, 0, 21.1, 1),
    "lu_diagonal_inside": ONE_TIE + n_plus(14.6, 14.6, 15.1, 15.1),
    "lu_diagonal_outside": ONE_TIE + n_plus(14.7, 14.7, 15.2, 15.2),
    "lu_worst_right": ONE_TIE + n_plus(-20.3, 0, -4, 1) + n_plus(5, 0, 21.6, 1),
    "lu_worst_left": ONE_TIE + n_plus(-20.6, 0, -4, 1) + n_plus(5, 0, 21.3, 1),
    "lu_ring_inside": ring((0, 0, 43.8, 43.8), (2, 2, 41.8, 41.8)) + n_plus(21.4, 21.4, 22.4, 22.4),
    "lu_ring_outside": ring((0, 0, 44.2, 44.2), (2, 2, 42.2, 42.2)) + n_plus(21.6, 21.6, 22.6, 22.6),
    "lu_in_nwell": ONE_TIE + n_plus(5, 0, 40, 1) + [("NWell", box(4, -1, 41, 2))],
    "lu_tie_in_nwell": tie(0, 0, 1, 1) + [("NWell", box(-1, -1, 2, 2))] + n_plus(5, 0, 6, 1),
    "lu_under_nsd_block": ONE_TIE + n_plus(5, 0, 40, 1) + [("nSD.block", box(4, -1, 41, 2))],
    "lu_no_tie": n_plus(0, 0, 1, 1),
}


# WIDE-LINE SPACE
# Two horizontal lines facing each other over the run, the upper one shifted right by offset
def pair(layer, width, gap, run, x=0.0, y=0.0, other_width=None, offset=0.0):
    other_width = width if other_width is None else other_width
    return [(layer, box(x, y, x + run + offset, y + width)),
            (layer, box(x + offset, y + width + gap, x + run + 2 * offset, y + width + gap + other_width))]


def on_every(width, gap, run):
    shapes = []
    for number, layer in enumerate(METALS):
        shapes += pair(layer, width, gap, run, y=number * 30.0)
    return shapes


cases.update({
    "m1_inside": pair("Metal1", 0.31, 0.22, 1.1),
    "m1_outside": pair("Metal1", 0.31, 0.21, 1.1),
    "m1_short": pair("Metal1", 0.31, 0.21, 0.9),
    "m1_offset_short": pair("Metal1", 0.31, 0.21, 0.9, offset=2.0),
    "m1_offset_long": pair("Metal1", 0.31, 0.21, 1.1, offset=2.0),
    "m1_narrow": pair("Metal1", 0.30, 0.21, 1.1),
    "m1_one_wide": pair("Metal1", 0.31, 0.21, 1.1, other_width=0.16),
    "m1_worst_right": pair("Metal1", 0.31, 0.21, 1.1) + pair("Metal1", 0.31, 0.20, 1.1, x=5),
    "m1_worst_left": pair("Metal1", 0.31, 0.20, 1.1) + pair("Metal1", 0.31, 0.21, 1.1, x=5),
    "m1_wide_end_short": [("Metal1", box(0, 0, 0.9, 0.31)), ("Metal1", box(0.9, 0.15, 3, 0.31)),
                          ("Metal1", box(0, 0.52, 3, 0.68))],
    "m1_wide_end_long": [("Metal1", box(0, 0, 1.1, 0.31)), ("Metal1", box(1.1, 0.15, 3, 0.31)),
                         ("Metal1", box(0, 0.52, 3, 0.68))],
    "m1_ten_inside": pair("Metal1", 10.1, 0.6, 10.1),
    "m1_ten_outside": pair("Metal1", 10.1, 0.59, 10.1),
    "mn_inside": on_every(0.40, 0.24, 1.1),
    "mn_outside": on_every(0.40, 0.23, 1.1),
    "mn_short": on_every(0.40, 0.23, 0.9),
    "mn_narrow": on_every(0.39, 0.23, 1.1),
    "mn_ten_inside": on_every(10.1, 0.6, 10.1),
    "mn_ten_outside": on_every(10.1, 0.59, 10.1),
    "mn_ten_short": on_every(10.1, 0.59, 9.9),
    "mn_ten_narrow": on_every(10.0, 0.59, 10.1),
    "tm2_inside": pair("TopMetal2", 5.1, 5.0, 50.1),
    "tm2_outside": pair("TopMetal2", 5.1, 4.99, 50.1),
    "tm2_short": pair("TopMetal2", 5.1, 4.99, 49.9),
    "tm2_narrow": pair("TopMetal2", 5.0, 4.99, 50.1),
    "tm2_worst_right": pair("TopMetal2", 5.1, 4.99, 50.1) + pair("TopMetal2", 5.1, 4.9, 50.1, x=60),
    "tm2_worst_left": pair("TopMetal2", 5.1, 4.9, 50.1) + pair("TopMetal2", 5.1, 4.99, 50.1, x=60),
})

for name, shapes in cases.items():
    write(name, shapes)

# BROKEN INPUTS
write("other_top", pair("Metal1", 0.31, 0.22, 1.1), top="other")
write("empty", [("no_rule", box(0, 0, 1, 1))])

# 0.39 um is an odd number of 10 nm units, so no wide part can be cut out on this grid
write("coarse_grid", pair("Metal2", 0.40, 0.30, 1.1), dbu=0.01)

with open(os.path.join(OUT, "garbled.gds"), "w") as handle:
    handle.write("this is not a stream file\n" * 20)

whole = write("whole", pair("Metal1", 0.31, 0.22, 1.1) + ONE_TIE + n_plus(5, 0, 6, 1))
with open(whole, "rb") as handle:
    data = handle.read()
with open(os.path.join(OUT, "truncated.gds"), "wb") as handle:
    handle.write(data[: len(data) // 2])
