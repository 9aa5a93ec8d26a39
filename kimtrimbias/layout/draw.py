import math

import klayout.db as db

from .kit import LABEL_PURPOSE, PIN_PURPOSE, VIAS, box, layer, um

# CUT RULES (um)
CUT_SIZE = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
CUT_SPACE = {"Cont": 0.20, "Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42}
CUT_ENCLOSURE = {"Cont": 0.07, "Via1": 0.05, "Via2": 0.05, "Via3": 0.05, "Via4": 0.05, "TopVia1": 0.42}

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(box(x1, y1, x2, y2))
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def cut_array(cell, name, x1, y1, x2, y2, enclosure=None):
    """Fill a box with cuts at the array pitch, enclosure kept on every side; returns the count."""
    size = CUT_SIZE[name]
    pitch = size + CUT_SPACE[name]
    margin = CUT_ENCLOSURE[name] if enclosure is None else enclosure
    width = (x2 - x1) - 2 * margin
    height = (y2 - y1) - 2 * margin
    columns = max(0, int(math.floor((width - size) / pitch + 1e-9)) + 1) if width >= size else 0
    rows = max(0, int(math.floor((height - size) / pitch + 1e-9)) + 1) if height >= size else 0
    if columns == 0 or rows == 0:
        raise ValueError(f"{name} box {x2 - x1:.3f} x {y2 - y1:.3f} um holds no cut")
    span_x = (columns - 1) * pitch + size
    span_y = (rows - 1) * pitch + size
    start_x = snap(x1 + (x2 - x1 - span_x) / 2)
    start_y = snap(y1 + (y2 - y1 - span_y) / 2)
    shapes = cell.shapes(layer(cell.layout(), name))
    for column in range(columns):
        for row in range(rows):
            left = start_x + column * pitch
            bottom = start_y + row * pitch
            shapes.insert(box(left, bottom, left + size, bottom + size))
    return columns * rows


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """Metal pads and via arrays on one box from metal `bottom` up to metal `top`."""
    low = STACK.index(bottom)
    high = STACK.index(top)
    counts = {}
    for index in range(low, high + 1):
        rect(cell, STACK[index], x1, y1, x2, y2)
    for cut, (lower, upper) in VIAS.items():
        if STACK.index(lower) >= low and STACK.index(upper) <= high:
            counts[cut] = cut_array(cell, cut, x1, y1, x2, y2)
    return counts


def label(cell, metal, text, x1, y1, x2, y2):
    """Pin box and text of a port, on the metal's pin and label purposes."""
    layout = cell.layout()
    cell.shapes(layer(layout, metal, PIN_PURPOSE)).insert(box(x1, y1, x2, y2))
    centre = db.Trans(db.Vector(um((x1 + x2) / 2), um((y1 + y2) / 2)))
    cell.shapes(layer(layout, metal, LABEL_PURPOSE)).insert(db.Text(text, centre))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)
