# ============================================================================
# gds_input.py    GDS reading shared by the layout checks
# ============================================================================

import argparse

import klayout.db as db

# SG13G2 GDS layers the checks read
LAYERS = {
    "activ":     (1, 0),
    "cont":      (6, 0),
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "psd":       (14, 0),
    "via1":      (19, 0),
    "ind":       (27, 0),
    "ind_pin":   (27, 2),
    "ind_text":  (27, 25),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "mim":       (36, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "text":      (63, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
    "topvia2":   (133, 0),
    "topmetal2": (134, 0),
}

# metals in stack order, with their names in messages
METALS = [
    ("metal1",    "Metal1"),
    ("metal2",    "Metal2"),
    ("metal3",    "Metal3"),
    ("metal4",    "Metal4"),
    ("metal5",    "Metal5"),
    ("topmetal1", "TopMetal1"),
    ("topmetal2", "TopMetal2"),
]

# Label texts of a metal are read on its drawing and text datatypes.
LABEL_DATATYPES = (0, 25)
GROUND_LABEL    = "GND"

# metal, via above it, metal above that
STACK = [
    ("metal1", "via1", "metal2"),
    ("metal2", "via2", "metal3"),
    ("metal3", "via3", "metal4"),
    ("metal4", "via4", "metal5"),
    ("metal5", "topvia1", "topmetal1"),
    ("topmetal1", "topvia2", "topmetal2"),
]


class CheckError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


def load_layout(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        first = str(error).strip().splitlines()
        raise CheckError(f"cannot read {path}: {first[0] if first else 'unreadable'}")
    if top_name:
        if not layout.has_cell(top_name):
            raise CheckError(f"no cell {top_name} in {path}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path} has several top cells ({names}), name one with --top")
    return layout, tops[0]


class FlatLayers:
    """Flattened, merged layers of one top cell, in database units."""

    layers = LAYERS

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.cache = {}

    def region(self, key):
        if key not in self.cache:
            index = self.layout.find_layer(*self.layers[key])
            region = db.Region()
            if index is not None:
                region = db.Region(self.top.begin_shapes_rec(index))
            self.cache[key] = region.merged()
        return self.cache[key]

    def ground_pins(self):
        """GND labels of the metals, one per labelled polygon, as
        (metal key, label position, polygon)."""
        found = []
        for key, name in METALS:
            layer = LAYERS[key][0]
            seen = []
            for datatype in LABEL_DATATYPES:
                index = self.layout.find_layer(layer, datatype)
                if index is None:
                    continue
                for text in db.Texts(self.top.begin_shapes_rec(index)).each():
                    if text.string.strip().upper() != GROUND_LABEL:
                        continue
                    point = text.position()
                    under = [polygon for polygon in self.region(key).each_merged() if polygon.inside(point)]
                    if not under:
                        raise CheckError(f"GND label at ({point.x * self.dbu:.2f}, {point.y * self.dbu:.2f})"
                                         f" lies on no {name}")
                    if not any(under[0] == other for other in seen):
                        seen.append(under[0])
                        found.append((key, point, under[0]))
        order = [key for key, _ in METALS]
        return sorted(found, key=lambda pin: (order.index(pin[0]), pin[1].x, pin[1].y))

    def ground_layers(self, boundaries, pins=()):
        """Metal joined through vias to the Metal1 and Metal2 at the IND
        boundaries and to the GND pins, one region a layer. TopMetal1 and
        TopMetal2 inside a boundary belong to the spiral and are left out."""
        near = boundaries.sized(int(round(2.0 / self.dbu)))
        chosen = {key: db.Region() for key in self.layers}
        chosen["metal1"] = self.region("metal1").interacting(near)
        chosen["metal2"] = self.region("metal2").interacting(near)
        outside = {key: self.region(key) - boundaries for key in ("topmetal1", "topmetal2")}
        for key, _, polygon in pins:
            seed = db.Region(polygon)
            if key in outside:
                seed -= boundaries
            chosen[key] = (chosen[key] + seed).merged()

        def metal(key):
            return outside.get(key, self.region(key))

        changed = True
        while changed:
            changed = False
            for lower, via, upper in STACK:
                cuts = self.region(via)
                for source, target in ((lower, upper), (upper, lower)):
                    found = metal(target).interacting(cuts.interacting(chosen[source]))
                    grown = (chosen[target] + found).merged()
                    if grown.count() != chosen[target].count() or grown.area() != chosen[target].area():
                        chosen[target] = grown
                        changed = True
        return chosen


def report(check, failures):
    for failure in failures:
        print(f"fail: {failure}")
    if failures:
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        raise CheckError(failures[0] + more)
    print(f"{check} check PASS")


def main(check, run, arguments):
    try:
        run(arguments)
    except CheckError as error:
        print(f"{check} check FAIL: {error}")
        return 1
    except Exception as error:
        text = str(error).splitlines()
        print(f"{check} check FAIL: internal error {type(error).__name__}: {text[0] if text else ''}")
        return 2
    return 0
