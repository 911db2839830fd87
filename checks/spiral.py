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


# ---------------------------------------------------------------- centreline

# A facing pair may lie this far from the trace width, because the generator
# rounds each 45-degree band up to the grid (by up to 7 nm at a jog).
WIDTH_TOLERANCE_UM = 0.01

# inset of the strip that must lie in the metal between a facing pair, nm
STRIP_INSET = 1.0


def um_point(flat, point):
    return f"({flat.um(point[0]):.2f}, {flat.um(point[1]):.2f})"


def distance(a, b):
    return math.hypot(a[0] - b[0], a[1] - b[1])


class Side:
    """One boundary edge, with the metal on its right."""

    def __init__(self, start, end):
        self.start, self.end = start, end
        self.length = distance(start, end)
        self.u = ((end[0] - start[0]) / self.length, (end[1] - start[1]) / self.length)
        self.n = (self.u[1], -self.u[0])
        self.covered = []

    def along(self, point):
        return (point[0] - self.start[0]) * self.u[0] + (point[1] - self.start[1]) * self.u[1]

    def across(self, point):
        return (point[0] - self.start[0]) * self.n[0] + (point[1] - self.start[1]) * self.n[1]

    def at(self, along, across=0.0):
        return (self.start[0] + along * self.u[0] + across * self.n[0],
                self.start[1] + along * self.u[1] + across * self.n[1])


def signed_area(points):
    return sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1])) / 2.0


def contour_sides(points, clockwise):
    """Sides of one contour, turned so that the metal lies on their right."""
    if (signed_area(points) < 0) != clockwise:
        points = points[::-1]

    # collinear corners dropped
    kept = []
    for index, point in enumerate(points):
        before, after = points[index - 1], points[(index + 1) % len(points)]
        cross = (point[0] - before[0]) * (after[1] - point[1]) - (point[1] - before[1]) * (after[0] - point[0])
        if cross != 0:
            kept.append(point)
    return [Side(start, kept[(index + 1) % len(kept)]) for index, start in enumerate(kept)]


def piece_sides(polygon):
    sides = contour_sides([(float(p.x), float(p.y)) for p in polygon.each_point_hull()], True)
    for hole in range(polygon.holes()):
        sides += contour_sides([(float(p.x), float(p.y)) for p in polygon.each_point_hole(hole)], False)
    return sides


def strip_in_metal(region, side, low, high, gap):
    corners = [side.at(low + STRIP_INSET, STRIP_INSET), side.at(high - STRIP_INSET, STRIP_INSET),
               side.at(high - STRIP_INSET, gap - STRIP_INSET), side.at(low + STRIP_INSET, gap - STRIP_INSET)]
    strip = db.Polygon([db.Point(int(round(x)), int(round(y))) for x, y in corners])
    return (db.Region(strip) - region).is_empty()


def mid_lines(polygon, width, tolerance):
    """Mid-lines of the facing pairs of one piece as (start, end, gap), and its sides."""
    region = db.Region(polygon)
    sides = piece_sides(polygon)
    lines = []
    for index, one in enumerate(sides):
        for other in sides[index + 1:]:
            if one.u[0] * other.u[0] + one.u[1] * other.u[1] > -1.0 + 1e-9:
                continue
            gap = one.across(other.start)
            if abs(gap - width) > tolerance:
                continue
            a, b = one.along(other.start), one.along(other.end)
            low, high = max(0.0, min(a, b)), min(one.length, max(a, b))
            if high - low <= 3 * STRIP_INSET or not strip_in_metal(region, one, low, high, gap):
                continue
            lines.append((one.at(low, gap / 2), one.at(high, gap / 2), gap))
            one.covered.append((low, high))
            c, d = other.along(one.at(low)), other.along(one.at(high))
            other.covered.append((min(c, d), max(c, d)))
    return lines, sides


def unpaired(side):
    """Stretches of a side that face no edge, as (low, high) along it."""
    stretches = []
    reached = 0.0
    for low, high in sorted(side.covered):
        if low > reached:
            stretches.append((reached, low))
        reached = max(reached, high)
    if reached < side.length:
        stretches.append((reached, side.length))
    return stretches


def line_meet(a0, a1, b0, b1):
    """Where the line through a0, a1 meets the one through b0, b1, or None."""
    ux, uy = a1[0] - a0[0], a1[1] - a0[1]
    vx, vy = b1[0] - b0[0], b1[1] - b0[1]
    cross = ux * vy - uy * vx
    if abs(cross) <= 1e-9 * math.hypot(ux, uy) * math.hypot(vx, vy):
        return None
    t = ((b0[0] - a0[0]) * vy - (b0[1] - a0[1]) * vx) / cross
    return (a0[0] + t * ux, a0[1] + t * uy)


def off_line(point, a0, a1):
    ux, uy = a1[0] - a0[0], a1[1] - a0[1]
    return abs((point[0] - a0[0]) * uy - (point[1] - a0[1]) * ux) / math.hypot(ux, uy)


class Trace:
    """Centreline of one piece: vertices and the width of each stretch."""

    def __init__(self, vertices, widths):
        self.vertices, self.widths = vertices, widths

    def lengths(self):
        return [distance(p, q) for p, q in zip(self.vertices, self.vertices[1:])]

    def total(self):
        return sum(self.lengths())

    def project(self, point):
        """Nearest point of the trace as (distance, position along, foot)."""
        best = None
        start = 0.0
        for (p, q), length in zip(zip(self.vertices, self.vertices[1:]), self.lengths()):
            t = ((point[0] - p[0]) * (q[0] - p[0]) + (point[1] - p[1]) * (q[1] - p[1])) / (length * length)
            t = min(1.0, max(0.0, t))
            foot = (p[0] + t * (q[0] - p[0]), p[1] + t * (q[1] - p[1]))
            found = (distance(point, foot), start + t * length, foot)
            if best is None or found[0] < best[0]:
                best = found
            start += length
        return best

    def between(self, first, second):
        """Stretches (start, end, width) from position first to second."""
        low, high = min(first, second), max(first, second)
        stretches = []
        start = 0.0
        for (p, q), length, width in zip(zip(self.vertices, self.vertices[1:]), self.lengths(), self.widths):
            a, b = max(low, start), min(high, start + length)
            if b > a:
                ta, tb = (a - start) / length, (b - start) / length
                stretches.append(((p[0] + ta * (q[0] - p[0]), p[1] + ta * (q[1] - p[1])),
                                  (p[0] + tb * (q[0] - p[0]), p[1] + tb * (q[1] - p[1])), width))
            start += length
        if first > second:
            stretches = [(end, begin, width) for begin, end, width in reversed(stretches)]

        # A cut that falls within 1 nm of a corner leaves no sliver behind.
        kept = [stretch for stretch in stretches if distance(stretch[0], stretch[1]) >= 1.0]
        for index in range(1, len(kept)):
            kept[index] = (kept[index - 1][1], kept[index][1], kept[index][2])
        return kept


def piece_trace(flat, polygon, layer, width, tolerance, where):
    """Join the mid-lines of one piece into one trace, or fail naming the place."""
    lines, sides = mid_lines(polygon, width, tolerance)
    for side in sides:
        for low, high in unpaired(side):
            if high - low > width + tolerance:
                raise CheckError(f"{where}: {layer} edge at {um_point(flat, side.at((low + high) / 2))} runs"
                                 f" {flat.um(high - low):.2f} um with no facing edge at the trace width"
                                 f" {flat.um(width):.2f} um")
    if not lines:
        raise CheckError(f"{where}: {layer} at {points_um(flat, polygon.bbox().center())} has no mid-line"
                         f" at the trace width {flat.um(width):.2f} um")

    # ends of different mid-lines within a trace width are consecutive
    def end(key):
        index, which = key
        return lines[index][which]

    neighbour = {}
    for index in range(len(lines)):
        for which in (0, 1):
            near = {}
            for other in range(len(lines)):
                if other == index:
                    continue
                for side in (0, 1):
                    gap = distance(end((index, which)), end((other, side)))
                    if gap <= width and (other not in near or gap < near[other][0]):
                        near[other] = (gap, (other, side))
            if len(near) > 1:
                raise CheckError(f"{where}: {layer} branches at {um_point(flat, end((index, which)))}")
            neighbour[(index, which)] = next(iter(near.values()))[1] if near else None
    for key, other in neighbour.items():
        if other is not None and neighbour[other] != key:
            raise CheckError(f"{where}: {layer} branches at {um_point(flat, end(other))}")

    # walk from a free end
    free = [key for key, other in neighbour.items() if other is None]
    if not free:
        raise CheckError(f"{where}: {layer} at {points_um(flat, polygon.bbox().center())} closes a loop")
    order = []
    key = free[0]
    while True:
        index, which = key
        start, finish = lines[index][which], lines[index][1 - which]
        order.append((start, finish, lines[index][2]))
        key = neighbour[(index, 1 - which)]
        if key is None:
            break
    if len(order) != len(lines):
        ends = sorted(um_point(flat, end(key)) for key in free)
        raise CheckError(f"{where}: {layer} mid-line breaks, with free ends at {', '.join(ends)}")

    # consecutive mid-lines meet where their lines cross
    vertices = [order[0][0]]
    widths, senses = [], []
    for (a0, a1, wa), (b0, b1, _) in zip(order, order[1:]):
        meet = line_meet(a0, a1, b0, b1)
        if meet is None:
            if off_line(b0, a0, a1) <= tolerance:
                vertices.append(((a1[0] + b0[0]) / 2, (a1[1] + b0[1]) / 2))
                widths.append(wa)
                senses.append((a0, a1))
            else:
                vertices += [a1, b0]
                widths += [wa, width]
                senses += [(a0, a1), None]
            continue
        if distance(meet, a1) > width or distance(meet, b0) > width:
            raise CheckError(f"{where}: {layer} mid-lines at {um_point(flat, a1)} meet"
                             f" {flat.um(distance(meet, a1)):.2f} um away")
        vertices.append(meet)
        widths.append(wa)
        senses.append((a0, a1))
    vertices.append(order[-1][1])
    widths.append(order[-1][2])
    senses.append(order[-1][:2])

    # every stretch keeps the sense of its mid-line
    for p, q, sense in zip(vertices, vertices[1:], senses):
        if sense is None:
            continue
        a0, a1 = sense
        if (q[0] - p[0]) * (a1[0] - a0[0]) + (q[1] - p[1]) * (a1[1] - a0[1]) <= 0:
            raise CheckError(f"{where}: {layer} mid-lines fold back at {um_point(flat, p)}")
    return Trace(vertices, widths)


def boundary_cross(boundary, inside, outside):
    """Where the line from inside through outside meets the boundary nearest outside."""
    best = None
    for edge in boundary.each_edge():
        p, q = (float(edge.p1.x), float(edge.p1.y)), (float(edge.p2.x), float(edge.p2.y))
        meet = line_meet(inside, outside, p, q)
        if meet is None:
            continue
        t = ((meet[0] - p[0]) * (q[0] - p[0]) + (meet[1] - p[1]) * (q[1] - p[1])) / distance(p, q) ** 2
        if -1e-9 <= t <= 1 + 1e-9 and (best is None or distance(meet, outside) < distance(best, outside)):
            best = meet
    return best


def read_centreline(flat, boundary, pieces, reached, pairs, la, lb, width, where):
    """Centreline from the LA pin to the LB pin as (start, end, width, layer) in dbu."""
    tolerance = WIDTH_TOLERANCE_UM / flat.dbu
    traces = {index: piece_trace(flat, pieces[index][1], pieces[index][0], width, tolerance, where)
              for index in sorted(reached)}

    # ports: pin ends and TopVia2 joints, each at a position along its trace
    ports = {index: {} for index in traces}
    for label, pin in (("LA", la), ("LB", lb)):
        centre = pin.bbox().center()
        centre = (float(centre.x), float(centre.y))
        found = []
        for index, trace in traces.items():
            if not db.Region(pieces[index][1]).interacting(db.Region(pin)).count():
                continue
            for first in (True, False):
                tip = trace.vertices[0] if first else trace.vertices[-1]
                if distance(tip, centre) <= width:
                    found.append((index, first))
        if len(found) != 1:
            raise CheckError(f"{where}: {len(found)} trace ends at the {label} pin"
                             f" {um_point(flat, centre)}, expected 1")

        # the lead ends where it crosses the IND boundary
        index, first = found[0]
        trace = traces[index]
        inner, tip = (trace.vertices[1], trace.vertices[0]) if first else (trace.vertices[-2], trace.vertices[-1])
        cross = boundary_cross(boundary, inner, tip)
        if cross is None or distance(cross, tip) > width:
            raise CheckError(f"{where}: the {label} lead at {um_point(flat, tip)} does not cross the IND boundary")
        trace.vertices[0 if first else -1] = cross
        ports[index][(label, None)] = first

    joints = {}
    for (upper, lower), vias in pairs.items():
        box = vias.bbox()
        centre = ((box.left + box.right) / 2.0, (box.bottom + box.top) / 2.0)
        spread = max(box.width(), box.height())
        if spread > width + tolerance:
            raise CheckError(f"{where}: the TopVia2 joint at {um_point(flat, centre)} spreads over"
                             f" {flat.um(spread):.2f} um, more than one landing")
        feet = {}
        for index in (upper, lower):
            gap, place, foot = traces[index].project(centre)
            if gap > width / 2 + tolerance:
                raise CheckError(f"{where}: the TopVia2 joint at {um_point(flat, centre)} lies"
                                 f" {flat.um(gap):.2f} um off the {pieces[index][0]} mid-line")
            feet[index] = foot
            ports[index][("joint", (upper, lower))] = place
        if distance(feet[upper], feet[lower]) > tolerance:
            raise CheckError(f"{where}: the TopMetal2 and TopMetal1 mid-lines miss by"
                             f" {flat.um(distance(feet[upper], feet[lower])):.3f} um at the TopVia2 joint"
                             f" {um_point(flat, centre)}")
        joints[(upper, lower)] = centre

    def position(index, port):
        place = ports[index][port]
        if port[0] == "joint":
            return place
        return 0.0 if place else traces[index].total()

    # walk from LA to LB
    index = next(index for index, found in ports.items() if ("LA", None) in found)
    entry = ("LA", None)
    visited = []
    path = []
    while True:
        layer, polygon = pieces[index]
        trace = traces[index]
        if index in visited:
            raise CheckError(f"{where}: the trace returns to {layer} at {points_um(flat, polygon.bbox().center())}")
        visited.append(index)
        others = [port for port in ports[index] if port != entry]
        if len(others) != 1 or len(ports[index]) != 2:
            raise CheckError(f"{where}: {layer} at {points_um(flat, polygon.bbox().center())} joins"
                             f" {len(ports[index])} pins and TopVia2 joints, expected 2")
        leave = others[0]
        first, second = position(index, entry), position(index, leave)
        total = trace.total()
        tails = (first, total - second) if first <= second else (total - first, second)
        for port, tail in zip((entry, leave), tails):
            if port[0] == "joint" and tail > width + tolerance:
                raise CheckError(f"{where}: {layer} runs on {flat.um(tail):.2f} um past the TopVia2 joint"
                                 f" at {um_point(flat, joints[port[1]])}")
        stretches = trace.between(first, second)
        if path and stretches:
            start, end, stretch_width = stretches[0]
            stretches[0] = (path[-1][1], end, stretch_width)
        path += [(start, end, stretch_width, layer) for start, end, stretch_width in stretches]
        if leave[0] == "LB":
            break
        if leave[0] == "LA":
            raise CheckError(f"{where}: the trace from LA comes back to LA")
        upper, lower = leave[1]
        index = lower if index == upper else upper
        entry = leave
    missed = [index for index in traces if index not in visited]
    if missed:
        layer, polygon = pieces[missed[0]]
        raise CheckError(f"{where}: {layer} at {points_um(flat, polygon.bbox().center())} is off the traced path")

    # straight runs on one layer merged
    merged = []
    for start, end, stretch_width, layer in path:
        if merged:
            a0, a1, last_width, last = merged[-1]
            ux, uy = a1[0] - a0[0], a1[1] - a0[1]
            vx, vy = end[0] - start[0], end[1] - start[1]
            size = math.hypot(ux, uy) * math.hypot(vx, vy)
            if last == layer and abs(ux * vy - uy * vx) <= 1e-9 * size and ux * vx + uy * vy > 0:
                a, b = math.hypot(ux, uy), math.hypot(vx, vy)
                merged[-1] = (a0, end, (last_width * a + stretch_width * b) / (a + b), layer)
                continue
        merged.append((start, end, stretch_width, layer))
    return merged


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

    # A spiral whose centreline cannot be read keeps its other figures but no
    # path, so the extraction that needs the path stops on it.
    try:
        path = read_centreline(flat, boundary, pieces, reached, pairs, la[0], lb[0], width, where)
    except CheckError as error:
        failures.append(str(error))
        print(f"spiral {name:<16} centreline not read")
    else:
        digits = 5
        result["path"] = [[round(flat.um(start[0]), digits), round(flat.um(start[1]), digits),
                           round(flat.um(end[0]), digits), round(flat.um(end[1]), digits),
                           round(flat.um(stretch_width), digits), layer]
                          for start, end, stretch_width, layer in path]
        traced = flat.um(sum(distance(start, end) for start, end, _, _ in path))
        result["centreline_length"] = round(traced, 4)
        joints = sum(1 for one, two in zip(path, path[1:]) if one[3] != two[3])
        print(f"spiral {name:<16} centreline {len(path)} segments, {joints} layer changes,"
              f" length {traced:8.2f} um")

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
