#!/usr/bin/env python3
# ============================================================================
# spiral_wrap.py    wraps one spiral cell for the kit LVS test
# ============================================================================
# Generates a test GDS at test time: the spiral is placed in a wrapper cell,
# optionally rotated, and the ring gets a GND label on Metal1.

import argparse
import json
import sys

import klayout.db as db


def fail(message):
    sys.stderr.write("spiral_wrap.py: error: %s\n" % message)
    sys.exit(2)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        fail(message)


def main(argv):
    parser = Parser(prog="spiral_wrap.py")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--json", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--rotate", type=int, default=0, choices=[0, 90, 180, 270])
    parser.add_argument("--out", required=True)
    parser.add_argument("--netlist", required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.json) as channel:
            facts = json.load(channel)
        name = facts["name"]
        ring = (facts["ring_inner_apothem"] + facts["ring_outer_apothem"]) / 2.0
        facts["w"], facts["s"], facts["d"], facts["turns"], facts["ground_lb"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail("cannot read %s: %s" % (args.json, error))

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        fail("cannot read %s: %s" % (args.gds, str(error).splitlines()[0]))
    spiral = layout.cell(name)
    if spiral is None:
        fail("%s holds no cell %s" % (args.gds, name))

    # wrapper and ground label
    top = layout.create_cell(args.top)
    trans = db.Trans(args.rotate // 90, False, 0, 0)
    top.insert(db.CellInstArray(spiral.cell_index(), trans))
    label = trans * db.Point(0, int(round(ring * 1000)))
    top.shapes(layout.layer(8, 25)).insert(db.Text("GND", db.Trans(label.x, label.y)))
    for cell in list(layout.top_cells()):
        if cell.cell_index() not in (top.cell_index(), spiral.cell_index()):
            cell.prune_cell()
    layout.write(args.out)

    # schematic
    with open(args.netlist, "w") as channel:
        channel.write("* %s schematic for the kit LVS test\n" % args.top)
        # the kit deck names the inductor2 device class "inductor"
        far = "GND" if facts["ground_lb"] else "LB"
        ports = "LA GND" if facts["ground_lb"] else "LA LB GND"
        channel.write(".SUBCKT %s %s\n" % (args.top, ports))
        channel.write("L1 LA %s GND inductor w=%gu s=%gu d=%gu nr_r=%d\n"
                      % (far, facts["w"], facts["s"], facts["d"], facts["turns"]))
        channel.write(".ENDS %s\n" % args.top)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
