# ============================================================================
# shield.py    spiral shield fingers, ground ring and ring loop check
# ============================================================================

import math
import statistics
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"shield check FAIL: cannot import klayout.db ({error})")
    sys.exit(1)

import gds_input  # noqa: E402
from gds_input import LAYERS, METALS, CheckError, FlatLayers, Parser, load_layout  # noqa: E402

TAN_22_5 = math.tan(math.radians(22.5))

RING_PROBE_UM   = 40.0
JOIN_MARGIN_UM  = 5.0
JOIN_WIDTH_UM   = 1.0
CHANNEL_UM      = 0.1
RING_START_UM   = 10.0
GRID_SLACK_UM   = 0.05
MIN_COVER       = 0.5

# One box cuts the ring on both metals, so their gap middles may differ by the edge slack only.
CUT_OFFSET_UM   = 0.05

COMPASS = ["E", "NE", "N", "NW", "W", "SW", "S", "SE"]


class Flat(FlatLayers):
    def owner(self, boundary):
        labels = self.layout.find_layer(*LAYERS["text"])
        if labels is not None:
            for text in db.Texts(self.top.begin_shapes_rec(labels)).each():
                label = text.string.strip()
                if label and not label.lower().startswith("inductor") and boundary.inside(text.position()):
                    return label
        index = self.layout.find_layer(*LAYERS["ind"])
        shapes = self.top.begin_shapes_rec(index)
        target = db.Region(boundary)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_polygon() or shape.is_box() or shape.is_path():
                polygon = shape.polygon.transformed(shapes.trans())
                if db.Region(polygon).interacting(target).count():
                    return shapes.cell().name
            shapes.next()
        return self.top.name

    def dbu_of(self, um):
        return int(round(um / self.dbu))


# ---------------------------------------------------------------- octagon frame

class Octagon:
    """IND boundary of one spiral, with one frame per edge (edge at -y, centre at 0)."""

    def __init__(self, flat, boundary, where):
        points = list(boundary.each_point_hull())
        corners = []
        for index, point in enumerate(points):
            before = points[index - 1]
            after = points[(index + 1) % len(points)]
            cross = (point.x - before.x) * (after.y - point.y) - (point.y - before.y) * (after.x - point.x)
            if cross != 0:
                corners.append(point)
        if len(corners) != 8 or boundary.holes():
            raise CheckError(f"{where}: the IND boundary is not an octagon ({len(corners)} corners)")
        self.flat = flat
        dbu = flat.dbu
        box = boundary.bbox()
        self.centre = db.DPoint(box.center().x * dbu, box.center().y * dbu)
        corners = [db.DPoint(point.x * dbu, point.y * dbu) for point in corners]
        corners.sort(key=lambda point: math.atan2(point.y - self.centre.y, point.x - self.centre.x))
        self.frames = []
        self.sides = []
        apothems = []
        for index in range(8):
            first, second = corners[index], corners[(index + 1) % 8]
            middle = db.DPoint((first.x + second.x) / 2, (first.y + second.y) / 2)
            normal = math.degrees(math.atan2(middle.y - self.centre.y, middle.x - self.centre.x))
            apothems.append(middle.distance(self.centre))
            turn = db.DCplxTrans(1.0, -90.0 - normal, False, 0, 0)
            moved = turn * db.DPoint(self.centre.x, self.centre.y)
            frame = db.DCplxTrans(1.0, -90.0 - normal, False, -moved.x, -moved.y)
            self.frames.append(frame)
            self.sides.append(COMPASS[int(round(normal / 45.0)) % 8])
        self.apothem = statistics.median(apothems)

    def to_frame(self, region, index):
        whole = db.DCplxTrans(1.0 / self.flat.dbu) * self.frames[index] * db.DCplxTrans(self.flat.dbu)
        return region.transformed(db.ICplxTrans(whole))

    def from_frame(self, point, index):
        return self.frames[index].inverted() * point

    def region_um(self, shape):
        return db.Region(shape.to_itype(self.flat.dbu))


def spans_on_line(region, x0, y0, x1, y1, dbu):
    line = db.Edges([db.Edge(int(round(x0 / dbu)), int(round(y0 / dbu)), int(round(x1 / dbu)), int(round(y1 / dbu)))])
    found = []
    for edge in (line & region).merged().each():
        if x0 == x1:
            found.append((min(edge.p1.y, edge.p2.y) * dbu, max(edge.p1.y, edge.p2.y) * dbu))
        else:
            found.append((min(edge.p1.x, edge.p2.x) * dbu, max(edge.p1.x, edge.p2.x) * dbu))
    return sorted(found)


# ---------------------------------------------------------------- ring

def ring_band(octagon, metal):
    """Inner and outer apothem of the ring from radial probes at the quarter points."""
    dbu = octagon.flat.dbu
    edge = -octagon.apothem
    starts, ends = [], []
    for index in range(8):
        framed = octagon.to_frame(metal, index)
        for fraction in (-0.25, 0.25):
            x = fraction * 2 * octagon.apothem * TAN_22_5
            runs = spans_on_line(framed, x, edge - RING_PROBE_UM, x, edge + 1.0, dbu)
            runs = [(low, high) for low, high in runs if high > edge - RING_START_UM and low < edge]
            if runs:
                low, high = runs[-1]
                starts.append(-min(high, edge))
                ends.append(-low)
    if len(starts) < 8:
        return None
    return statistics.median(starts), statistics.median(ends)


def ring_gaps(octagon, metal, radius):
    """Present fraction per segment and the uncovered stretches of the ring centre line."""
    dbu = octagon.flat.dbu
    side = 2 * radius * TAN_22_5
    fractions = []
    gaps = []
    for index in range(8):
        framed = octagon.to_frame(metal, index)
        spans = spans_on_line(framed, -side / 2, -radius, side / 2, -radius, dbu)
        fractions.append(sum(high - low for low, high in spans) / side)
        position = -side / 2
        for low, high in spans + [(side / 2, side / 2)]:
            if low > position + GRID_SLACK_UM:
                gaps.append((index * side + position + side / 2, index * side + low + side / 2))
            position = max(position, high)
    merged = []
    for start, end in sorted(gaps):
        if merged and start <= merged[-1][1] + GRID_SLACK_UM:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    total = 8 * side
    if len(merged) > 1 and merged[0][0] <= GRID_SLACK_UM and merged[-1][1] >= total - GRID_SLACK_UM:
        head = merged.pop(0)
        tail = merged.pop()
        merged.append((tail[0], head[1] + total))
    return fractions, merged, side


def cut_offset(first, second, total):
    """Middle of gap first less that of gap second, anticlockwise along a ring centre line of length total."""
    offset = (first[0] + first[1] - second[0] - second[1]) / 2
    return (offset + total / 2) % total - total / 2


def merged_spans(spans):
    merged = []
    for low, high in sorted(spans):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def arc_in_frames(start, end, side):
    """Split an arc of the ring centre line into (segment, x0, x1) pieces."""
    pieces = []
    position = start
    while position < end - 1e-9:
        # (k + 1) * side // side gives k for some k, which would repeat the
        # same piece for ever
        index = int(math.floor(position / side + 1e-9))
        limit = min(end, (index + 1) * side)
        offset = index * side + side / 2
        pieces.append((index % 8, position - offset, limit - offset))
        position = limit
    return pieces


# ---------------------------------------------------------------- shield

def sector_fingers(octagon, shield):
    """Fingers of each sector projected onto its own edge, in um along the edge."""
    outer = octagon.apothem * TAN_22_5
    triangle = octagon.region_um(db.DPolygon([db.DPoint(0, 0), db.DPoint(-outer, -octagon.apothem),
                                              db.DPoint(outer, -octagon.apothem)]))
    dbu = octagon.flat.dbu
    scans = []
    for index in range(8):
        inside = octagon.to_frame(shield, index) & triangle
        spans = sorted((polygon.bbox().left * dbu, polygon.bbox().right * dbu) for polygon in inside.each_merged())
        scans.append(spans)
    return outer, scans


def check_shield(octagon, shield, free_slots, where, failures):
    """free_slots maps a sector to the (x0, x1) stretches in line with a ring gap."""
    half, scans = sector_fingers(octagon, shield)
    widths = [high - low for spans in scans for low, high in spans]
    steps = [(b_low + b_high - a_low - a_high) / 2
             for spans in scans for (a_low, a_high), (b_low, b_high) in zip(spans, spans[1:])]
    if max(len(spans) for spans in scans) < 4 or not steps:
        failures.append(f"{where}: no finger pattern found in the Metal1 shield")
        return None
    finger = statistics.median(widths)
    pitch = statistics.median(steps)
    slot = pitch - finger
    if finger > 0.25 * half or slot <= 0:
        failures.append(f"{where}: no finger pattern found in the Metal1 shield")
        return None
    ends = [value for spans in scans if spans for value in (spans[0][0] + half, half - spans[-1][1])]
    keep_out = min(ends)

    counts = []
    for index, spans in enumerate(scans):
        counts.append(len(spans))
        name = f"{where}: shield sector {octagon.sides[index]}"
        if not spans:
            failures.append(f"{name} has no fingers")
            continue
        allowed = free_slots.get(index, [])

        def in_free_slot(low, high):
            return any(low < free_high and high > free_low for free_low, free_high in allowed)

        def free_slot(low, high):
            reach = slot + GRID_SLACK_UM
            return any(low >= free_low - reach and high <= free_high + reach for free_low, free_high in allowed)

        # slots between fingers
        for (low, high), (next_low, _) in zip(spans, spans[1:]):
            if next_low - high > slot + GRID_SLACK_UM and not free_slot(high, next_low):
                failures.append(f"{name}: slot of {next_low - high:.3f} um at x {high:.2f}"
                                f" against the drawn {slot:.3f} um, finger missing")

        # lattice of a full sector
        whole = [(low + high) / 2 for low, high in spans if abs(high - low - finger) <= GRID_SLACK_UM]
        if not whole:
            failures.append(f"{name}: no finger of the drawn width {finger:.3f} um")
            continue
        anchor = min(whole, key=abs)
        first = math.ceil((-half + keep_out + finger / 2 - GRID_SLACK_UM - anchor) / pitch)
        last = math.floor((half - keep_out - finger / 2 + GRID_SLACK_UM - anchor) / pitch)
        missing = []
        for step in range(first, last + 1):
            centre = anchor + step * pitch
            low, high = centre - finger / 2, centre + finger / 2
            if in_free_slot(low, high):
                continue
            if not any(span_low < high and span_high > low for span_low, span_high in spans):
                missing.append(centre)
        if missing:
            failures.append(f"{name} holds {len(spans)} fingers, {len(missing)} short of a full sector"
                            f" (first gap at x {missing[0]:.2f})")
    return {"counts": counts, "finger": finger, "pitch": pitch}


# ---------------------------------------------------------------- ground loops

def ground_metal(flat, boundaries, pins):
    union = db.Region()
    for region in flat.ground_layers(boundaries, pins).values():
        union += region
    return union.merged()


def perimeter_position(outline, point):
    """Distance along the outline, anticlockwise from its lower left corner."""
    width, height = outline.width(), outline.height()
    if point.y == outline.bottom:
        return point.x - outline.left
    if point.x == outline.right:
        return width + point.y - outline.bottom
    if point.y == outline.top:
        return width + height + outline.right - point.x
    return 2 * width + height + outline.top - point.y


def perimeter_point(outline, position):
    width, height = outline.width(), outline.height()
    position %= 2 * (width + height)
    if position < width:
        return db.Point(outline.left + position, outline.bottom)
    if position < width + height:
        return db.Point(outline.right, outline.bottom + position - width)
    if position < 2 * width + height:
        return db.Point(outline.right - (position - width - height), outline.top)
    return db.Point(outline.left, outline.top - (position - 2 * width - height))


def frame_opening(exits, total):
    """Middle of the longest stretch of the perimeter between two exits."""
    exits = sorted(exits)
    stretches = [(exits[(index + 1) % len(exits)] - exits[index]) % total or total for index in range(len(exits))]
    longest = max(range(len(exits)), key=lambda index: stretches[index])
    return (exits[longest] + stretches[longest] // 2) % total


def pin_joins(flat, ground, boundaries, pins, failures):
    # The integrator's ground plane is modelled outside the block outline
    # (the top cell's bounding box). Each GND pin runs straight from its label
    # to the nearest edge whose channel crosses no IND boundary and no ground
    # metal but the pin's own polygon. A frame just outside the outline joins
    # the exits and is opened in the longest stretch between two of them, so
    # the plane itself closes no loop round the block.
    outline = flat.top.bbox()
    margin = flat.dbu_of(JOIN_MARGIN_UM)
    reach = margin + flat.dbu_of(JOIN_WIDTH_UM)
    half = max(1, flat.dbu_of(CHANNEL_UM) // 2)
    joins = db.Region()
    exits = []
    for key, point, polygon in pins:
        own = db.Region(polygon)
        name = dict(METALS)[key]
        where = f"({point.x * flat.dbu:.2f}, {point.y * flat.dbu:.2f})"
        ways = [
            ("left",   point.x - outline.left,   db.Point(outline.left, point.y),
             db.Box(outline.left - reach, point.y - half, point.x, point.y + half)),
            ("right",  outline.right - point.x,  db.Point(outline.right, point.y),
             db.Box(point.x, point.y - half, outline.right + reach, point.y + half)),
            ("bottom", point.y - outline.bottom, db.Point(point.x, outline.bottom),
             db.Box(point.x - half, outline.bottom - reach, point.x + half, point.y)),
            ("top",    outline.top - point.y,    db.Point(point.x, outline.top),
             db.Box(point.x - half, point.y, point.x + half, outline.top + reach)),
        ]
        chosen = None
        for side, distance, landing, channel in sorted(ways, key=lambda way: way[1]):
            beyond = db.Region(channel) - own
            if (beyond & (ground - own)).is_empty() and (beyond & boundaries).is_empty():
                chosen = side
                break
        if chosen is None:
            failures.append(f"GND pin on {name} at {where} reaches no edge of the block through a free channel")
            print(f"pin    GND {name:<12} at {where}  no free channel")
            continue
        print(f"pin    GND {name:<12} at {where}  to the {chosen} edge, {distance * flat.dbu:.2f} um")
        joins.insert(channel)
        exits.append(perimeter_position(outline, landing))
    if not exits:
        return joins

    frame = db.Region(outline.enlarged(reach, reach)) - db.Region(outline.enlarged(margin, margin))
    cut = perimeter_point(outline, frame_opening(exits, 2 * (outline.width() + outline.height())))
    frame -= db.Region(db.Box(cut.x - reach - 1, cut.y - reach - 1, cut.x + reach + 1, cut.y + reach + 1))
    return (joins + frame).merged()


def loops_round(region, centres):
    found = []
    for polygon in region.each_merged():
        for hole in range(polygon.holes()):
            contour = db.Polygon(list(polygon.each_point_hole(hole)))
            for name, centre in centres:
                if contour.inside(centre):
                    found.append(name)
    return found


# ---------------------------------------------------------------- one spiral

def check_one(flat, boundary, failures):
    name = flat.owner(boundary)
    box = boundary.bbox()
    where = f"spiral {name} at ({box.center().x * flat.dbu:.2f}, {box.center().y * flat.dbu:.2f})"
    octagon = Octagon(flat, boundary, where)
    region = db.Region(boundary)
    outside = {key: flat.region(key) - region for key in ("metal1", "metal2")}

    # ring segments and gaps
    # The shield fingers run into the ring on Metal1, so its edges are read
    # on Metal2, which holds the ring alone.
    band = ring_band(octagon, outside["metal2"])
    if band is None:
        failures.append(f"{where}: no Metal2 ground ring found round the IND boundary")
        return None
    inner, outer = band
    radius = (inner + outer) / 2
    gaps = {}
    for key, label in (("metal1", "Metal1"), ("metal2", "Metal2")):
        fractions, found, side = ring_gaps(octagon, outside[key], radius)
        gaps[key] = found
        for index, fraction in enumerate(fractions):
            if fraction < MIN_COVER:
                failures.append(f"{where}: {label} ring segment {octagon.sides[index]} missing ({100 * fraction:.0f} % present)")
        if not found:
            failures.append(f"{where}: {label} ring is closed (no gap)")
        elif len(found) > 1:
            failures.append(f"{where}: {label} ring has {len(found)} gaps, expected 1")
    first, second = gaps["metal1"], gaps["metal2"]
    offset_text = "-"
    if len(first) == 1 and len(second) == 1:
        offset = cut_offset(first[0], second[0], 8 * side)
        offset_text = f"{offset:+.3f}"
        if abs(offset) > CUT_OFFSET_UM:
            turn = "anticlockwise" if offset > 0 else "clockwise"
            failures.append(f"{where}: the Metal1 and Metal2 ring gaps are at different places, the Metal1"
                            f" middle {abs(offset):.3f} um {turn} of the Metal2 one ({CUT_OFFSET_UM:.3f} um allowed)")

    free_slots = {}
    places = []
    for start, end in first:
        pieces = arc_in_frames(start, end, side)
        for index, low, high in pieces:
            free_slots.setdefault(index, []).append((low, high))
        index, low, high = max(pieces, key=lambda piece: piece[2] - piece[1])
        middle = octagon.from_frame(db.DPoint((low + high) / 2, -radius), index)
        places.append(f"{end - start:.2f} um at ({middle.x:.2f}, {middle.y:.2f})")
    gap_text = ", ".join(places) or "none"

    # substrate ties under the ring
    tie = flat.region("activ") & flat.region("psd") & outside["metal1"]
    contacts = flat.region("cont").interacting(tie) & tie
    reach = outer + 1.0
    wedge = octagon.region_um(db.DPolygon([db.DPoint(0, 0), db.DPoint(-reach * TAN_22_5, -reach),
                                           db.DPoint(reach * TAN_22_5, -reach)]))
    ties = []
    for index in range(8):
        count = (octagon.to_frame(contacts, index) & wedge).count()
        strip = octagon.to_frame(tie, index) & wedge
        spans = merged_spans((polygon.bbox().left * flat.dbu, polygon.bbox().right * flat.dbu)
                             for polygon in strip.each_merged())
        cover = sum(high - low for low, high in spans) / side
        ties.append(f"{octagon.sides[index]} {count}/{100 * cover:.0f}%")
        if count == 0:
            failures.append(f"{where}: no substrate tie (Activ, pSD, Cont under ring Metal1) on ring segment {octagon.sides[index]}")
        elif cover < MIN_COVER:
            failures.append(f"{where}: substrate ties run along {100 * cover:.0f} % of ring segment {octagon.sides[index]}")
    # The gap is taken as the ring band less its Metal1, so a gap whose
    # sides are not parallel is followed at every radius.
    activ = flat.region("activ") - region
    for index, low, high in arc_in_frames(*first[0], side) if len(first) == 1 else []:
        band_box = octagon.region_um(db.DBox(low - 1.0, -outer, high + 1.0, -inner))
        gap = (band_box - octagon.to_frame(outside["metal1"], index)).sized(-int(round(GRID_SLACK_UM / flat.dbu)))
        if not (octagon.to_frame(activ, index) & gap).is_empty():
            failures.append(f"{where}: Activ of the substrate ties bridges the ring gap")

    # shield fingers and merged Metal1
    shield = check_shield(octagon, flat.region("metal1") & region, free_slots, where, failures)
    centre = box.center()
    if loops_round(flat.region("metal1").interacting(region), [(name, centre)]):
        failures.append(f"{where}: the merged Metal1 of ring and shield closes a loop round the spiral")

    counts = "-"
    if shield:
        counts = " ".join(f"{side} {count}" for side, count in zip(octagon.sides, shield["counts"]))
    detail = (f"  finger {shield['finger']:.3f}  pitch {shield['pitch']:.3f}"
              if shield else "")
    print(f"shield {name:<16} centre {centre.x * flat.dbu:9.2f} {centre.y * flat.dbu:9.2f}  fingers {counts}{detail}")
    print(f"ring   {name:<16} apothem {inner:7.2f} to {outer:7.2f}  gaps M1 {len(first)} M2 {len(second)}"
          f"  offset {offset_text}  gap {gap_text}  ties {'  '.join(ties)}")
    return name, centre


# ---------------------------------------------------------------- main

def run(arguments):
    parser = Parser(prog="shield.py", add_help=False)
    parser.add_argument("gds")
    parser.add_argument("--top")
    options = parser.parse_args(arguments)

    layout, top = load_layout(options.gds, options.top)
    flat = Flat(layout, top)
    boundaries = flat.region("ind")
    if boundaries.is_empty():
        raise CheckError(f"no IND boundary (27/0) in {top.name}")

    failures = []
    centres = []
    for boundary in boundaries.each_merged():
        found = check_one(flat, boundary, failures)
        if found:
            centres.append(found)

    # ground loops, then the same with every GND pin joined outside the block
    pins = flat.ground_pins()
    ground = ground_metal(flat, boundaries, pins)
    plain = loops_round(ground, centres)
    for name in plain:
        failures.append(f"ground metal closes a loop round spiral {name}")
    joined = loops_round((ground + pin_joins(flat, ground, boundaries, pins, failures)).merged(), centres)
    for name in joined:
        if joined.count(name) > plain.count(name):
            failures.append(f"ground metal closes a loop round spiral {name} with the {len(pins)} GND pins joined")
            plain.append(name)

    gds_input.report("shield", failures)


if __name__ == "__main__":
    sys.exit(gds_input.main("shield", run, sys.argv[1:]))
