import argparse
import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import ngspice
from ..generate import core_plan
from . import core
from .half import HandError

SCHEMATIC = ngspice.ROOT / "schematics" / "tia_core.spice"
CURRENTS = ngspice.ROOT / "schematics" / "tia_core.currents.json"
COMMAND = "python -m kimtrimbias.hand.currents"
SUPPLIES = (2.375, 2.625)
CODES = (0, core.CODES - 1)
ICAL = 10e-6

# PROBES
# Each kit device is a subcircuit around one model instance, and the op gives that instance's currents.
PROBES = {
    "npn13g2": (("ic", "q", "qnpn13g2", "ic"), ("ib", "q", "qnpn13g2", "ib")),
    "rppd": (("i", "n", "nr1", "ibody"),),
    "sg13_hv_nmos": (("i", "n", "nsg13_hv_nmos", "ids"),),
    "sg13_hv_pmos": (("i", "n", "nsg13_hv_pmos", "ids"),),
}


def devices(path):
    """Kit devices of the tia_core subcircuit as (name, model, nets), nets with their extraction pieces merged."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"no netlist at {path}")
    found, inside, joined = [], False, []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "tia_core"
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or words[0][0].lower() != "x":
            continue
        split = next((index for index, word in enumerate(words)
                      if "=" not in word and word.lower() in core_plan.KIT), None)
        if split is None:
            raise HandError(f"{path.name}: {words[0]} is not a kit device")
        nets = tuple(re.sub(r"__.*$", "", net).lower() for net in words[1:split])
        found.append((words[0].lower(), words[split].lower(), nets))
    if not found:
        raise HandError(f"{path.name}: no tia_core devices")
    return found


def control(listed):
    lines, names = ["op"], []
    for index, (name, model, _) in enumerate(listed):
        for key, kind, inner, parameter in PROBES.get(model, ()):
            label = f"d{index}_{key}"
            lines.append(f"let {label} = @{kind}.xcore.{name}.{inner}[{parameter}]")
            names.append(label)
    for start in range(0, len(names), 8):
        lines.append("print " + " ".join(names[start:start + 8]))
    return "\n".join(lines)


def point(arguments):
    netlist, corner_name, vdd, code, calibrating = arguments
    listed = devices(netlist)
    corner = ngspice.corner(corner_name).at(vdd)
    printed = core.solve(lambda start: core.bench(core.SIZES, corner, code, control(listed), wiring=0,
                                                  ical=ICAL, start=start, schematic=netlist,
                                                  calibrating=calibrating))
    result = {}
    for index, (name, model, _) in enumerate(listed):
        for key, *_ in PROBES.get(model, ()):
            label = f"d{index}_{key}"
            if label not in printed:
                raise HandError(f"{corner_name} {vdd} V code {code} CAL_EN {int(calibrating)}: no current printed "
                                f"for {name}")
            result[(name, key)] = abs(printed[label])
    return result


def largest(results):
    """Per device and current, the largest magnitude over every run."""
    merged = {}
    for result in results:
        for key, value in result.items():
            merged[key] = max(merged.get(key, 0.0), value)
    return merged


def collect(netlist, workers=4):
    runs = [(str(netlist), name, vdd, code, calibrating) for name in [c.name for c in ngspice.corners()]
            for vdd in SUPPLIES for code in CODES for calibrating in (False, True)]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(point, runs))
    merged = largest(results)
    table = {}
    for name, model, nets in devices(netlist):
        entry = {"model": model, "nets": list(nets)}
        for key, *_ in PROBES.get(model, ()):
            entry[f"{key}_ma"] = round(merged[(name, key)] * 1e3, 5)
        table[name] = entry
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlist", default=str(SCHEMATIC))
    parser.add_argument("--out", default=str(CURRENTS))
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    try:
        table = collect(arguments.netlist, arguments.workers)
    except (HandError, ngspice.SimulationError) as error:
        print(f"currents: {error}", file=sys.stderr)
        return 1
    netlist = Path(arguments.netlist).resolve()
    source = netlist.relative_to(ngspice.ROOT) if netlist.is_relative_to(ngspice.ROOT) else netlist
    document = {
        "generated_by": f"{COMMAND} --netlist {source}",
        "about": "largest DC current of each device over every corner, both supply ends, codes 0 and 31 and "
                 "both CAL_EN states, ICAL 10 uA; magnitudes in mA",
        "devices": table,
    }
    Path(arguments.out).write_text(json.dumps(document, indent=1) + "\n")
    print(f"wrote {arguments.out}: {len(table)} devices from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
