import math

import klayout.db as db

from ..checks.current_density import LIMITS
from .draw import CUT_ENCLOSURE, CUT_SIZE, CUT_SPACE, cut_array, label, rect, snap
from .guard_ring import NTAP_WIDTH, OVERHANG, PSD_ENCLOSURE, RING_WIDTH, draw_ntap_ring, draw_ring
from .kit import DBU, USE, box, pcell, um

DEVICES = {"nmos": ("nmosHV", "sg13_hv_nmos"), "pmos": ("pmosHV", "sg13_hv_pmos")}
LETTERS = "ABCEFGHIJKLMNOPQSTUVWXYZ"  # legs; R is the reference and D a dummy
THICK_OXIDE = (44, 0)  # ThickGateOx, not in the kit module's layer table

UNIT_GAP = 0.54        # Activ to Activ of neighbouring units
ROW_GAP = 1.0          # Activ top of one row to Activ bottom of the next, less the gate bar
RING_CLEARANCE = 0.5   # from a row outline to the ring or a tap strip
BUS_SPACE = 0.3
BUS_MIN = 0.3
VERTICAL_SPACE = 0.6
VERTICAL_MIN = 0.6
TRACK_SPACE = 0.6
TRACK_MIN = 1.0
PIN = 1.0
STRIP_PAD = 0.15       # half width of the Metal1 pad under a Via1 on a PCell strip
STACK_REACH = 0.5      # side via stacks of the bridge reach this far out of the ring
LATCH_UP = 20.0        # LU.a, tap to any Activ of a MOS device
LATCH_UP_MARGIN = 1.0
UNIT_TOLERANCE = 1e-3  # leg currents rounded to 0.1 uA must still match
ROUNDING_MA = 1e-4
WIDTH_TARGET = 40.0    # cell width that sets the columns when none are given

# GATE BAR (um above the Activ top)
BAR = (0.15, 0.62)
BAR_CONTACT_ENCLOSURE = 0.09
BAR_METAL = (0.22, 0.56)
GATE_BUS = (0.15, 0.65)
OUTLINE_TOP = 0.7


# ARRANGEMENT

def unit_current(legs, reference=None):
    """Checks the leg list and returns the current of one unit in mA."""
    if not isinstance(legs, (list, tuple)) or not legs:
        raise ValueError("legs must be a non-empty list of (drain_net, units, current_ma)")
    entries = []
    names = set()
    for index, leg in enumerate(legs):
        if not isinstance(leg, (list, tuple)) or len(leg) != 3:
            raise ValueError(f"leg {index} is {leg!r}, expected (drain_net, units, current_ma)")
        net, units, current = leg
        if not isinstance(net, str) or not net.strip() or net != net.strip() or " " in net:
            raise ValueError(f"leg {index} has no usable drain net name: {net!r}")
        if net in names:
            raise ValueError(f"drain net {net} is used by two legs")
        names.add(net)
        entries.append((f"leg {net}", units, current))
    if reference is not None:
        if not isinstance(reference, (list, tuple)) or len(reference) != 2:
            raise ValueError(f"reference is {reference!r}, expected (units, current_ma)")
        entries.append(("reference", *reference))

    for where, units, current in entries:
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise ValueError(f"{where}: units must be a positive whole number, got {units!r}")
        if (not isinstance(current, (int, float)) or isinstance(current, bool) or not math.isfinite(current)
                or current <= 0):
            raise ValueError(f"{where}: current_ma must be a positive number, got {current!r}")

    where, units, current = entries[0]
    unit = current / units
    for other, units, current in entries[1:]:
        if abs(current - units * unit) > max(UNIT_TOLERANCE * current, ROUNDING_MA):
            raise ValueError(f"{other}: {current:g} mA over {units} units is {current / units:g} mA a unit, "
                             f"but {where} gives {unit:g} mA a unit, so the unit counts do not state the ratio")
    return unit


def counts(legs, reference=None):
    """Units per letter, reference first, then the legs in their order."""
    if len(legs) > len(LETTERS):
        raise ValueError(f"at most {len(LETTERS)} legs, got {len(legs)}")
    found = {}
    if reference is not None:
        found["R"] = reference[0]
    for letter, (net, units, current) in zip(LETTERS, legs):
        found[letter] = units
    return found


def arrange(legs, reference=None, columns=None, pitch=(1.0, 1.0)):
    """Rows of unit letters from the bottom row up, each with its end dummies ("DABBAD")."""
    unit_current(legs, reference)
    units = counts(legs, reference)
    total = sum(units.values())
    check_columns(columns)
    width = total if columns is None else min(columns, total)
    rows = math.ceil(total / width)
    width = math.ceil(total / rows)
    spare = rows * width - total
    if spare:
        units["D"] = spare

    # Every slot pairs with its mirror through the array centre, so a leg that
    # holds both slots of each of its pairs has its centroid on the centre. Odd
    # legs take the centre slot, or share the innermost pair one unit a side.
    # Pairs are then dealt in reading order over the lower half, each to the leg
    # furthest behind its share, which interleaves the legs. Spare slots go to
    # the outermost pairs as extra dummies.
    pitch_x, pitch_y = pitch
    order = list(units)

    def mirror(slot):
        return (rows - 1 - slot[0], width - 1 - slot[1])

    def distance(slot):
        return ((slot[0] - (rows - 1) / 2) * pitch_y) ** 2 + ((slot[1] - (width - 1) / 2) * pitch_x) ** 2

    slots = [(row, column) for row in range(rows) for column in range(width)]
    pairs = [(slot, mirror(slot)) for slot in slots if slot < mirror(slot)]
    middle = [slot for slot in slots if slot == mirror(slot)]
    inner = sorted(pairs, key=lambda pair: (distance(pair[0]), pair[0]))
    grid = {}

    # odd legs
    odd = sorted((letter for letter in order if units[letter] % 2),
                 key=lambda letter: (letter == "D", units[letter], order.index(letter)))
    if middle:
        grid[middle[0]] = odd.pop(0)
    while odd:
        first, second = inner.pop(0)
        grid[first] = odd.pop(0)
        grid[second] = odd.pop(0)

    # spare slots
    needed = {letter: units[letter] // 2 for letter in order}
    for _ in range(needed.pop("D", 0)):
        first, second = inner.pop()
        grid[first] = grid[second] = "D"

    # even parts, interleaved
    given = {letter: 0 for letter in needed}
    for first, second in sorted(inner):
        letter = max((letter for letter in needed if given[letter] < needed[letter]),
                     key=lambda letter: ((needed[letter] - given[letter]) / needed[letter], -order.index(letter)))
        grid[first] = grid[second] = letter
        given[letter] += 1
    return ["D" + "".join(grid[(row, column)] for column in range(width)) + "D" for row in range(rows)]


def check_columns(columns):
    if columns is not None and (not isinstance(columns, int) or isinstance(columns, bool) or columns < 1):
        raise ValueError(f"columns must be a positive whole number, got {columns!r}")


def centroids(rows, pitch=(1.0, 1.0)):
    """Centroid of each letter but D, in pitches from the array centre, as (x, y)."""
    pitch_x, pitch_y = pitch
    sums = {}
    for row, pattern in enumerate(rows):
        for column, letter in enumerate(pattern):
            if letter == "D":
                continue
            entry = sums.setdefault(letter, [0.0, 0.0, 0])
            entry[0] += (column - (len(pattern) - 1) / 2) * pitch_x
            entry[1] += (row - (len(rows) - 1) / 2) * pitch_y
            entry[2] += 1
    return {letter: (x / n, y / n) for letter, (x, y, n) in sums.items()}


def check_centroids(rows, pitch):
    for letter, (x, y) in centroids(rows, pitch).items():
        if abs(x) > pitch[0] / 2 + 1e-9 or abs(y) > pitch[1] / 2 + 1e-9:
            raise ValueError(f"leg {letter} has its centroid ({x:.3f}, {y:.3f}) um off the array centre, "
                             "more than half a pitch; give its odd unit counts in pairs")


# SIZING

def metal_width(name, current_ma, floor):
    table = LIMITS[name]
    if "narrow" in table and current_ma <= table["narrow_ma"] * USE:
        need = table["minimum"]
    else:
        need = current_ma / (table["ma_per_um"] * USE)
    return max(floor, snap(math.ceil(need / 0.05 - 1e-9) * 0.05))


def cuts_needed(name, current_ma):
    return max(1, math.ceil(current_ma / (LIMITS[name]["ma_each"] * USE) - 1e-9))


def cuts_fit(name, length):
    size, pitch = CUT_SIZE[name], CUT_SIZE[name] + CUT_SPACE[name]
    free = length - 2 * CUT_ENCLOSURE[name]
    return 0 if free < size else int(math.floor((free - size) / pitch + 1e-9)) + 1


def span_for(name, count):
    """Length of a box edge that holds count cuts in a line."""
    return snap(count * (CUT_SIZE[name] + CUT_SPACE[name]) - CUT_SPACE[name] + 2 * CUT_ENCLOSURE[name] + 0.01)


def box_width(name, count, height, floor):
    rows = cuts_fit(name, height)
    if rows == 0:
        raise ValueError(f"{name} box {height:.3f} um high holds no cut")
    return max(floor, span_for(name, math.ceil(count / rows)))


def _via(name, cut, area, current):
    return {"name": name, "kind": "via", "layer": cut, "box": [round(v, 4) for v in area],
            "current_ma": round(current, 6)}


def _metal(name, metal, cut, current):
    return {"name": name, "kind": "metal", "layer": metal, "cut": [[round(v, 4) for v in point] for point in cut],
            "current_ma": round(current, 6)}


# UNIT

class Unit:
    """Geometry of one kit PCell variant, in its own um."""

    def __init__(self, layout, device, w, l, ng):
        self.pcell = pcell(layout, DEVICES[device][0], {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        outline = self.pcell.bbox()
        active = max((shape.box for shape in self.pcell.shapes(layout.layer(1, 0)).each()),
                     key=lambda b: b.area())
        self.left = active.left * DBU
        self.right = active.right * DBU
        self.bottom = active.bottom * DBU
        self.top = active.top * DBU
        self.strips = sorted(((s.box.left * DBU, s.box.right * DBU)
                              for s in self.pcell.shapes(layout.layer(8, 0)).each()), key=lambda x: x[0])
        self.gates = sorted(((s.box.left * DBU, s.box.right * DBU)
                             for s in self.pcell.shapes(layout.layer(5, 0)).each()), key=lambda x: x[0])
        if len(self.strips) != ng + 1 or len(self.gates) != ng:
            raise ValueError(f"{DEVICES[device][0]} with ng={ng} has {len(self.strips)} Metal1 strips and "
                             f"{len(self.gates)} gates, expected {ng + 1} and {ng}")
        implants = [s.box for s in self.pcell.shapes(layout.layer(14, 0)).each()]
        self.implant = None
        if implants:
            implant = implants[0]
            self.implant = (implant.left * DBU, implant.bottom * DBU, implant.right * DBU, implant.top * DBU)
        self.outline = (outline.left * DBU, outline.bottom * DBU, outline.right * DBU,
                        max(outline.top * DBU, self.top + OUTLINE_TOP))
        self.width = self.right - self.left
        self.pitch = snap(self.width + UNIT_GAP)
        self.row_pitch = snap(self.top - self.bottom + BAR[1] + ROW_GAP)


# BUILD

def build(layout, name, device="nmos", w=10.0, l=1.0, ng=2, legs=(), reference=None,
          gate="VBN", source="VSS", bulk=None, columns=None, tie_ma=0.2):
    """Mirror of repeated kit units; legs are (drain_net, units, current_ma), reference (units, current_ma).
    Without columns, rows take as many units as keep the cell within WIDTH_TARGET."""
    if device not in DEVICES:
        raise ValueError(f"device must be nmos or pmos, got {device!r}")
    if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
        raise ValueError(f"ng must be a positive whole number, got {ng!r}")
    if w <= 0 or l <= 0:
        raise ValueError(f"w and l must be positive, got w={w} l={l}")
    check_columns(columns)
    if bulk is None:
        bulk = source if device == "pmos" else "VSS"
    current = unit_current(legs, reference)
    drains = {letter: net for letter, (net, units, c) in zip(LETTERS, legs)}
    if reference is not None:
        drains["R"] = gate
    for net in [gate, source, bulk]:
        if not isinstance(net, str) or not net or " " in net:
            raise ValueError(f"net name {net!r} is not usable")
    clashes = {gate, source, bulk} & {net for letter, net in drains.items() if letter != "R"}
    if clashes or gate in (source, bulk):
        raise ValueError(f"a drain or gate net is also the source or bulk: {sorted(clashes) or gate}")

    unit = Unit(layout, device, w, l, ng)
    pitch = (unit.pitch, unit.row_pitch)
    if columns is None:
        ring_width = RING_WIDTH if device == "nmos" else NTAP_WIDTH
        margin = (unit.outline[2] - unit.outline[0]) - unit.width + 2 * (RING_CLEARANCE + ring_width + OVERHANG)
        columns = max(1, int((WIDTH_TARGET - margin + UNIT_GAP) // unit.pitch) - 2)
    rows = arrange(legs, reference, columns, pitch)
    check_centroids([row[1:-1] for row in rows], pitch)
    units = counts(legs, reference)
    cell = layout.create_cell(name)
    straps = []

    # ROW PLACEMENT
    outline_x1, outline_y1, outline_x2, outline_y2 = unit.outline
    columns_drawn = len(rows[0])
    row_span_x = (columns_drawn - 1) * unit.pitch + unit.width
    outline_height = outline_y2 - outline_y1
    interior_width = row_span_x + (outline_x2 - unit.right) + (unit.left - outline_x1) + 2 * RING_CLEARANCE
    interior_height = (len(rows) - 1) * unit.row_pitch + outline_height + 2 * RING_CLEARANCE
    strips = (len(rows) > 1 and min(interior_width, interior_height) / 2 > LATCH_UP - LATCH_UP_MARGIN)
    tap_width = RING_WIDTH if device == "nmos" else NTAP_WIDTH
    row_pitch = unit.row_pitch
    if strips:
        row_pitch = snap(outline_height + 2 * RING_CLEARANCE + tap_width)
    row_y = [snap(row * row_pitch - unit.bottom) for row in range(len(rows))]
    column_x = [snap(column * unit.pitch - unit.left) for column in range(columns_drawn)]
    origins = [(x, y) for y in row_y for x in column_x]

    # DEVICES
    for x, y in origins:
        cell.insert(db.CellInstArray(unit.pcell.cell_index(), db.Trans(db.Vector(um(x), um(y)))))
    row_x1 = column_x[0] + outline_x1
    row_x2 = column_x[-1] + outline_x2
    row_boxes = [(row_x1, y + outline_y1, row_x2, y + outline_y2) for y in row_y]

    # Rows without a tap strip between them share one oxide and implant box,
    # because their gap is under the TGO.e and pSD.b spaces.
    blocks = [[row] for row in range(len(rows))] if strips else [list(range(len(rows)))]
    for block in blocks:
        x1, y1, x2, y2 = row_boxes[block[0]][0], row_boxes[block[0]][1], row_boxes[block[-1]][2], row_boxes[block[-1]][3]
        cell.shapes(layout.layer(*THICK_OXIDE)).insert(box(x1, y1, x2, y2))
        if unit.implant:
            rect(cell, "pSD", column_x[0] + unit.implant[0], row_y[block[0]] + unit.implant[1],
                 column_x[-1] + unit.implant[2], y2)

    # GUARD RING AND TAP STRIPS
    inner = (row_x1 - RING_CLEARANCE, row_boxes[0][1] - RING_CLEARANCE,
             row_x2 + RING_CLEARANCE, row_boxes[-1][3] + RING_CLEARANCE)
    if device == "nmos":
        ring = draw_ring(cell, *inner, port=None)
    else:
        ring = draw_ntap_ring(cell, *inner)
    ring_x1, ring_y1, ring_x2, ring_y2 = ring
    if strips:
        for below, above in zip(row_boxes, row_boxes[1:]):
            _tap_strip(cell, device, inner[0], below[3] + RING_CLEARANCE, inner[2], above[1] - RING_CLEARANCE)

    # ROW BUSES
    # Each drain net and the source get one Metal2 bus at the same height in
    # every row, inside the Activ so that Via1 lands on the PCell's strips.
    present = [letter for letter in ["R"] + list(LETTERS) if letter in units]
    share = {letter: max(row.count(letter) for row in rows) * current for letter in present}
    share["S"] = max(sum(1 for letter in row if letter != "D") for row in rows) * current
    bus_order = ["S"] + present
    bus_height = {key: metal_width("Metal2", share[key], BUS_MIN) for key in bus_order}
    y = unit.bottom + 0.05
    bus_y = {}
    for key in bus_order:
        bus_y[key] = (y, snap(y + bus_height[key]))
        y = snap(y + bus_height[key] + BUS_SPACE)
    if y - BUS_SPACE > unit.top - 0.05:
        raise ValueError(f"{len(bus_order)} buses need {y - BUS_SPACE - unit.bottom:.2f} um, more than the "
                         f"{unit.top - unit.bottom:.2f} um finger width; use fewer fingers per unit")

    # VERTICALS
    # One Metal4 vertical a net collects every row's bus and runs to the net's
    # track; the source's meets a Metal5 bridge to the ring tie instead.
    gate_current = units.get("R", 0) * current
    net_current = {"S": current * sum(n for letter, n in units.items() if letter != "D"), "G": gate_current}
    for letter in LETTERS:
        if letter in units:
            net_current[letter] = units[letter] * current
    one_track = bulk == source
    tie_height = TRACK_MIN
    if one_track:
        stack_width = STACK_REACH + (inner[0] - ring_x1)
        stack_rows = math.ceil(cuts_needed("Via3", net_current["S"]) / max(1, cuts_fit("Via3", stack_width)))
        tie_height = max(metal_width("Metal3", net_current["S"], TRACK_MIN), span_for("Via3", stack_rows))
    track_height = {key: metal_width("Metal3", value, TRACK_MIN) for key, value in net_current.items()}
    if one_track:
        track_height["S"] = tie_height

    junction = {}
    for key in net_current:
        if key == "G":
            buses = ["R"] if "R" in units else []
        else:
            buses = [key]
        need = [cuts_needed("Via2", share[bus]) for bus in buses]
        floor = max([VERTICAL_MIN] + [box_width("Via2", n, bus_height[bus], 0.0) for n, bus in zip(need, buses)])
        floor = max(floor, box_width("Via3", cuts_needed("Via3", net_current[key] or 0.01), track_height[key], 0.0))
        if key == "S" and one_track:
            floor = max(floor, box_width("Via4", cuts_needed("Via4", net_current[key]), tie_height, 0.0))
        junction[key] = max(floor, metal_width("Metal4", net_current[key], VERTICAL_MIN))
    vertical_keys = ["S", "G"] + [letter for letter in LETTERS if letter in units]
    total = sum(junction[key] for key in vertical_keys) + VERTICAL_SPACE * (len(vertical_keys) - 1)
    if total > row_x2 - row_x1:
        raise ValueError(f"the Metal4 verticals need {total:.2f} um, more than the {row_x2 - row_x1:.2f} um "
                         "row; give more columns")
    x = snap((row_x1 + row_x2) / 2 - total / 2)
    vertical_x = {}
    for key in vertical_keys:
        vertical_x[key] = (x, snap(x + junction[key]))
        x = snap(x + junction[key] + VERTICAL_SPACE)

    # TRACKS
    # Drains above the ring, the gate (and a source apart from the bulk) below.
    end_x1 = ring_x1 - OVERHANG
    end_x2 = ring_x2 + OVERHANG
    track_y = {}
    y = ring_y2 + TRACK_SPACE
    for letter in [letter for letter in LETTERS if letter in units]:
        track_y[letter] = (y, snap(y + track_height[letter]))
        y = snap(y + track_height[letter] + TRACK_SPACE)
    y = ring_y1 - TRACK_SPACE
    below = ["G"] if one_track else ["G", "S"]
    for key in below:
        track_y[key] = (snap(y - track_height[key]), y)
        y = snap(y - track_height[key] - TRACK_SPACE)
    track_net = {"S": source, "G": gate}
    track_net.update({letter: net for letter, net in drains.items() if letter != "R"})
    for key, (y1, y2) in track_y.items():
        _track(cell, track_net[key], end_x1, y1, end_x2, y2)
        if net_current[key] > 0:
            straps.append(_metal(f"{track_net[key].lower()}_track", "Metal3",
                                 [[end_x2 - PIN / 2, y1 - 0.1], [end_x2 - PIN / 2, y2 + 0.1]], net_current[key]))

    # RING TIE
    middle = (ring_y1 + ring_y2) / 2
    tie_y1, tie_y2 = snap(middle - tie_height / 2), snap(middle + tie_height / 2)
    for side, (outer_x, inner_x, edge) in {"left": (ring_x1, inner[0], end_x1),
                                           "right": (ring_x2, inner[2], end_x2)}.items():
        rect(cell, "Metal3", edge, tie_y1, inner_x, tie_y2)
        pin_x = edge + PIN if side == "left" else edge - PIN
        label(cell, "Metal3", bulk, edge, tie_y1, pin_x, tie_y2)
        side_box = (min(outer_x, inner_x), tie_y1, max(outer_x, inner_x), tie_y2)
        rect(cell, "Metal2", *side_box)
        cut_array(cell, "Via1", *side_box)
        cut_array(cell, "Via2", *side_box)
        straps.append(_via(f"tie_{side}_via1", "Via1", side_box, tie_ma))
        straps.append(_via(f"tie_{side}_via2", "Via2", side_box, tie_ma))
        straps.append(_metal(f"tie_{side}_metal1", "Metal1",
                             [[min(outer_x, inner_x) - 0.1, tie_y2 + 0.2], [max(outer_x, inner_x) + 0.1, tie_y2 + 0.2]],
                             tie_ma))
        if one_track:
            # the bridge's stack reaches out of the ring, under the pin, to hold
            # enough Via3 and Via4 for the whole source current on one side
            reach = outer_x - STACK_REACH if side == "left" else outer_x + STACK_REACH
            stack = (min(reach, inner_x), tie_y1, max(reach, inner_x), tie_y2)
            rect(cell, "Metal4", *stack)
            cut_array(cell, "Via3", *stack)
            cut_array(cell, "Via4", *stack)
            straps.append(_via(f"tie_{side}_via3", "Via3", stack, net_current["S"]))
            straps.append(_via(f"tie_{side}_via4", "Via4", stack, net_current["S"]))
            cut_x = edge + PIN / 2 if side == "left" else edge - PIN / 2
            straps.append(_metal(f"tie_{side}_metal3", "Metal3", [[cut_x, tie_y1 - 0.1], [cut_x, tie_y2 + 0.1]],
                                 net_current["S"]))
    if one_track:
        rect(cell, "Metal5", ring_x1 - STACK_REACH, tie_y1, ring_x2 + STACK_REACH, tie_y2)
        x1, x2 = vertical_x["S"]
        cut_array(cell, "Via4", x1, tie_y1, x2, tie_y2)
        straps.append(_via("source_via4", "Via4", (x1, tie_y1, x2, tie_y2), net_current["S"]))
        straps.append(_metal("bridge_metal5", "Metal5", [[x1 - 0.3, tie_y1 - 0.1], [x1 - 0.3, tie_y2 + 0.1]],
                             net_current["S"]))
        straps.append(_metal("source_vertical", "Metal4", [[x1 - 0.1, tie_y1 - 0.1], [x2 + 0.1, tie_y1 - 0.1]],
                             net_current["S"]))

    # UNIT WIRING
    bus_net = {"S": source}
    bus_net.update(drains)
    model = DEVICES[device][1]
    netlist_ports = [net for letter, net in drains.items() if letter != "R"] + [gate, source]
    if bulk != source:
        netlist_ports.append(bulk)
    netlist = [f".subckt {name} {' '.join(netlist_ports)}"]
    numbers = {}
    for (x, y), letter in zip(origins, "".join(rows)):
        numbers[letter] = numbers.get(letter, 0) + 1
        tag = f"{letter}{numbers[letter]}"
        top = y + unit.top
        if letter == "D":
            _dummy(cell, unit, x, y, bus_y["S"])
            netlist.append(f"XM{tag} {source} {source} {source} {bulk} {model} w={w:g}u l={l:g}u ng={ng}")
            continue
        netlist.append(f"XM{tag} {drains[letter]} {gate} {source} {bulk} {model} w={w:g}u l={l:g}u ng={ng}")

        # gate bar and its contacts
        gate_x1, gate_x2 = x + unit.gates[0][0], x + unit.gates[-1][1]
        rect(cell, "GatPoly", gate_x1, top + BAR[0], gate_x2, top + BAR[1])
        cut_array(cell, "Cont", gate_x1, top + BAR[0], gate_x2, top + BAR[1], enclosure=BAR_CONTACT_ENCLOSURE)
        rect(cell, "Metal1", gate_x1, top + BAR_METAL[0], gate_x2, top + BAR_METAL[1])
        cut_array(cell, "Via1", gate_x1, top + BAR_METAL[0], gate_x2, top + BAR_METAL[1])

        # strips to their buses
        for index, (strip_x1, strip_x2) in enumerate(unit.strips):
            is_source = index % 2 == 0
            key = "S" if is_source else letter
            strip_current = current / (ng // 2 + 1 if is_source else (ng + 1) // 2)
            y1, y2 = y + bus_y[key][0], y + bus_y[key][1]
            centre = x + (strip_x1 + strip_x2) / 2
            pad = (centre - STRIP_PAD, y1, centre + STRIP_PAD, y2)
            rect(cell, "Metal1", *pad)
            count = cut_array(cell, "Via1", *pad)
            if count < cuts_needed("Via1", strip_current):
                raise ValueError(f"unit {tag}: {count} Via1 on a strip is too few for {strip_current:g} mA")
            role = "s" if is_source else "d"
            straps.append(_via(f"{tag.lower()}_{role}{index}_via1", "Via1", pad, strip_current))
            if not is_source:
                straps.append(_metal(f"{tag.lower()}_d{index}_metal1", "Metal1",
                                     [[x + strip_x1 - 0.1, y1 - 0.05], [x + strip_x2 + 0.1, y1 - 0.05]],
                                     strip_current))

    netlist.append(f".ends {name}")

    # BUSES AND JUNCTIONS
    for row, pattern in enumerate(rows):
        y0 = row_y[row]
        bus_x1 = column_x[0] + sum(unit.strips[0]) / 2 - STRIP_PAD
        bus_x2 = column_x[-1] + sum(unit.strips[-1]) / 2 + STRIP_PAD
        rect(cell, "Metal2", bus_x1, y0 + unit.top + GATE_BUS[0], bus_x2, y0 + unit.top + GATE_BUS[1])
        for key in bus_order:
            y1, y2 = y0 + bus_y[key][0], y0 + bus_y[key][1]
            rect(cell, "Metal2", bus_x1, y1, bus_x2, y2)
            load = (sum(1 for letter in pattern if letter != "D") if key == "S" else pattern.count(key)) * current
            if key == "S" or key in pattern:
                vertical = "G" if key == "R" else key
                x1, x2 = vertical_x[vertical]
                _junction(cell, x1, y1, x2, y2)
                where = f"row{row}_{bus_net[key].lower()}"
                straps.append(_via(f"{where}_via2", "Via2", (x1, y1, x2, y2), load))
                straps.append(_via(f"{where}_via3", "Via3", (x1, y1, x2, y2), load))
                straps.append(_metal(f"{where}_metal2", "Metal2", [[x1 - 0.1, y1 - 0.1], [x1 - 0.1, y2 + 0.1]], load))
        x1, x2 = vertical_x["G"]
        y1, y2 = y0 + unit.top + GATE_BUS[0], y0 + unit.top + GATE_BUS[1]
        _junction(cell, x1, y1, x2, y2)

    # VERTICAL RUNS
    for key in vertical_keys:
        x1, x2 = vertical_x[key]
        if key == "S":
            low = row_y[0] + bus_y["S"][0]
            high = row_y[-1] + bus_y["S"][1]
            if one_track:
                low, high = min(low, tie_y1), max(high, tie_y2)
            else:
                low = track_y["S"][0]
        elif key == "G":
            low = track_y["G"][0]
            high = row_y[-1] + unit.top + GATE_BUS[1]
        else:
            lowest = min(row for row, pattern in enumerate(rows) if key in pattern)
            low = row_y[lowest] + bus_y[key][0]
            high = track_y[key][1]
        rect(cell, "Metal4", x1, low, x2, high)
        if key in track_y:
            y1, y2 = track_y[key]
            cut_array(cell, "Via3", x1, y1, x2, y2)
            if net_current[key] > 0:
                net = track_net[key].lower()
                straps.append(_via(f"{net}_track_via3", "Via3", (x1, y1, x2, y2), net_current[key]))
                cut_y = y2 + 0.1 if key in below else y1 - 0.1
                straps.append(_metal(f"{net}_vertical", "Metal4", [[x1 - 0.1, cut_y], [x2 + 0.1, cut_y]],
                                     net_current[key]))
    return cell, netlist, straps


def _track(cell, net, x1, y1, x2, y2):
    rect(cell, "Metal3", x1, y1, x2, y2)
    label(cell, "Metal3", net, x1, y1, x1 + PIN, y2)
    label(cell, "Metal3", net, x2 - PIN, y1, x2, y2)


def _junction(cell, x1, y1, x2, y2):
    rect(cell, "Metal3", x1, y1, x2, y2)
    cut_array(cell, "Via2", x1, y1, x2, y2)
    cut_array(cell, "Via3", x1, y1, x2, y2)


def _dummy(cell, unit, x, y, source_bus):
    """Gate, drains and sources of an off unit on one Metal1 comb, sources down to the source bus."""
    top = y + unit.top
    gate_x1, gate_x2 = x + unit.gates[0][0], x + unit.gates[-1][1]
    rect(cell, "GatPoly", gate_x1, top + BAR[0], gate_x2, top + BAR[1])
    cut_array(cell, "Cont", gate_x1, top + BAR[0], gate_x2, top + BAR[1], enclosure=BAR_CONTACT_ENCLOSURE)
    rect(cell, "Metal1", x + unit.strips[0][0], top + BAR_METAL[0], x + unit.strips[-1][1], top + BAR_METAL[1])
    for index, (strip_x1, strip_x2) in enumerate(unit.strips):
        rect(cell, "Metal1", x + strip_x1, top - 0.1, x + strip_x2, top + BAR_METAL[1])
        if index % 2 == 0:
            centre = x + (strip_x1 + strip_x2) / 2
            pad = (centre - STRIP_PAD, y + source_bus[0], centre + STRIP_PAD, y + source_bus[1])
            rect(cell, "Metal1", *pad)
            cut_array(cell, "Via1", *pad)


def _tap_strip(cell, device, x1, y1, x2, y2):
    """Tap bar across the ring between two rows, joined to the ring at both ends."""
    rect(cell, "Activ", x1, y1, x2, y2)
    rect(cell, "Metal1", x1, y1, x2, y2)
    if device == "nmos":
        rect(cell, "pSD", x1, y1 - PSD_ENCLOSURE, x2, y2 + PSD_ENCLOSURE)
    cut_array(cell, "Cont", x1 + 0.05, y1, x2 - 0.05, y2)
