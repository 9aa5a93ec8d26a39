import math
import re

import klayout.db as db

from ..checks.current_density import LIMITS
from .draw import CUT_SIZE, CUT_SPACE, cut_array, label, rect, snap, via_stack
from .guard_ring import draw_ring, tie_straps
from .kit import DBU, USE, layer, pcell, um

# MODEL
# cap_cmim in the kit's ngspice models: capacitors_mod.lib has the cmim_core model with
# CJ = cap_carea and CJSW = 40e-18 on w and l taken in um, and cornerCAP.lib sets
# cap_carea = 1.5e-15 in cap_typ (0.9 and 1.1 times that in cap_bcs and cap_wcs).
# ngspice adds 2 CJSW (w + l) to the area term, which is 5 % of a 2.235 um unit.
FARAD_PER_UM2 = 1.5e-15
FARAD_PER_UM = 40e-18
MINIMUM_SIDE = 1.14    # cmim_minLW of the PCell

NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
LINE = re.compile(r"^XC\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$")

TIE = "VSS"
SHORT_NETS = ("INP", "INN")
TRACK = 1.0
TRACK_SPACE = 0.6
BLOCK_GAP = 1.0        # from the plates to the first track of a block
RING_CLEARANCE = 0.6
METAL5_SPACE = 0.6     # M5.f, wide plates with a long parallel run
TOP_METAL_SPACE = 1.64
TOP_METAL_WIDTH = 1.64
TOP_VIA_ENCLOSURE = 0.42
METAL5_VIA_ENCLOSURE = 0.1


def unit_farads(w, l):
    return FARAD_PER_UM2 * w * l + 2 * FARAD_PER_UM * (w + l)


def table(units, w, l):
    """Capacitance per unit and per net pair, in the kit model's typical corner."""
    unit = unit_farads(w, l)
    pairs = {}
    for pair in units:
        pair = tuple(pair)
        pairs[pair] = pairs.get(pair, 0.0) + unit
    return {"farad_per_um2": FARAD_PER_UM2, "farad_per_um": FARAD_PER_UM, "w": w, "l": l,
            "unit_farad": unit, "units": len(units), "pairs": pairs, "total_farad": unit * len(units)}


def netlist_farads(netlist):
    """Capacitance of every cap_cmim line of a netlist, summed per (top, bottom) pair."""
    pairs = {}
    found = 0
    for line in netlist:
        text = line.strip()
        if not text or text.startswith("*") or text.startswith(".subckt") or text.startswith(".ends"):
            continue
        match = LINE.match(text)
        if not match:
            raise ValueError(f"not a cap_cmim unit line: {text!r}")
        top, bottom, w, l = match.group(1), match.group(2), float(match.group(3)), float(match.group(4))
        pairs[(top, bottom)] = pairs.get((top, bottom), 0.0) + unit_farads(w, l)
        found += 1
    if not found:
        raise ValueError("netlist holds no cap_cmim unit")
    return pairs


def check_total(netlist, farads, tolerance=0.01):
    """Raises unless the netlist's units add up to `farads` within the relative tolerance."""
    total = sum(netlist_farads(netlist).values())
    if not farads > 0:
        raise ValueError(f"stated total {farads!r} F is no capacitance")
    if abs(total / farads - 1) > tolerance:
        raise ValueError(f"units add up to {total:.5g} F, the table states {farads:.5g} F")
    return total


# CHECKS OF THE ARGUMENTS

def _check(units, w, l, columns, ripple_ma):
    if not isinstance(units, (list, tuple)) or not units:
        raise ValueError("units must be a non-empty list of (top, bottom) net pairs")
    for unit in units:
        if not isinstance(unit, (list, tuple)) or len(unit) != 2:
            raise ValueError(f"unit {unit!r} is not a (top, bottom) pair")
        top, bottom = unit
        for net in unit:
            if not isinstance(net, str) or not NET.match(net):
                raise ValueError(f"unit {unit!r}: {net!r} is not a net name")
        if top == bottom:
            raise ValueError(f"unit {unit!r} has both plates on one net")
    for side, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or value < MINIMUM_SIDE:
            raise ValueError(f"{side}={value!r} um is under the cap_cmim minimum of {MINIMUM_SIDE} um")
        # the PCell draws the MIM edge at w and l exactly, and the kit's offgrid rule wants 5 nm
        if abs(snap(value) - value) > 1e-9:
            raise ValueError(f"{side}={value} um is off the 5 nm grid")
    count = len(units) if columns is None else columns
    if not isinstance(count, int) or count < 1:
        raise ValueError(f"columns={columns!r} must be a whole number of at least 1")
    if not isinstance(ripple_ma, (int, float)) or not ripple_ma > 0:
        raise ValueError(f"ripple_ma={ripple_ma!r} must be a positive current")
    grid = {}
    for index, unit in enumerate(units):
        grid.setdefault(index % count, []).append(tuple(unit))
    for column, members in grid.items():
        if len(set(members)) != 1:
            raise ValueError(f"column {column} mixes net pairs {sorted(set(members))}; "
                             "units of one column must share their nets")
    return [grid[column] for column in sorted(grid)]


# STRAP SIZES

def _width(metal, current, least):
    need = current / (LIMITS[metal]["ma_per_um"] * USE)
    return max(least, snap(math.ceil(need / 0.1 - 1e-9) * 0.1))


def _cut_count(cut, width, height, enclosure):
    size = CUT_SIZE[cut]
    pitch = size + CUT_SPACE[cut]
    inner_w = width - 2 * enclosure
    inner_h = height - 2 * enclosure
    if inner_w < size or inner_h < size:
        return 0
    columns = int(math.floor((inner_w - size) / pitch + 1e-9)) + 1
    rows = int(math.floor((inner_h - size) / pitch + 1e-9)) + 1
    return columns * rows


def _landing_width(cut, least, height, current, inset, enclosure):
    """Least strap width whose landing on a track of the height holds enough cuts."""
    need = current / (LIMITS[cut]["ma_each"] * USE)
    width = least
    while _cut_count(cut, width - 2 * inset, height, enclosure) < need:
        width = snap(width + 0.1)
    return width


def _box_of(cell, name):
    found = cell.bbox_per_layer(layer(cell.layout(), name))
    return tuple(v * DBU for v in (found.left, found.bottom, found.right, found.top))


# BUILD

def build(layout, name, units, w, l, columns=None, ripple_ma=1.0, tie_ma=0.1, short_nets=SHORT_NETS):
    """One cap_cmim of w x l um per (top, bottom) unit; unit i sits in column i % columns.

    ripple_ma is the current of one unit. Tracks of short_nets run to the nearer edge only
    and stay 1.0 um tall.
    """
    grid = _check(units, w, l, columns, ripple_ma)
    device = pcell(layout, "cmim", {"w": f"{w:g}u", "l": f"{l:g}u"})
    cell = layout.create_cell(name)
    plate = _box_of(device, "Metal5")
    top_metal = _box_of(device, "TopMetal1")
    rows = max(len(members) for members in grid)
    straps = []

    # STRAP WIDTHS
    column_ma = [len(members) * ripple_ma for members in grid]
    bottom_width = [_landing_width("Via4", _width("Metal5", current, TRACK), TRACK, current, 0.0, 0.05)
                    for current in column_ma]
    top_width = [_landing_width("TopVia1", _width("TopMetal1", current, TOP_METAL_WIDTH), TRACK, current,
                                TOP_VIA_ENCLOSURE - METAL5_VIA_ENCLOSURE, METAL5_VIA_ENCLOSURE)
                 for current in column_ma]

    # PITCHES
    # TopMetal1 of neighbouring units faces across the gap between their plates, and so do the
    # plates themselves; the wider of the two spacings sets the gap.
    centre_x = (top_metal[0] + top_metal[2]) / 2
    widest_top = max(top_width)
    top_left = min(top_metal[0], centre_x - widest_top / 2)
    top_right = max(top_metal[2], centre_x + widest_top / 2)
    column_gap = max(METAL5_SPACE, TOP_METAL_SPACE - (top_left - plate[0]) - (plate[2] - top_right))
    row_gap = max(METAL5_SPACE, TOP_METAL_SPACE - (top_metal[1] - plate[1]) - (plate[3] - top_metal[3]))
    pitch_x = snap(plate[2] - plate[0] + column_gap)
    pitch_y = snap(plate[3] - plate[1] + row_gap)

    # UNITS
    origins = {}
    netlist_units = []
    for column, members in enumerate(grid):
        for row in range(len(members)):
            x = snap(-plate[0] + column * pitch_x)
            y = snap(-plate[1] + row * pitch_y)
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(um(x), um(y)))))
            origins[(column, row)] = (x, y)
    for index, (top, bottom) in enumerate(units):
        netlist_units.append(f"XC{index + 1} {top} {bottom} cap_cmim w={w:g}u l={l:g}u")
    array_x2 = (len(grid) - 1) * pitch_x + plate[2] - plate[0]
    array_y2 = (rows - 1) * pitch_y + plate[3] - plate[1]

    # BRIDGES BETWEEN ROWS
    for column, members in enumerate(grid):
        cx = origins[(column, 0)][0] + centre_x
        for row in range(len(members) - 1):
            x, y = origins[(column, row)]
            _, y_next = origins[(column, row + 1)]
            above = (len(members) - 1 - row) * ripple_ma
            below = (row + 1) * ripple_ma
            half = bottom_width[column] / 2
            rect(cell, "Metal5", cx - half, y + plate[3], cx + half, y_next + plate[1])
            middle = (y + plate[3] + y_next + plate[1]) / 2
            straps.append(_line(f"c{column}r{row}_plate_bridge", "Metal5", cx - half - 0.1, middle,
                                cx + half + 0.1, middle, above))
            half = top_width[column] / 2
            rect(cell, "TopMetal1", cx - half, y + top_metal[3], cx + half, y_next + top_metal[1])
            straps.append(_line(f"c{column}r{row}_top_bridge", "TopMetal1", cx - half - 0.1, middle,
                                cx + half + 0.1, middle, below))

    # TRACK ORDER
    # Short nets sit next to the plates so that their straps stay short too.
    top_nets, bottom_nets = [], []
    for top, bottom in (members[0] for members in grid):
        if top not in top_nets:
            top_nets.append(top)
        if bottom not in bottom_nets:
            bottom_nets.append(bottom)
    bottom_nets.sort(key=lambda net: net not in short_nets)
    top_nets.sort(key=lambda net: net not in short_nets)
    net_ma = {}
    for top, bottom in units:
        net_ma[top] = net_ma.get(top, 0.0) + ripple_ma
        net_ma[bottom] = net_ma.get(bottom, 0.0) + ripple_ma
    tracks = {}
    y = -BLOCK_GAP
    for net in bottom_nets:
        height = TRACK if net in short_nets else _width("Metal3", net_ma[net], TRACK)
        tracks[(net, "bottom")] = ("Metal3", snap(y - height), snap(y))
        y -= height + TRACK_SPACE
    block_y1 = y + TRACK_SPACE
    y = array_y2 + BLOCK_GAP
    for net in top_nets:
        height = TRACK if net in short_nets else _width("Metal5", net_ma[net], TRACK)
        tracks[(net, "top")] = ("Metal5", snap(y), snap(y + height))
        y += height + TRACK_SPACE
    block_y2 = y - TRACK_SPACE + TOP_VIA_ENCLOSURE - METAL5_VIA_ENCLOSURE

    # GUARD RING
    inner = (-RING_CLEARANCE, block_y1 - RING_CLEARANCE, array_x2 + RING_CLEARANCE, block_y2 + RING_CLEARANCE)
    inner = tuple(snap(v) for v in inner)
    outer = draw_ring(cell, *inner, port=TIE)
    left_edge = snap(outer[0] - 1.0)
    right_edge = snap(outer[2] + 1.0)

    # STRAPS DOWN TO THE BOTTOM PLATE TRACKS
    reach = {}
    for column, members in enumerate(grid):
        top, bottom = members[0]
        cx = origins[(column, 0)][0] + centre_x
        _, y0 = origins[(column, 0)]
        _, t1, t2 = tracks[(bottom, "bottom")]
        half = bottom_width[column] / 2
        x1, x2 = snap(cx - half), snap(cx + half)
        rect(cell, "Metal5", x1, t1, x2, y0 + plate[1])
        rect(cell, "Metal4", x1, t1, x2, t2)
        cut_array(cell, "Via4", x1, t1, x2, t2)
        cut_array(cell, "Via3", x1, t1, x2, t2)
        reach.setdefault((bottom, "bottom"), []).append((x1, x2))
        tag = f"c{column}_bottom"
        straps.append(_line(f"{tag}_metal5", "Metal5", x1 - 0.1, y0 + plate[1] - 0.3, x2 + 0.1,
                            y0 + plate[1] - 0.3, column_ma[column]))
        straps.append(_via(f"{tag}_via4", "Via4", (x1, t1, x2, t2), column_ma[column]))
        straps.append(_via(f"{tag}_via3", "Via3", (x1, t1, x2, t2), column_ma[column]))

    # STRAPS UP TO THE TOP PLATE TRACKS
    for column, members in enumerate(grid):
        top, bottom = members[0]
        cx = origins[(column, 0)][0] + centre_x
        _, y_last = origins[(column, len(members) - 1)]
        _, t1, t2 = tracks[(top, "top")]
        half = top_width[column] / 2
        x1, x2 = snap(cx - half), snap(cx + half)
        inset = TOP_VIA_ENCLOSURE - METAL5_VIA_ENCLOSURE
        rect(cell, "TopMetal1", x1, y_last + top_metal[1], x2, t2 + inset)
        cut_array(cell, "TopVia1", x1 + inset, t1, x2 - inset, t2, enclosure=METAL5_VIA_ENCLOSURE)
        reach.setdefault((top, "top"), []).append((x1, x2))
        tag = f"c{column}_top"
        straps.append(_line(f"{tag}_topmetal1", "TopMetal1", x1 - 0.1, y_last + plate[3] + 0.3, x2 + 0.1,
                            y_last + plate[3] + 0.3, column_ma[column]))
        straps.append(_via(f"{tag}_topvia1", "TopVia1", (x1 + inset, t1, x2 - inset, t2), column_ma[column]))

    # TRACKS AND PORTS
    middle_x = array_x2 / 2
    for (net, side), (metal, t1, t2) in tracks.items():
        spans = reach[(net, side)]
        ends = ["left", "right"]
        if net in short_nets:
            centre = sum(x1 + x2 for x1, x2 in spans) / (2 * len(spans))
            ends = ["left"] if centre <= middle_x else ["right"]
        x1 = left_edge if "left" in ends else min(x1 for x1, _ in spans)
        x2 = right_edge if "right" in ends else max(x2 for _, x2 in spans)
        rect(cell, metal, x1, t1, x2, t2)
        tag = f"{net.lower()}_{side}"
        for end in ends:
            edge = left_edge if end == "left" else right_edge
            inward = edge + 1.0 if end == "left" else edge - 1.0
            label(cell, metal, net, min(edge, inward), t1, max(edge, inward), t2)
            cut = edge + 0.5 if end == "left" else edge - 0.5
            straps.append(_line(f"{tag}_track_{end}", metal, cut, t1 - 0.1, cut, t2 + 0.1, net_ma[net]))
        if net == TIE:
            # the plate net of the ring is joined to it where the track crosses a side
            for end in ends:
                ring_x1, ring_x2 = (outer[0], inner[0]) if end == "left" else (inner[2], outer[2])
                counts = via_stack(cell, "Metal1", metal, ring_x1, t1, ring_x2, t2)
                for cut in counts:
                    straps.append(_via(f"{tag}_ring_{end}_{cut.lower()}", cut, (ring_x1, t1, ring_x2, t2), tie_ma))

    # RING TIE
    tie_y1 = snap((outer[1] + outer[3]) / 2 - TRACK / 2)
    tie_y2 = snap(tie_y1 + TRACK)
    for (net, side), (metal, t1, t2) in tracks.items():
        if net != TIE and t1 - TRACK_SPACE < tie_y2 and tie_y1 < t2 + TRACK_SPACE:
            raise ValueError(f"the ring tie at mid-height meets the {net} track")
    for end in ("left", "right"):
        ring_x1, ring_x2 = (outer[0], inner[0]) if end == "left" else (inner[2], outer[2])
        edge = left_edge if end == "left" else right_edge
        via_stack(cell, "Metal1", "Metal3", ring_x1, tie_y1, ring_x2, tie_y2)
        rect(cell, "Metal3", min(edge, ring_x1), tie_y1, max(edge, ring_x2), tie_y2)
        pin = (edge, edge + 1.0) if end == "left" else (edge - 1.0, edge)
        label(cell, "Metal3", TIE, pin[0], tie_y1, pin[1], tie_y2)
        cut = edge + 0.5 if end == "left" else edge - 0.5
        straps.append(_line(f"tie_{end}_metal3", "Metal3", cut, tie_y1 - 0.1, cut, tie_y2 + 0.1, tie_ma))
        straps.append(_via(f"tie_{end}_via1", "Via1", (ring_x1, tie_y1, ring_x2, tie_y2), tie_ma))
        straps.append(_via(f"tie_{end}_via2", "Via2", (ring_x1, tie_y1, ring_x2, tie_y2), tie_ma))
    straps += tie_straps(outer, inner, tie_ma)

    # NETLIST
    ports = []
    for top, bottom in units:
        for net in (top, bottom):
            if net not in ports:
                ports.append(net)
    if TIE not in ports:
        ports.append(TIE)
    netlist = [f".subckt {name} {' '.join(ports)}"] + netlist_units + [f".ends {name}"]
    return cell, netlist, straps


def _line(name, metal, x1, y1, x2, y2, current):
    return {"name": name, "kind": "metal", "layer": metal,
            "cut": [[round(x1, 4), round(y1, 4)], [round(x2, 4), round(y2, 4)]], "current_ma": round(current, 6)}


def _via(name, cut, area, current):
    return {"name": name, "kind": "via", "layer": cut, "box": [round(v, 4) for v in area],
            "current_ma": round(current, 6)}
