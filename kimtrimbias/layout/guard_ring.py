import klayout.db as db

from .draw import cut_array, label, rect, snap, via_stack
from .kit import box, layer

RING_WIDTH = 0.5       # Activ and Metal1 width of the ring
PSD_ENCLOSURE = 0.1    # pSD beyond Activ on both edges
CORNER_KEEPOUT = 0.05  # keeps side contacts apart from corner contacts
OVERHANG = 1.0         # ports stick out this far past the ring
TIE_TRACK = 1.0
NTAP_WIDTH = 1.0       # a narrower ntap breaks NBL.a in the kit deck
WELL_ENCLOSURE = 0.5   # NWell beyond the ntap Activ


def draw_ring(cell, x1, y1, x2, y2, width=RING_WIDTH, port="VSS"):
    """Closed ptap ring whose inner edge is the box; returns the outer box of its Activ."""
    layout = cell.layout()
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)

    # ACTIV, METAL1 AND PSD
    ring = db.Region(box(*outer)) - db.Region(box(x1, y1, x2, y2))
    cell.shapes(layer(layout, "Activ")).insert(ring)
    cell.shapes(layer(layout, "Metal1")).insert(ring)
    grown = (db.Region(box(*outer)).sized(int(PSD_ENCLOSURE * 1000))
             - db.Region(box(x1, y1, x2, y2)).sized(-int(PSD_ENCLOSURE * 1000)))
    cell.shapes(layer(layout, "pSD")).insert(grown)

    # CONTACTS
    ox1, oy1, ox2, oy2 = outer
    cut_array(cell, "Cont", ox1, oy1, ox2, y1)
    cut_array(cell, "Cont", ox1, y2, ox2, oy2)
    cut_array(cell, "Cont", ox1, y1 + CORNER_KEEPOUT, x1, y2 - CORNER_KEEPOUT)
    cut_array(cell, "Cont", x2, y1 + CORNER_KEEPOUT, ox2, y2 - CORNER_KEEPOUT)

    # TIE LABEL
    if port:
        label(cell, "Metal1", port, ox1, y2, ox2, oy2)
    return outer


def tie_straps(outer, inner, tie_ma):
    """Straps of the label side, which carries the whole substrate current of the ring."""
    ox1, oy1, ox2, oy2 = outer
    x1, y1, x2, y2 = inner
    middle = (ox1 + ox2) / 2
    return [
        {"name": "ring_metal1", "kind": "metal", "layer": "Metal1",
         "cut": [[middle, y2 - 0.1], [middle, oy2 + 0.1]], "current_ma": tie_ma},
        {"name": "ring_contacts", "kind": "via", "layer": "Cont",
         "box": [ox1, y2, ox2, oy2], "current_ma": tie_ma},
    ]


def build(layout, name="guard_ring", region=(20.0, 20.0), tie_ma=0.2):
    cell = layout.create_cell(name)
    width, height = region
    outer = draw_ring(cell, 0.0, 0.0, width, height)
    netlist = [f".subckt {name} VSS", f".ends {name}"]
    return cell, netlist, tie_straps(outer, (0.0, 0.0, width, height), tie_ma)


def tie_track(cell, outer, left, right, port="VSS"):
    """Metal3 tie from each side of the ring at mid-height out to the cell edges left and right."""
    ox1, oy1, ox2, oy2 = outer
    middle = snap((oy1 + oy2) / 2)
    y1, y2 = middle - TIE_TRACK / 2, middle + TIE_TRACK / 2
    for side_x1, side_x2, end in ((ox1, ox1 + RING_WIDTH, left), (ox2 - RING_WIDTH, ox2, right)):
        via_stack(cell, "Metal1", "Metal3", side_x1, y1, side_x2, y2)
        rect(cell, "Metal3", min(end, side_x1), y1, max(end, side_x2), y2)
        pin = (end, end + 1.0) if end < side_x1 else (end - 1.0, end)
        label(cell, "Metal3", port, pin[0], y1, pin[1], y2)


def draw_ntap_ring(cell, x1, y1, x2, y2, width=NTAP_WIDTH):
    """Closed ntap ring whose inner edge is the box, in an NWell over the ring and all inside it;
    returns the outer box of its Activ."""
    layout = cell.layout()
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)

    # ACTIV, METAL1 AND NWELL
    ring = db.Region(box(*outer)) - db.Region(box(x1, y1, x2, y2))
    cell.shapes(layer(layout, "Activ")).insert(ring)
    cell.shapes(layer(layout, "Metal1")).insert(ring)
    cell.shapes(layer(layout, "NWell")).insert(db.Region(box(*outer)).sized(int(WELL_ENCLOSURE * 1000)))

    # CONTACTS
    ox1, oy1, ox2, oy2 = outer
    cut_array(cell, "Cont", ox1, oy1, ox2, y1)
    cut_array(cell, "Cont", ox1, y2, ox2, oy2)
    cut_array(cell, "Cont", ox1, y1 + CORNER_KEEPOUT, x1, y2 - CORNER_KEEPOUT)
    cut_array(cell, "Cont", x2, y1 + CORNER_KEEPOUT, ox2, y2 - CORNER_KEEPOUT)
    return outer
