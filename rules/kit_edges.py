# Measure the well, implant and area band edges of kit cells for rules/sky130.tcl.
# For each layer we merge the cell's shapes and take their lowest and highest y
# and how far they reach past the left and right sides of the areaid.standardc
# box, in um from the cell's origin on the 0.005 um grid.
# The kit's GDS has no prBoundary (235/4), so the areaid.standardc box stands
# for the cell outline.

import os
import sys

import klayout.db as db

LAYERS = [
    ("nwell", 64, 20),
    ("nsdm", 93, 44),
    ("psdm", 94, 20),
    ("hvtp", 78, 44),
    ("areaid.standardc", 81, 4),
]
OUTLINE = "areaid.standardc"
GRID = 0.005
GDS_HEADER = b"\x00\x06\x00\x02"


def fail(message):
    sys.stderr.write("kit_edges: %s\n" % message)
    sys.exit(2)


def um(value):
    snapped = round(value / GRID) * GRID
    text = ("%.3f" % snapped).rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def read_layout(path):
    if not os.path.isfile(path):
        fail("no GDS file %s" % path)
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            fail("%s is not a GDSII stream" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail("cannot read %s: %s" % (path, error))
    return layout


def region(layout, cell, name, layer, datatype):
    index = layout.find_layer(layer, datatype)
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if shapes.is_empty():
        fail("%s has no shape on %s %d/%d" % (cell.name, name, layer, datatype))
    return shapes.merged()


def measure(layout, name):
    cell = layout.cell(name)
    if cell is None:
        fail("no cell %s in the GDS" % name)

    # merge each layer
    boxes = {}
    for layer_name, layer, datatype in LAYERS:
        boxes[layer_name] = region(layout, cell, layer_name, layer, datatype).bbox()
    outline = boxes[OUTLINE]

    edges = []
    for layer_name, _, _ in LAYERS:
        box = boxes[layer_name]
        values = [box.bottom, box.top, outline.left - box.left, box.right - outline.right]
        values = [um(value * layout.dbu) for value in values]
        edges.append("    %s {ybottom %s ytop %s xleft %s xright %s}" % (layer_name, *values))
    return "%s {\n%s\n}" % (name, "\n".join(edges))


def main(argv):
    if len(argv) < 3:
        fail("usage: kit_edges.py GDS CELL [CELL ...]")
    layout = read_layout(argv[1])
    print("\n".join(measure(layout, name) for name in argv[2:]))


if __name__ == "__main__":
    main(sys.argv)
