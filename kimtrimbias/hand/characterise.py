import argparse
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import ngspice
from ..generate import core_plan
from . import budget, core, figures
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

KIT_DEVICES = core_plan.KIT


def number(text):
    try:
        return core_plan.number(text)
    except core_plan.GenerateError as error:
        raise HandError(f"schematic: {error}") from None


def device(nodes, model, parameters):
    nodes = tuple("0" if node.lower() == "vss" else node.lower() for node in nodes)
    values = tuple(sorted((key.lower(), round(number(value), 12)) for key, value in parameters.items()))
    return nodes, model.lower(), values


def schematic_devices(path=SCHEMATIC):
    """The schematic's devices by instance, read as the layout generator reads them."""
    try:
        _, found = core_plan.read(path)
    except core_plan.GenerateError as error:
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


def least_code(figure, target=TARGET_DB):
    """Least code whose figure reaches the target, by bisection over the codes, and the figure at every
    code it ran. The code above the crossing runs too, and the figures must rise with the code."""
    found = {}

    def at(code):
        if code not in found:
            value = figure(code)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise HandError(f"code search: figure {value!r} at code {code}")
            found[code] = float(value)
        return found[code]

    low, high = 0, core.CODES - 1
    while low < high:
        middle = (low + high) // 2
        if at(middle) >= target:
            high = middle
        else:
            low = middle + 1
    if at(low) < target:
        raise HandError(f"code search: no code reaches {target:g} dBOhm, {found[low]:.3f} at code {low}")
    if low + 1 < core.CODES:
        at(low + 1)
    codes = sorted(found)
    for before, after in zip(codes, codes[1:]):
        if found[after] < found[before]:
            raise HandError(f"code search: the figure falls from {found[before]:.3f} at code {before} to "
                            f"{found[after]:.3f} at code {after}, so the least code is undecided")
    return low, found


def trim_code(sizes, corner, schematic, wiring=core.WIRING):
    """Least code whose 1 GHz transimpedance reaches the target."""
    return least_code(lambda code: core.spot_zt(sizes, corner, code, schematic=schematic, wiring=wiring))[0]


def replica_figure(sizes, corner, code, netlist, wiring=core.WIRING):
    """The replica's DC transimpedance from ICAL less the replica scale, the calibration's figure."""
    return (core.replica_zt(sizes, corner, code, ICAL, schematic=netlist, wiring=wiring)
            - 20 * math.log10(sizes["replica_scale"]))


def replica_code(sizes, corner, netlist, wiring=core.WIRING):
    """The code the calibration picks, with the replica figure at every code the search ran."""
    return least_code(lambda code: replica_figure(sizes, corner, code, netlist, wiring))


def measured(sizes, corner, code, netlist, wiring=core.WIRING, replica=None):
    """Every row with CAL_EN low, as in normal operation, and the calibration figures with it high.
    The largest VCE covers both. replica is the replica figure at this code where it is known."""
    bench = core.characterise(sizes, corner, code, wiring=wiring, schematic=netlist)
    ends = {calibrating: [core.operating(sizes, corner.at(vdd), code, schematic=netlist, wiring=wiring,
                                         calibrating=calibrating) for vdd in SUPPLIES]
            for calibrating in (False, True)}
    bench["power_mw"] = max(end["power_mw"] for end in ends[False])
    bench["power_calibrating_mw"] = max(end["power_mw"] for end in ends[True])
    bench["vce_max_v"] = max(end["vce_max_v"] for end in ends[False] + ends[True])
    if replica is None:
        replica = replica_figure(sizes, corner, code, netlist, wiring)
    bench["replica_db"] = replica
    bench["replica_error_db"] = replica - bench["zt_db"]
    return bench


def extracted_figures(sizes, corner, netlist, code, wiring=0):
    """A netlist at the code the calibration picks on it from the replica. Beside it, the code the 1 GHz
    criterion picks and the 1 GHz transimpedance at the schematic's code. An extraction holds the wiring,
    so its bench adds no allowance of its own."""
    own, replica = replica_code(sizes, corner, netlist, wiring)
    result = measured(sizes, corner, own, netlist, wiring, replica[own])
    result["code"] = own
    result["spot_code"] = trim_code(sizes, corner, netlist, wiring)
    result["zt_same_code_db"] = core.spot_zt(sizes, corner, code, wiring=wiring, schematic=netlist)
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


# MARGINS
# Each row of the specification that the core alone can show, with its figure in the results.
MARGIN_ROWS = (("zt_trim", "zt_db"), ("bw", "bw_ghz"), ("peaking", "peaking_db"), ("noise", "irn_pa"),
               ("power", "power_mw"), ("vce", "vce_max_v"))


def margins(results, column="schematic", limits=ngspice.LIMITS):
    """(row, limit, worst figure, its corner, margin) of each row over the corners; a negative margin
    is a miss."""
    found = []
    for name, key in MARGIN_ROWS:
        row = ngspice.spec(name, limits)
        low, high = row.get("min"), row.get("max")
        if low is None and high is None:
            raise HandError(f"specification row {name} has no limit")
        worst = None
        for result in results:
            if column not in result or key not in result[column]:
                raise HandError(f"{result.get('corner', '?')}: no {key} in the {column} column")
            value = result[column][key]
            margin = min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)
            if worst is None or margin < worst[2]:
                worst = (value, result["corner"], margin)
        limit = " to ".join(f"{bound:g}" for bound in (low, high) if bound is not None)
        sense = "at least " if high is None else "at most " if low is None else ""
        found.append((name, sense + limit + f" {row.get('unit', '')}".rstrip(), *worst))
    return found


def margin_table(results, column="schematic"):
    lines = ["| row | limit | worst | corner | margin |", "|---|---|---|---|---|"]
    for name, limit, value, corner, margin in margins(results, column):
        lines.append(f"| {name} | {limit} | {value:.4g} | {corner} | {margin:+.3g}{'' if margin >= 0 else ', missed'} |")
    return "\n".join(lines)


def report(results, extracted=None, plain=None, run=None, nodes=()):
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
        "holds ideal reference currents into HV MOS mirror diodes, flat over temperature, and a PTAT DAC",
        "reference. It also holds an ideal cascode bias, the trim DAC and the photodiode and load, and every",
        "half and replica half carries the wiring budget below. In",
        "the schematic column each corner's trim code is the least code whose 1 GHz transimpedance reaches",
        f"60 dBOhm ({codes}), the code an ideal calibration would pick. The hand column is the nodal model of",
        "`kimtrimbias.hand`, with the same budget, at the operating point of the same code.",
        "",
        "Every row runs with CAL_EN low, as in normal operation: the replica's supply and its cascode base,",
        "steering base and sink gate are held at VSS. Power is the worst of the two supply ends. The largest",
        "VCE covers every HBT of the core and the replica at both supply ends and both CAL_EN states. The",
        "hand DC estimate solves one half with the VBEs of the operating point, and its power counts the bias",
        "references, the DAC and the cascode base currents as the bench draws them.",
        "",
    ]
    if run:
        lines += [f"The figures below come from {run}.", ""]
    lines += [
        "## Wiring budget",
        "",
        "Each half may carry at most this wiring, and the drawn core is judged against it node by node",
        f"(`{budget.TABLE.relative_to(ngspice.ROOT)}`):",
        "",
        budget.table(core.WIRING),
        "",
        "## Margins",
        "",
        "The worst corner of each row on the schematic with the budget:",
        "",
        margin_table(results),
        "",
        "## Corners",
        "",
    ]
    if extracted:
        shifts = "\n".join(
            f"| {result['corner']} | {result['code']} | {result['schematic']['zt_db']:.2f} "
            f"| {result['extracted']['zt_same_code_db']:.2f} | {result['extracted']['code']} "
            f"| {result['extracted']['spot_code']} | {result['extracted']['zt_db']:.2f} "
            f"| {result['extracted']['replica_error_db']:+.3f} | {result['schematic']['bw_ghz']:.1f} "
            f"| {result['extracted']['bw_ghz']:.1f} |" for result in results)
        lines += [
            f"The extracted column runs `{extracted}` in the same bench with the same ideal bias sources. It is",
            "the RC extraction of the drawn `tia_core` that `signoff extract` writes, with the metal and via",
            "resistance of every net that touches an HBT terminal added from the layout by",
            "`kimtrimbias.extract.wire_resistance`, because Magic gives those wires none. The extraction",
            "holds the wiring, so this bench adds no budget of its own. Its code is the one the calibration",
            "picks on the extracted core: the least code whose replica DC transimpedance from ICAL",
            f"({ICAL * 1e6:g} uA), less the replica scale, reaches 60 dBOhm. Its transimpedance row is therefore",
            "the 1 GHz transimpedance of the calibrated block, and the code that the 1 GHz criterion would pick",
            "stands beside it below. The extraction splits each sink unit into its two fingers, which",
            "the kit model then simulates with their drawn junctions, so against the bench's reference diodes",
            "the sinks carry a few percent less current than the schematic's.",
            "",
        ]
    lines += [table(results[:3]) if not extracted else table(results[:2]), "",
              table(results[3:]) if not extracted else table(results[2:4]), ""]
    if extracted:
        lines += [table(results[4:]), "", "## Schematic to extracted", "",
                  "| corner | schematic code | schematic Zt, dBOhm | extracted Zt at that code, dBOhm "
                  "| extracted code, replica | extracted code, 1 GHz | extracted Zt at the replica's code, dBOhm "
                  "| extracted replica error, dB | schematic bandwidth, GHz | extracted bandwidth, GHz |",
                  "|---|---|---|---|---|---|---|---|---|---|", shifts, ""]
        lines += list(nodes)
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
            "extracted column, each at the code the replica picks on it:", "",
            "| corner | code, no HBT wire resistance | Zt, dBOhm | bandwidth, GHz | peaking, dB "
            "| code, with it | Zt, dBOhm | bandwidth, GHz | peaking, dB |",
            "|---|---|---|---|---|---|---|---|---|", rows, ""]
    lines += [
        "## Calibration",
        "",
        "With CAL_EN high, as during calibration, the power and the replica's DC transimpedance",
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
    from ..extract import node_table
    nodes = node_table.section(arguments.extracted) if arguments.extracted else ()
    from .units import bench_state  # units imports this module
    state = bench_state()
    start = time.monotonic()
    with ProcessPoolExecutor(arguments.workers) as pool:
        results = list(pool.map(corner_figures, names, [None] * len(names), [arguments.schematic] * len(names),
                                [arguments.extracted] * len(names), plains))
    run = (f"one run on {state}, {arguments.workers} workers of one ngspice thread each, in "
           f"{(time.monotonic() - start) / 60:.0f} minutes")
    Path(arguments.out).write_text(report(results, arguments.extracted, arguments.plain, run, nodes))
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
