import argparse
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import ngspice
from . import core
from .characterise import SCHEMATIC
from .half import HandError

COMMAND = "python -m kimtrimbias.hand.wiring"
CODE = 8

# ADDED WIRING
# Per node pair, about what the RC extraction of the drawn core puts on each half's node.
CASES = {
    "none": {},
    "input": {"INP": 18.5, "INN": 18.5},
    "gain": {"GP": 32.0, "GN": 32.0},
    "output": {"OUTP": 24.5, "OUTN": 24.5},
    "follower emitter": {"XP": 35.0, "XN": 35.0},
    "cascode emitter": {"YP": 100.0, "YN": 100.0},
}


def with_wiring(text, added):
    """The schematic text with capacitors to VSS on the named nodes, in fF, inside tia_core."""
    end = text.rfind(".ends tia_core")
    if end < 0:
        raise HandError("schematic: no .ends tia_core")
    lines = [f"cwire{node.lower()} {node} VSS {farads:g}f" for node, farads in added.items()]
    return text[:end] + "\n".join(lines) + ("\n" if lines else "") + text[end:]


def case(name, schematic=SCHEMATIC):
    if name == "all":
        added = {node: value for values in CASES.values() for node, value in values.items()}
    else:
        added = CASES[name]
    with tempfile.TemporaryDirectory(prefix="wiring-") as folder:
        path = Path(folder) / "tia_core.spice"
        path.write_text(with_wiring(Path(schematic).read_text(), added))
        figures = core.characterise(core.SIZES, ngspice.corner("tt"), CODE, wiring=0, with_noise=False,
                                    schematic=path)
    return name, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Bandwidth and peaking of the schematic core at tt "
                                     f"and code {CODE} with wiring added on one node pair at a time.")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    names = list(CASES) + ["all"]
    with ProcessPoolExecutor(arguments.workers) as pool:
        results = list(pool.map(case, names))
    print("| added wiring | Zt, dBOhm | bandwidth, GHz | peaking, dB |")
    print("|---|---|---|---|")
    for name, figures in results:
        print(f"| {name} | {figures['zt_db']:.2f} | {figures['bw_ghz']:.1f} | {figures['peaking_db']:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
