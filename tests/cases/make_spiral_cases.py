#!/usr/bin/env python3
# ============================================================================
# make_spiral_cases.py    spiral and shield check cases from real cells
# ============================================================================
# Generates the test inputs at test time into --out (build/tests/checks):
# modified flat copies of spiral A, wrappers of A and B, and garbled files,
# or with --block, modified copies of the built block.

import argparse
import json
import math
import os
import sys

import klayout.db as db

TAN_22_5 = math.tan(math.radians(22.5))

L = {
    "activ": (1, 0), "psd": (14, 0), "cont": (6, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "ind": (27, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
    "topmetal1_text": (126, 25),
}

# via cut sides, um
CUTS = {"via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42}

LENGTH_LIMIT = 0.03
LENGTH_STEP  = 0.0005


def fail(message):
    sys.stderr.write(f"make_spiral_cases.py: error: {message}\n")
    sys.exit(2)


# ---------------------------------------------------------------- flat copies

class Flat:
    def __init__(self, gds, name):
        source = db.Layout()
        source.read(gds)
        if not source.has_cell(name):
            fail(f"no cell {name} in {gds}")
        with open(os.path.splitext(gds)[0] + ".json") as channel:
            self.facts = json.load(channel)
        self.layout = db.Layout()
        self.layout.dbu = source.dbu
        self.top = self.layout.create_cell(name)
        self.top.copy_tree(source.cell(name))
        self.top.flatten(-1, True)
        self.dbu = source.dbu

    def index(self, key):
        return self.layout.layer(*L[key])

    def region(self, key):
        return db.Region(self.top.shapes(self.index(key))).merged()

    def box(self, x0, y0, x1, y1):
        return db.Region(db.DBox(x0, y0, x1, y1).to_itype(self.dbu))

    def edit(self, key, region):
        shapes = self.top.shapes(self.index(key))
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(region)
        for text in texts:
            shapes.insert(text)

    def add(self, key, region):
        self.edit(key, self.region(key) + region)

    def remove(self, key, region):
        self.edit(key, self.region(key) - region)

    def label(self, key, text, x, y):
        self.top.shapes(self.index(key)).insert(db.DText(text, x, y))

    def write(self, folder, case):
        self.top.name = case
        self.layout.write(os.path.join(folder, case + ".gds"))


def um(flat, value):
    return value * flat.dbu


# ---------------------------------------------------------------- spiral faults

def outer_crossover(flat):
    ind = flat.region("ind")
    unders = [polygon for polygon in (flat.region("topmetal1") & ind).each_merged()]
    if not unders:
        fail("no TopMetal1 underpass in the spiral")
    return max(unders, key=lambda polygon: max(abs(polygon.bbox().top), abs(polygon.bbox().bottom)))


def tracks_beside(flat, x, y0, y1):
    line = db.Edges([db.Edge(x, y0, x, y1)])
    return sorted((min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y))
                  for edge in (line & flat.region("topmetal2")).merged().each())


def cross_straight(flat):
    """Outer crossover redrawn as two straight tracks, so the inner turns close on themselves."""
    under = outer_crossover(flat).bbox()
    step = int(round(0.5 / flat.dbu))
    left = tracks_beside(flat, under.left - step, under.bottom - step, under.top + step)
    right = tracks_beside(flat, under.right + step, under.bottom - step, under.top + step)
    if len(left) != 2 or left != right:
        fail(f"crossover tracks not found beside the underpass ({left} / {right})")
    window = db.Region(db.Box(under.left, left[0][0], under.right, left[1][1]))
    for key in ("topmetal2", "topmetal1", "topvia2"):
        flat.remove(key, window)
    for low, high in left:
        flat.add("topmetal2", db.Region(db.Box(under.left - step, low, under.right + step, high)))


def x_short(flat):
    """Outer underpass copied onto TopMetal2, so the crossing tracks short."""
    flat.add("topmetal2", db.Region(outer_crossover(flat)))


def turn_bridge(flat, first, reach, width):
    """TopMetal2 bridge width um wide across the gap between turn first and
    the next one, on the right side of the octagon, reach um into each turn."""
    w, s, d = flat.facts["w"], flat.facts["s"], flat.facts["d"]
    gap = d / 2 + first * w + (first - 1) * s
    flat.add("topmetal2", flat.box(gap - reach, -width / 2, gap + s + reach, width / 2))


def ring_m3_bridge(flat):
    """Metal3 strap across the ring gap, on Via2 to the Metal2 ring at each side."""
    gap = flat.facts["ring_gap"]
    y0, y1 = gap["y0"] + 1.0, gap["y1"] - 1.0
    left, right = gap["x0"] - 3.0, gap["x1"] + 3.0
    flat.add("metal3", flat.box(left, y0, right, y1))
    for x in (left, right - 2.0):
        flat.add("via2", flat.box(x + 0.9, y0 + 0.9, x + 1.09, y0 + 1.09))


def via_open(flat):
    """Every TopVia2 of one landing of the outer underpass removed."""
    under = outer_crossover(flat)
    vias = flat.region("topvia2").interacting(db.Region(under))
    middle = under.bbox().center().x
    flat.remove("topvia2", vias & db.Region(db.Box(under.bbox().left, under.bbox().bottom, middle, under.bbox().top)))


def feed(flat, length):
    """LA lead continued straight down so its piece outside IND is length um long."""
    facts = flat.facts
    bottom = um(flat, flat.region("ind").bbox().bottom)
    x, half = facts["la_end"]["x"], facts["lead_width"] / 2
    flat.add("topmetal2", flat.box(x - half, bottom - length, x + half, bottom))


def stray_piece(flat):
    flat.add("topmetal2", flat.box(-5.0, -5.0, 5.0, 5.0))


def stray_via(flat):
    x = -(flat.facts["dout"] - flat.facts["w"]) / 2
    flat.add("topvia2", flat.box(x - 0.45, -0.45, x + 0.45, 0.45))


def no_la_text(flat):
    shapes = flat.top.shapes(flat.layout.layer(27, 25))
    doomed = [shape for shape in shapes.each() if shape.is_text() and shape.text.string.upper() == "LA"]
    if not doomed:
        fail("no LA text on 27/25")
    for shape in doomed:
        shapes.erase(shape)


def feed_bent(flat, down, across):
    """LA lead continued down, then to the left, as an L of the lead width."""
    facts = flat.facts
    bottom = um(flat, flat.region("ind").bbox().bottom)
    x, width = facts["la_end"]["x"], facts["lead_width"]
    flat.add("topmetal2", flat.box(x - width / 2, bottom - down, x + width / 2, bottom))
    flat.add("topmetal2", flat.box(x - width / 2 - across, bottom - down, x + width / 2, bottom - down + width))


def snap_up(value, grid=5):
    return int(math.ceil(value / grid - 1e-9)) * grid


def octagon_nm(apothem, diagonal):
    """Octagon as layout/spiral.py draws it, from its apothem and diagonal in nm."""
    half = diagonal - apothem
    points = [(half, -apothem), (apothem, -half), (apothem, half), (half, apothem),
              (-half, apothem), (-apothem, half), (-apothem, -half), (-half, -apothem)]
    return db.Region(db.Polygon([db.Point(x, y) for x, y in points]))


def inner_turn(flat):
    """Apothems and diagonals of turn 1 in nm, as layout/spiral.py rounds them."""
    w, d = int(round(flat.facts["w"] * 1000)), int(round(flat.facts["d"] * 1000))
    a_in = d // 2
    k_in = snap_up(a_in * math.sqrt(2))
    return a_in, a_in + w, k_in, k_in + snap_up(w * math.sqrt(2))


def inner_window(flat):
    """Crossover window of the innermost underpass, open to its side of the spiral."""
    ind = flat.region("ind")
    unders = list((flat.region("topmetal1") & ind).each_merged())
    if not unders:
        fail("no TopMetal1 underpass in the spiral")
    box = min(unders, key=lambda polygon: min(abs(polygon.bbox().top), abs(polygon.bbox().bottom))).bbox()
    big = 4 * ind.bbox().height()
    if box.center().y > 0:
        return db.Region(db.Box(box.left, 0, box.right, big)), box
    return db.Region(db.Box(box.left, -big, box.right, 0)), box


def turn_wide(flat, extra):
    """Turn 1 drawn extra um wider on its inside, outside the crossover window."""
    a_in, _, k_in, _ = inner_turn(flat)
    grow = int(round(extra * 1000))
    band = octagon_nm(a_in, k_in) - octagon_nm(a_in - grow, k_in - snap_up(grow * math.sqrt(2)))
    window, _ = inner_window(flat)
    flat.add("topmetal2", band - window)


def turn_moved(flat, shift):
    """Turn 1 moved shift um to the right outside the crossover window, its
    ends lengthened to keep their joins at the window."""
    a_in, a_out, k_in, k_out = inner_turn(flat)
    step = int(round(shift * 1000))
    window, box = inner_window(flat)
    ring = (octagon_nm(a_out, k_out) - octagon_nm(a_in, k_in)) - window
    turn = flat.region("topmetal2") & ring
    flat.remove("topmetal2", turn)
    moved = turn.moved(step, 0)
    low, high = (a_in, a_out) if box.center().y > 0 else (-a_out, -a_in)
    for x in (box.left, box.right):
        moved += db.Region(db.Box(x, low, x + step, high))
    flat.add("topmetal2", moved)


def closed_length(facts):
    """Closed-form length with both leads, as the check reckons it."""
    w, s, d, n = facts["w"], facts["s"], facts["d"], facts["turns"]
    dout = d + 2 * n * w + 2 * (n - 1) * s
    closed = sum(8 * TAN_22_5 * (dout - w - 2 * (k - 1) * (w + s)) for k in range(1, n + 1))
    return closed + 2 * (facts["ind_margin"] + w / 2)


def length_stub(flat, excess):
    """Stub off the inner turn that brings the conductor length to excess over the closed form."""
    facts = flat.facts
    w, s, d = facts["w"], facts["s"], facts["d"]
    stub = (1 + excess) * closed_length(facts) - facts["path_length"]
    if stub <= 0 or stub > d - 2 * s:
        fail(f"no room for a {stub:.2f} um stub")
    flat.add("topmetal2", flat.box(-d / 2, -w / 2, -d / 2 + stub, w / 2))
    return stub


def length_detour(flat, excess):
    """U-shaped detour of the inner turn into the core, one trace wide, that
    brings the path length to excess over the closed form."""
    facts = flat.facts
    w, s, d = facts["w"], facts["s"], facts["d"]
    extra = (1 + excess) * closed_length(facts) - facts["path_length"]

    # The arms stand 2 w apart and each adds its reach to the path.
    reach, half = extra / 2, w
    if reach <= w or reach + w > d - 2 * s:
        fail(f"no room for a detour of {extra:.2f} um")
    inner = -d / 2
    flat.remove("topmetal2", flat.box(inner - w, -half, inner, half))
    flat.add("topmetal2", flat.box(inner, half, inner + reach, half + w))
    flat.add("topmetal2", flat.box(inner, -half - w, inner + reach, -half))
    flat.add("topmetal2", flat.box(inner + reach - w, -half - w, inner + reach, half + w))
    return extra


# ---------------------------------------------------------------- shield faults

def top_fingers(flat):
    ind = flat.region("ind")
    found = []
    for polygon in (flat.region("metal1") & ind).each_merged():
        box = polygon.bbox()
        centre = box.center()
        if centre.y > 0 and abs(centre.x) < centre.y * TAN_22_5 and box.height() > box.width():
            found.append(polygon)
    if len(found) < 10:
        fail(f"only {len(found)} fingers found in the top shield sector")
    return sorted(found, key=lambda polygon: polygon.bbox().center().x)


def finger_by_gap(flat):
    """Finger of the bottom sector next to the free slot under the ring gap."""
    ind = flat.region("ind")
    found = []
    for polygon in (flat.region("metal1") & ind).each_merged():
        box = polygon.bbox()
        centre = box.center()
        if centre.y < 0 and 0 < centre.x < -centre.y * TAN_22_5 and box.height() > box.width():
            found.append(polygon)
    if not found:
        fail("no fingers found in the bottom shield sector")
    flat.remove("metal1", db.Region(min(found, key=lambda polygon: polygon.bbox().center().x)))


def finger_missing(flat):
    fingers = top_fingers(flat)
    flat.remove("metal1", db.Region(fingers[len(fingers) // 2 + 3]))


def finger_end_missing(flat):
    fingers = [polygon for polygon in top_fingers(flat) if um(flat, polygon.bbox().height()) > 3.0]
    flat.remove("metal1", db.Region(fingers[0]))


def finger_narrow(flat, trim):
    fingers = top_fingers(flat)
    finger = fingers[len(fingers) // 2 + 3].bbox()
    cut = int(round(trim / flat.dbu))
    flat.remove("metal1", db.Region(db.Box(finger.right - cut, finger.bottom, finger.right, finger.top)))


RING_LAYERS = ("metal1", "via1", "metal2", "activ", "psd", "cont")


def ring_cut(flat):
    facts = flat.facts
    window = flat.box(-2.0, facts["ring_inner_apothem"] - 0.5, 2.0, facts["ring_outer_apothem"] + 0.5)
    for key in RING_LAYERS:
        flat.remove(key, window)


def top_wedge(flat, reach):
    half = reach * TAN_22_5
    wedge = db.DPolygon([db.DPoint(0, 0), db.DPoint(-half, reach), db.DPoint(half, reach)])
    return db.Region(wedge.to_itype(flat.dbu)) - flat.region("ind")


def ring_segment(flat):
    wedge = top_wedge(flat, flat.facts["ring_outer_apothem"] + 5.0)
    for key in RING_LAYERS:
        flat.remove(key, wedge)


def ring_metal_segment(flat):
    """Ring metal of the top segment removed, shield finger ends kept."""
    facts = flat.facts
    ind_top = max(y for x, y in facts["ind"])
    stubs = db.Region()
    for polygon in top_fingers(flat):
        box = polygon.bbox()
        if um(flat, box.top) > ind_top - 0.01:
            # fingers run 2 um into the ring, as layout/spiral.py draws them
            stubs += flat.box(um(flat, box.left), ind_top, um(flat, box.right), facts["ring_inner_apothem"] + 2.0)
    wedge = top_wedge(flat, facts["ring_outer_apothem"] + 5.0)
    for key in ("metal1", "via1", "metal2"):
        flat.remove(key, wedge)
    flat.add("metal1", stubs)


def ring_m2_missing(flat):
    for key in ("metal2", "via1"):
        flat.remove(key, flat.region(key))


def ties_into_gap(flat, reach):
    """Activ of the bottom tie strip drawn from the gap's left Metal1 edge reach um into the gap."""
    gap = flat.facts["ring_gap"]
    inner = flat.facts["ring_inner_apothem"]
    # tie strip 2 to 3 um outside the ring's inner edge, as layout/spiral.py draws it
    flat.add("activ", flat.box(gap["x0"] - 1.0, -(inner + 3.0), gap["x0"] + reach, -(inner + 2.0)))


def ring_closed(flat, layers=("metal1", "metal2")):
    gap = flat.facts["ring_gap"]
    bridge = flat.box(gap["x0"] - 0.5, gap["y0"], gap["x1"] + 0.5, gap["y1"])
    for key in layers:
        flat.add(key, bridge)


def cut_offset(flat, offset):
    """Metal2 ring cut moved along the bottom segment, so that the Metal1 cut's
    middle lies offset um anticlockwise of it, its Via1 cleared."""
    gap = flat.facts["ring_gap"]
    drawn = flat.box(gap["x0"], gap["y0"], gap["x1"], gap["y1"])
    moved = flat.box(gap["x0"] - offset, gap["y0"], gap["x1"] - offset, gap["y1"])
    flat.add("metal2", drawn - moved)
    for key in ("metal2", "via1"):
        flat.remove(key, moved)


def ring_cover(flat, present, layers=RING_LAYERS):
    """Ring gap widened to a wedge that leaves present of the bottom segment."""
    # The gap's sides are rays from the centre, so the fraction left is the
    # same at every radius across the ring band.
    reach = flat.facts["ring_outer_apothem"] + 5.0
    half = (1 - present) * reach * TAN_22_5
    wedge = db.DPolygon([db.DPoint(0, 0), db.DPoint(-half, -reach), db.DPoint(half, -reach)])
    for key in layers:
        flat.remove(key, db.Region(wedge.to_itype(flat.dbu)))


def ties_missing(flat):
    flat.remove("cont", top_wedge(flat, flat.facts["ring_outer_apothem"] + 5.0))


def ties_short(flat, fraction):
    """Activ of the top ring segment kept over fraction of the segment only."""
    facts = flat.facts
    radius = (facts["ring_inner_apothem"] + facts["ring_outer_apothem"]) / 2
    keep = fraction * radius * TAN_22_5
    cut = top_wedge(flat, facts["ring_outer_apothem"] + 5.0) - flat.box(-keep, 0, keep, 2 * radius)
    flat.remove("activ", cut)
    flat.remove("cont", cut)


# ---------------------------------------------------------------- ground pins and returns

def tower(flat, x, y, side):
    """Via stack from Metal2 to TopMetal1 on a square of side um centred at (x, y)."""
    half = side / 2
    for key in ("metal3", "metal4", "metal5"):
        flat.add(key, flat.box(x - half, y - half, x + half, y + half))
    for key, cut in CUTS.items():
        flat.add(key, flat.box(x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2))


def ground_tab(flat, x, tied, pin=True):
    """Metal2 tab below the ring at x, tied into the ring band or stopped 4 um
    short of it, with a via stack to a TopMetal1 pad and a GND pin on the pad."""
    outer = -flat.facts["ring_gap"]["y0"]
    inner = -flat.facts["ring_gap"]["y1"]
    y, half = -outer - 9.0, 2.95
    top = -inner - 1.5 if tied else -outer - 4.0
    flat.add("metal2", flat.box(x - half, y - half, x + half, top))
    tower(flat, x, y, 2 * half)
    flat.add("topmetal1", flat.box(x - half, y - half, x + half, y + half))
    if pin:
        flat.label("topmetal1_text", "GND", x, y)
    return y, half


def ground_pins(flat, ties, code=None):
    """GND pins left and right of the ring gap, the ring tied at the left one
    and, with ties 2, at the right one too; the cell turned by code."""
    gap = flat.facts["ring_gap"]
    ground_tab(flat, gap["x0"] - 6.0, True)
    ground_tab(flat, gap["x1"] + 6.0, ties == 2)
    if code is not None:
        flat.top.transform(db.Trans(code))


def ground_bridge(flat):
    """Ties on both sides of the ring gap joined by TopMetal1 under it, one GND pin."""
    gap = flat.facts["ring_gap"]
    left, right = gap["x0"] - 6.0, gap["x1"] + 6.0
    y, half = ground_tab(flat, left, True)
    ground_tab(flat, right, True, pin=False)
    flat.add("topmetal1", flat.box(left - half, y - half, right + half, y + half))


def ground_on_ring(flat):
    """GND pin on a small TopMetal1 pad over the top ring segment, with no via,
    so that every straight way out crosses the ring or the IND boundary."""
    radius = (flat.facts["ring_inner_apothem"] + flat.facts["ring_outer_apothem"]) / 2
    flat.add("topmetal1", flat.box(-0.5, radius - 0.5, 0.5, radius + 0.5))
    flat.label("topmetal1_text", "GND", 0.0, radius)


def ground_text_alone(flat):
    """GND text on the TopMetal1 text layer where no TopMetal1 is drawn."""
    gap = flat.facts["ring_gap"]
    flat.label("topmetal1_text", "GND", 0.0, gap["y0"] - 10.0)


def return_run(flat, down, across=0.0):
    """TopMetal1 return from a 4 um via stack on the ring band left of the gap:
    5 um wide, down um long from the stack's top edge, then across um to the
    left along its lower end, with a GND pin at the far end."""
    gap = flat.facts["ring_gap"]
    outer, inner = -gap["y0"], -gap["y1"]
    x, width = gap["x0"] - 6.0, 5.0
    top = -inner - 0.5
    tower(flat, x, -(inner + outer) / 2, 4.0)
    flat.add("topmetal1", flat.box(x - width / 2, top - down, x + width / 2, top))
    end = (x, top - down + width / 2)
    if across:
        flat.add("topmetal1", flat.box(x + width / 2 - across, top - down, x + width / 2, top - down + width))
        end = (x + width / 2 - across + width / 2, top - down + width / 2)
    flat.label("topmetal1_text", "GND", *end)


# ---------------------------------------------------------------- block copies

def block_cases(gds, out):
    """The built block with its pi-cell ring tied on the right of its cut as
    well, through the tower under the right GND pin."""
    place = os.path.splitext(gds)[0] + ".place.json"
    facts_path = os.path.splitext(gds)[0] + "_lp.json"
    for path in (gds, place, facts_path):
        if not os.path.exists(path):
            fail(f"{path} is missing, run make all")
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} holds {len(tops)} top cells")
    top = tops[0]
    with open(place) as channel:
        origin = json.load(channel)["instances"]["xlp"]
    with open(facts_path) as channel:
        outer = json.load(channel)["ring_outer_apothem"]

    labels = layout.find_layer(*L["topmetal1_text"])
    metal2 = layout.find_layer(*L["metal2"])
    if labels is None or metal2 is None:
        fail(f"{gds} holds no TopMetal1 text or no Metal2")
    pins = [text for text in db.Texts(top.begin_shapes_rec(labels)).each()
            if text.string == "GND" and text.position().x > origin[0] / layout.dbu]
    if len(pins) != 1:
        fail(f"{len(pins)} GND pins right of the pi-cell spiral, expected 1")
    towers = [polygon for polygon in db.Region(top.begin_shapes_rec(metal2)).merged().each()
              if polygon.inside(pins[0].position())]
    if not towers:
        fail("no Metal2 under the right GND pin")
    box = towers[0].bbox().to_dtype(layout.dbu)
    # 2.5 um into the ring band, as the left tie of lib/floorplan.tcl
    top.shapes(metal2).insert(db.DBox(box.left, box.bottom, box.right, origin[1] - outer + 2.5))
    top.name = "block_two_ties"
    layout.write(os.path.join(out, "block_two_ties.gds"))


# ---------------------------------------------------------------- wrapper layouts

class Wrapper:
    def __init__(self, sources):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cells = {}
        self.facts = {}
        for gds in sources:
            source = db.Layout()
            source.read(gds)
            with open(os.path.splitext(gds)[0] + ".json") as channel:
                facts = json.load(channel)
            name = facts["name"]
            cell = self.layout.create_cell(name)
            cell.copy_tree(source.cell(name))
            self.cells[name] = cell
            self.facts[name] = facts

    def write(self, folder, case, placements, straps=(), labels=(), pins=()):
        layout = self.layout
        top = layout.create_cell(case)
        for name, code, x, y in placements:
            top.insert(db.CellInstArray(self.cells[name].cell_index(),
                                        db.Trans(code, int(round(x / layout.dbu)), int(round(y / layout.dbu)))))
        for x0, y0, x1, y1 in straps:
            for key in ("metal1", "metal2"):
                top.shapes(layout.layer(*L[key])).insert(db.DBox(x0, y0, x1, y1))
        for text, x, y in labels:
            top.shapes(layout.layer(63, 0)).insert(db.DText(text, x, y))
        # GND pins on 1 um TopMetal1 pads
        for x, y in pins:
            top.shapes(layout.layer(*L["topmetal1"])).insert(db.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5))
            top.shapes(layout.layer(*L["topmetal1_text"])).insert(db.DText("GND", x, y))
        saved = db.SaveLayoutOptions()
        saved.clear_cells()
        saved.add_cell(top.cell_index())
        layout.write(os.path.join(folder, case + ".gds"), saved)
        layout.delete_cell(top.cell_index())


# ---------------------------------------------------------------- garbled files

def raw(folder, name, text):
    with open(os.path.join(folder, name), "w") as channel:
        channel.write(text)


# ---------------------------------------------------------------- main

def main(argv):
    parser = argparse.ArgumentParser(prog="make_spiral_cases.py")
    parser.add_argument("--a", help="GDS of spiral A (JSON beside it)")
    parser.add_argument("--b", help="GDS of spiral B (JSON beside it)")
    parser.add_argument("--block", help="GDS of the built block, instead of --a and --b")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    os.makedirs(options.out, exist_ok=True)
    out = options.out
    if options.block:
        block_cases(options.block, out)
        return 0
    if not (options.a and options.b):
        parser.error("--a and --b are required without --block")
    with open(os.path.splitext(options.a)[0] + ".json") as channel:
        a = json.load(channel)["name"]
    made = {}

    def case(name, change=None, *values):
        flat = Flat(options.a, a)
        if change:
            made[name] = change(flat, *values)
        flat.write(out, name)

    # spiral
    case("intact")
    case("cross_straight", cross_straight)
    case("via_open", via_open)
    case("x_short", x_short)
    case("turn_bridge", turn_bridge, 2, 2.0, 8.0)
    case("ring_m3_bridge", ring_m3_bridge)
    for length in (49.5, 50.0, 50.5):
        case(f"feed_{length:.1f}".replace(".", "p"), feed, length)
    case("feed_bent", feed_bent, 25.0, 20.0)
    case("stray_piece", stray_piece)
    case("stray_via", stray_via)
    case("no_la_text", no_la_text)
    case("length_under", length_detour, LENGTH_LIMIT - LENGTH_STEP)
    case("length_over", length_detour, LENGTH_LIMIT + LENGTH_STEP)
    case("stub", length_stub, 0.01)
    case("turn_wide", turn_wide, 1.0)
    case("turn_moved", turn_moved, 0.5)

    # shield and ring
    case("finger_missing", finger_missing)
    case("finger_end_missing", finger_end_missing)
    case("finger_by_gap", finger_by_gap)
    case("slot_0p04", finger_narrow, 0.04)
    case("slot_0p10", finger_narrow, 0.10)
    case("ring_cut", ring_cut)
    case("ring_segment", ring_segment)
    case("ring_metal_segment", ring_metal_segment)
    case("ring_m2_missing", ring_m2_missing)
    case("ring_closed", ring_closed)
    case("ring_m2_closed", ring_closed, ("metal2",))
    case("ring_cover_49", ring_cover, 0.49)
    case("ring_cover_51", ring_cover, 0.51)
    case("ring_m2_cover_49", ring_cover, 0.49, ("metal2", "via1"))
    case("ring_m2_cover_51", ring_cover, 0.51, ("metal2", "via1"))
    for offset in (0.045, 0.055, 10.0, 30.0):
        for sign, mark in ((1, "p"), (-1, "m")):
            case(f"ring_offset_{mark}{offset:g}".replace(".", "p"), cut_offset, sign * offset)
    case("ties_missing", ties_missing)
    case("ties_45", ties_short, 0.45)
    case("ties_gap_0p00", ties_into_gap, 0.0)
    case("ties_gap_0p10", ties_into_gap, 0.10)
    case("ties_bridge", ties_into_gap, 25.0)
    case("ties_55", ties_short, 0.55)

    # ground pins and returns
    case("gnd_two_ties", ground_pins, 2)
    for code, turn in ((db.Trans.R90, "r90"), (db.Trans.R180, "r180"), (db.Trans.R270, "r270")):
        case(f"gnd_two_ties_{turn}", ground_pins, 2, code)
    case("gnd_one_tie", ground_pins, 1)
    case("gnd_bridge", ground_bridge)
    case("gnd_on_ring", ground_on_ring)
    case("gnd_text_alone", ground_text_alone)
    for length in (49.5, 50.0, 50.5):
        case(f"return_{length:.1f}".replace(".", "p"), return_run, length)
    case("return_bent_across", return_run, 30.0, 45.0)
    case("return_bent_down", return_run, 45.0, 30.0)

    # wrappers
    wrapper = Wrapper([options.a, options.b])
    facts_a, facts_b = wrapper.facts[a], [facts for name, facts in wrapper.facts.items() if name != a][0]
    b = facts_b["name"]
    reach_a, reach_b = facts_a["ring_outer_apothem"], facts_b["ring_outer_apothem"]
    apart = reach_a + reach_b + 30.0
    wrapper.write(out, "pair", [(a, db.Trans.M90, 0, 0), (b, db.Trans.R90, apart, 0)], labels=[("l_pi", 0, 20)])
    wrapper.write(out, "turned", [(a, db.Trans.R180, 0, 0), (b, db.Trans.M45, 0, -apart)])
    gap = facts_a["ring_gap"]
    low, high = -apart + reach_b - 1.0, -reach_a + 1.0
    strap_left = (gap["x0"] - 6.0, low, gap["x0"] - 3.0, high)
    strap_right = (gap["x1"] + 3.0, low, gap["x1"] + 6.0, high)
    placed = [(a, db.Trans.R0, 0, 0), (b, db.Trans.R0, 0, -apart)]
    wrapper.write(out, "strap_one", placed, [strap_left])
    wrapper.write(out, "strap_two", placed, [strap_left, strap_right])

    # The strap between A and B blocks the way up from the pin, the
    # nearest edge, so the pin leaves through the bottom edge.
    side = [(a, db.Trans.R0, 0, 0), (b, db.Trans.R0, apart, 0)]
    strap = (reach_a - 8.0, 58.0, apart - reach_b + 8.0, 62.0)
    wrapper.write(out, "gnd_blocked", side, [strap], pins=[(reach_a + 15.0, 40.0)])

    # garbled layouts
    raw(out, "empty.gds", "")
    with open(os.path.join(out, "garbage.gds"), "wb") as channel:
        channel.write(bytes((index * 37 + 11) % 256 for index in range(4096)))
    with open(os.path.join(out, "intact.gds"), "rb") as channel:
        whole = channel.read()
    with open(os.path.join(out, "truncated.gds"), "wb") as channel:
        channel.write(whole[:len(whole) // 2])
    layout = db.Layout()
    cell = layout.create_cell("no_ind")
    cell.shapes(layout.layer(*L["topmetal2"])).insert(db.DBox(0, 0, 50, 8))
    layout.write(os.path.join(out, "no_ind.gds"))

    with open(os.path.join(out, "cases.json"), "w") as channel:
        json.dump({"a": a, "b": b, "stubs": {key: value for key, value in made.items() if value}}, channel, indent=2)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
