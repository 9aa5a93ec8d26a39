import argparse
import json
import math
import re
import sys
import tempfile
from pathlib import Path

from spicelib import SpiceEditor

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "schematics" / "tia_core.spice"
CURRENTS = ROOT / "schematics" / "tia_core.currents.json"
PLAN = ROOT / "build" / "cells" / "tia_core.plan.json"
COMMAND = "python -m kimtrimbias.generate.core_plan"

KIT = {"npn13g2", "rppd", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# PLACEMENT
# Cells stack in one centre column, core over replica, in this order of roles, so that the input,
# gain and emitter nodes of a half touch neighbouring cells. Large MIM units go to the outer columns.
ORDER = ["MS", "Q4", "RC", "CF", "RF", "Q3", "MI", "Q5", "Q2", "Q1", "RE", "R1C", "R4C"]
SECTIONS = {"P": ("core", "A"), "N": ("core", "B"), "RP": ("replica", "A"), "RN": ("replica", "B")}
INNER = ("INP", "INN", "GP", "GN", "OUTP", "OUTN", "RINP", "RINN", "GRP", "GRN", "ROUTP", "ROUTN")  # innermost tracks
OUTER_SIDE = 10.0     # um, a MIM unit this wide or wider sits in an outer column
CAP_RIPPLE_MA = 0.1   # ripple current stated for each bypass unit
NAME = re.compile(r"^X(?P<role>[A-Z0-9]+?)(?P<half>RP|RN|P|N)(?:_(?P<unit>\d+))?$", re.IGNORECASE)


class GenerateError(Exception):
    pass


def number(text):
    text = str(text).strip().lower()
    if text.endswith("meg"):
        text = text[:-3] + "e6"
    try:
        if text[-1:] in SUFFIX:
            return float(text[:-1]) * SUFFIX[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise GenerateError(f"{text!r} is not a number") from None


# SCHEMATIC

def read(path=SCHEMATIC, subcircuit="tia_core"):
    """Ports and kit devices of a subcircuit, as spicelib reads them."""
    path = Path(path)
    if not path.is_file():
        raise GenerateError(f"no schematic at {path}")
    # spicelib wants a closing .end, which a file for .include must not carry
    with tempfile.TemporaryDirectory(prefix="generate-") as folder:
        copy = Path(folder) / path.name
        copy.write_text(path.read_text() + "\n.end\n")
        try:
            editor = SpiceEditor(str(copy))
            circuit = editor.get_subcircuit_named(subcircuit)
            ports = list(circuit.get_subcircuit_ports()) if hasattr(circuit, "get_subcircuit_ports") else None
        except Exception as error:
            raise GenerateError(f"{path.name}: not readable as a {subcircuit} subcircuit ({error})") from None
        found = []
        for name in circuit.get_components():
            parameters = dict(circuit.get_component_parameters(name))
            model = str(parameters.pop("Value", ""))
            if model.lower() not in KIT:
                raise GenerateError(f"{path.name}: {name} is {model or 'no kit device'}, not a kit device")
            if any(key.lower() == "m" for key in parameters):
                raise GenerateError(f"{path.name}: {name} carries m=")
            nodes = [str(node).upper() for node in circuit.get_component_nodes(name)]
            found.append({"name": str(name).upper(), "model": model.lower(), "nodes": nodes,
                          "params": {key.lower(): number(value) for key, value in parameters.items()}})
    if ports is None:
        ports = _ports(path, subcircuit)
    return [str(port).upper() for port in ports], found


def _ports(path, subcircuit):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == subcircuit:
            return words[2:]
    raise GenerateError(f"{path.name}: no .subckt {subcircuit}")


# GROUPS

def role_of(device):
    match = NAME.match(device["name"])
    if not match:
        raise GenerateError(f"{device['name']}: no role and half in its name (such as XQ1P or XMIP_3)")
    return match.group("role").upper(), match.group("half").upper()


def groups(devices):
    """Devices by section and role, each with its A (left) and B (right) half."""
    grouped = {}
    for device in devices:
        role, half = role_of(device)
        section, side = SECTIONS[half]
        entry = grouped.setdefault((section, role), {"section": section, "role": role, "model": device["model"],
                                                     "A": [], "B": []})
        if entry["model"] != device["model"]:
            raise GenerateError(f"{device['name']}: role {role} mixes {entry['model']} and {device['model']}")
        entry[side].append(device)
    for (section, role), entry in grouped.items():
        if len(entry["A"]) != len(entry["B"]):
            raise GenerateError(f"{section} {role}: {len(entry['A'])} devices in one half and "
                                f"{len(entry['B'])} in the other")
        for side in "AB":
            entry[side].sort(key=lambda device: device["name"])
    return grouped


def _same(devices, what):
    values = {json.dumps(device["params"], sort_keys=True) for device in devices}
    if len(values) != 1:
        raise GenerateError(f"{what}: units of unequal size {sorted(values)}")
    return devices[0]["params"]


def _nets(devices, what):
    nets = {tuple(device["nodes"]) for device in devices}
    if len(nets) != 1:
        raise GenerateError(f"{what}: units on different nets {sorted(nets)}")
    return devices[0]["nodes"]


def kind(model, nets):
    """Model and nets of a device, with the ends that an extraction may swap (MOS drain and source, the
    two heads of a resistor) in a fixed order."""
    model = model.lower()
    nets = tuple(net.upper() for net in nets)
    if model.startswith("sg13_hv") and len(nets) == 4:
        drain, gate, source, bulk = nets
        nets = (min(drain, source), gate, max(drain, source), bulk)
    elif model == "rppd" and len(nets) == 3:
        nets = (min(nets[0], nets[1]), max(nets[0], nets[1]), nets[2])
    return model, nets


def by_nets(table, devices):
    """Current of each schematic device: the sum over the file's devices of the same model and nets, shared
    out over the schematic's devices of that kind. An extraction splits a MOS unit into its fingers, and the
    sum keeps the unit's current whole."""
    sums = {}
    for entry in table.values():
        key = kind(entry["model"], entry["nets"])
        slot = sums.setdefault(key, {})
        for name, value in entry.items():
            if name.endswith("_ma"):
                slot[name] = slot.get(name, 0.0) + value
    counts = {}
    for device in devices:
        key = kind(device["model"], device["nodes"])
        counts[key] = counts.get(key, 0) + 1
    return {key: {name: value / counts[key] for name, value in slot.items()}
            for key, slot in sums.items() if key in counts}


def current(currents, device, key="i_ma"):
    entry = currents.get(kind(device["model"], device["nodes"]))
    if entry is None or key not in entry:
        raise GenerateError(f"no {key} for {device['name']} ({' '.join(device['nodes'])}) in the currents file")
    return entry[key]


def plan_group(entry, currents):
    """One primitive cell: its builder, parameters, the net of each port and the side it is routed to."""
    role, model, what = entry["role"], entry["model"], f"{entry['section']} {entry['role']}"
    a, b = entry["A"], entry["B"]
    cell = {"name": f"{entry['section']}_{role.lower()}", "section": entry["section"], "role": role,
            "column": "centre", "devices": [device["name"] for device in a + b]}

    if model == "npn13g2":
        params = _same(a + b, what)
        (ca, ba, ea, sa), (cb, bb, eb, sb) = _nets(a, what), _nets(b, what)
        if sa != "VSS" or sb != "VSS":
            raise GenerateError(f"{what}: substrate not on VSS")
        unit = int(params["nx"])
        ic = max(current(currents, device, "ic_ma") for device in a + b) * len(a)
        ib = max(current(currents, device, "ib_ma") for device in a + b) * len(a)
        cell.update(builder="npn_pair", params={"nx": unit * len(a), "unit_nx": unit, "ic_ma": round(ic, 4),
                                                "beta": round(ic / ib, 2) if ib > 0 else 100.0},
                    ports={"CA": ca, "BA": ba, "EA": ea, "CB": cb, "BB": bb, "EB": eb, "VSS": "VSS"})
        return cell

    if model == "rppd":
        if len(a) != 1:
            raise GenerateError(f"{what}: a resistor pair holds one segment a half, not {len(a)}")
        params = _same(a + b, what)
        (a1, a2, abulk), (b1, b2, bbulk) = a[0]["nodes"], b[0]["nodes"]
        if abulk != "VSS" or bbulk != "VSS":
            raise GenerateError(f"{what}: body not on VSS")
        ma = max(current(currents, device) for device in a + b)
        cell.update(builder="res_array", params={"device": "rppd", "resistors": 2, "segments": 1,
                                                 "width": round(params["w"] * 1e6, 4),
                                                 "length": round(params["l"] * 1e6, 4),
                                                 "current_ma": round(max(ma, 0.01), 4)},
                    ports={"A1": a1, "A2": a2, "B1": b1, "B2": b2, "VSS": "VSS"})
        return cell

    if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        params = _same(a + b, what)
        (da, ga, sa, ba_), (db, gb, sb, bb_) = _nets(a, what), _nets(b, what)
        if (ga, sa, ba_) != (gb, sb, bb_):
            raise GenerateError(f"{what}: halves differ in gate, source or bulk")
        # Each half's units are a row of their own, so that no drain bus of one half runs beside the
        # other's; the two cells sit side by side, half A on the left.
        unit_ma = max(current(currents, device) for device in a + b)
        cells = []
        for side, devices_, drain in (("a", a, da), ("b", b, db)):
            columns = math.ceil(math.sqrt(len(devices_)))
            cells.append(dict(cell, name=f"{cell['name']}_{side}", builder="hv_mirror", half=side.upper(),
                              devices=[device["name"] for device in devices_],
                              params={"device": model[-4:], "w": round(params["w"] * 1e6, 4),
                                      "l": round(params["l"] * 1e6, 4), "ng": int(params.get("ng", 1)),
                                      "legs": [[drain, len(devices_), round(unit_ma * len(devices_), 4)]],
                                      "gate": ga, "source": sa, "bulk": ba_, "columns": columns},
                              ports={net: net for net in {drain, ga, sa, ba_, "VSS"}}))
        return cells

    if model == "cap_cmim":
        params = _same(a + b, what)
        side = params["w"] * 1e6
        units_a = [device["nodes"] for device in a]
        units_b = [device["nodes"] for device in b]
        common = {"w": round(params["w"] * 1e6, 4), "l": round(params["l"] * 1e6, 4), "ripple_ma": CAP_RIPPLE_MA}
        if side >= OUTER_SIDE:
            cells = []
            for side_name, units, column in (("a", units_a, "left"), ("b", units_b, "right")):
                nets = sorted({net for pair in units for net in pair} | {"VSS"})
                cells.append(dict(cell, name=f"{cell['name']}_{side_name}", column=column, builder="cmim_array",
                                  devices=[device["name"] for device in (a if side_name == "a" else b)],
                                  params=dict(common, units=units), ports={net: net for net in nets}))
            return cells
        nets = sorted({net for pair in units_a + units_b for net in pair} | {"VSS"})
        nets_a = {net for pair in units_a for net in pair}
        nets_b = {net for pair in units_b for net in pair}
        own = sorted((nets_a ^ nets_b) - {"VSS"})
        cell.update(builder="cmim_array", params=dict(common, units=units_a + units_b, short_nets=own),
                    ports={net: net for net in nets})
        return cell

    raise GenerateError(f"{what}: no primitive draws {model}")


def plan(schematic=SCHEMATIC, currents_path=CURRENTS):
    ports, devices = read(schematic)
    currents_path = Path(currents_path)
    if not currents_path.is_file():
        raise GenerateError(f"no currents file at {currents_path}")
    try:
        currents = by_nets(json.loads(currents_path.read_text())["devices"], devices)
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise GenerateError(f"{currents_path.name}: not a currents file ({error})") from None
    grouped = groups(devices)
    order = {role: index for index, role in enumerate(ORDER)}
    keys = sorted(grouped, key=lambda key: (key[0] != "core", order.get(key[1], len(ORDER)), key[1]))
    cells = []
    for key in keys:
        made = plan_group(grouped[key], currents)
        cells += made if isinstance(made, list) else [made]
    drawn = sorted(name for cell in cells for name in cell["devices"])
    if drawn != sorted(device["name"] for device in devices):
        raise GenerateError("the plan does not draw exactly the schematic's devices")
    halves = half_nets(devices)
    return {"net_ma": net_currents(devices, currents, ports), "generated_by": COMMAND, "schematic": str(Path(schematic).resolve().relative_to(ROOT))
            if Path(schematic).resolve().is_relative_to(ROOT) else str(schematic),
            "name": "tia_core", "ports": ports, "inner": [net for net in INNER if net in halves], "nets": halves, "devices": devices, "cells": cells,
            "mirror": mirror_nets(cells)}


def net_currents(devices, currents, ports):
    """Most current that any cut through a net's wiring can carry: half the sum over its device terminals,
    or the whole sum where a port feeds it from outside."""
    totals = {}
    for device in devices:
        entry = currents.get(kind(device["model"], device["nodes"]), {})
        if device["model"] == "npn13g2":
            ic, ib = entry.get("ic_ma"), entry.get("ib_ma")
            if ic is None or ib is None:
                raise GenerateError(f"no currents for {device['name']} in the currents file")
            terminal = [ic, ib, ic + ib, 0.0]
        elif device["model"] == "cap_cmim":
            terminal = [0.0, 0.0]
        else:
            if "i_ma" not in entry:
                raise GenerateError(f"no current for {device['name']} in the currents file")
            i = entry["i_ma"]
            terminal = [i, i, 0.0] if device["model"] == "rppd" else [i, 0.0, i, 0.0]
        for net, value in zip(device["nodes"], terminal):
            totals[net] = totals.get(net, 0.0) + value
    return {net: round(total if net in ports else total / 2, 4) for net, total in totals.items()}


def half_nets(devices):
    """The half that owns each net: A (left), B (right), or shared."""
    owner = {}
    for device in devices:
        _, half = role_of(device)
        side = SECTIONS[half][1]
        for net in device["nodes"]:
            owner.setdefault(net, set()).add(side)
    return {net: (sides.pop() if len(sides) == 1 else "shared") for net, sides in owner.items()}


def mirror_nets(cells):
    """Pairs of nets that mirror each other across the centre line, from the A and B ports of the pairs."""
    pairs = {}
    for cell in cells:
        ports = cell["ports"]
        for port, net in ports.items():
            if port[-1:] == "A" and port[:-1] + "B" in ports:
                pairs[net] = ports[port[:-1] + "B"]
            elif re.fullmatch(r"A\d", port):
                pairs[net] = ports["B" + port[1:]]
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--currents", default=str(CURRENTS))
    parser.add_argument("--out", default=str(PLAN))
    arguments = parser.parse_args(argv)
    try:
        result = plan(arguments.schematic, arguments.currents)
    except GenerateError as error:
        print(f"generate: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    print(f"wrote {out}: {len(result['cells'])} cells, {len(result['devices'])} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
