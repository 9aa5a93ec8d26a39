import json
import re

import klayout.db as db

from ..layout.draw import cut_array, label, rect, snap, via_stack
from ..layout.kit import DBU, KitError, pcell, um
from .core_half import Half

HALVES = {"P": ("INP", "OUTP", "VCC"), "N": ("INN", "OUTN", "VCC"),
          "RP": ("RINP", "ROUTP", "VCCR"), "RN": ("RINN", "ROUTN", "VCCR")}
BIAS = {"core": {"VCAS": "VCAS", "VST": "VST", "VBN": "VBN"}, "replica": {"VCAS": "VCASR", "VST": "VSTR", "VBN": "VBNR"}}
BAND_GAP = 3.0        # between the core's ring and the replica's
CAP_GAP = 2.0         # from the half's ring to the bypass plates
TAB = 1.7             # Metal5 and TopMetal1 tabs of the bypass capacitors
NAME = re.compile(r"^X(?P<role>[A-Z0-9]+?)(?P<half>RP|RN|P|N)(?:_(?P<unit>\d+))?$", re.IGNORECASE)
ROLES = {"npn13g2": ("Q1", "Q2", "Q3", "Q4", "Q5"), "rppd": ("RC", "RF", "RE", "R1C", "R4C"),
         "cap_cmim": ("CF", "CB1", "CB4"), "sg13_hv_pmos": ("MI",), "sg13_hv_nmos": ("MS",)}


class CoreError(KitError):
    pass


# SCHEMATIC ROLES

def roles_of(devices):
    """Sizes of each role of one half, the same in every half; a role the drawing does not know fails."""
    found = {}
    for device in devices:
        match = NAME.match(device["name"])
        if not match:
            raise CoreError(f"{device['name']}: no role and half in its name")
        role, half = match.group("role").upper(), match.group("half").upper()
        if role not in ROLES.get(device["model"], ()):
            raise CoreError(f"{device['name']}: the compact half draws no {device['model']} as {role}")
        found.setdefault(half, {}).setdefault(role, []).append(device)
    if sorted(found) != sorted(HALVES):
        raise CoreError(f"halves {sorted(found)} in the schematic, expected {sorted(HALVES)}")
    sizes = {}
    for half, roles in found.items():
        table = {}
        for role, members in roles.items():
            params = {json.dumps(m["params"], sort_keys=True) for m in members}
            if len(params) != 1:
                raise CoreError(f"half {half}: units of {role} differ in size")
            entry = dict(members[0]["params"])
            if "ng" in entry:
                entry["ng"] = int(entry["ng"])
            if "nx" in entry:
                entry["nx"] = int(entry["nx"])
            entry["count"] = len(members)
            table[role] = entry
        sizes[half] = table
    first = sizes["P"]
    for half, table in sizes.items():
        if table != first:
            raise CoreError(f"half {half} differs from half P; every half is drawn from one cell")
    for role in ("Q1", "Q3", "Q4", "Q5", "RC", "RF", "RE", "R1C", "R4C", "CF", "CB1", "CB4"):
        if role not in first or first[role]["count"] != 1:
            raise CoreError(f"the compact half draws one {role}, the schematic has "
                            f"{first.get(role, {}).get('count', 0)}")
    return first


def role_currents(plan):
    """Largest DC current of each role over the core and replica halves, in mA."""
    found = {}

    def keep(role, value):
        found[role] = max(found.get(role, 0.0), value)

    for entry in plan["cells"]:
        section, role = entry["name"].split("_")[:2]
        role = role.upper()
        params = entry["params"]
        if entry["builder"] == "npn_pair":
            keep(role, params["ic_ma"] * (1 + 1 / params.get("beta", 100.0)))
        elif entry["builder"] == "res_array":
            keep(role, params["current_ma"])
        elif entry["builder"] == "hv_mirror":
            keep(role, sum(leg[2] for leg in params["legs"]))
    net_ma = plan["net_ma"]
    found["VSS"] = max(net_ma.get("VSS", 0.0) / 2, found.get("Q2", 0.0))
    found["VCC"] = max(net_ma.get("VCC", 0.0), net_ma.get("VCCR", 0.0)) / 2
    missing = [r for r in ("Q1", "Q2", "Q3", "Q4", "Q5", "RC", "RF", "RE", "R1C", "R4C", "MI", "MS") if r not in found]
    if missing:
        raise CoreError(f"the plan gives no current for {', '.join(missing)}")
    return found


# BYPASS CAPACITORS

def bypass(layout, half, roles, ring):
    """CB4 and CB1 above the half's ring, each top plate on its collector line, the bottom plates on
    the ring; returns the cell."""
    cell = layout.create_cell("tia_core_bypass")
    ring_x1, ring_y1, ring_x2, ring_y2 = ring
    base = snap(ring_y2 + CAP_GAP)
    placed = {}
    for role, pin, side in (("CB4", "C4", "right"), ("CB1", "C1", "left")):
        params = roles[role]
        device = pcell(layout, "cmim", {"w": f"{params['w'] * 1e6:g}u", "l": f"{params['l'] * 1e6:g}u"})
        plate = next(device.shapes(layout.layer(67, 0)).each()).bbox()
        top = next(device.shapes(layout.layer(126, 0)).each()).bbox()
        plate = tuple(v * DBU for v in (plate.left, plate.bottom, plate.right, plate.top))
        top = tuple(v * DBU for v in (top.left, top.bottom, top.right, top.top))
        _, (l1, ly1, l2, ly2) = half.pins[pin]
        if side == "right":
            x = snap(l2 + 1.6 - plate[0])
        else:
            x = snap(l1 - 1.6 - plate[2])
        y = snap(base + TAB + 1.0 - plate[1])
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(um(x), um(y)))))
        plate = (plate[0] + x, plate[1] + y, plate[2] + x, plate[3] + y)
        top = (top[0] + x, top[1] + y, top[2] + x, top[3] + y)
        placed[role] = plate

        # collector line up past the ring, a TopVia1 and a TopMetal1 tab over to the top plate
        rect(cell, "Metal5", l1, ly1, l2, snap(base + TAB))
        middle = (l1 + l2) / 2
        pad = (snap(middle - TAB / 2), base, snap(middle + TAB / 2), snap(base + TAB))
        rect(cell, "Metal5", *pad)
        rect(cell, "TopMetal1", *pad)
        cut_array(cell, "TopVia1", *pad)
        tab_y = (snap((top[1] + top[3]) / 2 - TAB / 2), snap((top[1] + top[3]) / 2 + TAB / 2))
        rect(cell, "TopMetal1", min(pad[0], top[0]), tab_y[0], max(pad[2], top[2]), tab_y[1])
        rect(cell, "TopMetal1", pad[0], pad[1], pad[2], tab_y[1])

        # bottom plate down to the ring's upper side, clear of the collector lines and the supply feed
        foot_x = snap((plate[0] + plate[2]) / 2 - 1.0)
        foot = (foot_x, snap(ring_y2 - 0.5), snap(foot_x + 2.0), ring_y2)
        via_stack(cell, "Metal1", "Metal5", *foot)
        rect(cell, "Metal5", foot[0], foot[1], foot[2], plate[1] + 0.1)
    return cell, placed


# DRAWING

def draw(layout, plan):
    top = layout.create_cell(plan["name"])
    roles = roles_of(plan["devices"])
    currents = role_currents(plan)
    half = Half(layout, "tia_core_half", roles, currents)
    cell = half.draw()
    caps, plates = bypass(layout, half, roles, half.ring)
    ring = half.ring

    # PLACEMENT
    # P on the left of the axis, N its mirror image; the replica pair below, upside down.
    replica_dy = snap(2 * ring[1] - BAND_GAP)
    transforms = {"P": db.Trans(db.Trans.R0, db.Vector(0, 0)), "N": db.Trans(db.Trans.M90, db.Vector(0, 0)),
                  "RP": db.Trans(db.Trans.M0, db.Vector(0, um(replica_dy))),
                  "RN": db.Trans(db.Trans.R180, db.Vector(0, um(replica_dy)))}
    for trans in transforms.values():
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        top.insert(db.CellInstArray(caps.cell_index(), trans))

    def moved(trans, box):
        shape = db.Box(um(box[0]), um(box[1]), um(box[2]), um(box[3])).transformed(trans)
        return tuple(snap(v * DBU) for v in (shape.left, shape.bottom, shape.right, shape.top))

    # PORT LABELS
    for name, (inp, out, supply) in HALVES.items():
        trans = transforms[name]
        section = "core" if name in ("P", "N") else "replica"
        metal, box = half.pins["INP"]
        label(top, metal, inp, *moved(trans, box))
        metal, box = half.pins["OUT"]
        label(top, metal, out, *moved(trans, box))
        metal, box = half.pins["VCC"]
        label(top, metal, supply, *moved(trans, box))
        metal, box = half.pins["VSS"]
        label(top, metal, "VSS", *moved(trans, box))
        if name in ("P", "RP"):
            for pin, net in BIAS[section].items():
                metal, box = half.pins[pin]
                label(top, metal, net, *moved(trans, box))
    metal, box = half.pins["VBP"]
    label(top, metal, "VBP", *moved(transforms["P"], box))

    # VBP BETWEEN THE BANDS
    core_vbp = moved(transforms["P"], half.pins["VBP"][1])
    replica_vbp = moved(transforms["RP"], half.pins["VBP"][1])
    rect(top, "Metal3", -0.3, replica_vbp[1], 0.3, core_vbp[3])

    # VSS OF THE REPLICA
    # The replica's strap meets the core's at both outer ends.
    box = half.vss_end
    for name, other in (("P", "RP"), ("N", "RN")):
        a, b = moved(transforms[name], box), moved(transforms[other], box)
        rect(top, "TopMetal1", min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))

    # STRAPS
    straps = []
    for name, trans in transforms.items():
        for strap in half.straps:
            entry = dict(strap, name=f"{name.lower()}/{strap['name']}")
            if "box" in strap:
                entry["box"] = list(moved(trans, strap["box"]))
            if "cut" in strap:
                points = [trans * db.Point(um(x), um(y)) for x, y in strap["cut"]]
                entry["cut"] = [[round(p.x * DBU, 4), round(p.y * DBU, 4)] for p in points]
            straps.append(entry)
    return top, [strap for strap in straps if strap["current_ma"] > 0]


def build(layout, plan_path):
    with open(plan_path) as handle:
        plan = json.load(handle)
    top, straps = draw(layout, plan)
    return top, None, straps
