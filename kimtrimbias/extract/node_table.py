import argparse
import sys
from dataclasses import dataclass

from ..hand import budget as wiring
from ..hand.half import HandError
from .wire_paths import links_of
from .wire_resistance import BIPOLAR, CAPACITOR, RESISTORS, ROLES, WireError, effective, net_of, read_netlist

COMMAND = "python -m kimtrimbias.extract.node_table"
CELL = "tia_core"
SUPPLY = "vss"
HALVES = {"P": "p", "N": "n", "RP": "rp", "RN": "rn"}      # half: its tag in the budget
RAILS = {"p": "vcc", "n": "vcc", "rp": "vccr", "rn": "vccr"}   # supply of each half's RC
KINDS = [*wiring.CAPACITANCE, *wiring.RESISTANCE]
LABELS = {
    "x": "X (Q1 emitter, RE, Q2 bases)",
    "y": "Y (Q2 collectors, Q3 and Q5 emitters, injection drains)",
    "gain": "gain node (Q3 collector, RC, RF, Cf, Q4 base)",
    "input": "input",
    "output": "output",
    "q2_emitter": "Q2 emitters to the VSS port",
    "q1_emitter": "Q1 emitter to RE and the Q2 bases",
    "rf_gain": "RF head to the gain node",
    "rf_input": "RF head to the input",
}


@dataclass(frozen=True)
class Row:
    half: str
    kind: str
    budget: float        # F or Ohm
    extracted: float     # F or Ohm
    met: bool


def is_capacitance(kind):
    return kind in wiring.CAPACITANCE


# CAPACITANCE

def capacitance(netlist, net):
    """Farads of every extracted capacitor with exactly one end on the net. A capacitor to another net
    counts in full, as the budget lumps it to VSS, and one between two pieces of the net not at all."""
    net = net.lower()
    total, touched = 0.0, 0
    for element in netlist.elements:
        if element.model is not None or element.name[0].lower() != "c":
            continue
        ends = [net_of(node).lower() == net for node in element.nodes]
        if not any(ends):
            continue
        if element.value < 0:
            raise WireError(f"{element.name} on {net} has a negative value, {element.raw}")
        touched += 1
        if ends.count(True) == 1:
            total += element.value
    if not touched:
        raise WireError(f"no extracted capacitor on net {net}")
    if not total > 0:
        raise WireError(f"every capacitor on net {net} joins two of its own pieces")
    return total


# TERMINALS

def bipolars(netlist, collector=None, base=None, emitter=None):
    wanted = (collector, base, emitter)
    return [element for element in netlist.elements if element.model == BIPOLAR
            and all(want is None or net_of(node).lower() == want for node, want in zip(element.nodes, wanted))]


def some(found, what):
    if not found:
        raise WireError(f"no HBT {what}")
    return found


def one(found, what):
    if len(found) != 1:
        raise WireError(f"{len(found)} devices are {what}, expected one")
    return found[0]


def ends(netlist, models, first, second):
    """The nodes on nets first and second of the one device of these models between them."""
    found = [element for element in netlist.elements if element.model in models
             and sorted(net_of(node).lower() for node in element.nodes[:2]) == sorted((first, second))]
    element = one(found, f"{'/'.join(sorted(models))} between {first} and {second}")
    (a, b) = element.nodes[:2]
    return (a, b) if net_of(a).lower() == first else (b, a)


def label(netlist, links, net):
    """The node that keeps a labelled net's bare name: its port, joined to the net's wires."""
    bare = next((node for node in links if node.lower() == net), None)
    terminals = {node.lower() for element in netlist.elements if element.model in ROLES
                 for node, role in zip(element.nodes, ROLES[element.model]) if role}
    if bare is None or net in terminals:
        raise WireError(f"no label node of {net} among the wire resistors")
    return bare


def groups(netlist, links, tag):
    """The two groups of nodes of each resistance kind of one half, and the input with its label."""
    inp, _ = (name.lower() for name in wiring.HALVES[tag])
    x, y, gain = f"x{tag}", f"y{tag}", f"g{tag}"
    q1 = one(bipolars(netlist, base=inp, emitter=x), f"HBTs on base {inp} and emitter {x}")
    q2 = some(bipolars(netlist, y, x, SUPPLY), f"between {y}, {x} and {SUPPLY}")
    q3 = some(bipolars(netlist, collector=gain, emitter=y), f"on collector {gain} and emitter {y}")
    q4 = one(bipolars(netlist, base=gain), f"HBTs on base {gain}")
    q5 = some(bipolars(netlist, collector=inp, emitter=y), f"on collector {inp} and emitter {y}")
    re_head, _ = ends(netlist, RESISTORS, x, SUPPLY)
    rf_gain, rf_input = ends(netlist, RESISTORS, gain, inp)
    rc_head, _ = ends(netlist, RESISTORS, gain, RAILS[tag])
    cf_gain, cf_input = ends(netlist, {CAPACITOR}, gain, inp)
    supply = label(netlist, links, SUPPLY)
    inputs = [q1.nodes[1], *(element.nodes[0] for element in q5), cf_input]
    found = {
        "q2_emitter": ([element.nodes[2] for element in q2], [supply]),
        "q1_emitter": ([q1.nodes[2]], [re_head, *(element.nodes[1] for element in q2)]),
        "rf_gain": ([rf_gain], [*(element.nodes[0] for element in q3), rc_head, q4.nodes[1], cf_gain]),
        "rf_input": ([rf_input], inputs),
    }
    labelled = ([rf_input], [*inputs, label(netlist, links, inp)])
    return found, labelled


def resistance(links, first, second):
    first, second = list(dict.fromkeys(first)), list(dict.fromkeys(second))
    return effective(links, first, second)


# FIGURES

def figures(netlist, halves=tuple(HALVES)):
    """{half: {kind: F or Ohm}} of every node of the budget, and {half: Ohm} from RF's input head to
    the input's other terminals and its label together."""
    links = links_of(netlist)
    found, labelled = {}, {}
    for half in halves:
        if half not in HALVES:
            raise WireError(f"no half {half}")
        tag = HALVES[half]
        inp, out = wiring.HALVES[tag]
        values = {kind: capacitance(netlist, pattern.format(t=tag, i=inp, o=out))
                  for kind, pattern in wiring.CAPACITANCE.items()}
        paths, with_label = groups(netlist, links, tag)
        values.update({kind: resistance(links, *paths[kind]) for kind in wiring.RESISTANCE})
        found[half] = values
        labelled[half] = resistance(links, *with_label)
    return found, labelled


def rows_of(found, limits):
    return [Row(half, kind, limit, values[kind], values[kind] <= limit)
            for half, values in found.items()
            for kind, limit in ((kind, limits.farads(kind) if is_capacitance(kind) else limits.ohms(kind))
                                for kind in KINDS)]


def rows(netlist_path, budget_path=wiring.TABLE, cell=CELL, halves=tuple(HALVES)):
    """(half, kind, budget, extracted, met) of every node of the budget in every half, in F and Ohm."""
    limits = wiring.load(budget_path)
    found, _ = figures(read_netlist(netlist_path, cell), halves)
    return rows_of(found, limits)


# REPORT

def shown(kind, value):
    return f"{value / wiring.FEMTO:.2f} fF" if is_capacitance(kind) else f"{value:.2f} Ohm"


def worst(values):
    """(half, value) of the largest value, the first half in order among equals."""
    if not values:
        raise WireError("no half to pick the worst of")
    return max(values.items(), key=lambda item: item[1])


def table(found_rows):
    halves = list(dict.fromkeys(row.half for row in found_rows))
    kinds = [kind for kind in KINDS if any(row.kind == kind for row in found_rows)]
    lines = ["| node | budget | " + " | ".join(halves) + " | worst | met by |",
             "|---|---|" + "---|" * len(halves) + "---|---|"]
    for kind in kinds:
        cells = {row.half: row for row in found_rows if row.kind == kind}
        missing = [half for half in halves if half not in cells]
        if missing:
            raise WireError(f"half {missing[0]} has no figure for {kind}")
        limits = {row.budget for row in cells.values()}
        if len(limits) != 1:
            raise WireError(f"the halves carry different budgets for {kind}")
        half, value = worst({half: cells[half].extracted for half in halves})
        met = [half for half in halves if cells[half].met]
        met_by = "all" if len(met) == len(halves) else ", ".join(met) or "none"
        lines.append(f"| {LABELS[kind]} | {shown(kind, limits.pop())} | "
                     + " | ".join(f"{cells[each].extracted / wiring.FEMTO:.2f}" if is_capacitance(kind)
                                  else f"{cells[each].extracted:.2f}" for each in halves)
                     + f" | {half} | {met_by} |")
    return "\n".join(lines)


def section(netlist_path, budget_path=wiring.TABLE, cell=CELL, halves=tuple(HALVES)):
    """Markdown lines of the report's section on the drawn core's wiring against the budget."""
    limits = wiring.load(budget_path)
    found, labelled = figures(read_netlist(netlist_path, cell), halves)
    with_label = ", ".join(f"{half} {ohms:.2f}" for half, ohms in labelled.items())
    return [
        "## Wiring per node",
        "",
        f"The drawn core's wiring, read from `{netlist_path}` by `{COMMAND}`, is set beside the",
        "budget node by node. A node's capacitance is the sum of the extraction's capacitors with one end",
        "on it. A capacitor to any other net counts in full, because the budget lumps it to VSS, and one",
        "between two pieces of the node does not count. Device models are left out, the Cf MIM among them.",
        "A resistance is the effective resistance of the wire resistors between two groups of terminals,",
        "each group shorted:",
        "",
        "- Q2 emitters to VSS runs from both Q2 units' emitters to the VSS port. The port is the node of the",
        "  extraction that joins every VSS label of the core, as the level above connects them.",
        "- Q1 emitter runs to the RE head and the Q2 bases.",
        "- RF to the gain node runs to the Q3 collector, the RC head, the Q4 base and the Cf plate.",
        "- RF to the input runs to the Q1 base, the Q5 collector and the Cf plate, without the input",
        f"  label. With the label in the group the figures are {with_label} Ohm.",
        "",
        "Capacitance is in fF and resistance in Ohm. The worst column names the half with the largest",
        "figure, the first in table order among equal ones.",
        "",
        table(rows_of(found, limits)),
        "",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Extracted capacitance and wire resistance of "
                                     "each node of the wiring budget in each core half, beside the budget.")
    parser.add_argument("netlist", help="the core's netlist from kimtrimbias.extract.wire_resistance")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--budget", default=str(wiring.TABLE))
    parser.add_argument("--halves", default=",".join(HALVES), help="halves to read (default: %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        halves = tuple(arguments.halves.split(","))
        print(table(rows(arguments.netlist, arguments.budget, arguments.cell, halves)))
    except (WireError, HandError) as error:
        print(f"node_table: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
