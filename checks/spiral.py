# ============================================================================
# spiral.py    inductor2 path, RF feed and ground return check
# ============================================================================

import json
import math
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"spiral check FAIL: cannot import klayout.db ({error})")
    sys.exit(1)

import gds_input  # noqa: E402
from gds_input import LAYERS, METALS, CheckError, FlatLayers, Parser, load_layout  # noqa: E402

TAN_22_5 = math.tan(math.radians(22.5))

LENGTH_TOLERANCE = 0.03
FEED_LIMIT_UM    = 50.0
RETURN_LIMIT_UM  = 50.0

# cap_cmim bottom plate overlap of MIM, as layout/leaf/cmim_unit.tcl draws it
PLATE_OVER_UM    = 0.6

# ring band grown past the ring's outer edge, so that no sliver of ring
# metal is left where its diagonal edges sit off the sized boundary
RING_SLACK_UM    = 0.5

LAYER_KEYS = {"TopMetal2": "topmetal2", "TopMetal1": "topmetal1"}


class Flat(FlatLayers):
    def texts(self, key):
        index = self.layout.find_layer(*LAYERS[key])
        if index is None:
            return db.Texts()
        return db.Texts(self.top.begin_shapes_rec(index))

    def owners(self, key):
        index = self.layout.find_layer(*LAYERS[key])
        found = []
        if index is None:
            return found
        shapes = self.top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_polygon() or shape.is_box() or shape.is_path():
                polygon = shape.polygon.transformed(shapes.trans())
                found.append((shapes.cell().name, polygon))
            shapes.next()
        return found

    def um(self, value):
        return value * self.dbu


def points_um(flat, point):
    return f"({flat.um(point.x):.2f}, {flat.um(point.y):.2f})"


# ---------------------------------------------------------------- geometry

def polygons(region):
    return [polygon for polygon in region.each_merged()]


def swept(polygon, centre):
    """Half the absolute angle the outline of a trace sweeps round centre."""
    total = 0.0
    contours = [list(polygon.each_point_hull())]
    for hole in range(polygon.holes()):
        contours.append(list(polygon.each_point_hole(hole)))
    for contour in contours:
        for index, start in enumerate(contour):
            end = contour[(index + 1) % len(contour)]
            ax, ay = start.x - centre.x, start.y - centre.y
            bx, by = end.x - centre.x, end.y - centre.y
            total += abs(math.atan2(ax * by - ay * bx, ax * bx + ay * by))
    return math.degrees(total) / 2.0


def min_width(region, limit):
    pairs = region.width_check(limit, False, db.Region.Projection, None, 10, None)
    values = [pair.distance() for pair in pairs if pair.distance() > 0]
    return min(values) if values else None


def min_space(region, limit):
    pairs = region.space_check(limit, False, db.Region.Projection)
    values = [pair.distance() for pair in pairs if pair.distance() > 0]
    return min(values) if values else None


def inscribed_width(region):
    low, high = 0, max(region.bbox().width(), region.bbox().height())
    while high - low > 1:
        middle = (low + high) // 2
        if region.sized(-middle).is_empty():
            high = middle
        else:
            low = middle
    return 2 * high


def closed_form_length(w, s, d, turns):
    dout = d + 2 * turns * w + 2 * (turns - 1) * s
    return sum(8 * TAN_22_5 * (dout - w - 2 * (k - 1) * (w + s)) for k in range(1, turns + 1))


# ---------------------------------------------------------------- one spiral

def spiral_name(flat, boundary, owners):
    for text in flat.texts("text").each():
        label = text.string.strip()
        if label and not label.lower().startswith("inductor") and boundary.inside(text.position()):
            return label
    for cell_name, polygon in owners:
        if db.Region(polygon).interacting(db.Region(boundary)).count():
            return cell_name
    return flat.top.name


def find_pins(flat, boundary, label):
    region = db.Region(boundary)
    pins = flat.region("ind_pin").interacting(region)
    texts = [text for text in flat.texts("ind_text").each() if text.string.strip().upper() == label]
    found = []
    for pin in polygons(pins):
        if any(pin.inside(text.position()) for text in texts):
            found.append(pin)
    return found


def check_spiral(flat, boundary, name, failures):
    where = f"spiral {name} at {points_um(flat, boundary.bbox().center())}"
    region = db.Region(boundary)
    centre = boundary.bbox().center()
    limit = max(edge.length() for edge in region.edges())

    la = find_pins(flat, boundary, "LA")
    lb = find_pins(flat, boundary, "LB")
    for label, found in (("LA", la), ("LB", lb)):
        if len(found) != 1:
            raise CheckError(f"{where}: {len(found)} {label} pins (27/2 with text {label} on 27/25), expected 1")

    tm2 = flat.region("topmetal2") & region
    tm1 = flat.region("topmetal1") & region
    vias = flat.region("topvia2") & region
    pieces = [("TopMetal2", polygon) for polygon in polygons(tm2)]
    pieces += [("TopMetal1", polygon) for polygon in polygons(tm1)]
    piece_regions = [db.Region(polygon) for _, polygon in pieces]
    if not pieces:
        raise CheckError(f"{where}: no TopMetal2 or TopMetal1 inside the IND boundary")

    # via joints
    links = {index: set() for index in range(len(pieces))}
    joints = []
    stray_vias = []
    for via in polygons(vias):
        via_region = db.Region(via)
        touched = [index for index, piece in enumerate(piece_regions)
                   if (piece & via_region).area() == via_region.area()]
        upper = [index for index in touched if pieces[index][0] == "TopMetal2"]
        lower = [index for index in touched if pieces[index][0] == "TopMetal1"]
        if len(upper) != 1 or len(lower) != 1:
            stray_vias.append(via)
            continue
        links[upper[0]].add(lower[0])
        links[lower[0]].add(upper[0])
        joints.append((upper[0], lower[0], via_region))

    # trace LA to LB
    def touching(pin):
        pin_region = db.Region(pin)
        return [index for index, piece in enumerate(piece_regions) if piece.interacting(pin_region).count()]

    start, finish = touching(la[0]), touching(lb[0])
    if not start:
        raise CheckError(f"{where}: the LA pin touches no TopMetal2 or TopMetal1")
    if not finish:
        raise CheckError(f"{where}: the LB pin touches no TopMetal2 or TopMetal1")
    reached = set(start)
    queue = list(start)
    while queue:
        index = queue.pop()
        for other in links[index]:
            if other not in reached:
                reached.add(other)
                queue.append(other)
    if not reached.intersection(finish):
        raise CheckError(f"{where}: LA does not reach LB")

    for index, (layer, polygon) in enumerate(pieces):
        if index not in reached:
            failures.append(f"{where}: {layer} off the LA-LB path at {points_um(flat, polygon.bbox().center())}"
                            f" ({flat.um(flat.um(polygon.area())):.1f} um2)")
        elif polygon.holes():
            failures.append(f"{where}: {layer} on the path closes a loop at {points_um(flat, polygon.bbox().center())}")
    if stray_vias:
        failures.append(f"{where}: {len(stray_vias)} TopVia2 join no TopMetal2-TopMetal1 pair"
                        f" (first at {points_um(flat, stray_vias[0].bbox().center())})")
    pairs = {}
    off_path = []
    for upper, lower, joint in joints:
        if upper in reached:
            pairs.setdefault((upper, lower), db.Region()).insert(joint)
        else:
            off_path.append(joint)
    if off_path:
        failures.append(f"{where}: {len(off_path)} TopVia2 join pieces off the LA-LB path"
                        f" (first at {points_um(flat, off_path[0].bbox().center())})")

    # size as the kit deck measures it
    path_tm2 = db.Region()
    for index in reached:
        if pieces[index][0] == "TopMetal2":
            path_tm2.insert(pieces[index][1])
    width = min_width(path_tm2, limit)
    if width is None:
        raise CheckError(f"{where}: no width found on the TopMetal2 path")
    turns_drawn = path_tm2.merged().count()
    space = min_space(path_tm2, limit) if turns_drawn > 1 else None
    if turns_drawn > 1 and space is None:
        raise CheckError(f"{where}: no spacing found between turns")
    space = space or 0

    core = db.Region()
    for index in reached:
        core.insert(pieces[index][1])
    core_box = core.bbox()
    first, second = la[0].bbox().center(), lb[0].bbox().center()
    lead_x = (first.x + second.x) / 2 - centre.x
    lead_y = (first.y + second.y) / 2 - centre.y
    across = core_box.height() if abs(lead_x) > abs(lead_y) else core_box.width()
    diameter = across - 2 * turns_drawn * width - 2 * (turns_drawn - 1) * space

    # Length is conductor area over w, which equals the centreline length of a
    # mitred trace of width w; via landings are counted once. Turns are half the
    # angle the piece outlines sweep round the centre, over 360 degrees.
    area = sum(pieces[index][1].area() for index in reached)
    sweep = sum(swept(pieces[index][1], centre) for index in reached)
    for (upper, lower), joint in pairs.items():
        overlap = piece_regions[upper] & piece_regions[lower]
        overlap = overlap.interacting(joint)
        area -= overlap.area()
        sweep -= sum(swept(polygon, centre) for polygon in polygons(overlap))
    length = flat.um(area / width)
    turns = int(round(sweep / 360.0))

    # Both leads run straight from the outer turn's centre line to the pins
    # on the IND edge, so their length is added to the turns' closed form.
    w, s, d = flat.um(width), flat.um(space), flat.um(diameter)
    lead = flat.um(math.hypot(lead_x, lead_y)) - (flat.um(across) - w) / 2.0
    expected = closed_form_length(w, s, d, turns_drawn) + 2.0 * lead
    result = {
        "name": name,
        "centre": [flat.um(centre.x), flat.um(centre.y)],
        "w": round(w, 4), "s": round(s, 4), "d": round(d, 4), "nr_r": turns_drawn,
        "path_length": round(length, 3), "closed_form_length": round(expected, 3),
        "turns": turns, "swept_deg": round(sweep, 1),
    }
    print(f"spiral {name:<16} centre {result['centre'][0]:9.2f} {result['centre'][1]:9.2f}"
          f"  w {w:7.3f}  s {s:6.3f}  d {d:8.3f}  nr_r {turns_drawn}"
          f"  turns {turns} ({sweep:7.1f} deg)  length {length:8.2f} um (closed form {expected:8.2f})")

    if turns != turns_drawn:
        failures.append(f"{where}: the path makes {turns} turns but the deck counts nr_r {turns_drawn}")
    if abs(length - expected) > LENGTH_TOLERANCE * expected:
        failures.append(f"{where}: path length {length:.2f} um is {100 * (length / expected - 1):+.2f} %"
                        f" from the closed form {expected:.2f} um")
    return result


# ---------------------------------------------------------------- RF feeds

def check_feeds(flat, boundaries, ground, pins, failures):
    # TopMetal1 over MIM is a cap_cmim top plate, so a feed ends at the plate edge.
    plates = flat.region("mim")
    upper = flat.region("topmetal2") - boundaries
    lower = (flat.region("topmetal1") - boundaries) - plates
    cuts = flat.region("topvia2")
    pieces = [("TopMetal2", polygon) for polygon in polygons(upper)]
    pieces += [("TopMetal1", polygon) for polygon in polygons(lower)]
    regions = [db.Region(polygon) for _, polygon in pieces]

    # group pieces joined by TopVia2
    group = list(range(len(pieces)))

    def root(index):
        while group[index] != index:
            group[index] = group[group[index]]
            index = group[index]
        return index

    for via in polygons(cuts):
        via_region = db.Region(via)
        joined = [index for index, region in enumerate(regions) if region.interacting(via_region).count()]
        for index in joined[1:]:
            group[root(index)] = root(joined[0])
    members = {}
    for index in range(len(pieces)):
        members.setdefault(root(index), []).append(index)

    feeds = []
    for indices in members.values():
        region = db.Region()
        for index in indices:
            region.insert(pieces[index][1])
        region = region.merged()
        grounded = [index for index in indices
                    if regions[index].interacting(ground[LAYER_KEYS[pieces[index][0]]]).count()]
        if grounded:
            continue

        # The run is the larger of bbox width + height - trace width, exact for a
        # straight or L-shaped wire, and area / trace width, exact for any bent
        # wire of constant width. Both over-estimate a branched piece.
        # Trace width is the widest the piece is everywhere along a run,
        # taken as the largest erosion it survives; a narrow notch where two
        # wires overlap would otherwise set it.
        box = region.bbox()
        width = inscribed_width(region)
        run = max(box.width() + box.height() - width, region.area() / width)
        length = flat.um(run)
        touches = [label for label, pin in pins if region.interacting(pin).count()]
        feeds.append({
            "length": round(length, 3), "width": round(flat.um(width), 3),
            "bbox": [round(flat.um(value), 3) for value in (box.left, box.bottom, box.right, box.top)],
            "touches": touches,
        })
    feeds.sort(key=lambda feed: (feed["bbox"][0], feed["bbox"][1]))
    for feed in feeds:
        x0, y0, x1, y1 = feed["bbox"]
        ends = ",".join(feed["touches"]) or "-"
        print(f"feed   {ends:<16} bbox {x0:9.2f} {y0:9.2f} {x1:9.2f} {y1:9.2f}"
              f"  width {feed['width']:6.2f}  length {feed['length']:7.2f} um")
        if feed["length"] > FEED_LIMIT_UM:
            failures.append(f"feed at ({x0:.2f}, {y0:.2f}) is {feed['length']:.2f} um long, limit {FEED_LIMIT_UM:.1f} um")
    return feeds


# ---------------------------------------------------------------- ground returns

def ring_bands(flat, boundaries, ground):
    """Band from each IND boundary out to its ground ring's outer edge."""
    rings = (ground["metal1"] + ground["metal2"]).merged()
    slack = int(round(RING_SLACK_UM / flat.dbu))
    bands = db.Region()
    for boundary in polygons(boundaries):
        region = db.Region(boundary)
        box = boundary.bbox()
        centre = box.center()
        apothem = box.height() / 2

        # The ring's outer edge is the line that holds the most edge length
        # of the ring metal, parallel to an octagon side and past the boundary.
        lengths = {}
        for ring in rings.interacting(region.sized(int(round(2.0 / flat.dbu)))).each_merged():
            for edge in ring.each_edge():
                dx, dy = edge.dx(), edge.dy()
                if not (dx == 0 or dy == 0 or abs(dx) == abs(dy)) or edge.length() == 0:
                    continue
                distance = abs((edge.p1.x - centre.x) * dy - (edge.p1.y - centre.y) * dx) / edge.length()
                if distance > apothem:
                    step = int(round(distance))
                    lengths[step] = lengths.get(step, 0) + edge.length()
        if lengths:
            outer = max(lengths, key=lambda step: (lengths[step], step))
            bands += region.sized(int(round(outer - apothem)) + slack) - region
    return bands.merged()


def rectilinear(polygon):
    return all(edge.dx() == 0 or edge.dy() == 0 for edge in polygon.each_edge())


def largest_box(cells, xs, ys):
    """Largest box of whole cells, by area, as (area, i0, i1, j0, j1)."""
    columns = len(xs) - 1
    runs = [0] * columns
    best = None
    for j in range(len(ys) - 1):
        for i in range(columns):
            runs[i] = runs[i] + 1 if cells[i][j] else 0
        stack = []
        for i in range(columns + 1):
            height = runs[i] if i < columns else 0
            left = i
            while stack and stack[-1][1] >= height:
                start, rows = stack.pop()
                if rows:
                    area = (xs[i] - xs[start]) * (ys[j + 1] - ys[j + 1 - rows])
                    if best is None or area > best[0]:
                        best = (area, start, i, j + 1 - rows, j + 1)
                left = start
            stack.append((left, height))
    return best


def straight_pieces(polygon):
    """Boxes of a Manhattan polygon, largest first, each cut out before the next."""
    xs = sorted({point.x for point in polygon.each_point_hull()}
                | {point.x for hole in range(polygon.holes()) for point in polygon.each_point_hole(hole)})
    ys = sorted({point.y for point in polygon.each_point_hull()}
                | {point.y for hole in range(polygon.holes()) for point in polygon.each_point_hole(hole)})
    shape = db.DPolygon(polygon)
    cells = [[shape.inside(db.DPoint((xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2))
              for j in range(len(ys) - 1)] for i in range(len(xs) - 1)]
    boxes = []
    while True:
        best = largest_box(cells, xs, ys)
        if best is None:
            return boxes
        _, i0, i1, j0, j1 = best
        for i in range(i0, i1):
            for j in range(j0, j1):
                cells[i][j] = False
        boxes.append(db.Box(xs[i0], ys[j0], xs[i1], ys[j1]))


def check_returns(flat, boundaries, ground, failures):
    bands = ring_bands(flat, boundaries, ground)
    plates = flat.region("mim").sized(int(round(PLATE_OVER_UM / flat.dbu)))
    returns = []
    for key, name in METALS:
        metal = ground[key] - boundaries
        if key in ("metal1", "metal2"):
            metal -= bands
        if key in ("metal5", "topmetal1"):
            metal -= plates

        # A Manhattan piece is split into boxes and each box is measured
        # along its long side. Any other piece is measured whole, as a feed is.
        for polygon in polygons(metal):
            if rectilinear(polygon):
                for box in straight_pieces(polygon):
                    returns.append((key, name, box, max(box.width(), box.height()), min(box.width(), box.height())))
            else:
                region = db.Region(polygon)
                box = region.bbox()
                width = inscribed_width(region)
                run = max(box.width() + box.height() - width, region.area() / width)
                returns.append((key, name, box, run, width))

    order = [key for key, _ in METALS]
    returns.sort(key=lambda item: (order.index(item[0]), item[2].left, item[2].bottom))
    found = []
    for key, name, box, run, width in returns:
        bounds = [round(flat.um(value), 3) for value in (box.left, box.bottom, box.right, box.top)]
        length = round(flat.um(run), 3)
        found.append({"layer": name, "length": length, "width": round(flat.um(width), 3), "bbox": bounds})
        x0, y0, x1, y1 = bounds
        print(f"return {name:<16} bbox {x0:9.2f} {y0:9.2f} {x1:9.2f} {y1:9.2f}"
              f"  width {flat.um(width):6.2f}  length {length:7.2f} um")
        if length > RETURN_LIMIT_UM:
            failures.append(f"ground return on {name} at ({x0:.2f}, {y0:.2f}) is {length:.2f} um long,"
                            f" limit {RETURN_LIMIT_UM:.1f} um")
    return found


# ---------------------------------------------------------------- main

def run(arguments):
    parser = Parser(prog="spiral.py", add_help=False)
    parser.add_argument("gds")
    parser.add_argument("--top")
    parser.add_argument("--json")
    options = parser.parse_args(arguments)

    layout, top = load_layout(options.gds, options.top)
    flat = Flat(layout, top)
    boundaries = flat.region("ind")
    if boundaries.is_empty():
        raise CheckError(f"no IND boundary (27/0) in {top.name}")

    failures = []
    owners = flat.owners("ind")
    spirals = []
    pins = []
    for boundary in polygons(boundaries):
        name = spiral_name(flat, boundary, owners)
        try:
            spirals.append(check_spiral(flat, boundary, name, failures))
        except CheckError as error:
            failures.append(str(error))
            print(f"spiral {name:<16} not measured")
        for label in ("LA", "LB"):
            for pin in find_pins(flat, boundary, label):
                pins.append((f"{name}.{label}", db.Region(pin)))

    ground = flat.ground_layers(boundaries, flat.ground_pins())
    feeds = check_feeds(flat, boundaries, ground, pins, failures)
    returns = check_returns(flat, boundaries, ground, failures)

    if options.json:
        with open(options.json, "w") as channel:
            json.dump({"top": top.name, "spirals": spirals, "feeds": feeds, "returns": returns,
                       "pass": not failures}, channel, indent=2)
            channel.write("\n")

    gds_input.report("spiral", failures)


if __name__ == "__main__":
    sys.exit(gds_input.main("spiral", run, sys.argv[1:]))
