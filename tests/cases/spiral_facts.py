#!/usr/bin/env python3
# ============================================================================
# spiral_facts.py    measures a drawn spiral GDS for the cell test
# ============================================================================

import argparse
import sys

import klayout.db as db

IND       = (27, 0)
TOPMETAL1 = (126, 0)
TOPVIA2   = (133, 0)
TOPMETAL2 = (134, 0)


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


def nets(layout, cell, ind):
    """TopMetal2 and TopMetal1 inside IND of each net, from KLayout's own extractor."""
    # A copy clipped to IND keeps the ring and shield out of the netlist.
    clipped = db.Layout()
    clipped.dbu = layout.dbu
    top = clipped.create_cell("clipped")
    for layer in (TOPMETAL2, TOPVIA2, TOPMETAL1):
        top.shapes(clipped.layer(*layer)).insert(region(layout, cell, layer) & ind)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(clipped, top, []))
    upper = extractor.make_layer(clipped.layer(*TOPMETAL2), "topmetal2")
    via = extractor.make_layer(clipped.layer(*TOPVIA2), "topvia2")
    lower = extractor.make_layer(clipped.layer(*TOPMETAL1), "topmetal1")
    for layer in (upper, via, lower):
        extractor.connect(layer)
    extractor.connect(upper, via)
    extractor.connect(via, lower)
    extractor.extract_netlist()
    found = []
    for net in extractor.netlist().circuit_by_name("clipped").each_net():
        metal = extractor.shapes_of_net(net, upper, True) + extractor.shapes_of_net(net, lower, True)
        found.append(metal.merged())
    return found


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
    ind = region(layout, cell, IND).merged()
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

    tm2 = (region(layout, cell, TOPMETAL2) & ind).merged()
    vias = region(layout, cell, TOPVIA2)
    groups = nets(layout, cell, ind)
    width = int(round(args.w * 1000))
    lengths = sorted(group.area() / width / 1000.0 for group in groups)

    print("offgrid %d" % offgrid)
    print("topvia2 %d" % len(list(vias.each())))
    print("tm2_pieces %d" % tm2.count())
    print("nets %d" % len(groups))
    print("net_lengths %s" % " ".join("%.3f" % v for v in lengths))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
