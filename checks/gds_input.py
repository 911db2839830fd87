# ============================================================================
# gds_input.py    GDS reading shared by the layout checks
# ============================================================================

import argparse

import klayout.db as db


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

    layers = {}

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
