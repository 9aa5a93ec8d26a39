import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import generate, ngspice
from . import core, figures
from .half import HandError

SCHEMATIC = ngspice.ROOT / "schematics" / "tia_core.spice"
REPORT = ngspice.ROOT / "doc" / "hand_analysis.md"
COMMAND = "python -m kimtrimbias.hand.characterise"
TARGET_DB = 60.0
SUPPLIES = (2.375, 2.625)
ICAL = 10e-6

ROWS = (
    # key, label, unit, digits
    ("zt_db", "transimpedance at 1 GHz", "dBOhm", 2),
    ("bw_ghz", "bandwidth", "GHz", 1),
    ("peaking_db", "peaking", "dB", 2),
    ("irn_pa", "input noise, average", "pA/rtHz", 1),
    ("power_mw", "power, worst supply end", "mW", 1),
    ("vce_max_v", "largest HBT VCE, both supply ends", "V", 3),
)


# SCHEMATIC AGAINST SIZES
# The hand column is computed on the halves that core.py builds from core.SIZES, so the hand-written
# schematic must hold exactly those devices.

KIT_DEVICES = generate.KIT


def number(text):
    try:
        return generate.number(text)
    except generate.GenerateError as error:
        raise HandError(f"schematic: {error}") from None


def device(nodes, model, parameters):
    nodes = tuple("0" if node.lower() == "vss" else node.lower() for node in nodes)
    values = tuple(sorted((key.lower(), round(number(value), 12)) for key, value in parameters.items()))
    return nodes, model.lower(), values


def schematic_devices(path=SCHEMATIC):
    """The schematic's devices by instance, read as the layout generator reads them."""
    try:
        _, found = generate.read(path)
    except generate.GenerateError as error:
        raise HandError(f"schematic: {error}") from None
    return {entry["name"].lower(): device(entry["nodes"], entry["model"], entry["params"]) for entry in found}


def built_devices(sizes=None):
    found = {}
    for line in core.core(dict(core.SIZES if sizes is None else sizes)):
        words = line.split()
        split = next(index for index, word in enumerate(words) if word.lower() in KIT_DEVICES)
        parameters = dict(word.split("=", 1) for word in words[split + 1:])
        found[words[0].lower()] = device(words[1:split], words[split], parameters)
    return found


def differences(path=SCHEMATIC, sizes=None):
    """Devices that differ between the schematic and the halves built from the sizes, by instance."""
    drawn, built = schematic_devices(path), built_devices(sizes)
    names = sorted(set(drawn) | set(built))
    return [(name, drawn.get(name), built.get(name)) for name in names if drawn.get(name) != built.get(name)]


def trim_code(sizes, corner, schematic, wiring=core.WIRING):
    """Least code whose 1 GHz transimpedance reaches the target, the comparator's criterion."""
    low, high = 0, core.CODES - 1
    while low < high:
        middle = (low + high) // 2
        if core.spot_zt(sizes, corner, middle, schematic=schematic, wiring=wiring) >= TARGET_DB:
            high = middle
        else:
            low = middle + 1
    return low


def measured(sizes, corner, code, netlist, wiring=core.WIRING):
    bench = core.characterise(sizes, corner, code, wiring=wiring, schematic=netlist)
    ends = [core.operating(sizes, corner.at(vdd), code, schematic=netlist) for vdd in SUPPLIES]
    bench["power_mw"] = max(end["power_mw"] - end["replica_mw"] for end in ends)
    bench["power_calibrating_mw"] = max(end["power_mw"] for end in ends)
    bench["vce_max_v"] = max(end["vce_max_v"] for end in ends)
    bench["replica_error_db"] = (core.replica_zt(sizes, corner, code, ICAL, schematic=netlist)
                                 - 20 * math.log10(sizes["replica_scale"]) - bench["zt_db"])
    return bench


def extracted_figures(sizes, corner, netlist, code):
    """An extraction at the code the criterion picks on it and at the schematic's code. The extraction
    holds the wiring, so its bench adds no allowance of its own."""
    own = trim_code(sizes, corner, netlist, wiring=0)
    result = measured(sizes, corner, own, netlist, wiring=0)
    result["code"] = own
    result["zt_same_code_db"] = core.spot_zt(sizes, corner, code, wiring=0, schematic=netlist)
    return result


def corner_figures(name, sizes=None, schematic=SCHEMATIC, extracted=None, plain=None):
    """plain is an extraction without the HBT nets' wire resistance, set beside the extracted column."""
    sizes = dict(core.SIZES if sizes is None else sizes)
    corner = ngspice.corner(name)
    code = trim_code(sizes, corner, schematic)
    result = {"corner": name, "code": code, "schematic": measured(sizes, corner, code, schematic)}
    if extracted is not None:
        result["extracted"] = extracted_figures(sizes, corner, extracted, code)
    if plain is not None:
        result["plain"] = extracted_figures(sizes, corner, plain, code)
    hand = figures.hand_core(sizes, corner, code)
    hand_ends = [figures.hand_core(sizes, corner.at(vdd), code) for vdd in SUPPLIES]
    hand["power_mw"] = max(end["power_mw"] - end["replica_mw"] for end in hand_ends)
    hand["vce_max_v"] = max(end["vce_max_v"] for end in hand_ends)
    result["hand"] = hand
    return result


def columns(result):
    return [key for key in ("hand", "schematic", "extracted") if key in result]


def table(results):
    heads = " | ".join(f"{result['corner']} {key}" for result in results for key in columns(result))
    count = sum(len(columns(result)) for result in results)
    lines = [f"| figure | unit | {heads} |", "|---|---|" + "---|" * count]
    for key, label, unit, digits in ROWS:
        cells = [f"{result[column][key]:.{digits}f}" for result in results for column in columns(result)]
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def report(results, extracted=None, plain=None):
    codes = ", ".join(f"{result['corner']} {result['code']}" for result in results)
    calibration = "\n".join(
        f"| {result['corner']} | {result['code']} | {result['schematic']['power_calibrating_mw']:.1f} "
        f"| {result['schematic']['replica_error_db']:+.3f} |" for result in results)
    options = (f" --extracted {extracted}" if extracted else "") + (f" --plain {plain}" if plain else "")
    lines = [
        f"<!-- generated by `{COMMAND}{options}`; edit the generator, not this file -->",
        "# Core: hand, schematic and extracted figures" if extracted else "# Core: hand and schematic figures",
        "",
        "Each corner runs `schematics/tia_core.spice` in the core bench of `kimtrimbias.hand.core`. The bench",
        "holds ideal PTAT reference currents into HV MOS mirror diodes, an ideal cascode bias, the trim DAC",
        "and the photodiode, load and 5 fF of wiring on each input, gain node and output. At each corner the",
        "trim code is the least code whose 1 GHz transimpedance reaches 60 dBOhm, as the calibration's",
        f"comparator would pick it ({codes}). The hand column is the nodal model of `kimtrimbias.hand` at",
        "the operating point of the same code.",
        "",
        "Power is the worst of the two supply ends with the replica halves off, as in normal operation.",
        "The largest VCE covers every HBT of the core and the replica at both supply ends. The hand DC",
        "estimate solves one half with the VBEs of the operating point, and its power counts the bias",
        "references, the DAC and the cascode base currents as the bench draws them.",
        "",
    ]
    if extracted:
        shifts = "\n".join(
            f"| {result['corner']} | {result['code']} | {result['schematic']['zt_db']:.2f} "
            f"| {result['extracted']['zt_same_code_db']:.2f} | {result['extracted']['code']} "
            f"| {result['extracted']['zt_db']:.2f} | {result['schematic']['bw_ghz']:.1f} "
            f"| {result['extracted']['bw_ghz']:.1f} |" for result in results)
        lines += [
            f"The extracted column runs `{extracted}` in the same bench with the same ideal bias sources. It is",
            "the RC extraction of the drawn `tia_core` that `signoff extract` writes, with the metal and via",
            "resistance of every net that touches an HBT terminal added from the layout by",
            "`kimtrimbias.layout.wire_resistance`, because Magic gives those wires none. The extraction",
            "holds the wiring, so this bench adds no wiring allowance. Its code is the one the same criterion",
            "picks on the extracted core. The extraction splits each HV MOS unit into its two fingers, which",
            "the kit model then simulates with their drawn junctions, so against the bench's reference diodes",
            "the sink and injection units carry a few percent less current than the schematic's.",
            "",
        ]
    lines += [table(results[:3]) if not extracted else table(results[:2]), "",
              table(results[3:]) if not extracted else table(results[2:4]), ""]
    if extracted:
        lines += [table(results[4:]), "", "## Schematic to extracted", "",
                  "| corner | schematic code | schematic Zt, dBOhm | extracted Zt at that code, dBOhm "
                  "| extracted code | extracted Zt, dBOhm | schematic bandwidth, GHz | extracted bandwidth, GHz |",
                  "|---|---|---|---|---|---|---|---|", shifts, ""]
    if plain:
        rows = "\n".join(
            f"| {result['corner']} | {result['plain']['code']} | {result['plain']['zt_db']:.2f} "
            f"| {result['plain']['bw_ghz']:.1f} | {result['plain']['peaking_db']:.2f} "
            f"| {result['extracted']['code']} | {result['extracted']['zt_db']:.2f} "
            f"| {result['extracted']['bw_ghz']:.1f} | {result['extracted']['peaking_db']:.2f} |"
            for result in results if "plain" in result)
        lines += [
            "## Wire resistance of the HBT nets", "",
            f"Magic's own netlist (`{plain}`), with no resistance in the wires to the HBTs, against the",
            "extracted column, each at the code the criterion picks on it:", "",
            "| corner | code, no HBT wire resistance | Zt, dBOhm | bandwidth, GHz | peaking, dB "
            "| code, with it | Zt, dBOhm | bandwidth, GHz | peaking, dB |",
            "|---|---|---|---|---|---|---|---|---|", rows, ""]
    lines += [
        "## Calibration",
        "",
        "With the replica halves on, as during calibration, the power and the replica's DC transimpedance",
        "(less the replica scale) against the core's 1 GHz transimpedance are:",
        "",
        "| corner | code | power, replica on, mW | replica error, dB |",
        "|---|---|---|---|",
        calibration,
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--out", default=str(REPORT))
    parser.add_argument("--extracted", default=None, help="extracted tia_core netlist for a third column")
    parser.add_argument("--plain", default=None, help="the same extraction without the HBT nets' wire resistance")
    parser.add_argument("--plain-corners", default="tt,slow_cold", help="corners that run the plain netlist")
    parser.add_argument("--workers", type=int, default=5)
    arguments = parser.parse_args(argv)
    for path in (arguments.extracted, arguments.plain):
        if path and not Path(path).is_file():
            raise HandError(f"no extracted netlist at {path}")
    if arguments.plain and not arguments.extracted:
        raise HandError("--plain is set beside --extracted, which is missing")
    mismatched = differences(arguments.schematic)
    if mismatched:
        raise HandError(f"the schematic differs from core.SIZES: {mismatched[:3]}")
    names = [corner.name for corner in ngspice.corners()]
    wanted = arguments.plain_corners.split(",")
    unknown = sorted(set(wanted) - set(names))
    if arguments.plain and unknown:
        raise HandError(f"no corner named {', '.join(unknown)}")
    plains = [arguments.plain if name in wanted else None for name in names]
    with ProcessPoolExecutor(arguments.workers) as pool:
        results = list(pool.map(corner_figures, names, [None] * len(names), [arguments.schematic] * len(names),
                                [arguments.extracted] * len(names), plains))
    Path(arguments.out).write_text(report(results, arguments.extracted, arguments.plain))
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
