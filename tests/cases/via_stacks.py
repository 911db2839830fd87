# ============================================================================
# via_stacks.py    TopVia2 arrays of a layout, rows and columns
# ============================================================================
"""Prints every TopVia2 (133/0) array of a GDS, flattened, as its box, rows
and columns; cuts at most 1.1 um apart belong to one array. With --case it
writes a small layout of a 3 x 3 array and a 1 x 5 row instead."""

import argparse
import sys

import klayout.db as db

TOPVIA2 = (133, 0)


def arrays(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    index = layout.find_layer(*TOPVIA2)
    cuts = db.Region()
    if index is not None:
        cuts.insert(top.begin_shapes_rec(index))
    grown = cuts.sized(int(round(0.55 / layout.dbu)))
    found = []
    for cluster in grown.merged().each():
        inside = cuts.interacting(db.Region(cluster))
        xs = sorted({box.center().x for box in (shape.bbox() for shape in inside.each())})
        ys = sorted({box.center().y for box in (shape.bbox() for shape in inside.each())})
        bbox = inside.bbox()
        found.append((bbox.left * layout.dbu, bbox.bottom * layout.dbu, bbox.right * layout.dbu,
                      bbox.top * layout.dbu, len(ys), len(xs), inside.count()))
    return sorted(found)


def write_case(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("stacks")
    layer = layout.layer(*TOPVIA2)
    for row in range(3):
        for column in range(3):
            x, y = column * 1960, row * 1960
            top.shapes(layer).insert(db.Box(x, y, x + 900, y + 900))
    for column in range(5):
        x = 20000 + column * 1960
        top.shapes(layer).insert(db.Box(x, 0, x + 900, 900))
    layout.write(path)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--case", action="store_true")
    options = parser.parse_args(argv)
    if options.case:
        write_case(options.gds)
        return 0
    try:
        found = arrays(options.gds)
    except RuntimeError as error:
        sys.stderr.write("via_stacks.py: %s\n" % error)
        return 1
    if not found:
        sys.stderr.write("via_stacks.py: no TopVia2 in %s\n" % options.gds)
        return 1
    for x0, y0, x1, y1, rows, columns, count in found:
        print("array %9.3f %9.3f %9.3f %9.3f rows %d columns %d cuts %d" % (x0, y0, x1, y1, rows, columns, count))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
