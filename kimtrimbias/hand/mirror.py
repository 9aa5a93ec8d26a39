import argparse
import math
import sys
from pathlib import Path

from .. import ngspice

COMMAND = "python -m kimtrimbias.hand.mirror"
UNIT_AMPS = 100e-6
TOLERANCE = 0.02

# STATED RATIOS
# Leg units over reference units, as the primitive build draws both variants. Headroom is the leg's
# drain from its source rail: the core bench at tt and trim code 8 puts Y, the injection drains,
# 1.535 V below VCC and the outputs, the sink drains, 0.926 V above VSS.
VARIANTS = {
    "hv_mirror_nmos": {"device": "nmos", "gate": "VBN", "source": "VSS", "reference": 1,
                       "legs": {"YA": 6}, "headroom": 0.93},
    "hv_mirror_pmos": {"device": "pmos", "gate": "VBP", "source": "VCC", "reference": 1,
                       "legs": {"YA": 14}, "headroom": 1.53},
}


class MirrorError(Exception):
    pass


def stated(cell):
    variant = VARIANTS[cell]
    return {leg: units / variant["reference"] for leg, units in variant["legs"].items()}


# BENCH

def ports(path, cell):
    """Port order of the cell's subcircuit in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise MirrorError(f"no extracted netlist at {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise MirrorError(f"{path.name}: no .subckt {cell}")


def deck(path, cell, corner):
    variant = VARIANTS[cell]
    order = ports(path, cell)
    legs = variant["legs"]
    gate, source = variant["gate"], variant["source"]
    unknown = [port for port in order if port not in legs and port not in (gate, source)]
    missing = [port for port in [*legs, gate, source] if port not in order]
    if unknown or missing:
        raise MirrorError(f"{cell} ports are {' '.join(order)}: unknown {unknown}, missing {missing}")

    # The nmos legs sit their headroom above VSS and the pmos legs theirs below VCC.
    # The sign turns the current of each leg's voltage source into the leg's own current.
    reference = variant["reference"] * UNIT_AMPS
    headroom = variant["headroom"]
    if variant["device"] == "nmos":
        supply, level, feed, sign = "0", f"{headroom:g}", f"iref 0 {gate.lower()} dc {reference:g}", -1
    else:
        supply, level, feed, sign = "{vdd}", f"{{vdd-{headroom:g}}}", f"iref {gate.lower()} 0 dc {reference:g}", 1
    lines = [f"* {cell} ratio bench", corner.header(), f".include {Path(path).resolve()}",
             f"xmirror {' '.join(port.lower() for port in order)} {cell}",
             f"vsupply {source.lower()} 0 dc {supply}", feed]
    lines += [f"v{leg.lower()} {leg.lower()} 0 dc {level}" for leg in legs]
    control = ["op"]
    control += [f"let ratio_{leg.lower()} = {sign} * i(v{leg.lower()}) / {reference:g}" for leg in legs]
    control.append("print " + " ".join(f"ratio_{leg.lower()}" for leg in legs))
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def measure(path, cell, corner="tt", folder=None):
    """Leg current over reference current of each leg of the extracted cell."""
    printed = ngspice.run(deck(path, cell, ngspice.corner(corner)), folder=folder)
    ratios = {}
    for leg in VARIANTS[cell]["legs"]:
        name = f"ratio_{leg.lower()}"
        if name not in printed:
            raise MirrorError(f"{cell}: the bench printed no {name}")
        ratios[leg] = printed[name]
    return ratios


# CHECK

def errors(measured, expected):
    """Relative error of each expected leg. A leg without a finite measurement fails."""
    if not expected:
        raise MirrorError("no stated ratios")
    found = {}
    for leg, ratio in expected.items():
        value = measured.get(leg)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MirrorError(f"leg {leg}: no usable ratio, got {value!r}")
        if not isinstance(ratio, (int, float)) or not ratio > 0:
            raise MirrorError(f"leg {leg}: stated ratio must be positive, got {ratio!r}")
        found[leg] = value / ratio - 1
    return found


def worst(measured, expected):
    found = errors(measured, expected)
    leg = max(found, key=lambda name: abs(found[name]))
    return leg, found[leg]


def misses(measured, expected, tolerance=TOLERANCE):
    return [f"leg {leg}: ratio {measured[leg]:.4f} against {expected[leg]:g}, {error:+.2%}"
            for leg, error in errors(measured, expected).items() if abs(error) > tolerance]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("netlist", help="extracted netlist, CELL.spice")
    parser.add_argument("--cell", choices=sorted(VARIANTS))
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    cell = arguments.cell or Path(arguments.netlist).stem
    if cell not in VARIANTS:
        print(f"mirror: no stated ratios for {cell}", file=sys.stderr)
        return 1
    try:
        measured = measure(arguments.netlist, cell, arguments.corner)
        expected = stated(cell)
        failed = misses(measured, expected)
    except (MirrorError, ngspice.SimulationError) as error:
        print(f"mirror: {error}", file=sys.stderr)
        return 1
    for leg, ratio in measured.items():
        print(f"{cell} {leg} {ratio:.4f} stated {expected[leg]:g}")
    for line in failed:
        print(f"mirror: {cell} {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
