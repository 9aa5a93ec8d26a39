import math

import klayout.db as db

from ..checks.current_density import LIMITS
from .draw import cut_array, label, rect, snap
from .guard_ring import OVERHANG, draw_ring, tie_track
from .kit import DBU, USE, layer, pcell, um

DEVICE_GAP = 0.6       # between the pSD outlines of neighbouring devices
RING_CLEARANCE = 0.5   # from a device outline to the inner edge of the guard ring
TRACK_SPACE = 0.6
COLLECTOR_GROWTH = 0.6


def centroid_pattern(nx, unit_nx):
    """Unit order of sides A and B in a common-centroid row, without the end dummies."""
    if nx % unit_nx:
        raise ValueError(f"Nx={nx} is no multiple of the unit Nx={unit_nx}")
    units = nx // unit_nx
    if units % 2 == 0:
        return "ABBA" * (units // 2)
    return "AB" * units if units == 1 else "ABBA" * (units // 2) + "AB"


def _bars(layout, device):
    """Collector, base and emitter bars of one npn13G2 variant, in its own um."""
    pins = [shape.box for shape in device.shapes(layout.layer(8, 2)).each()]
    collector = max(pins, key=lambda b: b.center().y)
    base = min(pins, key=lambda b: b.center().y)
    emitter = next(device.shapes(layout.layer(10, 0)).each()).bbox()
    return [tuple(v * DBU for v in (b.left, b.bottom, b.right, b.top)) for b in (collector, base, emitter)]


def _strap_width(current_ma):
    return max(1.0, snap(math.ceil(current_ma / (LIMITS["Metal3"]["ma_per_um"] * USE) / 0.1) * 0.1))


def build(layout, name="npn_pair", nx=4, unit_nx=2, ic_ma=4.0, beta=100.0):
    """Collector current ic_ma is per side; beta only sizes the base straps."""
    pattern = "D" + centroid_pattern(nx, unit_nx) + "D"
    cell = layout.create_cell(name)
    device = pcell(layout, "npn13G2", {"Nx": unit_nx})
    outline = device.bbox()
    width = outline.width() * DBU
    collector, base, emitter = _bars(layout, device)
    # The collector bar of an Nx=1 unit holds one row of Via1, too few for the cascode's current, so
    # Metal1 grows over the free area above it to hold a second row.
    collector = (collector[0], collector[1], collector[2], collector[3] + COLLECTOR_GROWTH)
    left0 = -outline.left * DBU
    bottom = outline.bottom * DBU
    top = outline.top * DBU
    pitch = snap(width + DEVICE_GAP)

    units_per_side = nx // unit_nx
    unit_ic = ic_ma / units_per_side
    unit_ib = unit_ic / beta
    unit_ie = unit_ic + unit_ib
    side_ie = ic_ma + ic_ma / beta
    straps = []

    # DEVICES
    origins = []
    for index, role in enumerate(pattern):
        x = snap(left0 + index * pitch)
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(um(x), 0))))
        origins.append(x)
    row_left = origins[0] - left0
    row_right = origins[-1] - left0 + width

    # GUARD RING
    ring = draw_ring(cell, row_left - RING_CLEARANCE, bottom - RING_CLEARANCE,
                     row_right + RING_CLEARANCE, top + RING_CLEARANCE)
    ring_x1, ring_y1, ring_x2, ring_y2 = ring

    # TRACKS
    track_c = _strap_width(ic_ma)
    track_b = _strap_width(ic_ma / beta)
    track_e = _strap_width(side_ie)
    end_x = ring_x2 + OVERHANG
    start_x = ring_x1 - OVERHANG
    # A single unit a side runs A's tracks to the left edge and B's to the right edge on shared levels,
    # so that the two halves see the same wiring and no track of one runs beside the other's.
    mirrored = pattern == "DABD"
    bars = {"C": collector, "B": base, "E": emitter}
    y = ring_y2 + TRACK_SPACE
    tracks = {}
    for net, w in (("CA", track_c), ("CB", track_c)):
        tracks[net] = ("Metal3", y, y + w)
        y += 0 if mirrored and net == "CA" else w + TRACK_SPACE
    y = ring_y1 - TRACK_SPACE
    for net, w in (("BA", track_b), ("BB", track_b)):
        tracks[net] = ("Metal3", y - w, y)
        y -= 0 if mirrored and net == "BA" else w + TRACK_SPACE
    for net, w in (("EA", track_e), ("EB", track_e)):
        tracks[net] = ("Metal5", y - w, y)
        y -= 0 if mirrored and net == "EA" else w + TRACK_SPACE
    # A's tracks reach the left edge and end at the last A unit, B's the other way round.
    for net, (metal, y1, y2) in tracks.items():
        x1, x2 = start_x, end_x
        units_of_side = [x for x, role in zip(origins, pattern) if role == net[1]]
        if net[1] == "A":
            x2 = max(units_of_side) + bars[net[0]][2]
        else:
            x1 = min(units_of_side) + bars[net[0]][0]
        rect(cell, metal, x1, y1, x2, y2)
        if x1 == start_x:
            label(cell, metal, net, start_x, y1, start_x + 1.0, y2)
        if x2 == end_x:
            label(cell, metal, net, end_x - 1.0, y1, end_x, y2)
        current = {"C": ic_ma, "B": ic_ma / beta, "E": side_ie}[net[0]]
        cut_x = start_x + 0.5 if x1 == start_x else end_x - 0.5
        straps.append({"name": f"{net.lower()}_track", "kind": "metal", "layer": metal,
                       "cut": [[cut_x, y1 - 0.1], [cut_x, y2 + 0.1]],
                       "current_ma": round(current, 6)})

    tie_track(cell, ring, start_x, end_x)

    # UNIT WIRING
    netlist = [f".subckt {name} CA BA EA CB BB EB VSS"]
    counts = {"A": 0, "B": 0, "D": 0}
    for x, role in zip(origins, pattern):
        counts[role] += 1
        tag = f"{role.lower()}{counts[role]}"
        cx1, cy1, cx2, cy2 = (collector[0] + x, collector[1], collector[2] + x, collector[3])
        bx1, by1, bx2, by2 = (base[0] + x, base[1], base[2] + x, base[3])
        ex1, ey1, ex2, ey2 = (emitter[0] + x, emitter[1], emitter[2] + x, emitter[3])

        if role == "D":
            # dummy: collector, base and emitter on one Metal2 plate tied to the ring
            rect(cell, "Metal2", ex1, ring_y1, ex2, ring_y2)
            rect(cell, "Metal1", cx1, cy1, cx2, cy2)
            cut_array(cell, "Via1", cx1, cy1, cx2, cy2, enclosure=0.05)
            cut_array(cell, "Via1", bx1, by1, bx2, by2, enclosure=0.025)
            cut_array(cell, "Via1", ex1, ring_y2 - 0.5, ex2, ring_y2)
            cut_array(cell, "Via1", ex1, ring_y1, ex2, ring_y1 + 0.5)
            netlist.append(f"XQ{tag.upper()} VSS VSS VSS VSS npn13G2 Nx={unit_nx}")
            continue

        side = role
        c_net, b_net, e_net = f"C{side}", f"B{side}", f"E{side}"
        netlist.append(f"XQ{tag.upper()} {c_net} {b_net} {e_net} VSS npn13G2 Nx={unit_nx}")

        # collector up to its track
        rect(cell, "Metal1", cx1, cy1, cx2, cy2)
        n = cut_array(cell, "Via1", cx1, cy1, cx2, cy2, enclosure=0.05)
        straps.append(_via(f"{tag}_c_via1", "Via1", (cx1, cy1, cx2, cy2), unit_ic, n))
        track_y1, track_y2 = tracks[c_net][1:]
        rect(cell, "Metal2", cx1, cy1, cx2, track_y2)
        n = cut_array(cell, "Via2", cx1, track_y1, cx2, track_y2)
        straps.append(_via(f"{tag}_c_via2", "Via2", (cx1, track_y1, cx2, track_y2), unit_ic, n))
        straps.append({"name": f"{tag}_c_metal2", "kind": "metal", "layer": "Metal2",
                       "cut": [[cx1 - 0.1, ring_y2 + 0.2], [cx2 + 0.1, ring_y2 + 0.2]],
                       "current_ma": round(unit_ic, 6)})

        # base down to its track
        n = cut_array(cell, "Via1", bx1, by1, bx2, by2, enclosure=0.025)
        straps.append(_via(f"{tag}_b_via1", "Via1", (bx1, by1, bx2, by2), unit_ib, n))
        track_y1, track_y2 = tracks[b_net][1:]
        rect(cell, "Metal2", bx1, track_y1, bx2, by2 - 0.01)
        n = cut_array(cell, "Via2", bx1, track_y1, bx2, track_y2)
        straps.append(_via(f"{tag}_b_via2", "Via2", (bx1, track_y1, bx2, track_y2), unit_ib, n))

        # emitter down to its track on Metal5
        rect(cell, "Metal3", ex1, ey1, ex2, ey2)
        n = cut_array(cell, "Via2", ex1, ey1, ex2, ey2)
        straps.append(_via(f"{tag}_e_via2", "Via2", (ex1, ey1, ex2, ey2), unit_ie, n))
        track_y1, track_y2 = tracks[e_net][1:]
        rect(cell, "Metal4", ex1, track_y1, ex2, ey2)
        n = cut_array(cell, "Via3", ex1, ey1, ex2, ey2)
        straps.append(_via(f"{tag}_e_via3", "Via3", (ex1, ey1, ex2, ey2), unit_ie, n))
        n = cut_array(cell, "Via4", ex1, track_y1, ex2, track_y2)
        straps.append(_via(f"{tag}_e_via4", "Via4", (ex1, track_y1, ex2, track_y2), unit_ie, n))
        straps.append({"name": f"{tag}_e_metal4", "kind": "metal", "layer": "Metal4",
                       "cut": [[ex1 - 0.1, ring_y1 - 0.2], [ex2 + 0.1, ring_y1 - 0.2]],
                       "current_ma": round(unit_ie, 6)})
        straps.append({"name": f"{tag}_emitters", "kind": "emitter",
                       "box": [ex1, ey1, ex2, ey2], "current_ma": round(unit_ie, 6)})

    netlist.append(f".ends {name}")
    return cell, netlist, straps


def _via(name, cut, area, current, count):
    return {"name": name, "kind": "via", "layer": cut, "box": [round(v, 4) for v in area],
            "current_ma": round(current, 6)}

