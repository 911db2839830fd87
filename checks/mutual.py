# ============================================================================
# mutual.py    placed spiral mutuals from the drawn block
# ============================================================================

import json
import math
import re
import sys

try:
    import klayout.db as db
    import numpy as np
except ImportError as error:
    print(f"mutual check FAIL: cannot import {error.name} ({error})")
    sys.exit(1)

import gds_input  # noqa: E402
from gds_input import CheckError, FlatLayers, Parser, load_layout  # noqa: E402

# SG13G2 GDS layers read here
LAYERS = dict(gds_input.LAYERS)
LAYERS.update({
    "gatpoly": (5, 0),
    "polyres": (128, 0),
    "vmim":    (129, 0),
})

CONDUCTORS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
LABELLED   = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67,
              "topmetal1": 126, "topmetal2": 134}
PIN_DATATYPE   = 2
LABEL_DATATYPE = 25
SPIRAL_LAYERS  = {"TopMetal2": "topmetal2", "TopMetal1": "topmetal1"}

# cut layer, metal below, metal above, ohm per cut
VIAS = [
    ("via1",    "metal1",    "metal2",    9.0),
    ("via2",    "metal2",    "metal3",    9.0),
    ("via3",    "metal3",    "metal4",    9.0),
    ("via4",    "metal4",    "metal5",    9.0),
    ("topvia1", "metal5",    "topmetal1", 2.2),
    ("topvia2", "topmetal1", "topmetal2", 1.1),
]

# Sheet and via values are the targets of the SG13G2 Process Specification
# Rev. 1.2, sections 2.13 and 2.14. Heights are layer centres above the
# TopMetal1 bottom from the thicknesses of its section 2.16, um.
SHEET = {"metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088,
         "topmetal1": 0.018, "topmetal2": 0.011}
HEIGHT = {"metal1": -5.18, "metal2": -4.185, "metal3": -3.155, "metal4": -2.125, "metal5": -1.095,
          "topmetal1": 1.0, "topmetal2": 6.3, "poly": -5.95}

RF_LABELS    = ("RF_IN", "RF_OUT")
GROUND_LABEL = "GND"

# pair names as the extraction writes them, and the spiral each RF port feeds
PAIRS = ["xlp_xln1", "xlp_xln2", "xln1_xln2"]
NGD_NAMES = {"RF_IN": "xln1", "RF_OUT": "xln2"}

# DC grid of the feed and return metal, um
GRID_UM = 0.5

# Core path pieces: filaments across the width and the longest piece along.
CORE_FILAMENTS = 5
CORE_STEP_UM   = 1.0

# Grid currents are summed into cells of this side before the double sum, um.
BLOCK_UM = 1.0

# cuts within this gap belong to one via array, um
ARRAY_GAP_UM = 1.5

CG_LIMIT    = 40000
CG_RESIDUAL = 1.0e-10

# Largest difference of a netlist mutual from the drawn one: a share of the
# drawn value plus a floor for the small NGD-to-NGD pair, henry.
TOLERANCE       = 0.03
TOLERANCE_FLOOR = 0.3e-12

# mu0/4pi with lengths in um and currents in A, henry
SCALE = 1.0e-13

# The two NGD returns share the joined ground metal, so elements of both
# can coincide. Pairs closer than the geometric mean distance of a grid
# block from itself (0.447 of its side) are taken at that distance.
CLOSEST_UM = 0.447 * BLOCK_UM


class Flat(FlatLayers):
    layers = LAYERS

    def texts(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return []
        return list(db.Texts(self.top.begin_shapes_rec(index)).each())

    def shapes(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def um(self, value):
        return value * self.dbu

    def at(self, point):
        return f"({self.um(point.x):.2f}, {self.um(point.y):.2f})"


# ---------------------------------------------------------------- drawn nets

class Piece:
    def __init__(self, index, layer, polygon):
        self.index, self.layer, self.polygon = index, layer, polygon
        self.region = db.Region(polygon)


class Link:
    """One via array between two pieces."""

    def __init__(self, kind, lower, upper, cuts):
        self.kind, self.lower, self.upper, self.cuts = kind, lower, upper, cuts


class Terminal:
    """Where a section's current enters or leaves: a region on one piece."""

    def __init__(self, piece, region, what):
        self.piece, self.region, self.what = piece, region, what


class Drawn:
    def __init__(self, flat):
        self.flat = flat
        self.boundaries = flat.region("ind")
        if self.boundaries.is_empty():
            raise CheckError(f"no IND boundary (27/0) in {flat.top.name}")

        # metal outside the spirals, one piece a merged polygon
        self.pieces = []
        for layer in CONDUCTORS:
            for polygon in (flat.region(layer) - self.boundaries).each_merged():
                self.pieces.append(Piece(len(self.pieces), layer, polygon))
        self.on_layer = {layer: [p for p in self.pieces if p.layer == layer] for layer in CONDUCTORS}

        # via arrays, each joining the pieces that its cuts land on
        self.links = []
        gap = int(round(ARRAY_GAP_UM / flat.dbu / 2))
        for kind, below, above, _ in VIAS:
            cuts = flat.region(kind) - self.boundaries
            if cuts.is_empty():
                continue
            for group in cuts.sized(gap).merged().each():
                array = cuts.interacting(db.Region(group))
                for lower in self.on_layer[below]:
                    landed = array & lower.region
                    if landed.is_empty():
                        continue
                    for upper in self.on_layer[above]:
                        joined = landed & upper.region
                        if not joined.is_empty():
                            self.links.append(Link(kind, lower, upper, array.interacting(joined)))

        # nets joined by metal and vias
        parent = list(range(len(self.pieces)))

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        for link in self.links:
            parent[root(link.lower.index)] = root(link.upper.index)
        self.net = [root(p.index) for p in self.pieces]

    def piece_at(self, layer, point, what):
        for piece in self.on_layer[layer]:
            if piece.polygon.inside(point):
                return piece
        raise CheckError(f"{what} at {self.flat.at(point)} lies on no {layer} outside the spirals")

    def members(self, net):
        return [p for p in self.pieces if self.net[p.index] == net]

    # ------------------------------------------------------------ labels

    def labels(self):
        """Port labels on the metals as {text: [(piece, point, pin region)]}."""
        found = {}
        for layer, number in LABELLED.items():
            pins = self.flat.shapes(number, PIN_DATATYPE)
            for datatype in (0, LABEL_DATATYPE):
                for text in self.flat.texts(number, datatype):
                    name = text.string.strip().upper()
                    if name not in RF_LABELS and name != GROUND_LABEL:
                        continue
                    point = text.position()
                    piece = self.piece_at(layer, point, f"label {name}")
                    if any(other is piece and seen == point for other, seen, _ in found.get(name, [])):
                        continue
                    pin = db.Region([pin for pin in pins.each() if pin.inside(point)])
                    if pin.is_empty():
                        half = int(round(GRID_UM / self.flat.dbu))
                        pin = db.Region(db.Box(point.x - half, point.y - half, point.x + half, point.y + half))
                    found.setdefault(name, []).append((piece, point, pin & piece.region))
        for name in RF_LABELS:
            if name not in found:
                raise CheckError(f"no {name} label on any metal of {self.flat.top.name}")
            if len(found[name]) != 1:
                raise CheckError(f"{len(found[name])} {name} labels, expected 1")
        if GROUND_LABEL not in found:
            raise CheckError(f"no {GROUND_LABEL} label on any metal of {self.flat.top.name}")
        return found

    # ------------------------------------------------------------ devices

    def capacitors(self):
        """cap_cmim plates: top terminal on TopMetal1 at the Vmim cuts, bottom on Metal5."""
        found = []
        vmim = self.flat.region("vmim")
        for plate in self.flat.region("mim").each_merged():
            area = db.Region(plate)
            where = self.flat.at(plate.bbox().center())
            cuts = vmim & area
            tops = [p for p in self.on_layer["topmetal1"] if not (p.region & cuts).is_empty()]
            bottoms = [p for p in self.on_layer["metal5"] if not (p.region & area).is_empty()]
            if len(tops) != 1 or len(bottoms) != 1:
                raise CheckError(f"MIM plate at {where} joins {len(tops)} TopMetal1 and {len(bottoms)}"
                                 f" Metal5 pieces, expected 1 and 1")
            found.append({"kind": "cap_cmim", "where": where,
                          "ends": [Terminal(tops[0], cuts, f"cap_cmim top at {where}"),
                                   Terminal(bottoms[0], area & bottoms[0].region, f"cap_cmim bottom at {where}")],
                          "element": None})
        return found

    def resistors(self):
        """rppd bodies: a Metal1 terminal at the contacts of each head, and the body as one ribbon."""
        found = []
        poly = (self.flat.region("gatpoly") + self.flat.region("polyres")).merged()
        bodies = self.flat.region("polyres")
        contacts = self.flat.region("cont")
        for body in bodies.each_merged():
            where = self.flat.at(body.bbox().center())
            strip = poly.interacting(db.Region(body))
            heads = list((strip - bodies).each_merged())
            if len(heads) != 2:
                raise CheckError(f"rppd body at {where} has {len(heads)} poly heads, expected 2")
            ends = []
            for head in heads:
                cuts = contacts & db.Region(head)
                metal = [p for p in self.on_layer["metal1"] if not (p.region & cuts).is_empty()]
                if cuts.is_empty() or len(metal) != 1:
                    raise CheckError(f"rppd head at {self.flat.at(head.bbox().center())} reaches"
                                     f" {len(metal)} Metal1 pieces through its contacts, expected 1")
                ends.append(Terminal(metal[0], cuts, f"rppd head at {self.flat.at(head.bbox().center())}"))
            found.append({"kind": "rppd", "where": where, "ends": ends, "element": (body.bbox(), "poly")})
        return found

    # ------------------------------------------------------------ spirals

    def spiral_pins(self):
        pins = self.flat.region("ind_pin")
        texts = [(t.string.strip().upper(), t.position()) for t in self.flat.texts(*LAYERS["ind_text"])]
        spirals = []
        for boundary in self.boundaries.each_merged():
            where = self.flat.at(boundary.bbox().center())
            near = db.Region(boundary).sized(int(round(1.0 / self.flat.dbu)))
            found = {}
            for label in ("LA", "LB"):
                hits = [pin for pin in pins.interacting(near).each()
                        if any(name == label and pin.inside(point) for name, point in texts)]
                if len(hits) != 1:
                    raise CheckError(f"spiral at {where}: {len(hits)} {label} pins, expected 1")
                pin = db.Region(hits[0])
                metal = [p for p in self.pieces if not (p.region & pin).is_empty()]
                nets = {self.net[p.index] for p in metal}
                if len(nets) != 1:
                    raise CheckError(f"spiral at {where}: the {label} pin meets {len(nets)} nets outside"
                                     f" the boundary, expected 1")
                found[label] = (hits[0], [Terminal(p, pin & p.region, f"{label} pin of the spiral at {where}")
                                          for p in metal])
            spirals.append({"boundary": boundary, "where": where, "pins": found})
        return spirals


# ---------------------------------------------------------------- DC sections

def relevant(drawn, pieces, links, ends):
    """Pieces that can carry the section's current: those not hanging off a
    single via array with no terminal beyond it."""
    kept = set(p.index for p in pieces)
    ends = set(ends)
    edges = [(link.lower.index, link.upper.index) for link in links
             if link.lower.index in kept and link.upper.index in kept]

    def reach(start, skip):
        seen = {start}
        todo = [start]
        while todo:
            node = todo.pop()
            for number, (a, b) in enumerate(edges):
                if number == skip:
                    continue
                for here, there in ((a, b), (b, a)):
                    if here == node and there not in seen:
                        seen.add(there)
                        todo.append(there)
        return seen

    dropped = set()
    for number, (a, b) in enumerate(edges):
        side = reach(a, number)
        if b in side:
            continue
        for start in (a, b):
            part = reach(start, number) if start == b else side
            if not part & ends:
                dropped |= part
    return [drawn.pieces[index] for index in sorted(kept - dropped)]


class Grid:
    """Cells of the section's metal, one layer a plane, on a common raster."""

    def __init__(self, flat, pieces, step):
        self.flat = flat
        self.step = int(round(step / flat.dbu))
        box = db.Box()
        for piece in pieces:
            box += piece.polygon.bbox()
        self.x0 = box.left - (box.left % self.step) - self.step
        self.y0 = box.bottom - (box.bottom % self.step) - self.step
        self.nx = (box.right - self.x0) // self.step + 2
        self.ny = (box.top - self.y0) // self.step + 2
        self.layers = sorted({p.layer for p in pieces}, key=CONDUCTORS.index)
        self.index = {}
        count = 0
        for layer in self.layers:
            region = db.Region()
            for piece in pieces:
                if piece.layer == layer:
                    region.insert(piece.polygon)
            inside = self.area(region) >= 0.5 * self.step * self.step
            numbers = np.full(inside.shape, -1, dtype=np.int64)
            numbers[inside] = np.arange(count, count + inside.sum())
            count += int(inside.sum())
            self.index[layer] = numbers
        self.count = count

    def area(self, region):
        raster = region.rasterize(db.Point(self.x0, self.y0), db.Vector(self.step, self.step), self.nx, self.ny)
        return np.array(raster, dtype=float).reshape(self.ny, self.nx)

    def weights(self, layer, region):
        """Share of a region's area on each cell of the layer, as (cells, weights)."""
        covered = self.area(region)
        numbers = self.index[layer]
        mask = (numbers >= 0) & (covered > 0.0)
        return numbers[mask], covered[mask]

    def centre(self, row, column):
        return (self.flat.um(self.x0 + (column + 0.5) * self.step), self.flat.um(self.y0 + (row + 0.5) * self.step))


def cg_solve(count, first, second, conductance, injection, pinned):
    """Node voltages of a resistor network with a unit current in and out."""
    diagonal = np.bincount(first, conductance, count) + np.bincount(second, conductance, count)
    diagonal[pinned] = 1.0

    def apply(vector):
        flow = conductance * (vector[first] - vector[second])
        result = np.bincount(first, flow, count) - np.bincount(second, flow, count)
        result[pinned] = vector[pinned]
        return result

    rhs = injection.copy()
    rhs[pinned] = 0.0
    voltage = np.zeros(count)
    residual = rhs.copy()
    z = residual / diagonal
    direction = z.copy()
    rz = residual @ z
    limit = CG_RESIDUAL * math.sqrt(rhs @ rhs)
    for _ in range(CG_LIMIT):
        product = apply(direction)
        alpha = rz / (direction @ product)
        voltage += alpha * direction
        residual -= alpha * product
        if math.sqrt(residual @ residual) <= limit:
            return voltage
        z = residual / diagonal
        rz_next = residual @ z
        direction = z + (rz_next / rz) * direction
        rz = rz_next
    raise CheckError(f"the DC solve of {count} cells did not converge in {CG_LIMIT} steps")


def section_elements(drawn, source, sink, what):
    """Current elements (x, y, z, dx, dy) in um and A um of one unit-current
    section from source to sink over the drawn metal of one net."""
    flat = drawn.flat
    net = drawn.net[source.piece.index]
    if drawn.net[sink.piece.index] != net:
        raise CheckError(f"{what}: {source.what} and {sink.what} are on different nets")
    pieces = relevant(drawn, drawn.members(net), drawn.links, [source.piece.index, sink.piece.index])
    grid = Grid(flat, pieces, GRID_UM)
    kept = {p.index for p in pieces}

    # in-plane neighbours, conductance 1/sheet per square cell
    first, second, conductance = [], [], []
    for layer in grid.layers:
        numbers = grid.index[layer]
        for a, b in ((numbers[:, :-1], numbers[:, 1:]), (numbers[:-1, :], numbers[1:, :])):
            both = (a >= 0) & (b >= 0)
            first.append(a[both])
            second.append(b[both])
            conductance.append(np.full(int(both.sum()), 1.0 / SHEET[layer]))
    planar = sum(len(part) for part in first)

    # via cuts, their conductance spread over the cells they cover
    for link in drawn.links:
        if link.lower.index not in kept or link.upper.index not in kept:
            continue
        cuts = link.cuts & link.lower.region & link.upper.region
        ohm = next(value for kind, _, _, value in VIAS if kind == link.kind)
        per_area = cuts.count() / (ohm * cuts.area())
        covered = grid.area(cuts)
        below, above = grid.index[link.lower.layer], grid.index[link.upper.layer]
        mask = (covered > 0.0) & (below >= 0) & (above >= 0)
        first.append(below[mask])
        second.append(above[mask])
        conductance.append(covered[mask] * per_area)
    first = np.concatenate(first)
    second = np.concatenate(second)
    conductance = np.concatenate(conductance)

    # unit current in at the source and out at the sink
    injection = np.zeros(grid.count)
    pinned = None
    for terminal, sign in ((source, 1.0), (sink, -1.0)):
        cells, weights = grid.weights(terminal.piece.layer, terminal.region)
        if not len(cells):
            raise CheckError(f"{what}: {terminal.what} covers no cell of the {GRID_UM} um grid")
        np.add.at(injection, cells, sign * weights / weights.sum())
        if sign < 0:
            pinned = cells[np.argmax(weights)]

    # both terminals on one connected set of cells
    parent = np.arange(grid.count)

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in zip(first.tolist(), second.tolist()):
        ra, rb = root(a), root(b)
        if ra != rb:
            parent[ra] = rb
    groups = {root(int(cell)) for cell in np.nonzero(injection)[0]}
    if len(groups) != 1:
        raise CheckError(f"{what}: the drawn metal from {source.what} to {sink.what} breaks on the"
                         f" {GRID_UM} um grid")

    voltage = cg_solve(grid.count, first, second, conductance, injection, pinned)

    # in-plane edge currents as elements at the edge midpoints
    elements = []
    step = flat.um(grid.step)
    flow = conductance[:planar] * (voltage[first[:planar]] - voltage[second[:planar]])
    position = {}
    for layer in grid.layers:
        rows, columns = np.nonzero(grid.index[layer] >= 0)
        numbers = grid.index[layer][rows, columns]
        for number, row, column in zip(numbers.tolist(), rows.tolist(), columns.tolist()):
            position[number] = (layer, row, column)
    for a, b, current in zip(first[:planar].tolist(), second[:planar].tolist(), flow.tolist()):
        if abs(current) < 1.0e-9:
            continue
        layer, row, column = position[a]
        _, row_b, column_b = position[b]
        x, y = grid.centre(row, column)
        if column_b != column:
            elements.append((x + step / 2, y, HEIGHT[layer], current * step, 0.0))
        else:
            elements.append((x, y + step / 2, HEIGHT[layer], 0.0, current * step))
    return np.array(elements).reshape(-1, 5)


def lumped(elements, block):
    """Elements summed into square cells per height, each placed at the
    current-weighted centre of its members."""
    if not len(elements):
        return elements
    keys = np.stack([np.floor(elements[:, 0] / block), np.floor(elements[:, 1] / block), elements[:, 2]], axis=1)
    _, group = np.unique(keys, axis=0, return_inverse=True)
    group = group.ravel()
    count = group.max() + 1
    weight = np.hypot(elements[:, 3], elements[:, 4])
    total = np.bincount(group, weight, count)
    result = np.zeros((count, 5))
    for column in (0, 1, 2):
        result[:, column] = np.bincount(group, weight * elements[:, column], count) / np.where(total > 0, total, 1.0)
    result[:, 3] = np.bincount(group, elements[:, 3], count)
    result[:, 4] = np.bincount(group, elements[:, 4], count)
    return result[total > 0]


def ribbon(x0, y0, x1, y1, width, z, filaments, step):
    """Elements of a straight ribbon carrying 1 A from (x0, y0) to (x1, y1)."""
    length = math.hypot(x1 - x0, y1 - y0)
    ux, uy = (x1 - x0) / length, (y1 - y0) / length
    parts = max(1, int(math.ceil(length / step)))
    along = (np.arange(parts) + 0.5) / parts * length
    across = (np.arange(filaments) + 0.5) / filaments * width - width / 2
    a, c = np.meshgrid(along, across)
    a, c = a.ravel(), c.ravel()
    share = length / parts / filaments
    return np.stack([x0 + a * ux - c * uy, y0 + a * uy + c * ux, np.full(a.shape, z),
                     np.full(a.shape, share * ux), np.full(a.shape, share * uy)], axis=1)


def neumann(one, two):
    """Double sum of (dl1 . dl2)/r over two element sets, henry."""
    total = 0.0
    for start in range(0, len(one), 512):
        a = one[start:start + 512]
        dx = a[:, None, 0] - two[None, :, 0]
        dy = a[:, None, 1] - two[None, :, 1]
        dz = a[:, None, 2] - two[None, :, 2]
        distance = np.maximum(np.sqrt(dx * dx + dy * dy + dz * dz), CLOSEST_UM)
        dot = a[:, None, 3] * two[None, :, 3] + a[:, None, 4] * two[None, :, 4]
        total += float((dot / distance).sum())
    return SCALE * total


# ---------------------------------------------------------------- spiral cores

def read_cores(path):
    try:
        with open(path) as channel:
            data = json.load(channel)
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        raise CheckError(f"{path} is not JSON: {error}")
    spirals = data.get("spirals") if isinstance(data, dict) else None
    if not isinstance(spirals, list) or not spirals:
        raise CheckError(f"{path} holds no spirals")
    cores = []
    for spiral in spirals:
        try:
            cx, cy = (float(value) for value in spiral["centre"])
            path_items = spiral["path"]
            segments = [(float(a), float(b), float(c), float(d), float(w), str(layer))
                        for a, b, c, d, w, layer in path_items]
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"{path}: the spiral {spiral.get('name', '?') if isinstance(spiral, dict) else '?'}"
                             f" holds no readable centre and centreline path")
        if not segments:
            raise CheckError(f"{path}: the spiral at ({cx:.2f}, {cy:.2f}) has an empty path")
        for segment in segments:
            if segment[5] not in SPIRAL_LAYERS:
                raise CheckError(f"{path}: the spiral at ({cx:.2f}, {cy:.2f}) has a segment on {segment[5]}")
        cores.append(((cx, cy), segments))
    return cores


def core_elements(segments):
    parts = []
    for x0, y0, x1, y1, width, layer in segments:
        if math.hypot(x1 - x0, y1 - y0) < 1.0e-3:
            continue
        parts.append(ribbon(x0, y0, x1, y1, width, HEIGHT[SPIRAL_LAYERS[layer]], CORE_FILAMENTS, CORE_STEP_UM))
    return np.concatenate(parts)


# ---------------------------------------------------------------- branches

def nearest(flat, point, candidates):
    return min(candidates, key=lambda item: math.hypot(item[1].x - point.x, item[1].y - point.y))


def branches(flat, drawn, cores):
    labels = drawn.labels()
    spirals = drawn.spiral_pins()
    devices = drawn.capacitors() + drawn.resistors()
    ground = {drawn.net[piece.index] for piece, _, _ in labels[GROUND_LABEL]}
    rf = {name: labels[name][0] for name in RF_LABELS}

    # each spiral's core, matched by the centre of its boundary
    for spiral in spirals:
        centre = spiral["boundary"].bbox().center()
        cx, cy = flat.um(centre.x), flat.um(centre.y)
        matched = [segments for (x, y), segments in cores if math.hypot(x - cx, y - cy) < 1.0]
        if len(matched) != 1:
            raise CheckError(f"spiral at {spiral['where']}: {len(matched)} centreline paths in the spiral facts,"
                             f" expected 1")
        segments = matched[0]
        for label, point, end in (("LA", segments[0][:2], True), ("LB", segments[-1][2:4], False)):
            pin = spiral["pins"][label][0].bbox().center()
            gap = math.hypot(point[0] - flat.um(pin.x), point[1] - flat.um(pin.y))
            if gap > segments[0 if end else -1][4]:
                raise CheckError(f"spiral at {spiral['where']}: the centreline {'starts' if end else 'ends'}"
                                 f" {gap:.2f} um from its {label} pin")
        spiral["core"] = segments

    def net_of(spiral, label):
        return drawn.net[spiral["pins"][label][1][0].piece.index]

    # the pi-cell spiral runs from RF_IN to RF_OUT
    named = {}
    rf_net = {name: drawn.net[rf[name][0].index] for name in RF_LABELS}
    for spiral in spirals:
        if net_of(spiral, "LA") == rf_net["RF_IN"] and net_of(spiral, "LB") == rf_net["RF_OUT"]:
            if "xlp" in named:
                raise CheckError("two spirals run from RF_IN to RF_OUT")
            named["xlp"] = spiral
    if "xlp" not in named:
        raise CheckError("no spiral runs from RF_IN to RF_OUT")

    # Each NGD spiral is fed from one RF label through the devices of its
    # branch, never through ground, and returns from LB to ground.
    result = {"xlp": core_elements(named["xlp"]["core"])}
    report = [f"spiral xlp   at {named['xlp']['where']}, RF_IN to RF_OUT, core only"]
    for port in RF_LABELS:
        label_piece, label_point, label_pin = rf[port]
        start = rf_net[port]
        previous = {start: None}
        todo = [start]
        while todo:
            net = todo.pop(0)
            for device in devices:
                a, b = (drawn.net[end.piece.index] for end in device["ends"])
                for here, there, order in ((a, b, 0), (b, a, 1)):
                    if here == net and there not in previous and there not in ground:
                        previous[there] = (net, device, order)
                        todo.append(there)
        fed = [s for s in spirals if s is not named["xlp"] and net_of(s, "LA") in previous
               and net_of(s, "LA") != start]
        if len(fed) != 1:
            raise CheckError(f"{len(fed)} NGD spirals are fed from {port}, expected 1")
        spiral = fed[0]
        name = NGD_NAMES[port]
        named[name] = spiral
        if net_of(spiral, "LB") not in ground:
            raise CheckError(f"{name}: the LB pin at {spiral['where']} is not on ground")

        # chain of devices from the RF net to the LA net
        chain = []
        net = net_of(spiral, "LA")
        while previous[net] is not None:
            net, device, order = previous[net]
            chain.append((device, order))
        chain.reverse()

        # sections between the devices, each with a unit current
        parts = [core_elements(spiral["core"])]
        entry = Terminal(label_piece, label_pin, f"{port} label")
        sections = 0
        for device, order in chain:
            near, far = device["ends"][order], device["ends"][1 - order]
            parts.append(section_elements(drawn, entry, near, f"{name} feed"))
            sections += 1
            if device["element"] is not None:
                box, layer = device["element"]
                a = near.region.bbox().center()
                b = far.region.bbox().center()
                length = math.hypot(b.x - a.x, b.y - a.y)
                width = abs(box.width() * (b.y - a.y)) / length + abs(box.height() * (b.x - a.x)) / length
                parts.append(ribbon(flat.um(a.x), flat.um(a.y), flat.um(b.x), flat.um(b.y), flat.um(width),
                                    HEIGHT[layer], CORE_FILAMENTS, GRID_UM))
            entry = far
        la_terminals = spiral["pins"]["LA"][1]
        parts.append(section_elements(drawn, entry, la_terminals[0], f"{name} feed"))
        sections += 1

        # return to the GND pin beside this port
        piece, point, pin = nearest(flat, label_point, labels[GROUND_LABEL])
        if drawn.net[piece.index] != net_of(spiral, "LB"):
            raise CheckError(f"{name}: the GND pin at {flat.at(point)} beside {port} is not on the net of LB")
        lb_terminals = spiral["pins"]["LB"][1]
        parts.append(section_elements(drawn, lb_terminals[0], Terminal(piece, pin, f"GND pin at {flat.at(point)}"),
                                      f"{name} return"))
        result[name] = np.concatenate([parts[0]] + [lumped(part, BLOCK_UM) for part in parts[1:]])
        report.append(f"spiral {name:<5} at {spiral['where']}, {port} to LA through {len(chain)} devices"
                      f" in {sections} sections, LB to the GND pin at {flat.at(point)}")
    return result, report


def mutuals(elements):
    values = {}
    for pair in PAIRS:
        one, two = pair.split("_")
        values[pair] = neumann(elements[one], elements[two])
    return values


# ---------------------------------------------------------------- netlist

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnumk]?)", text)
    if not match:
        raise CheckError(f"{where}: \"{text}\" is not a number")
    return float(match.group(1)) * SCALES[match.group(2)]


def netlist_mutuals(path):
    try:
        with open(path) as channel:
            lines = channel.read().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}")
    spirals = {}
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[4] != "inductor2":
            continue
        parameters = dict(word.split("=", 1) for word in words[5:] if "=" in word)
        spirals[words[0]] = parameters
    names = sorted({name for pair in PAIRS for name in pair.split("_")})
    if sorted(spirals) != names:
        raise CheckError(f"{path} holds the inductor2 lines {', '.join(sorted(spirals)) or 'none'},"
                         f" expected {', '.join(names)}")
    slots = {}
    for name, parameters in spirals.items():
        if "slot" not in parameters:
            raise CheckError(f"{path}: {name} carries no slot")
        slots[name] = parameters["slot"]
    values = {}
    for pair in PAIRS:
        one, two = pair.split("_")
        found = []
        for here, there in ((one, two), (two, one)):
            key = f"mut{slots[there]}"
            if key not in spirals[here]:
                raise CheckError(f"{path}: {here} carries no {key} for {there}")
            found.append(spice_number(spirals[here][key], f"{path} {here} {key}"))
        if abs(found[0] - found[1]) > 1.0e-4 * max(abs(found[0]), abs(found[1]), 1.0e-15):
            raise CheckError(f"{path}: {pair} is {found[0] * 1e12:.4f} pH on {one} and"
                             f" {found[1] * 1e12:.4f} pH on {two}")
        values[pair] = found[0]
    return values


def compare(drawn_values, written):
    failures = []
    for pair in PAIRS:
        expected, found = drawn_values[pair], written[pair]
        allowed = TOLERANCE * abs(expected) + TOLERANCE_FLOOR
        print(f"compare {pair:<10} netlist {found * 1e12:8.3f} pH  drawn {expected * 1e12:8.3f} pH"
              f"  off {(found - expected) * 1e12:+7.3f} pH, allowed {allowed * 1e12:.3f} pH")
        if abs(found - expected) > allowed:
            failures.append(f"{pair} is {found * 1e12:.3f} pH in the netlist and {expected * 1e12:.3f} pH"
                            f" from the drawn block, {abs(found - expected) * 1e12:.3f} pH apart,"
                            f" more than {allowed * 1e12:.3f} pH")
    return failures


# ---------------------------------------------------------------- main

def run(arguments):
    parser = Parser(prog="mutual.py", add_help=False)
    parser.add_argument("gds")
    parser.add_argument("spirals")
    parser.add_argument("--top")
    parser.add_argument("--netlist")
    parser.add_argument("--json")
    options = parser.parse_args(arguments)

    cores = read_cores(options.spirals)
    layout, top = load_layout(options.gds, options.top)
    flat = Flat(layout, top)
    drawn = Drawn(flat)
    elements, report = branches(flat, drawn, cores)
    for line in report:
        print(line)
    values = mutuals(elements)
    for pair in PAIRS:
        print(f"mutual {pair:<10} {values[pair] * 1e12:8.3f} pH")

    if options.json:
        with open(options.json, "w") as channel:
            json.dump({"top": top.name, "mutuals": values}, channel, indent=2)
            channel.write("\n")

    failures = compare(values, netlist_mutuals(options.netlist)) if options.netlist else []
    gds_input.report("mutual", failures)


if __name__ == "__main__":
    sys.exit(gds_input.main("mutual", run, sys.argv[1:]))
