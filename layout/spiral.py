#!/usr/bin/env python3
# ============================================================================
# spiral.py    octagonal inductor2 spiral cells for the tiler
# ============================================================================

import argparse
import json
import math
import os
import re
import sys

import klayout.db as db

# ---------------------------------------------------------------- layers

LAYERS = {
    "activ":             (1, 0),
    "activ_nofill":      (1, 23),
    "gatpoly_nofill":    (5, 23),
    "cont":              (6, 0),
    "metal1":            (8, 0),
    "metal1_nofill":     (8, 23),
    "metal2":            (10, 0),
    "metal2_nofill":     (10, 23),
    "psd":               (14, 0),
    "via1":              (19, 0),
    "ind":               (27, 0),
    "ind_pin":           (27, 2),
    "ind_text":          (27, 25),
    "via2":              (29, 0),
    "metal3":            (30, 0),
    "metal3_nofill":     (30, 23),
    "pwell_block":       (46, 21),
    "via3":              (49, 0),
    "metal4":            (50, 0),
    "metal4_nofill":     (50, 23),
    "text":              (63, 0),
    "via4":              (66, 0),
    "metal5":            (67, 0),
    "metal5_nofill":     (67, 23),
    "topvia1":           (125, 0),
    "topmetal1":         (126, 0),
    "topmetal1_nofill":  (126, 23),
    "topvia2":           (133, 0),
    "topmetal2":         (134, 0),
    "topmetal2_nofill":  (134, 23),
}

NOFILL = ["activ_nofill", "gatpoly_nofill", "metal1_nofill", "metal2_nofill",
          "metal3_nofill", "metal4_nofill", "metal5_nofill",
          "topmetal1_nofill", "topmetal2_nofill"]

# ---------------------------------------------------------------- rules (nm)

GRID          = 5
IND_MARGIN    = 15000
LEAD_OUTSIDE  = 2000
PIN_HALF      = 1000
RING_CLEAR    = 1000
RING_WIDTH    = 5000
GAP_CLEAR     = 1000
CUT           = 2000

TV2_SIZE, TV2_SPACE, TV2_ENC = 900, 1060, 500
TV1_SIZE, TV1_SPACE, TV1_ENC = 420, 420, 420
VN_SIZE, VN_SPACE, VN_ENC    = 190, 290, 100
CONT_SIZE, CONT_PITCH        = 160, 500
V1_PITCH                     = 1000

TIE_INSET, TIE_WIDTH, PSD_ENC = 2000, 1000, 300
TOWER                         = 4000
LB_ROWS                       = 3

FINGER, SLOT, SECTOR_CLEAR = 1000, 500, 250
FINGER_OVERLAP             = 2000
FINGER_MIN                 = 1000

TAN = math.tan(math.pi / 8)
COS = math.cos(math.pi / 8)
SQ2 = math.sqrt(2.0)

SECTORS = ["s", "se", "e", "ne", "n", "nw", "w", "sw"]


class SpiralError(Exception):
    pass


def fail(message):
    sys.stderr.write("spiral.py: error: %s\n" % message)
    sys.exit(2)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        fail(message)


# ---------------------------------------------------------------- grid helpers

def snap(value, mode="near"):
    steps = value / GRID
    if mode == "up":
        steps = math.ceil(steps - 1e-9)
    elif mode == "down":
        steps = math.floor(steps + 1e-9)
    else:
        steps = math.floor(steps + 0.5)
    return int(steps) * GRID


def octagon_points(apothem, diagonal=None, step=GRID):
    if diagonal is None:
        diagonal = int(round(apothem * SQ2 / step)) * step
    half = diagonal - apothem
    a = apothem
    return [(half, -a), (a, -half), (a, half), (half, a),
            (-half, a), (-a, half), (-a, -half), (-half, -a)]


def polygon(points):
    return db.Polygon([db.Point(x, y) for x, y in points])


def octagon(apothem, diagonal=None, step=GRID):
    return db.Region(polygon(octagon_points(apothem, diagonal, step)))


def box(x0, y0, x1, y1):
    return db.Region(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via_array(x0, y0, x1, y1, size, space, enclosure):
    """Centred square via array inside a box, empty when nothing fits."""
    pitch = size + space
    region = db.Region()
    columns = (x1 - x0 - 2 * enclosure + space) // pitch
    rows = (y1 - y0 - 2 * enclosure + space) // pitch
    if columns < 1 or rows < 1:
        return region
    start_x = x0 + snap((x1 - x0 - (columns * pitch - space)) / 2, "down")
    start_y = y0 + snap((y1 - y0 - (rows * pitch - space)) / 2, "down")
    for column in range(columns):
        for row in range(rows):
            x = start_x + column * pitch
            y = start_y + row * pitch
            region.insert(db.Box(x, y, x + size, y + size))
    return region


def grid_fill(area, size, pitch, inset):
    """Via or contact squares on a fixed pitch kept inside a shrunk area."""
    inner = area.sized(-inset)
    bbox = inner.bbox()
    candidates = db.Region()
    x_start = (bbox.left // pitch) * pitch
    y_start = (bbox.bottom // pitch) * pitch
    y = y_start
    while y < bbox.top:
        x = x_start
        while x < bbox.right:
            candidates.insert(db.Box(x, y, x + size, y + size))
            x += pitch
        y += pitch
    return candidates.inside(inner)


# ---------------------------------------------------------------- parameters

class Spiral:
    def __init__(self, name, w, s, d, turns, ground_lb):
        if not re.match(r"^[A-Za-z][A-Za-z0-9_]*$", name):
            raise SpiralError("--name %r is not a plain cell name" % name)
        for label, value in (("--w", w), ("--s", s), ("--d", d)):
            if not math.isfinite(value) or value <= 0:
                raise SpiralError("%s %g must be a positive length in um" % (label, value))
            if abs(value * 100 - round(value * 100)) > 1e-6:
                raise SpiralError("%s %g must be a multiple of 0.01 um" % (label, value))
        if turns < 1:
            raise SpiralError("--turns %d must be at least 1" % turns)
        if w < 2.0:
            raise SpiralError("--w %g is below the TopMetal2 width 2.0 um" % w)
        if w > 30.0:
            raise SpiralError("--w %g is above 30 um, where TopMetal2 needs slits" % w)
        if s < 2.1:
            raise SpiralError("--s %g is below the inductor2 spacing 2.1 um" % s)

        self.name = name
        self.ground_lb = ground_lb
        self.w_um, self.s_um, self.d_um = w, s, d
        self.n = turns
        self.w = int(round(w * 1000))
        self.s = int(round(s * 1000))
        self.d = int(round(d * 1000))
        self.pitch = self.w + self.s

        # turn radii, k = 1 innermost
        self.a_in = {k: self.d // 2 + (k - 1) * self.pitch for k in range(1, turns + 1)}
        self.a_out = {k: self.a_in[k] + self.w for k in self.a_in}
        self.r = {k: self.a_in[k] + self.w // 2 for k in self.a_in}

        # Diagonal edges are stacked from the inside with widths and spaces
        # rounded up, so the deck never measures less than w or s there.
        self.k_in, self.k_out = {}, {}
        diagonal = snap(self.a_in[1] * SQ2, "up")
        for k in range(1, turns + 1):
            self.k_in[k] = diagonal
            self.k_out[k] = diagonal + snap(self.w * SQ2, "up")
            diagonal = self.k_out[k] + snap(self.s * SQ2, "up")
        self.dout = 2 * self.a_out[turns]
        self.ind_apothem = self.a_out[turns] + IND_MARGIN

        # leads
        self.lead_gap = self.s
        self.lead_x = self.lead_gap // 2 + self.w // 2
        self.lead_bottom = -self.ind_apothem - LEAD_OUTSIDE

        # A grounded LB lead runs on outside the IND boundary until it holds
        # LB_ROWS rows of TopVia2 onto the tie, because the return current
        # crosses there.
        self.lb_bottom = self.lead_bottom
        if ground_lb:
            rows = LB_ROWS * TV2_SIZE + (LB_ROWS - 1) * TV2_SPACE
            self.lb_bottom = min(self.lead_bottom, -self.ind_apothem - 50 - rows - 2 * TV2_ENC)

        # crossover window
        self.arm_offset = snap(self.w / SQ2, "up")
        self.x_end = snap(self.s * SQ2 + self.w / 2 + self.arm_offset - self.pitch / 2, "up") + 2 * GRID
        self.window = self.x_end + self.w
        self.vias_per_side = (self.w - 2 * TV2_ENC + TV2_SPACE) // (TV2_SIZE + TV2_SPACE)

        # ring
        self.ring_inner = self.ind_apothem + RING_CLEAR
        self.ring_outer = self.ring_inner + RING_WIDTH
        self.gap_half = self.lead_gap // 2 + self.w + GAP_CLEAR

        self.check_fit()

    def shortfall(self, d):
        """How far the crossover window or the leads overrun a flat, in nm."""
        a1 = d // 2
        k1 = snap(a1 * SQ2, "up")
        an = a1 + (self.n - 1) * self.pitch
        kn = k1 + (self.n - 1) * (snap(self.w * SQ2, "up") + snap(self.s * SQ2, "up"))
        need = [self.lead_gap // 2 + self.w - (kn - an)]
        if self.n > 1:
            need.append(self.window - (k1 - a1))
        return max(need)

    def check_fit(self):
        if self.shortfall(self.d) > 0:
            d_min = self.d
            while self.shortfall(d_min) > 0:
                d_min += 10
            raise SpiralError("--d %g is below the minimum %.2f um for w %g s %g turns %d"
                              % (self.d_um, d_min / 1000.0, self.w_um, self.s_um, self.n))

    # crossover pairs (j, j-1); the outer pair sits on top
    def cross_on_top(self, j):
        return (self.n - j) % 2 == 0

    def closed_top(self):
        """Side of turn 1 that carries no crossover."""
        if self.n == 1:
            return True
        return not self.cross_on_top(2)

    # ------------------------------------------------------------ turn shapes

    def turn_region(self, k, cut):
        ring = octagon(self.a_out[k], self.k_out[k]) - octagon(self.a_in[k], self.k_in[k])
        big = 4 * self.ring_outer
        for j in (k, k + 1):
            if 2 <= j <= self.n:
                if self.cross_on_top(j):
                    ring -= box(-self.window, 0, self.window, big)
                else:
                    ring -= box(-self.window, -big, self.window, 0)
        if k == self.n:
            ring -= box(-self.lead_gap // 2, -big, self.lead_gap // 2, 0)
        if cut and k == 1:
            if self.closed_top():
                ring -= box(-CUT // 2, 0, CUT // 2, big)
            else:
                ring -= box(-CUT // 2, -big, CUT // 2, 0)
        return ring

    def cut_quarters(self):
        return ("ne", "nw") if self.closed_top() else ("sw", "se")

    def quadrant(self, q):
        big = 4 * self.ring_outer
        return {"ne": box(0, 0, big, big), "nw": box(-big, 0, 0, big),
                "sw": box(-big, -big, 0, 0), "se": box(0, -big, big, 0)}[q]

    def crossover(self, j):
        """TM2 arm, TM1 arm and landings of pair (j, j-1), drawn on top."""
        w, half = self.w, self.w // 2
        r_o, r_i = self.r[j], self.r[j - 1]
        k_c = r_o - self.pitch // 2
        k_u = k_c + self.arm_offset
        k_l = k_c - self.arm_offset
        t_o, b_o, t_i, b_i = r_o + half, r_o - half, r_i + half, r_i - half
        xw = self.window
        arm = [(-xw, t_o), (k_u - t_o, t_o), (k_u - t_i, t_i), (xw, t_i),
               (xw, b_i), (k_l - b_i, b_i), (k_l - b_o, b_o), (-xw, b_o)]
        tm2 = db.Region(polygon(arm))
        tm2 += box(self.x_end, b_o, xw, t_o)
        tm2 += box(-xw, b_i, -self.x_end, t_i)
        tm1 = db.Region(polygon([(-x, y) for x, y in arm]))
        vias = via_array(self.x_end, b_o, self.x_end + w, t_o, TV2_SIZE, TV2_SPACE, TV2_ENC)
        vias += via_array(-self.x_end - w, b_i, -self.x_end, t_i, TV2_SIZE, TV2_SPACE, TV2_ENC)
        return tm2.merged(), tm1, vias

    def leads(self):
        g, w = self.lead_gap // 2, self.w
        top = -self.a_out[self.n]
        return box(-g - w, self.lead_bottom, -g, top) + box(g, self.lb_bottom, g + w, top)

    # ------------------------------------------------------------ ring and shield

    def gap_box(self, extra=0):
        big = 4 * self.ring_outer
        return box(-self.gap_half - extra, -big, self.gap_half + extra, 0)

    def ring_band(self, inner, outer, extra=0):
        # A 10 nm diagonal keeps the crossings with 45-degree fingers on grid.
        band = octagon(outer, step=2 * GRID) - octagon(inner, step=2 * GRID)
        return band - self.gap_box(extra)

    def sector_frame(self, index):
        """Radial and tangential lattice steps in nm and the lattice scale."""
        ortho = [((0, -1), (1, 0)), ((1, 0), (0, 1)), ((0, 1), (-1, 0)), ((-1, 0), (0, -1))]
        diag = [((1, -1), (1, 1)), ((1, 1), (-1, 1)), ((-1, 1), (-1, -1)), ((-1, -1), (1, -1))]
        if index % 2 == 0:
            u, v = ortho[index // 2]
            return (u[0] * GRID, u[1] * GRID), (v[0] * GRID, v[1] * GRID), 1.0
        u, v = diag[index // 2]
        return (u[0] * GRID, u[1] * GRID), (v[0] * GRID, v[1] * GRID), SQ2

    def sector_fingers(self, index):
        u, v, scale = self.sector_frame(index)
        step = GRID * scale
        width = int(round(FINGER / step))
        pitch = int(round((FINGER + SLOT) / step))
        if index == 0:
            start = int(math.ceil(self.gap_half / step - 1e-9))
        else:
            start = int(math.ceil((pitch - width) / 2.0))
        outer = int(math.floor((self.ring_inner + FINGER_OVERLAP) / step))
        fingers = []
        k = 0
        while True:
            tau_a = start + k * pitch
            tau_b = tau_a + width
            rho_real = (tau_b * step + SECTOR_CLEAR / COS) / TAN
            rho = int(math.ceil(rho_real / step - 1e-9))
            if rho * step > self.ring_inner - FINGER_MIN:
                break
            for sign in (1, -1):
                corners = [(rho, sign * tau_a), (outer, sign * tau_a),
                           (outer, sign * tau_b), (rho, sign * tau_b)]
                points = [(p * u[0] + t * v[0], p * u[1] + t * v[1]) for p, t in corners]
                if index % 2:
                    # The kit width check flags the square inner corners of
                    # 45-degree fingers, so they end in an orthogonal point.
                    (ax, ay), (bx, by) = points[3], points[0]
                    tip = min([(ax, by), (bx, ay)], key=lambda q: q[0] * u[0] + q[1] * u[1])
                    points.append(tip)
                fingers.append(polygon(points))
            k += 1
        return db.Region(fingers)

    def lb_stack(self):
        """Via stack from the LB lead end down to the ring's Metal2."""
        g, w, ind = self.lead_gap // 2, self.w, self.ind_apothem
        shapes = {}
        shapes["topvia2"] = via_array(g, self.lb_bottom, g + w, -ind - 50, TV2_SIZE, TV2_SPACE, TV2_ENC)
        x0 = self.gap_half + 500
        tower = (x0, -self.ring_outer + 500, x0 + TOWER, -self.ring_inner - 500)
        shapes["topmetal1"] = box(g, min(tower[1], self.lb_bottom), tower[2], -ind - 50)
        for layer in ("metal2", "metal3", "metal4", "metal5"):
            shapes[layer] = box(*tower)
        shapes["topvia1"] = via_array(*tower, TV1_SIZE, TV1_SPACE, TV1_ENC)
        for layer in ("via2", "via3", "via4"):
            shapes[layer] = via_array(*tower, VN_SIZE, VN_SPACE, VN_ENC)
        return shapes

    # ------------------------------------------------------------ centreline

    def centreline_half(self):
        """Centreline from the LA pin to the middle of turn 1."""
        n, hp = self.n, self.pitch / 2.0
        r = {k: float(self.r[k]) for k in self.r}
        c = {}
        for k in self.r:
            c[k] = (self.k_in[k] + self.k_out[k]) / 2.0 - r[k]
        points = [(-float(self.lead_x), -float(self.ind_apothem)), (-float(self.lead_x), -r[n])]
        side, entry = -1, -1
        for k in range(n, 0, -1):
            points += [(side * c[k], entry * r[k]), (side * r[k], entry * c[k]),
                       (side * r[k], -entry * c[k]), (side * c[k], -entry * r[k])]
            if k > 1:
                points += [(side * hp, -entry * r[k]), (-side * hp, -entry * r[k - 1])]
                side, entry = -side, -entry
            else:
                points.append((0.0, -entry * r[k]))
        return points

    @staticmethod
    def length(points):
        return sum(math.hypot(x1 - x0, y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))


# ---------------------------------------------------------------- layout

def um(value):
    return round(value / 1000.0, 4)


class Builder:
    def __init__(self, spiral):
        self.sp = spiral
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layer = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def cell(self, suffix, shapes):
        cell = self.layout.create_cell("%s_%s" % (self.sp.name, suffix))
        for key, region in shapes.items():
            cell.shapes(self.layer[key]).insert(region)
        return cell

    def build(self):
        sp = self.sp
        top = self.layout.create_cell(sp.name)
        ext = self.layout.create_cell(sp.name + "_ext")
        shared = []

        # quarter turns
        for k in range(1, sp.n + 1):
            whole = sp.turn_region(k, cut=False)
            cut = sp.turn_region(k, cut=True)
            for q in ("ne", "nw", "sw", "se"):
                piece = self.cell("quarter_%d_%s" % (k, q), {"topmetal2": whole & sp.quadrant(q)})
                if k == 1 and q in sp.cut_quarters():
                    top.insert(db.CellInstArray(piece.cell_index(), db.Trans()))
                    piece_cut = self.cell("quarter_%d_%s_cut" % (k, q),
                                          {"topmetal2": cut & sp.quadrant(q)})
                    ext.insert(db.CellInstArray(piece_cut.cell_index(), db.Trans()))
                else:
                    shared.append((piece, db.Trans()))

        # crossovers
        for j in range(2, sp.n + 1):
            tm2, tm1, vias = sp.crossover(j)
            cross = self.cell("cross_%d" % j, {"topmetal2": tm2, "topmetal1": tm1, "topvia2": vias})
            shared.append((cross, db.Trans() if sp.cross_on_top(j) else db.Trans(db.Trans.M0)))

        # leads
        shared.append((self.cell("lead", {"topmetal2": sp.leads()}), db.Trans()))

        # shield sectors
        for index, label in enumerate(SECTORS):
            sector = self.cell("shield_sector_%s" % label, {"metal1": sp.sector_fingers(index)})
            shared.append((sector, db.Trans()))

        # ground ring
        metal = sp.ring_band(sp.ring_inner, sp.ring_outer)
        shared.append((self.cell("ring_metal", {"metal1": metal, "metal2": metal}), db.Trans()))
        via1 = grid_fill(metal, 190, V1_PITCH, 300)
        shared.append((self.cell("ring_via", {"via1": via1}), db.Trans()))
        tie_in = sp.ring_inner + TIE_INSET
        activ = sp.ring_band(tie_in, tie_in + TIE_WIDTH, PSD_ENC)
        psd = sp.ring_band(tie_in - PSD_ENC, tie_in + TIE_WIDTH + PSD_ENC)
        cont = grid_fill(activ, CONT_SIZE, CONT_PITCH, 100)
        shared.append((self.cell("ring_tie", {"activ": activ, "psd": psd, "cont": cont}), db.Trans()))

        # The extraction view keeps the ground tie but not the TopVia2 onto
        # LB, so the LB half stays a net of its own there.
        if sp.ground_lb:
            stack = sp.lb_stack()
            top.insert(db.CellInstArray(self.cell("lb_stack", stack).cell_index(), db.Trans()))
            del stack["topvia2"]
            ext.insert(db.CellInstArray(self.cell("lb_tie", stack).cell_index(), db.Trans()))

        for cell, trans in shared:
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            ext.insert(db.CellInstArray(cell.cell_index(), trans))

        # recognition and markers
        ind = octagon(sp.ind_apothem)
        pins = db.Region()
        for sign in (-1, 1):
            x = sign * sp.lead_x
            pins += box(x - sp.w // 2, -sp.ind_apothem - PIN_HALF, x + sp.w // 2, -sp.ind_apothem + PIN_HALF)
        for cell in (top, ext):
            cell.shapes(self.layer["ind"]).insert(ind)
            cell.shapes(self.layer["pwell_block"]).insert(ind)
            for key in NOFILL:
                cell.shapes(self.layer[key]).insert(ind)
            cell.shapes(self.layer["ind_pin"]).insert(pins)
            cell.shapes(self.layer["ind_text"]).insert(db.Text("LA", db.Trans(-sp.lead_x, -sp.ind_apothem)))
            cell.shapes(self.layer["ind_text"]).insert(db.Text("LB", db.Trans(sp.lead_x, -sp.ind_apothem)))
            cell.shapes(self.layer["text"]).insert(db.Text("inductor2", db.Trans(0, 0)))
        self.top, self.ext = top, ext
        return self.layout

    # ------------------------------------------------------------ facts

    def region(self, cell, key):
        # Region(iterator).count() reports twice the shapes here, so insert
        region = db.Region()
        region.insert(cell.begin_shapes_rec(self.layer[key]))
        return region

    def facts(self):
        sp = self.sp
        ind = octagon(sp.ind_apothem)
        tm2_in = (self.region(self.top, "topmetal2") & ind).merged()
        half = sp.centreline_half()
        half_length = sp.length(half)
        bbox = self.top.dbbox()
        counts = []
        for index in range(8):
            counts.append(len(list(sp.sector_fingers(index).each())))
        return {
            "name": sp.name,
            "w": sp.w_um, "s": sp.s_um, "d": sp.d_um, "turns": sp.n,
            "ground_lb": sp.ground_lb,
            "ind_margin": um(IND_MARGIN),
            "ind_apothem": um(sp.ind_apothem),
            "dout": um(sp.dout),
            "ind": [[um(x), um(y)] for x, y in octagon_points(sp.ind_apothem)],
            "ring_inner_apothem": um(sp.ring_inner),
            "ring_outer_apothem": um(sp.ring_outer),
            "ring_gap": {"x0": um(-sp.gap_half), "x1": um(sp.gap_half),
                         "y0": um(-sp.ring_outer), "y1": um(-sp.ring_inner)},
            "la_end": {"x": um(-sp.lead_x), "y": um(sp.lead_bottom)},
            "lb_end": {"x": um(sp.lead_x), "y": um(sp.lb_bottom)},
            "lead_width": sp.w_um,
            "bbox": {"x0": round(bbox.left, 4), "y0": round(bbox.bottom, 4),
                     "x1": round(bbox.right, 4), "y1": round(bbox.top, 4)},
            "path_length": um(2 * half_length),
            "lead_length": um(2 * (sp.ind_apothem - sp.r[sp.n])),
            "tm2_area": round(tm2_in.area() / 1e6, 3),
            "tm2_perimeter": um(tm2_in.perimeter() - 2 * sp.w),
            "cut": {"x": 0.0, "y": um(sp.r[1] if sp.closed_top() else -sp.r[1])},
            "half_lengths": [um(half_length - CUT / 2), um(half_length - CUT / 2)],
            "via_count": self.region(self.top, "topvia2").count(),
            "vias_per_landing": sp.vias_per_side ** 2,
            "shield": {"finger_width": FINGER / 1000.0, "slot": SLOT / 1000.0,
                       "fingers_per_sector": counts, "sector_order": SECTORS},
        }


# ---------------------------------------------------------------- command line

def main(argv):
    parser = Parser(prog="spiral.py", description="Draw one inductor2 spiral cell.")
    parser.add_argument("--name", required=True)
    parser.add_argument("--w", type=float, required=True, help="trace width, um")
    parser.add_argument("--s", type=float, required=True, help="turn spacing, um")
    parser.add_argument("--d", type=float, required=True, help="inner diameter, um")
    parser.add_argument("--turns", type=int, required=True)
    parser.add_argument("--ground-lb", action="store_true", help="tie LB to the ring")
    parser.add_argument("--out", required=True, help="GDS file; the JSON goes beside it")
    args = parser.parse_args(argv)

    try:
        spiral = Spiral(args.name, args.w, args.s, args.d, args.turns, args.ground_lb)
        builder = Builder(spiral)
        layout = builder.build()
        facts = builder.facts()
    except SpiralError as error:
        fail(str(error))

    out = os.path.abspath(args.out)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    stem = os.path.splitext(out)[0]
    # no timestamps, so the same geometry always gives the same bytes
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(out, options)
    with open(stem + ".json", "w") as channel:
        json.dump(facts, channel, indent=2)
        channel.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
