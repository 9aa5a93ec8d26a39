import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .half import HandError

TABLE = Path(__file__).with_name("budget.toml")
FEMTO = 1e-15

# NODES
# Each kind of the table names one node or device of every half; {t} is the half's tag and {i}, {o}
# its input and output.
CAPACITANCE = {"x": "x{t}", "y": "y{t}", "gain": "g{t}", "input": "{i}", "output": "{o}"}
RESISTANCE = {"q2_emitter": "xq2{t}", "q1_emitter": "xq1{t}", "rf_gain": "xrf{t}", "rf_input": "xrf{t}"}
HALVES = {"p": ("inp", "outp"), "n": ("inn", "outn"), "rp": ("rinp", "routp"), "rn": ("rinn", "routn")}


@dataclass(frozen=True)
class Budget:
    capacitance: dict = field(default_factory=dict)   # kind: F
    resistance: dict = field(default_factory=dict)    # kind: Ohm
    source: str = ""

    def farads(self, kind):
        return self.capacitance.get(kind, 0.0)

    def ohms(self, kind):
        return self.resistance.get(kind, 0.0)


def uniform(farads):
    """The allowance of earlier benches: the same capacitance on each input, gain node and output."""
    return Budget({"input": farads, "gain": farads, "output": farads}, {}, f"{farads * 1e15:g} fF allowance")


def number(section, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandError(f"budget: {section}.{key} = {value!r} is not a number")
    if value < 0:
        raise HandError(f"budget: {section}.{key} = {value!r} is negative")
    return float(value)


def load(path=TABLE, schematic=None):
    """The wiring budget, checked key by key and, with a schematic, node by node."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"no wiring budget at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise HandError(f"{path.name}: not readable as TOML ({error})") from None
    found = {}
    for section, kinds, scale in (("capacitance", CAPACITANCE, FEMTO), ("resistance", RESISTANCE, 1.0)):
        entries = table.get(section)
        if not isinstance(entries, dict):
            raise HandError(f"{path.name}: no [{section}] table")
        unknown = sorted(set(entries) - set(kinds))
        missing = sorted(set(kinds) - set(entries))
        if unknown:
            raise HandError(f"{path.name}: [{section}] names {', '.join(unknown)}, which is no node of the budget")
        if missing:
            raise HandError(f"{path.name}: [{section}] has no value for {', '.join(missing)}")
        found[section] = {key: number(section, key, value) * scale for key, value in entries.items()}
    extra = sorted(set(table) - {"capacitance", "resistance"})
    if extra:
        raise HandError(f"{path.name}: unknown table {', '.join(extra)}")
    budget = Budget(found["capacitance"], found["resistance"], str(path))
    if schematic is not None:
        check_nodes(budget, schematic)
    return budget


def check_nodes(budget, path):
    """Every node and device that the budget names must be in the schematic."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"no schematic at {path}")
    words = {word.lower() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("*") for word in line.split()}
    devices = {line.split()[0].lower() for line in path.read_text().splitlines() if line[:1] in ("x", "X")}
    for tag, (inp, out) in HALVES.items():
        for kind in budget.capacitance:
            node = CAPACITANCE[kind].format(t=tag, i=inp, o=out)
            if node not in words:
                raise HandError(f"budget: {kind} names node {node.upper()}, which {path.name} lacks")
        for kind in budget.resistance:
            device = RESISTANCE[kind].format(t=tag)
            if not any(name == device or name.startswith(device + "_") for name in devices):
                raise HandError(f"budget: {kind} names device {device.upper()}, which {path.name} lacks")


# BENCH LINES

def nodes_of(line):
    words = line.split()
    split = next((index for index in range(len(words) - 1, 0, -1) if "=" not in words[index]), None)
    return words, split


def apply(lines, budget, ground, halves=HALVES):
    """Device lines with the budget's series resistors cut in, and the lines of its resistors and
    capacitors. Names and nodes match without regard to case, as ngspice reads them."""
    changed = list(lines)
    added = []
    for tag, (inp, out) in halves.items():
        cuts = {
            # kind: device name, terminal index, node it sits on, new node
            "q2_emitter": (f"xq2{tag}", 2, ground, f"bq2e{tag}"),
            "q1_emitter": (f"xq1{tag}", 2, f"x{tag}", f"bq1e{tag}"),
            "rf_gain": (f"xrf{tag}", None, f"g{tag}", f"brfg{tag}"),
            "rf_input": (f"xrf{tag}", None, inp, f"brfi{tag}"),
        }
        for kind, (device, terminal, node, inner) in cuts.items():
            ohms = budget.ohms(kind)
            if ohms <= 0:
                continue
            hits = 0
            for index, line in enumerate(changed):
                words, split = nodes_of(line)
                name = words[0].lower() if words else ""
                if not (name == device or re.fullmatch(re.escape(device) + r"_\d+", name)):
                    continue
                positions = [terminal] if terminal is not None else range(1, split)
                for position in positions:
                    position = position + 1 if terminal is not None else position
                    if words[position].lower() == node.lower():
                        words[position] = inner
                        hits += 1
                        break
                changed[index] = " ".join(words)
            if not hits:
                raise HandError(f"budget: no {device.upper()} on {node.upper()} to cut {kind} into")
            added.append(f"rb{kind.replace('_', '')}{tag} {inner} {node} {ohms:g}")
        for kind, pattern in CAPACITANCE.items():
            farads = budget.farads(kind)
            if farads > 0:
                added.append(f"cb{kind}{tag} {pattern.format(t=tag, i=inp, o=out)} {ground} {farads:g}")
    return changed, added


def table(budget):
    """The budget as a Markdown table."""
    lines = ["| node | budget |", "|---|---|"]
    labels = {"x": "X (Q1 emitter, RE, Q2 bases)", "y": "Y (cascode emitter)", "gain": "gain node",
              "input": "input", "output": "output"}
    for kind in CAPACITANCE:
        lines.append(f"| {labels[kind]} | {budget.farads(kind) / FEMTO:g} fF |")
    names = {"q2_emitter": "Q2 emitters to VSS", "q1_emitter": "Q1 emitter to RE and the Q2 bases",
             "rf_gain": "RF head to the gain node", "rf_input": "RF head to the input"}
    for kind in RESISTANCE:
        lines.append(f"| {names[kind]} | {budget.ohms(kind):g} Ohm |")
    return "\n".join(lines)
