import json
import math
import re

import klayout.db as db

from ..checks.current_density import LIMITS
from ..layout import npn_pair, res_array
from ..layout.draw import cut_array, label, rect, snap
from ..layout.kit import DBU, LABEL_PURPOSE, LAYERS, METALS, PIN_PURPOSE, USE, KitError, um

CELL_GAP = 2.0        # between stacked cells
ROW_GAP = 3.0         # between the two cells of a row
CHANNEL_GAP = 1.5     # from the widest cell to the nearest trunk
TRUNK_SPACE = 1.2     # between trunks side by side, wide to keep their coupling down
TRUNK_END_SPACE = 1.0 # between trunks one above the other
TRUNK_WIDTH = 1.0
JUNCTION_SPACE = 0.3  # least gap between two separate junctions on one trunk
PORT_CUTS = {"Metal3": "Via3", "Metal5": "Via4"}
RAIL_WIDTH = 8.0      # least width of a supply trunk, which also carries the other half's current
SUPPLIES = ("VSS", "VCC", "VCCR")


class CoreError(KitError):
    pass


# PRIMITIVES

def _hv_mirror(layout, name, params):
    from ..layout import hv_mirror
    legs = [tuple(leg) for leg in params["legs"]]
    return hv_mirror.build(layout, name, **dict(params, legs=legs))


def _cmim_array(layout, name, params):
    from ..layout import cmim_array
    units = [tuple(unit) for unit in params["units"]]
    return cmim_array.build(layout, name, **dict(params, units=units))


BUILDERS = {
    "npn_pair": lambda layout, name, params: npn_pair.build(layout, name, **params),
    "res_array": lambda layout, name, params: res_array.build(layout, name, **params)[:3],
    "hv_mirror": _hv_mirror,
    "cmim_array": _cmim_array,
}


def take_pins(layout, cell):
    """Edge pins of a primitive as (text, metal, box in um); every pin and text shape of the cell is removed."""
    bbox = cell.bbox()
    found = []
    for metal in METALS:
        number = LAYERS[metal][0]
        pin_index = layout.find_layer(number, PIN_PURPOSE)
        text_index = layout.find_layer(number, LABEL_PURPOSE)
        boxes = [] if pin_index is None else [shape.box for shape in cell.shapes(pin_index).each() if shape.is_box()]
        texts = [] if text_index is None else [shape.text for shape in cell.shapes(text_index).each()
                                                if shape.is_text()]
        for text in texts:
            owners = [box for box in boxes if box.contains(text.trans.disp)]
            if len(owners) != 1:
                raise CoreError(f"{cell.name}: text {text.string} on {metal} sits on {len(owners)} pin boxes")
            box = owners[0]
            at_edge = box.left == bbox.left or box.right == bbox.right
            if metal in PORT_CUTS and at_edge:
                found.append((text.string, metal, tuple(v * DBU for v in (box.left, box.bottom, box.right, box.top))))
        for index in (pin_index, text_index):
            if index is not None:
                cell.shapes(index).clear()
    return found


def drawn_devices(netlist, ports):
    """Devices of a primitive's netlist on the core's nets, without the dummies that sit wholly on one rail."""
    header = netlist[0].split()
    names = header[2:]
    devices = []
    for line in netlist[1:]:
        words = line.split()
        if not words or words[0].startswith(".") or words[0].startswith("*"):
            continue
        split = next(index for index, word in enumerate(words) if "=" in word) - 1
        nodes = words[1:split]
        model = words[split].lower()
        nets = []
        for node in nodes:
            if node not in names:
                raise CoreError(f"{header[1]}: {words[0]} is on {node}, which is no port of the cell")
            if node not in ports:
                raise CoreError(f"{header[1]}: port {node} has no net in the plan")
            nets.append(ports[node])
        if len(set(nets)) == 1:
            continue
        params = {}
        for word in words[split + 1:]:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        devices.append(signature(model, nets, params))
    return devices


def signature(model, nets, params):
    sizes = []
    for key in ("nx", "w", "l", "ng"):
        if key in params:
            sizes.append((key, round(_value(params[key]), 12)))
    return model.lower(), tuple(nets), tuple(sizes)


def _value(text):
    text = str(text).strip().lower()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1:] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def port_current(entry, text):
    """Most DC current a port of a primitive carries, from the currents the plan gave it."""
    params = entry["params"]
    builder = entry["builder"]
    if builder == "npn_pair":
        collector = params["ic_ma"]
        base = collector / params.get("beta", 100.0)
        return {"C": collector, "B": base, "E": collector + base}.get(text[0], 0.0) if text != "VSS" else 0.0
    if builder == "res_array":
        return params["current_ma"] if text != "VSS" else 0.0
    if builder == "hv_mirror":
        legs = {leg[0]: leg[2] for leg in params["legs"]}
        if text in legs:
            return legs[text]
        return sum(legs.values()) if text in (params["source"], params.get("bulk")) else 0.0
    if builder == "cmim_array":
        return params.get("ripple_ma", 0.0) * sum(1 for unit in params["units"] if text in unit)
    raise CoreError(f"{entry['name']}: no currents known for a {builder}")


def piece_currents(points, whole):
    """Current of the trunk piece around each tap, taps in order along the trunk as (y, current): the
    larger of the two cuts beside the tap, each the least of the sums on its two sides."""
    currents = [current for _, current in points]
    pieces = []
    for index in range(len(currents)):
        cuts = [min(sum(currents[:cut]), sum(currents[cut:])) for cut in (index, index + 1)
                if 0 < cut < len(currents)]
        pieces.append(min(whole, max(cuts, default=0.0)))
    return pieces


# WIRE WIDTHS

def width_for(current_ma, least=TRUNK_WIDTH):
    rating = LIMITS["Metal4"]["ma_per_um"] * USE
    return max(least, snap(math.ceil(current_ma / rating / 0.1) * 0.1))


# DRAWING

def draw(layout, plan):
    top = layout.create_cell(plan["name"])
    owner = plan["nets"]
    mirror = plan["mirror"]
    inverse = {b: a for a, b in mirror.items()}
    net_ma = plan["net_ma"]
    rails = {net for net in plan["ports"] if net_ma.get(net, 0.0) > 2.0}

    # PRIMITIVE CELLS
    placed = []
    schematic = sorted(signature(d["model"], d["nodes"], {k: str(v) for k, v in d["params"].items()})
                       for d in plan["devices"])
    drawn = []
    for entry in plan["cells"]:
        cell, netlist, straps = BUILDERS[entry["builder"]](layout, entry["name"], entry["params"])
        pins = take_pins(layout, cell)
        drawn += drawn_devices(netlist, entry["ports"])
        for text, _, _ in pins:
            if text not in entry["ports"]:
                raise CoreError(f"{entry['name']}: pin {text} has no net in the plan")
        placed.append({"entry": entry, "cell": cell, "pins": pins, "straps": straps, "bbox": cell.bbox()})
    if sorted(drawn) != schematic:
        missing = [d for d in schematic if d not in drawn]
        extra = [d for d in drawn if d not in schematic]
        raise CoreError(f"drawn devices differ from the schematic: missing {missing[:3]}, extra {extra[:3]}")

    # CENTRE COLUMN
    # A cell of one half (half A or B) shares its row with its partner, A on the left.
    y = 0.0
    centre = [p for p in placed if p["entry"]["column"] == "centre"]
    index = 0
    while index < len(centre):
        item = centre[index]
        if item["entry"].get("half") == "A":
            partner = centre[index + 1]
            if partner["entry"].get("half") != "B":
                raise CoreError(f"{item['entry']['name']}: half A has no half B beside it")
            height = max(item["bbox"].top - item["bbox"].bottom, partner["bbox"].top - partner["bbox"].bottom) * DBU
            for member, x in ((item, -ROW_GAP / 2 - item["bbox"].right * DBU),
                              (partner, ROW_GAP / 2 - partner["bbox"].left * DBU)):
                box = member["bbox"]
                member["dx"] = snap(x)
                member["dy"] = snap(y - height / 2 - (box.top + box.bottom) / 2 * DBU)
            y = y - height - CELL_GAP
            index += 2
            continue
        box = item["bbox"]
        item["dx"] = snap(-(box.left + box.right) / 2 * DBU)
        item["dy"] = snap(y - box.top * DBU)
        y = item["dy"] + box.bottom * DBU - CELL_GAP
        index += 1
    stack_top = 0.0
    stack_bottom = y + CELL_GAP
    half_width = max(max(-(p["bbox"].left * DBU + p["dx"]), p["bbox"].right * DBU + p["dx"]) for p in centre)

    # CONNECTIONS
    # A pin reaches a vertical Metal4 trunk of its net: centre cells in the main channel beside them,
    # outer cells in an outer channel of their own. An outer trunk runs to a strap above or below the
    # stack, which joins it to the main trunk of its net, so no outer wire crosses a centre cell's wires.
    pins = []          # each with its net, channel, metal and box in its cell
    for item in placed:
        column = item["entry"]["column"]
        for text, metal, (x1, y1, x2, y2) in item["pins"]:
            net = item["entry"]["ports"][text]
            side = "L" if x1 == item["bbox"].left * DBU else "R"
            if column == "centre":
                if owner.get(net, "shared") == {"L": "B", "R": "A"}[side]:
                    continue
                if item["entry"].get("half") == {"L": "B", "R": "A"}[side]:
                    continue
                channel = side
            else:
                facing = "R" if column == "left" else "L"
                if side != facing:
                    continue
                channel = "OL" if column == "left" else "OR"
                if owner.get(net, "shared") == ("B" if column == "left" else "A"):
                    raise CoreError(f"{item['entry']['name']}: net {net} of the other half in the {column} column")
            pins.append({"net": net, "channel": channel, "metal": metal, "local": (x1, y1, x2, y2),
                         "side": side, "item": item, "text": text})
    for item in placed:
        used = {pin["net"] for pin in pins if pin["item"] is item}
        for text, _, _ in item["pins"]:
            if item["entry"]["ports"][text] not in used:
                raise CoreError(f"{item['entry']['name']}: net {item['entry']['ports'][text]} has no pin "
                                "on the side of its channel")

    # OUTER COLUMN Y
    pin_y = {}
    for pin in pins:
        if pin["item"]["entry"]["column"] == "centre":
            pin_y.setdefault(pin["net"], []).append(pin["local"][1] + pin["item"]["dy"])
    outer = [p for p in placed if p["entry"]["column"] != "centre"]
    for column in ("left", "right"):
        items = [p for p in outer if p["entry"]["column"] == column]
        for item in items:
            ys = [v for n in set(item["entry"]["ports"].values()) if n != "VSS" for v in pin_y.get(n, [])]
            item["target"] = sum(ys) / len(ys) if ys else stack_top
        limit = stack_top
        for item in sorted(items, key=lambda p: -p["target"]):
            box = item["bbox"]
            height = box.height() * DBU
            top_y = min(limit, item["target"] + height / 2)
            if top_y - height < stack_bottom:
                raise CoreError(f"{item['entry']['name']}: the outer column overflows the centre column")
            item["dy"] = snap(top_y - box.top * DBU)
            limit = top_y - height - CELL_GAP
    for pin in pins:
        x1, y1, x2, y2 = pin["local"]
        pin["y"] = (y1 + pin["item"]["dy"], y2 + pin["item"]["dy"])

    def trunk_ma(channel, net):
        # an outer trunk carries the ripple of its own cells alone
        if channel in ("L", "R"):
            return net_ma.get(net, 0.0)
        cells = {id(pin["item"]): pin["item"] for pin in pins if pin["channel"] == channel and pin["net"] == net}
        return sum(item["entry"]["params"].get("ripple_ma", 0.0) for item in cells.values())

    # SPANS AND STRAP LEVELS
    spans = {}
    for pin in pins:
        low, high = spans.get((pin["channel"], pin["net"]), pin["y"])
        spans[(pin["channel"], pin["net"])] = (min(low, pin["y"][0]), max(high, pin["y"][1]))
    levels = {"above": stack_top + CELL_GAP, "below": stack_bottom - CELL_GAP}
    middle = (stack_top + stack_bottom) / 2
    joins = []         # net, channels joined, strap box y

    def level(net, centre_y, current):
        width = width_for(current, RAIL_WIDTH if net in rails and current > 2.0 else TRUNK_WIDTH)
        if centre_y >= middle:
            y1, y2 = snap(levels["above"]), snap(levels["above"] + width)
            levels["above"] = y2 + TRUNK_END_SPACE
        else:
            y1, y2 = snap(levels["below"] - width), snap(levels["below"])
            levels["below"] = y1 - TRUNK_END_SPACE
        return y1, y2

    for net in sorted({net for channel, net in spans if channel == "L" and ("R", net) in spans}):
        ys = pin_y.get(net, [middle])
        joins.append((net, ("L", "R"), level(net, sum(ys) / len(ys), net_ma.get(net, 0.0))))
    for outer_channel, main in (("OL", "L"), ("OR", "R")):
        for net in sorted(net for channel, net in spans if channel == outer_channel):
            low, high = spans[(outer_channel, net)]
            joins.append((net, (outer_channel, main), level(net, (low + high) / 2, trunk_ma(outer_channel, net))))
    for net, channels, (y1, y2) in joins:
        for channel in channels:
            low, high = spans.get((channel, net), (y1, y2))
            spans[(channel, net)] = (min(low, y1), max(high, y2))

    # TRACKS
    # The nets that set the bandwidth take the innermost tracks, then the rest by width and current.
    # Mirror nets share a track index, so the right channel is the left one mirrored.
    inner = set(plan.get("inner", []))

    def key(channel, net):
        return inverse.get(net, net) if channel in ("R", "OR") else net

    positions = {}
    start = snap(half_width + CHANNEL_GAP)
    cell_reach = [(p["bbox"].top * DBU + p["dy"], p["bbox"].bottom * DBU + p["dy"],
                   max(-(p["bbox"].left * DBU + p["dx"]), p["bbox"].right * DBU + p["dx"])) for p in centre]
    for group in (("L", "R"), ("OL", "OR")):
        keyed, widths = {}, {}
        for (channel, net), (low, high) in spans.items():
            if channel not in group:
                continue
            k = key(channel, net)
            old = keyed.get(k, (low, high))
            keyed[k] = (min(old[0], low), max(old[1], high))
            least = RAIL_WIDTH if net in rails else TRUNK_WIDTH
            widths[k] = max(widths.get(k, 0.0), width_for(trunk_ma(channel, net), least if channel in "LR" else
                                                          TRUNK_WIDTH))
        # Each trunk goes as close to the centre as the cells beside its span and the trunks already
        # placed allow, so a trunk beside narrow cells stays short of the widest cell's edge.
        placed_trunks = []
        for k in sorted(keyed, key=lambda k: (k not in inner, widths[k], net_ma.get(k, 0.0), k)):
            low, high = keyed[k]
            x = start
            if group == ("L", "R"):
                beside = [reach for top_y, bottom_y, reach in cell_reach
                          if bottom_y < high + TRUNK_END_SPACE and top_y > low - TRUNK_END_SPACE]
                x = snap(max(beside) + CHANNEL_GAP) if beside else start
            moved = True
            while moved:
                moved = False
                for other_low, other_high, x1, x2 in placed_trunks:
                    overlap = other_low < high + TRUNK_END_SPACE and other_high > low - TRUNK_END_SPACE
                    if overlap and x < x2 + TRUNK_SPACE - 1e-6 and x + widths[k] > x1 - TRUNK_SPACE + 1e-6:
                        x = snap(x2 + TRUNK_SPACE)
                        moved = True
            placed_trunks.append((low, high, x, snap(x + widths[k])))
            positions[(group[0], k)] = (x, snap(x + widths[k]))
        if placed_trunks:
            start = snap(max(x2 for _, _, _, x2 in placed_trunks) + CHANNEL_GAP)
    column_edge = start

    def trunk_x(channel, net):
        group = "L" if channel in ("L", "R") else "OL"
        inner_x, outer_x = positions[(group, key(channel, net))]
        return (-outer_x, -inner_x) if channel in ("L", "OL") else (inner_x, outer_x)

    # OUTER COLUMN X
    for item in outer:
        box = item["bbox"]
        if item["entry"]["column"] == "left":
            item["dx"] = snap(-column_edge - box.right * DBU)
        else:
            item["dx"] = snap(column_edge - box.left * DBU)

    # INSTANCES
    for item in placed:
        top.insert(db.CellInstArray(item["cell"].cell_index(), db.Trans(db.Vector(um(item["dx"]), um(item["dy"])))))

    # TRUNKS
    # A trunk of an inner net is as wide, piece by piece, as the current that can cross it: the least of
    # what the pins above and below it carry. Port and outer trunks keep one width.
    straps = []
    taps = {}
    for pin in pins:
        taps.setdefault((pin["channel"], pin["net"]), []).append(
            ((pin["y"][0] + pin["y"][1]) / 2, port_current(pin["item"]["entry"], pin["text"])))
    for net, channels, (y1, y2) in joins:
        for channel in channels:
            taps.setdefault((channel, net), []).append(((y1 + y2) / 2, trunk_ma(channel, net)))
    for (channel, net), (low, high) in sorted(spans.items()):
        x1, x2 = trunk_x(channel, net)
        # a trunk takes the larger current of itself and its mirror, so the two stay mirror images
        whole = max(net_ma.get(net, 0.0), net_ma.get(mirror.get(net, inverse.get(net, net)), 0.0))
        if channel not in ("L", "R") or net in plan["ports"]:
            whole = trunk_ma(channel, net)
            pieces = [(low, high, whole)]
        else:
            points = sorted(taps[(channel, net)])
            edges = [low] + [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:])] + [high]
            pieces = [(edges[index], edges[index + 1], current)
                      for index, current in enumerate(piece_currents(points, whole))]
        for index, (y1, y2, current) in enumerate(pieces):
            width = min(x2 - x1, width_for(current))
            px1, px2 = (x2 - width, x2) if channel in ("L", "OL") else (x1, x1 + width)
            rect(top, "Metal4", px1, snap(y1), px2, snap(y2))
            straps.append({"name": f"trunk_{channel}_{net}_{index}", "kind": "metal", "layer": "Metal4",
                           "cut": [[px1 - 0.1, (y1 + y2) / 2], [px2 + 0.1, (y1 + y2) / 2]],
                           "current_ma": round(current, 5)})

    # PIN TO TRUNK
    junctions = {}     # trunk and cut: y spans and current
    for pin in pins:
        item, metal, net, channel = pin["item"], pin["metal"], pin["net"], pin["channel"]
        x1, _, x2, _ = pin["local"]
        y1, y2 = pin["y"]
        edge = (x1 if pin["side"] == "L" else x2) + item["dx"]
        tx1, tx2 = trunk_x(channel, net)
        rect(top, metal, min(edge, tx1), y1, max(edge, tx2), y2)
        capacity = (y2 - y1) * LIMITS[metal]["ma_per_um"] * USE
        junctions.setdefault((channel, net, PORT_CUTS[metal]), []).append(
            (y1, y2, min(trunk_ma(channel, net), capacity)))

    # STRAPS
    for net, channels, (y1, y2) in joins:
        xs = [x for channel in channels for x in trunk_x(channel, net)]
        rect(top, "Metal3", min(xs), y1, max(xs), y2)
        strap_ma = min(trunk_ma(channel, net) for channel in channels)
        for channel in channels:
            junctions.setdefault((channel, net, "Via3"), []).append((y1, y2, strap_ma))
        straps.append({"name": f"strap_{net}_{'_'.join(channels)}", "kind": "metal", "layer": "Metal3",
                       "cut": [[(min(xs) + max(xs)) / 2, y1 - 0.1], [(min(xs) + max(xs)) / 2, y2 + 0.1]],
                       "current_ma": strap_ma})

    # JUNCTION CUTS
    # Overlapping junctions of one trunk merge first, so that their cut arrays never overlap.
    for (channel, net, cut), spans_y in sorted(junctions.items()):
        tx1, tx2 = trunk_x(channel, net)
        merged = []
        for y1, y2, ma in sorted(spans_y):
            if merged and y1 <= merged[-1][1]:
                merged[-1] = [merged[-1][0], max(merged[-1][1], y2), min(merged[-1][2] + ma, trunk_ma(channel, net))]
            elif merged and y1 < merged[-1][1] + JUNCTION_SPACE:
                raise CoreError(f"junctions of {net} on the {channel} trunk are {y1 - merged[-1][1]:.3f} um apart")
            else:
                merged.append([y1, y2, ma])
        for index, (y1, y2, ma) in enumerate(merged):
            rect(top, "Metal4", tx1, y1, tx2, y2)
            cut_array(top, cut, tx1, y1, tx2, y2)
            straps.append({"name": f"junction_{channel}_{net}_{cut.lower()}_{index}", "kind": "via",
                           "layer": cut, "box": [round(v, 4) for v in (tx1, y1, tx2, y2)],
                           "current_ma": round(ma, 5)})

    # PORT LABELS
    # The supplies are labelled on both sides, where the block's supply grid will meet them, so that
    # neither half reaches its supply through the other's trunk.
    for port in plan["ports"]:
        channels = [channel for channel in ("L", "R") if (channel, port) in spans]
        if not channels:
            raise CoreError(f"port {port} has no trunk")
        for channel in channels if port in SUPPLIES else channels[:1]:
            x1, x2 = trunk_x(channel, port)
            high = spans[(channel, port)][1]
            label(top, "Metal4", port, x1, high - 1.0, x2, high)

    # PRIMITIVE STRAPS
    for item in placed:
        dx, dy = item["dx"], item["dy"]
        for strap in item["straps"]:
            moved = dict(strap, name=f"{item['entry']['name']}/{strap['name']}")
            if "box" in strap:
                x1, y1, x2, y2 = strap["box"]
                moved["box"] = [round(x1 + dx, 4), round(y1 + dy, 4), round(x2 + dx, 4), round(y2 + dy, 4)]
            if "cut" in strap:
                moved["cut"] = [[round(x + dx, 4), round(y + dy, 4)] for x, y in strap["cut"]]
            straps.append(moved)
    # gate and bias trunks carry no DC current, so they have nothing for the check
    return top, [strap for strap in straps if strap["current_ma"] > 0]


def build(layout, plan_path):
    with open(plan_path) as handle:
        plan = json.load(handle)
    top, straps = draw(layout, plan)
    return top, None, straps
