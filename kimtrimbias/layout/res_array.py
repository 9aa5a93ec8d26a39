import math

import klayout.db as db

from .draw import cut_array, label, rect, snap
from .guard_ring import OVERHANG, draw_ring, tie_track
from ..checks.current_density import LIMITS
from .kit import DBU, USE, pcell, um

# SHEET MODELS
# Resistance of one PCell segment as the kit model computes it: sheet over the
# effective width plus the metal-to-body resistance of both heads. Extracted
# segments carry postsim=1, which drops the heads' contact part; extraction gives
# each head's contacts and vias to its port track instead, so the drawn resistor
# can read above the value it was sized for.
SHEET = {
    "rppd": {"rsh": 260.0, "dw": 0.006, "rz": 35e-6, "lmin": 0.5, "wmin": 0.5},
    "rsil": {"rsh": 7.0, "dw": 0.010, "rz": 4.5e-6, "lmin": 0.5, "wmin": 0.5},
}

SEGMENT_GAP = {"rppd": 1.0, "rsil": 1.0}
RING_CLEARANCE = {"rppd": 0.6, "rsil": 0.8}  # rsil keeps 0.18 um off the ring's pSD
TRACK_SPACE = 0.6


def segment_length(device, ohms, width):
    sheet = SHEET[device]
    body = ohms - 2 * sheet["rz"] / (width * 1e-6)
    length = body / sheet["rsh"] * (width + sheet["dw"])
    if length < sheet["lmin"]:
        raise ValueError(f"{device} segment of {ohms} Ohm at w={width} um is shorter than {sheet['lmin']} um")
    return snap(length)


def segment_ohms(device, width, length):
    sheet = SHEET[device]
    return sheet["rsh"] * length / (width + sheet["dw"]) + 2 * sheet["rz"] / (width * 1e-6)


def interdigitate(resistors, segments):
    """Segment order for two or more resistors, mirrored so every centroid sits mid-row."""
    names = [chr(ord("A") + index) for index in range(resistors)]
    if segments % 2:
        raise ValueError("segments per resistor must be even for a mirrored row")
    half = []
    for step in range(segments // 2):
        half += names if step % 2 == 0 else names[::-1]
    return "".join(half + half[::-1])


def build(layout, name, device="rppd", resistors=2, ohms=550.0, segments=2, width=2.0,
          current_ma=0.5, length=None):
    """Each resistor is `segments` equal units in series; current_ma is per resistor. A drawn length,
    where given, stands in for the one the sheet model gives for ohms."""
    if device not in SHEET:
        raise ValueError(f"no resistor array for {device}")
    mirrored = resistors == 2 and segments == 1
    pattern = "DABD" if mirrored else "D" + interdigitate(resistors, segments) + "D"
    if length is None:
        length = segment_length(device, ohms / segments, width)
    params = {"w": f"{width}u", "l": f"{length}u"}
    if device == "rppd":
        params.update({"b": "0", "ps": "0.18u"})
    unit = pcell(layout, device, params)
    cell = layout.create_cell(name)
    outline = unit.bbox()
    heads = sorted((shape.box for shape in unit.shapes(layout.layer(8, 2)).each()),
                   key=lambda b: b.center().y)
    low_head = [v * DBU for v in (heads[0].left, heads[0].bottom, heads[0].right, heads[0].top)]
    high_head = [v * DBU for v in (heads[1].left, heads[1].bottom, heads[1].right, heads[1].top)]
    pitch = snap(outline.width() * DBU + SEGMENT_GAP[device])
    straps = []

    # SEGMENTS
    origins = []
    for index in range(len(pattern)):
        x = snap(index * pitch)
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(um(x), 0))))
        origins.append(x)
    clearance = RING_CLEARANCE[device]
    ring = draw_ring(cell, outline.left * DBU - clearance, outline.bottom * DBU - clearance,
                     origins[-1] + outline.right * DBU + clearance, outline.top * DBU + clearance)
    ring_x1, ring_y1, ring_x2, ring_y2 = ring

    # SERIES LINKS AND TERMINALS
    # Segment k of a resistor links to k + 1 at its top head when k is even and at
    # its bottom head when k is odd; the two free heads become the ports.
    members = {}
    for index, role in enumerate(pattern):
        members.setdefault(role, []).append(index)
    top_nets, bottom_nets = [], []
    ends = {}
    for role in sorted(r for r in members if r != "D"):
        chain = members[role]
        for k in range(len(chain) - 1):
            (top_nets if k % 2 == 0 else bottom_nets).append((f"{role}_{k}", [chain[k], chain[k + 1]]))
        last_bottom = len(chain) > 1 and len(chain) % 2 == 0
        ends[f"{role}1"] = (chain[0], "bottom")
        ends[f"{role}2"] = (chain[-1], "bottom" if last_bottom else "top")
    for port, (index, where) in ends.items():
        (bottom_nets if where == "bottom" else top_nets).append((port, [index]))

    # A mirrored pair runs A's ports to the left edge and B's to the right edge on
    # shared levels, so the two resistors see the same wiring.
    track_width = max(1.0, snap(math.ceil(current_ma / (LIMITS["Metal3"]["ma_per_um"] * USE) / 0.1) * 0.1))
    left_x, right_x = ring_x1 - OVERHANG, ring_x2 + OVERHANG
    net_of = {}
    tracks = {}
    for side, nets in (("top", top_nets), ("bottom", bottom_nets)):
        y = ring_y2 + TRACK_SPACE if side == "top" else ring_y1 - TRACK_SPACE
        for net, indices in nets:
            shared_level = mirrored and net.startswith("B")
            if shared_level:
                y1, y2 = tracks[f"A{net[1:]}"]
            elif side == "top":
                y1, y2 = y, y + track_width
                y = y2 + TRACK_SPACE
            else:
                y1, y2 = y - track_width, y
                y = y1 - TRACK_SPACE
            x1 = min(origins[i] for i in indices) + low_head[0]
            x2 = max(origins[i] for i in indices) + low_head[2]
            ends = []
            if len(indices) == 1:
                if not mirrored or net.startswith("A"):
                    x1 = left_x
                    ends.append((left_x, left_x + 1.0))
                if not mirrored or net.startswith("B"):
                    x2 = right_x
                    ends.append((right_x - 1.0, right_x))
            rect(cell, "Metal3", x1, y1, x2, y2)
            tracks[net] = (y1, y2)
            for index in indices:
                net_of[(index, side)] = net
                head = high_head if side == "top" else low_head
                hx1, hx2 = origins[index] + head[0], origins[index] + head[2]
                n1 = cut_array(cell, "Via1", hx1, head[1], hx2, head[3], enclosure=0.03)
                if side == "top":
                    rect(cell, "Metal2", hx1, head[1], hx2, y2)
                else:
                    rect(cell, "Metal2", hx1, y1, hx2, head[3])
                n2 = cut_array(cell, "Via2", hx1, y1, hx2, y2)
                tag = f"s{index}_{side}"
                straps.append(_via(f"{tag}_via1", "Via1", (hx1, head[1], hx2, head[3]), current_ma))
                straps.append(_via(f"{tag}_via2", "Via2", (hx1, y1, hx2, y2), current_ma))
                straps.append(_via(f"{tag}_contacts", "Cont", (hx1, head[1], hx2, head[3]), current_ma))
                straps.append({"name": f"{tag}_metal1_head", "kind": "metal", "layer": "Metal1",
                               "cut": [[hx1 - 0.1, (head[1] + head[3]) / 2], [hx2 + 0.1, (head[1] + head[3]) / 2]],
                               "current_ma": current_ma})
            for pin_x1, pin_x2 in ends:
                label(cell, "Metal3", net, pin_x1, y1, pin_x2, y2)
            if ends:
                strap_x = (ends[0][0] + ends[0][1]) / 2
                straps.append({"name": f"{net.lower()}_track", "kind": "metal", "layer": "Metal3",
                               "cut": [[strap_x, y1 - 0.1], [strap_x, y2 + 0.1]], "current_ma": current_ma})

    tie_track(cell, ring, left_x, right_x)

    # DUMMIES
    for index, role in enumerate(pattern):
        if role != "D":
            continue
        x = origins[index]
        rect(cell, "Metal2", x + low_head[0], ring_y1, x + low_head[2], ring_y2)
        for head in (low_head, high_head):
            cut_array(cell, "Via1", x + head[0], head[1], x + head[2], head[3], enclosure=0.03)
        cut_array(cell, "Via1", x + low_head[0], ring_y1, x + low_head[2], ring_y1 + 0.5)
        cut_array(cell, "Via1", x + low_head[0], ring_y2 - 0.5, x + low_head[2], ring_y2)

    # BODY STRAPS
    for index, role in enumerate(pattern):
        if role == "D":
            continue
        x = origins[index]
        mid = (low_head[3] + high_head[1]) / 2
        straps.append({"name": f"s{index}_body", "kind": device, "layer": "PolyRes",
                       "cut": [[x - 0.2, mid], [x + width + 0.2, mid]], "current_ma": current_ma})

    # NETLIST
    ports = " ".join(f"{role}{end}" for role in sorted(r for r in members if r != "D") for end in (1, 2))
    netlist = [f".subckt {name} {ports} VSS"]
    bulk = "VSS"
    for index, role in enumerate(pattern):
        top = net_of.get((index, "top"), "VSS")
        bottom = net_of.get((index, "bottom"), "VSS")
        extra = " b=0 ps=0.18u" if device == "rppd" else ""
        netlist.append(f"XR{index} {bottom} {top} {bulk} {device} w={width}u l={length}u{extra}")
    netlist.append(f".ends {name}")
    return cell, netlist, straps, segment_ohms(device, width, length) * segments


def _via(name, cut, area, current):
    return {"name": name, "kind": "via", "layer": cut, "box": [round(v, 4) for v in area],
            "current_ma": current}
