"""Drawing primitives shared by the block scripts: layers, wires, via stacks, labels."""

import os

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "via4": (71, 44),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "boundary": (235, 4),
}

LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# Minimum widths and spacings of the routing layers (um)
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}

# VIAS
# Cut layer, cut size, and the square pad drawn on the layers below and above.
# The pads take the larger of the two enclosure rules on every side, so a via
# is clean in any orientation of the wires that meet it. Pads on met3 and met4
# are 0.5 um, for their minimum area of 0.24 um2.
VIAS = {
    ("li", "met1"): ("mcon", 0.17, 0.17, 0.32),
    ("met1", "met2"): ("via1", 0.15, 0.32, 0.32),
    ("met2", "met3"): ("via2", 0.20, 0.37, 0.50),
    ("met3", "met4"): ("via3", 0.20, 0.50, 0.50),
    ("met4", "met5"): ("via4", 0.80, 1.18, 1.84),
}

DBU = 0.001


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def box(x1, y1, x2, y2):
    """A box in um, corners in any order."""
    return db.Box(
        round(min(x1, x2) / DBU), round(min(y1, y2) / DBU),
        round(max(x1, x2) / DBU), round(max(y1, y2) / DBU))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(box(x1, y1, x2, y2))


def wire(cell, name, points, width=None):
    """A Manhattan path in um with square ends that reach past each end point by half the width."""
    width = width or WIDTH[name]
    path = db.Path([db.Point(round(x / DBU), round(y / DBU)) for x, y in points],
                   round(width / DBU), round(width / 2 / DBU), round(width / 2 / DBU))
    cell.shapes(layer(cell.layout(), name)).insert(path.polygon())


def via(cell, x, y, lower, upper):
    """A stack of single vias from one layer up to another, centred on (x, y)."""
    start, stop = METALS.index(lower), METALS.index(upper)
    if start >= stop:
        raise ValueError(f"via from {lower} to {upper}")
    for bottom, top in zip(METALS[start:stop], METALS[start + 1:stop + 1]):
        cut, size, pad_bottom, pad_top = VIAS[(bottom, top)]
        rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        rect(cell, bottom, x - pad_bottom / 2, y - pad_bottom / 2, x + pad_bottom / 2, y + pad_bottom / 2)
        rect(cell, top, x - pad_top / 2, y - pad_top / 2, x + pad_top / 2, y + pad_top / 2)


def label(cell, name, text, x, y):
    """A port label on a metal, placed on a point that the metal covers."""
    cell.shapes(cell.layout().layer(*LABELS[name])).insert(
        db.Text(text, db.Trans(round(x / DBU), round(y / DBU))))


def place(cell, child, x, y, rotation=0, mirror=False):
    """Places a child cell with its origin at (x, y) um; rotation in degrees counter-clockwise."""
    trans = db.Trans(rotation // 90, mirror, round(x / DBU), round(y / DBU))
    return cell.insert(db.CellInstArray(child.cell_index(), trans))


def load_devices(layout, folder):
    """Reads every device GDS that the Magic generator wrote into folder, and returns them by name."""
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"no device folder {folder}: run the device generator first")
    names = sorted(name[:-4] for name in os.listdir(folder) if name.endswith(".gds"))
    if not names:
        raise FileNotFoundError(f"no device GDS in {folder}")
    for name in names:
        layout.read(os.path.join(folder, name + ".gds"))
    return {name: layout.cell(name) for name in names}


def shapes_on(cell, name):
    """Boxes of one layer in a cell itself, not its children, in um."""
    result = []
    for shape in cell.shapes(layer(cell.layout(), name)).each():
        b = shape.bbox()
        result.append((b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
    return result
