import klayout.db as db

from kimtrimbias.extract import wire_resistance as wires

HALF = "tia_core_half"
STEP = 10       # nm, from an edge to the line that measures the strip beyond it


def half_p(path):
    """Box of half P in the top cell, the one placement of the half cell that is not turned."""
    loaded = db.Layout()
    loaded.read(str(path))
    boxes = [instance.bbox() for instance in loaded.top_cell().each_inst()
             if instance.cell.name == HALF and instance.trans == db.Trans()]
    assert len(boxes) == 1, boxes
    return boxes[0]


def devices_of_p(layout, path):
    """Half P's box, its devices, and its Q1 and Q2 units: the HBTs whose terminals sit on three nets, Q1
    the one whose emitter is the base of two or more others."""
    window = half_p(path)
    devices = [device for device in wires.read_devices(layout) if window.contains(device.where)]
    bipolars = [device for device in devices if device.model == wires.BIPOLAR
                and len({terminal.net for terminal in device.terminals}) == 3]
    q1 = [device for device in bipolars
          if sum(other.terminals[1].net == device.terminals[2].net for other in bipolars) >= 2]
    assert len(q1) == 1, [device.where for device in q1]
    q2 = [device for device in bipolars if device.terminals[1].net == q1[0].terminals[2].net]
    return window, devices, q1[0], sorted(q2, key=lambda device: device.where.x)


def arrays(layout, net, cut, window):
    """(cut count, extent) of each via array of a net within a box."""
    cuts = layout.shapes(net, cut) & db.Region(window)
    found = []
    for group in cuts.sized(300).merged().each():
        members = [shape.bbox() for shape in cuts.each() if group.bbox().contains(shape.bbox().center())]
        extent = db.Box()
        for member in members:
            extent += member
        found.append((len(members), extent))
    return found


def span(region, line, through=None):
    """(low, high) of the one piece of a region that a thin line crosses, or of the one through a point,
    along the line."""
    pieces = [polygon.bbox() for polygon in (region & db.Region(line)).merged().each()]
    if through is not None:
        pieces = [piece for piece in pieces if piece.enlarged(1).contains(through)]
    assert len(pieces) == 1, (line, pieces)
    box = pieces[0]
    return (box.left, box.right) if line.width() > line.height() else (box.bottom, box.top)


def across(x1, x2, y):
    return db.Box(x1, y - 1, x2, y + 1)


def along(x, y1, y2):
    return db.Box(x - 1, y1, x + 1, y2)
