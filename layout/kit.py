import os
import sys

import klayout.db as db

_klayout = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
KLAYOUT_TECH = os.path.join(_klayout, "tech")
sys.path.append(os.path.join(_klayout, "python"))
sys.path.append(os.path.join(_klayout, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# VIA RULES
# cut size, cut space and metal enclosure in um, for the via between metal n and n+1
VIA_RULE = {1: (0.19, 0.22, 0.05), 2: (0.19, 0.22, 0.05), 3: (0.19, 0.22, 0.05), 4: (0.19, 0.22, 0.05), 5: (0.42, 0.42, 0.1)}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def pcell(layout, name, **params):
    """A variant of an SG13_dev PCell, with parameters as the PCell takes them ('2u')."""
    library = db.Library.library_by_name("SG13_dev")
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise KeyError(f"SG13_dev has no PCell {name}")
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise ValueError(f"PCell {name} refused {params}")
    return cell


def place(parent, child, x, y, mirror_x=False, rotation=0):
    """Places child with its origin at (x, y) um; rotation in multiples of 90 degrees."""
    transform = db.DCplxTrans(1.0, rotation, mirror_x, x, y)
    return parent.insert(db.DCellInstArray(child.cell_index(), transform))


def layer(layout, spec):
    return layout.layer(*spec)


def rect(cell, spec, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, level, points, width):
    """A Manhattan metal path through points (um)."""
    path = db.DPath([db.DPoint(x, y) for x, y in points], width)
    cell.shapes(layer(cell.layout(), METAL[level])).insert(path)


def via(cell, bottom, top, x, y, columns=1, rows=1):
    """A stack of vias from metal bottom up to metal top, centred on (x, y) um."""
    for level in range(bottom, top):
        size, space, enclosure = VIA_RULE[level]
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        x0, y0 = x - width / 2, y - height / 2
        for column in range(columns):
            for row in range(rows):
                cx, cy = x0 + column * (size + space), y0 + row * (size + space)
                rect(cell, VIA[level], cx, cy, cx + size, cy + size)
        for metal in (level, level + 1):
            rect(cell, METAL[metal], x0 - enclosure, y0 - enclosure, x0 + width + enclosure, y0 + height + enclosure)


def stack(cell, bottom, top, x, y, columns=1, rows=1):
    """via, with the middle landings grown to 0.4 um so that a free-standing stack meets M2.d and M4.d."""
    via(cell, bottom, top, x, y, columns, rows)
    for level in range(bottom + 1, top):
        rect(cell, METAL[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pin(cell, level, name, x1, y1, x2, y2):
    """A port: metal, pin shape and a label in its middle."""
    rect(cell, METAL[level], x1, y1, x2, y2)
    rect(cell, PIN[level], x1, y1, x2, y2)
    text = db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
    text.size = 0.5
    cell.shapes(layer(cell.layout(), TEXT[level])).insert(text)


def pads(cell, ports, labels):
    """Port pads, labelled only where the cell is the top cell."""
    for name, (level, box) in ports.items():
        if labels:
            pin(cell, level, name, box.left, box.bottom, box.right, box.top)
        else:
            rect(cell, METAL[level], box.left, box.bottom, box.right, box.top)


def write(draw, path):
    """Draws one cell alone with its labels, writes it and prints its size and ports."""
    layout = new_layout()
    cell, ports = draw(layout)
    layout.write(path)
    box = cell.dbbox()
    print(f"{cell.name} {box.width():.2f} x {box.height():.2f} um")
    for name, (level, pad) in ports.items():
        print(f"{name:6s} Metal{level} {pad}")
