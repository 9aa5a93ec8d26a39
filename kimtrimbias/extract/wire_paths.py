import argparse
import sys
from collections import defaultdict

from .wire_resistance import BIPOLAR, WireError, effective, net_of, read_netlist

COMMAND = "python -m kimtrimbias.extract.wire_paths"
HALVES = {"P": ("INP", "p"), "N": ("INN", "n"), "RP": ("RINP", "rp"), "RN": ("RINN", "rn")}
SUPPLY = "VSS"


def links_of(netlist):
    """Conductances {a: {b: siemens}} of every wire resistor of a netlist."""
    links = defaultdict(dict)
    for element in netlist.elements:
        if element.model is None and element.name[0].upper() == "R":
            a, b = element.nodes
            if a == b:
                continue
            if not element.value > 0:
                raise WireError(f"{element.name} has no positive resistance")
            links[a][b] = links[b][a] = links[a].get(b, 0.0) + 1 / element.value
    return links


def bipolars(netlist, collector=None, base=None, emitter=None):
    found = []
    for element in netlist.elements:
        if element.model != BIPOLAR:
            continue
        nets = [net_of(node) for node in element.nodes[:3]]
        if all(want is None or net == want for net, want in zip(nets, (collector, base, emitter))):
            found.append(element)
    return found


def resistor_end(netlist, own, other):
    """The node on net own of the one resistor device between nets own and other."""
    found = [element for element in netlist.elements if element.model in ("rppd", "rsil", "rhigh")
             and {net_of(node) for node in element.nodes[:2]} == {own, other}]
    if len(found) != 1:
        raise WireError(f"{len(found)} resistors join {own} and {other}, expected one")
    return next(node for node in found[0].nodes[:2] if net_of(node) == own)


def one(found, what):
    if len(found) != 1:
        raise WireError(f"{len(found)} HBTs are {what}, expected one")
    return found[0]


def half_paths(netlist, half):
    """Resistance in Ohm of each wire path of one half that sets its gain."""
    if half not in HALVES:
        raise WireError(f"no half {half}")
    inp, tag = HALVES[half]
    x, y, g = f"x{tag}", f"y{tag}", f"g{tag}"
    links = links_of(netlist)
    q2 = bipolars(netlist, y, x, SUPPLY)
    if not q2:
        raise WireError(f"no Q2 unit between {y}, {x} and {SUPPLY}")
    q1 = one(bipolars(netlist, base=inp, emitter=x), f"on base {inp} and emitter {x}")
    q3 = bipolars(netlist, collector=g, emitter=y)
    if not q3:
        raise WireError(f"no Q3 unit between {g} and {y}")
    q4 = one(bipolars(netlist, base=g), f"on base {g}")
    emitters = [element.nodes[2] for element in q2]
    paths = {"Q2 emitters to the VSS label": effective(links, emitters, [SUPPLY])}
    for index, node in enumerate(emitters):
        paths[f"Q2 unit {index} emitter to the VSS label"] = effective(links, [node], [SUPPLY])
    paths["Q1 emitter to the RE head"] = effective(links, [q1.nodes[2]], [resistor_end(netlist, x, SUPPLY)])
    paths["Q1 emitter to the Q2 bases"] = effective(links, [q1.nodes[2]], [element.nodes[1] for element in q2])
    paths["RF head to the Q1 base"] = effective(links, [resistor_end(netlist, inp, g)], [q1.nodes[1]])
    paths["RF head to the Q3 collectors"] = effective(links, [resistor_end(netlist, g, inp)],
                                                     [element.nodes[0] for element in q3])
    paths["RF head to the Q4 base"] = effective(links, [resistor_end(netlist, g, inp)], [q4.nodes[1]])
    return paths


def table(netlist, halves=tuple(HALVES)):
    columns = {half: half_paths(netlist, half) for half in halves}
    names = list(columns[halves[0]])
    width = max(len(name) for name in names)
    lines = [f"| {'path, Ohm':<{width}} | " + " | ".join(halves) + " |",
             f"|{'-' * (width + 2)}|" + "|".join("---" for _ in halves) + "|"]
    for name in names:
        cells = []
        for half in halves:
            if name not in columns[half]:
                raise WireError(f"half {half} has no path '{name}'")
            cells.append(f"{columns[half][name]:.2f}")
        lines.append(f"| {name:<{width}} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Wire resistance of the gain-setting paths of "
                                     "each core half, from a netlist that kimtrimbias.extract.wire_resistance wrote.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="tia_core")
    arguments = parser.parse_args(argv)
    try:
        print(table(read_netlist(arguments.netlist, arguments.cell)))
    except WireError as error:
        print(f"wire_paths: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
