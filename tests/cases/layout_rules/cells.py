import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from kimtrimbias.layout.kit import DBU, box, layer, new_layout, pcell, um  # noqa: E402

RING_WIDTH = 0.6
PSD_MARGIN = 0.1
CONT_SIZE = 0.16
CONT_PITCH = 0.36
CONT_MARGIN = 0.12
CLEARANCE = 0.8      # device outline to the inner ring edge
DEVICE_GAP = 0.4
STRAP = 0.3          # Metal1 strap that shorts a resistor dummy
VIA_SIZE = 0.19


def rect(cell, name, x1, y1, x2, y2, purpose=None):
    cell.shapes(layer(cell.layout(), name, purpose)).insert(box(x1, y1, x2, y2))


def text(cell, name, purpose, string, x, y):
    cell.shapes(layer(cell.layout(), name, purpose)).insert(db.Text(string, db.Trans(db.Vector(um(x), um(y)))))


def local(cell, name, trans, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(box(x1, y1, x2, y2).transformed(trans))


def um_box(shape_box):
    return [value * DBU for value in (shape_box.left, shape_box.bottom, shape_box.right, shape_box.top)]


def contact_row(cell, x1, y1, x2, y2):
    """Cont centred in a box, one row along its longer side."""
    along_x = (x2 - x1) >= (y2 - y1)
    span = (x2 - x1) if along_x else (y2 - y1)
    count = int((span - 2 * CONT_MARGIN - CONT_SIZE) / CONT_PITCH) + 1
    start = (span - (count - 1) * CONT_PITCH - CONT_SIZE) / 2
    for index in range(count):
        offset = round(start + index * CONT_PITCH, 3)
        if along_x:
            y = (y1 + y2 - CONT_SIZE) / 2
            rect(cell, "Cont", x1 + offset, y, x1 + offset + CONT_SIZE, y + CONT_SIZE)
        else:
            x = (x1 + x2 - CONT_SIZE) / 2
            rect(cell, "Cont", x, y1 + offset, x + CONT_SIZE, y1 + offset + CONT_SIZE)


def ring(layout, top, x1, y1, x2, y2, tab=True):
    """Ring in its own subcell, inner edge on the box; VSS goes on a Metal1 tab or on the ring."""
    cell = layout.create_cell("ring")
    w = RING_WIDTH
    outer = db.Region(box(x1 - w, y1 - w, x2 + w, y2 + w))
    frame = outer - db.Region(box(x1, y1, x2, y2))
    cell.shapes(layer(layout, "Activ")).insert(frame)
    cell.shapes(layer(layout, "Metal1")).insert(frame)
    margin = um(PSD_MARGIN)
    cell.shapes(layer(layout, "pSD")).insert(outer.sized(margin) - db.Region(box(x1, y1, x2, y2)).sized(-margin))
    contact_row(cell, x1 - w, y1 - w, x2 + w, y1)
    contact_row(cell, x1 - w, y2, x2 + w, y2 + w)
    contact_row(cell, x1 - w, y1 + 0.1, x1, y2 - 0.1)
    contact_row(cell, x2, y1 + 0.1, x2 + w, y2 - 0.1)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))

    if tab:
        middle = (y1 + y2) / 2
        rect(top, "Metal1", x2 + w - 0.1, middle - 0.5, x2 + w + 1.5, middle + 0.5)
        rect(top, "Metal1", x2 + w + 0.5, middle - 0.5, x2 + w + 1.5, middle + 0.5, purpose=2)
        text(top, "Metal1", 25, "VSS", x2 + w + 1.0, middle)
    else:
        rect(top, "Metal1", x1 - w, y2, x1, y2 + w, purpose=2)
        text(top, "Metal1", 25, "VSS", x1 - w / 2, y2 + w / 2)


def row(layout, top, device, count, trans_of):
    """Places count instances; returns their transformations."""
    placed = []
    for index in range(count):
        trans = trans_of(index)
        top.insert(db.CellInstArray(device.cell_index(), trans))
        placed.append(trans)
    return placed


def ring_around(layout, top, tab=True):
    extent = top.bbox()
    ring(layout, top, extent.left * DBU - CLEARANCE, extent.bottom * DBU - CLEARANCE,
         extent.right * DBU + CLEARANCE, extent.top * DBU + CLEARANCE, tab=tab)


# CELLS

def npn_pair(layout):
    top = layout.create_cell("npn_pair")
    device = pcell(layout, "npn13G2", {"Nx": 1})
    outline = device.bbox()
    pitch = um(outline.width() * DBU + DEVICE_GAP)
    placed = row(layout, top, device, 4, lambda index: db.Trans(db.Vector(index * pitch, 0)))
    pins = sorted((shape.box for shape in device.shapes(layout.layer(8, 2)).each()), key=lambda b: b.center().y)
    base, collector = um_box(pins[0]), um_box(pins[-1])
    emitter = um_box(next(device.shapes(layout.layer(10, 0)).each()).bbox())

    # DUMMY SHORTS
    middle = (emitter[0] + emitter[2]) / 2
    for trans in (placed[0], placed[-1]):
        local(top, "Metal2", trans, middle - 0.2, base[1], middle + 0.2, collector[3])
        for bar in (base, collector):
            centre = (bar[1] + bar[3]) / 2
            local(top, "Via1", trans, middle - VIA_SIZE / 2, centre - VIA_SIZE / 2,
                  middle + VIA_SIZE / 2, centre + VIA_SIZE / 2)
    ring_around(layout, top)
    return top


def resistor_row(layout, name, kind, params, count, rotate):
    top = layout.create_cell(name)
    device = pcell(layout, kind, params)
    outline = device.bbox()
    step = (outline.height() if rotate else outline.width()) + um(DEVICE_GAP)
    rotation = 1 if rotate else 0
    placed = row(layout, top, device, count, lambda index: db.Trans(rotation, False, index * step, 0))
    heads = sorted((shape.box for shape in device.shapes(layout.layer(8, 2)).each()), key=lambda b: b.center().y)
    low, high = um_box(heads[0]), um_box(heads[-1])

    # DUMMY SHORTS
    for trans in (placed[0], placed[-1]):
        local(top, "Metal1", trans, low[0], low[1], low[0] + STRAP, high[3])
    ring_around(layout, top)
    return top


def res_array_rppd(layout):
    return resistor_row(layout, "res_array_rppd", "rppd", {"w": "1u", "l": "3u", "b": "0", "ps": "0.18u"}, 5, False)


def res_array_rsil(layout):
    return resistor_row(layout, "res_array_rsil", "rsil", {"w": "1u", "l": "2u"}, 4, True)


def guard_ring(layout):
    top = layout.create_cell("guard_ring")
    ring(layout, top, 0.0, 0.0, 12.0, 8.0, tab=False)
    return top


CELLS = {"npn_pair": npn_pair, "res_array_rppd": res_array_rppd, "res_array_rsil": res_array_rsil,
         "guard_ring": guard_ring}


def main():
    settings = globals()
    out = settings.get("out", "cells")
    wanted = settings.get("cells", ",".join(CELLS)).split(",")
    os.makedirs(out, exist_ok=True)
    for name in wanted:
        layout = new_layout()
        CELLS[name](layout)
        path = os.path.join(out, f"{name}.gds")
        layout.write(path)
        print(f"wrote {path}")


main()
