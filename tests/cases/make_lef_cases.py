# ============================================================================
# make_lef_cases.py    small layouts for the LEF generator tests
# ============================================================================

import os
import sys

import klayout.db as db

LAYERS = {
    "metal1":         (8, 0),
    "ind":            (27, 0),
    "topmetal1":      (126, 0),
    "topmetal1_text": (126, 25),
    "topmetal2":      (134, 0),
    "topmetal2_text": (134, 25),
}

# Cell tiny, um. RF_IN sits on an L whose x-first rectangle is the larger,
# RF_OUT on one whose y-first rectangle is, and the first GND bar runs into
# an IND boundary, where its pin must stop.
BOXES = [
    ("metal1",    (-5, -5, 80, 45)),
    ("ind",       (40, 20, 60, 40)),
    ("topmetal2", (0, 0, 10, 2)),
    ("topmetal2", (4, 0, 5, 6)),
    ("topmetal2", (30, 0, 32, 10)),
    ("topmetal2", (30, 4, 36, 5)),
    ("topmetal2", (14, 0, 16, 2)),
    ("topmetal1", (50, 0, 54, 30)),
    ("topmetal1", (70, 0, 74, 4)),
]

LABELS = [
    ("topmetal2_text", "RF_IN",  4.5, 1.0),
    ("topmetal2",      "RF_OUT", 31.0, 4.5),
    ("topmetal2_text", "net_a",  15.0, 1.0),
    ("topmetal1_text", "GND",    52.0, 2.0),
    ("topmetal1_text", "GND",    52.0, 15.0),
    ("topmetal1_text", "GND",    72.0, 2.0),
]

# a GND label in a subcell, which is no pin of the top cell
LEAF_BOX   = ("topmetal2", (60, -4, 62, -2))
LEAF_LABEL = ("topmetal2_text", "GND", 61.0, -3.0)

CASES = {
    "tiny":       lambda labels: labels,
    "no_gnd":     lambda labels: [label for label in labels if label[1] != "GND"],
    "off_metal":  lambda labels: labels + [("topmetal1_text", "GND", 65.0, 10.0)],
    "inside_ind": lambda labels: labels + [("topmetal1_text", "GND", 52.0, 25.0)],
}


def write_case(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    leaf = layout.create_cell("leaf")

    def index(key):
        return layout.layer(*LAYERS[key])

    for key, box in BOXES:
        top.shapes(index(key)).insert(db.DBox(*box))
    for key, text, x, y in labels:
        top.shapes(index(key)).insert(db.DText(text, x, y))
    leaf.shapes(index(LEAF_BOX[0])).insert(db.DBox(*LEAF_BOX[1]))
    key, text, x, y = LEAF_LABEL
    leaf.shapes(index(key)).insert(db.DText(text, x, y))
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans()))

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)


def main(out):
    os.makedirs(out, exist_ok=True)
    for name, pick in CASES.items():
        write_case(os.path.join(out, f"{name}.gds"), pick(list(LABELS)))

    with open(os.path.join(out, "tiny.gds"), "rb") as channel:
        whole = channel.read()
    with open(os.path.join(out, "cut.gds"), "wb") as channel:
        channel.write(whole[: len(whole) // 2])
    with open(os.path.join(out, "text.gds"), "w") as channel:
        channel.write("MACRO tiny\nEND tiny\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.stderr.write("usage: make_lef_cases.py OUT\n")
        sys.exit(2)
    main(sys.argv[1])
