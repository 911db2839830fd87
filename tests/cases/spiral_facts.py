#!/usr/bin/env python3
# ============================================================================
# spiral_facts.py    measures a drawn spiral GDS for the cell test
# ============================================================================

import argparse
import sys

import klayout.db as db


def fail(message):
    sys.stderr.write("spiral_facts.py: error: %s\n" % message)
    sys.exit(2)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        fail(message)


def region(layout, cell, layer):
    # Region(iterator).count() reports twice the shapes here, so insert
    result = db.Region()
    result.insert(cell.begin_shapes_rec(layout.layer(*layer)))
    return result


def nets(tm2, tm1, vias):
    """Connected TopMetal2/TopMetal1 groups joined through TopVia2."""
    shapes = [("tm2", p) for p in tm2.each()] + [("tm1", p) for p in tm1.each()]
    parent = list(range(len(shapes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for via in vias.each():
        touched = [i for i, (_, p) in enumerate(shapes)
                   if db.Region(p).interacting(db.Region(via)).count()]
        for i in touched[1:]:
            parent[find(i)] = find(touched[0])
    groups = {}
    for i, (layer, p) in enumerate(shapes):
        groups.setdefault(find(i), db.Region()).insert(p)
    return list(groups.values())


def main(argv):
    parser = Parser(prog="spiral_facts.py")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--w", type=float, required=True, help="trace width, um")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        fail("cannot read %s: %s" % (args.gds, str(error).splitlines()[0]))
    cell = layout.cell(args.cell)
    if cell is None:
        fail("%s holds no cell %s" % (args.gds, args.cell))
    ind = region(layout, cell, (27, 0)).merged()
    if ind.count() != 1:
        fail("%s has %d IND shapes, expected 1" % (args.cell, ind.count()))

    # off-grid vertices over every layer and cell
    offgrid = 0
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_polygon() or shape.is_box() or shape.is_path():
                polygon = shape.polygon.transformed(shapes.trans())
                offgrid += sum(1 for p in polygon.each_point_hull() if p.x % 5 or p.y % 5)
            shapes.next()

    tm2 = (region(layout, cell, (134, 0)) & ind).merged()
    tm1 = (region(layout, cell, (126, 0)) & ind).merged()
    vias = region(layout, cell, (133, 0))
    groups = nets(tm2, tm1, vias & ind)
    width = int(round(args.w * 1000))
    lengths = sorted(g.merged().area() / width / 1000.0 for g in groups)

    print("offgrid %d" % offgrid)
    print("topvia2 %d" % len(list(vias.each())))
    print("tm2_pieces %d" % tm2.count())
    print("nets %d" % len(groups))
    print("net_lengths %s" % " ".join("%.3f" % v for v in lengths))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
