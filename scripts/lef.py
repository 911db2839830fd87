# ============================================================================
# lef.py    LEF abstract of a block from its drawn GDS
# ============================================================================

import argparse
import os
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"lef: cannot import klayout.db ({error})", file=sys.stderr)
    sys.exit(1)

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "checks"))

from gds_input import LABEL_DATATYPES, LAYERS, METALS  # noqa: E402

LEF_VERSION = "5.7"

# grow orders of a pin rectangle, x first and y first
GROW_ORDERS = (("left", "right", "bottom", "top"), ("bottom", "top", "left", "right"))


class LefError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise LefError(message)


# ---------------------------------------------------------------- layout

def load(path, top_name):
    if not os.path.isfile(path):
        raise LefError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        lines = str(error).strip().splitlines()
        raise LefError(f"cannot read {path}: {lines[0] if lines else 'unreadable'}")
    if not layout.has_cell(top_name):
        raise LefError(f"no cell {top_name} in {path}")
    return layout, layout.cell(top_name)


def region(layout, top, key):
    index = layout.find_layer(*LAYERS[key])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def top_labels(layout, top, key):
    """Texts drawn in the top cell itself on a metal's label datatypes."""
    found = []
    for datatype in LABEL_DATATYPES:
        index = layout.find_layer(LAYERS[key][0], datatype)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        shapes.max_depth = 0
        for text in db.Texts(shapes).each():
            found.append((text.string.strip(), text.position()))
    return found


# ---------------------------------------------------------------- pin rectangles

def fits(metal, box):
    return (db.Region(box) - metal).is_empty()


def stretched(box, side, distance):
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    if side == "left":
        left -= distance
    elif side == "right":
        right += distance
    elif side == "bottom":
        bottom -= distance
    else:
        top += distance
    return db.Box(left, bottom, right, top)


def grown(metal, seed, order):
    limit = metal.bbox()
    room = {
        "left":   lambda box: box.left - limit.left,
        "right":  lambda box: limit.right - box.right,
        "bottom": lambda box: box.bottom - limit.bottom,
        "top":    lambda box: limit.top - box.top,
    }
    box = seed
    changed = True
    while changed:
        changed = False
        for side in order:
            low, high = 0, room[side](box)
            while low < high:
                middle = (low + high + 1) // 2
                if fits(metal, stretched(box, side, middle)):
                    low = middle
                else:
                    high = middle - 1
            if low > 0:
                box = stretched(box, side, low)
                changed = True
    return box


def pin_rectangle(metal, point):
    """Largest of the rectangles grown from the label in both orders; the
    x-first one is kept on a tie."""
    seeds = [db.Box(point.x + dx, point.y + dy, point.x + dx + 1, point.y + dy + 1)
             for dx, dy in ((0, 0), (-1, 0), (0, -1), (-1, -1))]
    seeds = [seed for seed in seeds if fits(metal, seed)]
    if not seeds:
        return None
    best = None
    for order in GROW_ORDERS:
        box = grown(metal, seeds[0], order)
        if best is None or box.area() > best.area():
            best = box
    return best


# ---------------------------------------------------------------- abstract

def abstract(layout, top, uses):
    dbu = layout.dbu
    boundary = region(layout, top, "ind")
    order = [key for key, _ in METALS]
    names = dict(METALS)

    # Metal inside an IND boundary belongs to the spiral, so a pin is
    # grown on the metal outside every boundary only.
    outside = {key: region(layout, top, key) - boundary for key in order}

    labels = {key: top_labels(layout, top, key) for key in order}

    pins = {}
    for name in sorted(uses):
        ports = {}
        for key in order:
            for text, point in labels[key]:
                if text != name:
                    continue
                where = f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"
                pieces = [piece for piece in outside[key].each() if piece.inside(point)]
                if not pieces:
                    raise LefError(f"{name} label at {where} lies on no {names[key]} outside an IND boundary")
                piece = db.Region(pieces[0])
                box = pin_rectangle(piece, point)
                if box is None:
                    raise LefError(f"{name} label at {where} has no {names[key]} area beside it")
                port = (order.index(key),) + corners(pieces[0].bbox())
                ports.setdefault(port, []).append(box)
        if not ports:
            raise LefError(f"no {name} label on a metal of {top.name}")
        pins[name] = [(order[port[0]], sorted(set(boxes), key=corners)) for port, boxes in sorted(ports.items())]

    # obstruction per used metal
    cuts = {key: db.Region() for key in order}
    for ports in pins.values():
        for key, boxes in ports:
            for box in boxes:
                cuts[key].insert(box)
    obstructions = []
    for key in order:
        metal = region(layout, top, key)
        if metal.is_empty():
            continue
        rest = db.Region(metal.bbox()) - cuts[key]
        boxes = [piece.bbox() for polygon in rest.each()
                 for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
        obstructions.append((key, sorted(boxes, key=corners)))

    return pins, obstructions


def corners(box):
    return (box.left, box.bottom, box.right, box.top)


# ---------------------------------------------------------------- writing

def um(value, dbu):
    text = f"{value * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def write_lef(path, layout, top, pins, obstructions, uses, source):
    dbu = layout.dbu
    names = dict(METALS)
    box = top.bbox()
    if box.empty():
        raise LefError(f"cell {top.name} is empty")

    def rect(item):
        return "RECT " + " ".join(um(value, dbu) for value in corners(item)) + " ;"

    lines = [
        f"# generated by scripts/lef.py from {source}, do not edit",
        f"VERSION {LEF_VERSION} ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {top.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {um(-box.left, dbu)} {um(-box.bottom, dbu)} ;",
        f"  FOREIGN {top.name} 0 0 ;",
        f"  SIZE {um(box.width(), dbu)} BY {um(box.height(), dbu)} ;",
    ]
    for name in sorted(pins):
        lines += [
            f"  PIN {name}",
            "    DIRECTION INOUT ;",
            f"    USE {uses[name]} ;",
        ]
        for key, boxes in pins[name]:
            lines += ["    PORT", f"      LAYER {names[key]} ;"]
            lines += [f"        {rect(item)}" for item in boxes]
            lines += ["    END"]
        lines += [f"  END {name}"]
    lines += ["  OBS"]
    for key, boxes in obstructions:
        lines += [f"    LAYER {names[key]} ;"]
        lines += [f"      {rect(item)}" for item in boxes]
    lines += ["  END", f"END {top.name}", "", "END LIBRARY"]

    directory = os.path.dirname(path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(path, "w", newline="\n") as channel:
        channel.write("\n".join(lines) + "\n")


# ---------------------------------------------------------------- main

def run(arguments):
    parser = Parser(prog="lef.py")
    parser.add_argument("gds")
    parser.add_argument("--top", required=True)
    parser.add_argument("--signal", nargs="+", default=[])
    parser.add_argument("--ground", nargs="+", default=[])
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)

    both = set(options.signal) & set(options.ground)
    if both:
        raise LefError(f"pin {sorted(both)[0]} is given as signal and as ground")
    if not options.signal and not options.ground:
        raise LefError("no pin is named")

    layout, top = load(options.gds, options.top)
    uses = {name: "SIGNAL" for name in options.signal}
    uses.update({name: "GROUND" for name in options.ground})
    pins, obstructions = abstract(layout, top, uses)
    write_lef(options.out, layout, top, pins, obstructions, uses, options.gds)


def main():
    try:
        run(sys.argv[1:])
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
