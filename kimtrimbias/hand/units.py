import argparse
import hashlib
import math
import re
import subprocess
import sys
import time
from pathlib import Path

from .. import ngspice
from . import characterise, core
from .figures import REFERENCE, bandwidth, peaking, rms_average, spot
from .half import NOISE_STEP, HandError
from .trim import pool

COMMAND = "python -m kimtrimbias.hand.units"
REPORT = ngspice.ROOT / "doc" / "bias_units.md"
WORKERS = 3
SUPPLIES = characterise.SUPPLIES
TODAY = "w=10u l=1u ng=2"
PICK = ("w=4u l=0.4u ng=2", "w=4u l=0.45u ng=2")     # preliminary injection and sinks from a run with the budget
BENCH_CORNERS = ("tt", "slow_cold")
INJECT_RANKS = 4
SINK_RANKS = 2
FREQUENCIES = ("1e9", "3.162e9", "1e10")
NOISE_REACH = 1.15          # noise grid past the candidate's own bandwidth, for the average to today's

# LIMITS OF THE CHOICE
TOTAL_TOLERANCE = 0.02      # each half's total at tt against its units at the unit current
SPREAD_TOLERANCE = 0.02     # total over every corner and supply end, highest less lowest, against its units
MATCH_TOLERANCE = 0.02      # leg current against its units times the reference current
HEADROOM_MARGIN = 0.2       # V of Vds over Vdsat, at every corner and supply end
NOISE_ALLOWANCE = 0.2       # pA/rtHz of average input noise over today's units
FLATNESS = 0.05             # drain capacitance at 10 GHz against 1 GHz

# KIT LIMITS
# Least gate length of the thick-oxide devices, from DRC rules Gat.a3 and Gat.a4 and the Lmin of the
# nmosHV and pmosHV PCells; the model card itself has no length bins. Width limits are the PCells'.
MINIMUM_LENGTH = {"nmos": 0.45, "pmos": 0.40}
MINIMUM_FINGER = 0.30
MIRROR_FINGER = 2.0          # um, the least finger that holds hv_mirror's source, reference and leg buses
MAXIMUM_WIDTH = 10.0

# GROUPS
# group: device, drain node in half p, unit count in core.SIZES, unit prefix in core.half
GROUPS = {
    "inject": ("pmos", "y", "inject_units", "xmi"),
    "sink": ("nmos", "out", "sink_units", "xms"),
}
NODES = {"y": ("yp", "yn"), "out": ("outp", "outn")}

WIDTHS = (1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 10.0)
LENGTHS = (0.6, 1.0, 1.5, 2.0)
FINGERS = (1, 2)

BENCH_FILES = ("kimtrimbias/hand/core.py", "kimtrimbias/hand/budget.py", "kimtrimbias/hand/budget.toml",
               "kimtrimbias/hand/characterise.py", "kimtrimbias/hand/figures.py", "kimtrimbias/hand/half.py",
               "kimtrimbias/hand/units.py", "kimtrimbias/layout/res_array.py", "kimtrimbias/ngspice.py",
               "signoff/tia.limits.toml")

UNIT = re.compile(r"^w=(\d+(?:\.\d+)?)u l=(\d+(?:\.\d+)?)u ng=(\d+)$")


# UNITS

def parse(text, device):
    """Width, length in um and fingers of a unit written as core.INJECT and core.SINK write it."""
    if device not in MINIMUM_LENGTH:
        raise HandError(f"device must be nmos or pmos, got {device!r}")
    match = UNIT.match(text) if isinstance(text, str) else None
    if match is None:
        raise HandError(f"unit {text!r} is not written as 'w=Wu l=Lu ng=N'")
    width, length, fingers = float(match[1]), float(match[2]), int(match[3])
    if fingers < 1:
        raise HandError(f"unit {text}: ng must be at least 1")
    if length < MINIMUM_LENGTH[device] - 1e-9:
        raise HandError(f"unit {text}: l is under the {MINIMUM_LENGTH[device]:g} um of sg13_hv_{device}")
    if width / fingers < MINIMUM_FINGER - 1e-9:
        raise HandError(f"unit {text}: fingers of {width / fingers:g} um are under {MINIMUM_FINGER:g} um")
    if width > MAXIMUM_WIDTH + 1e-9:
        raise HandError(f"unit {text}: w is over {MAXIMUM_WIDTH:g} um")
    return width, length, fingers


def unit_text(width, length, fingers):
    return f"w={width:g}u l={length:g}u ng={fingers}"


def grid(device):
    found = []
    for length in (MINIMUM_LENGTH[device],) + LENGTHS:
        for width in WIDTHS:
            for fingers in FINGERS:
                if width / fingers >= MINIMUM_FINGER:
                    found.append(unit_text(width, length, fingers))
    return found


def reference_current(corner, sizes=core.SIZES):
    """The bench's reference current into the mirror diode, as core.bias sets it."""
    scale = (corner.temp + 273.15) / core.NOMINAL_KELVIN
    return sizes["unit_current"] * scale ** sizes["bias_exponent"]


def points():
    """tt at its own supply, then every corner at both supply ends."""
    found = [("tt", ngspice.corner("tt").vdd)]
    found += [(corner.name, vdd) for corner in ngspice.corners() for vdd in SUPPLIES]
    return found


def git(root, *arguments):
    try:
        return subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True,
                              check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise HandError(f"no commit for the core bench: {error}") from None


def listing(paths):
    paths = list(paths)
    return paths[0] if len(paths) == 1 else ", ".join(paths[:-1]) + " and " + paths[-1]


def bench_state(root=ngspice.ROOT, files=BENCH_FILES):
    """Which tree the benches ran: a commit, or the working tree on top of one with its bench files named."""
    commit = git(root, "rev-parse", "--short", "HEAD").strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise HandError(f"no commit for the core bench: git gave {commit!r}")
    changed, new = [], []
    for line in git(root, "status", "--porcelain", "--untracked-files=all", "--", *files).split("\n"):
        if not line.strip():
            continue
        if len(line) < 4 or line[2] != " ":
            raise HandError(f"git status line {line!r} is not 'XY path'")
        (new if line[:2] == "??" else changed).append(line[3:].split(" -> ")[-1])
    if not changed and not new:
        return f"commit {commit}"
    parts = []
    if changed:
        parts.append(f"with uncommitted changes to {listing(changed)}")
    if new:
        parts.append(f"with the new files {listing(new)}, which no commit holds yet")
    return f"the working tree on top of commit {commit}, " + ", and ".join(parts)


def bench_digest(root=ngspice.ROOT):
    found = {}
    for name in BENCH_FILES:
        path = Path(root) / name
        found[name] = hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else None
    return found


def moved(before, after):
    """Bench files whose content differs between two digests."""
    if not isinstance(before, dict) or not isinstance(after, dict) or set(before) != set(after):
        raise HandError("bench digests do not name the same files")
    return [name for name in before if before[name] != after[name]]


# UNIT BENCH
# One group of units with its drain held at the node's level and one more unit on its own drain, both
# mirrored from a diode fed the reference current. The gate is held at AC by a 1 F capacitor, so the
# current of each drain source gives that drain's own capacitance.

def unit_deck(group, unit, corner, drain, sizes=core.SIZES):
    device, _, count_key, _ = GROUPS[group]
    parse(unit, device)
    model = f"sg13_hv_{device}"
    reference = reference_current(corner, sizes)
    if device == "pmos":
        gate, source, feed, sign = "vbp", "vcc", f"iref vbp 0 {reference:.6g}", 1
    else:
        gate, source, feed, sign = "vbn", "0", f"iref vcc vbn {reference:.6g}", -1
    lines = ["* kimtrimbias unit bench", corner.header(), "vcc vcc 0 {vdd}", feed,
             f"xref {gate} {gate} {source} {source} {model} {unit}",
             f"chold {gate} {source} 1",
             f"vgroup group 0 dc {drain:.6g} ac 1",
             f"vone one 0 dc {drain:.6g} ac 1",
             f"xone one {gate} {source} {source} {model} {unit}"]
    lines += [f"xg{index} group {gate} {source} {source} {model} {unit}" for index in range(sizes[count_key])]
    device_path = f"@n.xone.n{model}"
    control = ["op", f"let total = {sign} * i(vgroup)",
               f"let vds = {device_path}[vds]", f"let vdss = {device_path}[vdss]",
               f"let vgs_reference = @n.xref.n{model}[vgs]",
               "print total vds vdss vgs_reference",
               f"ac dec 2 {FREQUENCIES[0]} {FREQUENCIES[-1]}",
               "let points = length(frequency)", "print points"]
    names = []
    for index in range(len(FREQUENCIES)):
        for source_name in ("group", "one"):
            name = f"c_{source_name}_{index}"
            control.append(f"let {name} = real(-imag(i(v{source_name})[{index}]) / (2 * pi * frequency[{index}]))")
            names.append(name)
    control.append("print " + " ".join(names))
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def unit_point(group, unit, corner, drain):
    printed = ngspice.run(unit_deck(group, unit, corner, drain))
    if printed.get("points") != len(FREQUENCIES):
        raise HandError(f"unit bench: {printed.get('points')!r} AC points, expected {len(FREQUENCIES)}")
    result = {key: printed[key] for key in ("total", "vds", "vdss", "vgs_reference")}
    result["margin"] = printed["vds"] - printed["vdss"]
    for source_name in ("group", "one"):
        result[f"c_{source_name}"] = [printed[f"c_{source_name}_{index}"] for index in range(len(FREQUENCIES))]
    return result


def capacitance(values):
    """Drain capacitance at 1 GHz in F, which must hold within FLATNESS up to 10 GHz."""
    if not isinstance(values, (list, tuple)) or len(values) != len(FREQUENCIES):
        raise HandError(f"expected {len(FREQUENCIES)} capacitances, got {values!r}")
    values = [number(value, "capacitance") for value in values]
    if min(values) <= 0:
        raise HandError(f"drain admittance is not capacitive: {values}")
    if abs(values[-1] / values[0] - 1) > FLATNESS:
        raise HandError(f"drain capacitance moves from {values[0] * 1e15:.3f} fF at 1 GHz to "
                        f"{values[-1] * 1e15:.3f} fF at 10 GHz")
    return values[0]


# CORE BENCH

def core_control(sizes):
    lines = [core.op_control(sizes)]
    names = []
    for node in NODES["y"] + NODES["out"]:
        lines.append(f"let level_{node} = v({node})")
        names.append(f"level_{node}")
    for group, (device, _, count_key, prefix) in GROUPS.items():
        for tag in ("p", "n"):
            units = [f"@n.{prefix}{tag}_{index}.nsg13_hv_{device}" for index in range(sizes[count_key])]
            lines.append(f"let total_{group}_{tag} = " + " + ".join(f"{unit}[ids]" for unit in units))
            names.append(f"total_{group}_{tag}")
            for index, unit in enumerate(units):
                lines.append(f"let margin_{group}_{tag}_{index} = {unit}[vds] - {unit}[vdss]")
                names.append(f"margin_{group}_{tag}_{index}")
    for start in range(0, len(names), 8):
        lines.append("print " + " ".join(names[start:start + 8]))
    return "\n".join(lines)


def core_point(corner, code, sizes=core.SIZES):
    """Levels, group currents and the least Vds - Vdsat of each group of both halves in the core."""
    printed = core.solve(lambda start: core.bench(sizes, corner, code, core_control(sizes), start=start))
    result = {"levels": {node: printed[f"level_{node}"] for node in NODES["y"] + NODES["out"]}}
    for group, (_, _, count_key, _) in GROUPS.items():
        for tag in ("p", "n"):
            result[f"{group}_{tag}"] = {
                "total": printed[f"total_{group}_{tag}"],
                "margin": min(printed[f"margin_{group}_{tag}_{index}"] for index in range(sizes[count_key]))}
    return result


def trim_point(corner):
    return {"code": characterise.trim_code(core.SIZES, corner, None)}


def bench_point(corner, code):
    """The figures of core.characterise, with the noise spectrum run on past the bandwidth and kept."""
    frequency, zd = core.response(core.SIZES, corner, code)
    band = bandwidth(frequency, zd)
    result = {"zt_db": 20 * math.log10(spot(frequency, zd, REFERENCE)), "bw_ghz": band / 1e9,
              "peaking_db": peaking(frequency, zd)}
    grid, density = core.noise(core.SIZES, corner, code, band * NOISE_REACH)
    result["irn_pa"] = rms_average(grid, density, band) * 1e12
    result["noise"] = ([float(value) for value in grid], [float(value) for value in density])
    ends = [core.operating(core.SIZES, corner.at(vdd), code) for vdd in SUPPLIES]
    result["power_mw"] = max(end["power_mw"] for end in ends)
    result["vce_max_v"] = max(end["vce_max_v"] for end in ends)
    result["code"] = code
    return result


# JOBS
# Each job sets the units of the core bench in its own worker, runs one point and comes back with its
# error in place of figures when ngspice fails, so that every figure built on it fails.

def run_job(job):
    kind, inject, sink, arguments = job
    kept = core.INJECT, core.SINK
    core.INJECT, core.SINK = inject, sink
    try:
        if kind == "unit":
            group, unit, name, vdd, drain = arguments
            return job, unit_point(group, unit, ngspice.corner(name).at(vdd), drain)
        if kind == "core":
            name, vdd, code = arguments
            return job, core_point(ngspice.corner(name).at(vdd), code)
        if kind == "trim":
            return job, trim_point(ngspice.corner(arguments[0]))
        if kind == "bench":
            name, code = arguments
            return job, bench_point(ngspice.corner(name), code)
        raise HandError(f"no job kind {kind!r}")
    except Exception as error:  # reported with the point, and every figure on it fails
        return job, {"error": f"{type(error).__name__}: {str(error)[-300:]}"}
    finally:
        core.INJECT, core.SINK = kept


def run_jobs(jobs, workers=WORKERS, progress=None):
    if not isinstance(workers, int) or not 1 <= workers <= WORKERS:
        raise HandError(f"workers must be 1 to {WORKERS}, got {workers!r}")
    return pool(jobs, workers, progress, task=run_job)


# FIGURES

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandError(f"{what}: no usable figure, got {value!r}")
    return float(value)


def entry(results, key):
    found = results.get(key)
    if not isinstance(found, dict):
        raise HandError(f"{key}: no result")
    if "error" in found:
        raise HandError(f"{key}: {found['error']}")
    return found


def current_figures(totals, margins, count, sizes=core.SIZES):
    """Figures of one group from its total current and least Vds - Vdsat at every point of points()."""
    wanted = points()
    for what, mapping in (("current", totals), ("headroom", margins)):
        missing = [point for point in wanted if point not in mapping]
        if missing:
            raise HandError(f"{what}: no figure at {missing[0][0]} {missing[0][1]:g} V")
    nominal = count * sizes["unit_current"]
    ends = wanted[1:]
    total = {point: number(totals[point], f"current at {point[0]} {point[1]:g} V") for point in wanted}
    if min(total.values()) <= 0:
        raise HandError("a group current is not positive")
    match = {point: total[point] / (count * reference_current(ngspice.corner(point[0]), sizes)) - 1
             for point in ends}
    headroom = {point: number(margins[point], f"headroom at {point[0]} {point[1]:g} V") for point in ends}
    worst_match = max(match, key=lambda point: abs(match[point]))
    least_headroom = min(headroom, key=headroom.get)
    return {"tt_error": total[wanted[0]] / nominal - 1,
            "spread": (max(total[point] for point in ends) - min(total[point] for point in ends)) / nominal,
            "end_spread": max(spread_at(total, vdd) for vdd in SUPPLIES) / nominal,
            "match": match[worst_match], "match_at": worst_match,
            "headroom": headroom[least_headroom], "headroom_at": least_headroom,
            "total_tt_ma": total[wanted[0]] * 1e3}


def spread_at(total, vdd):
    values = [value for (_, supply), value in total.items() if supply == vdd]
    return max(values) - min(values)


def limit_misses(figures):
    """Limits of the current, match and headroom that the figures break, as limit: line."""
    if not isinstance(figures, dict):
        raise HandError(f"current figures: got {figures!r}")
    tt_error = number(figures.get("tt_error"), "tt error")
    spread = number(figures.get("spread"), "spread")
    match = number(figures.get("match"), "match")
    headroom = number(figures.get("headroom"), "headroom")
    if spread < 0:
        raise HandError(f"spread {spread!r} is negative")
    found = {}
    if abs(tt_error) > TOTAL_TOLERANCE:
        found["total"] = f"total at tt {tt_error:+.2%} of its units"
    if spread > SPREAD_TOLERANCE:
        found["spread"] = f"spread {spread:.2%} over {SPREAD_TOLERANCE:.0%}"
    if abs(match) > MATCH_TOLERANCE:
        found["match"] = f"match {match:+.2%}"
    if headroom < HEADROOM_MARGIN:
        found["headroom"] = f"Vds - Vdsat {headroom:.3f} V"
    return found


def finger_misses(unit):
    """A finger too narrow for the library mirror, which runs its buses across the fingers."""
    match = UNIT.match(unit) if isinstance(unit, str) else None
    if match is None or int(match[3]) < 1:
        raise HandError(f"unit {unit!r} is not written as 'w=Wu l=Lu ng=N'")
    finger = float(match[1]) / int(match[3])
    if finger < MIRROR_FINGER - 1e-9:
        return {"finger": f"fingers of {finger:g} um under {MIRROR_FINGER:g} um"}
    return {}


def current_misses(figures):
    return list(limit_misses(figures).values())


def noise_misses(candidate, today):
    """Corners at which the candidate's input noise, averaged to today's bandwidth, exceeds today's own
    average by more than the allowance. Averaged to its own bandwidth, a candidate that only widens the
    band would take in more of the noise that rises towards the top of it."""
    found = []
    for name in BENCH_CORNERS:
        if name not in candidate or name not in today:
            raise HandError(f"noise: no figures at {name}")
        band = candidate[name].get("irn_band_pa")
        if band is None and candidate[name].get("band_error"):
            found.append(f"noise at {name}: {candidate[name]['band_error']}")
            continue
        rise = number(band, f"noise at {name}") - number(today[name].get("irn_pa"), f"today's noise at {name}")
        if rise > NOISE_ALLOWANCE:
            found.append(f"noise at {name} {rise:+.2f} pA/rtHz")
    return found


def band_noise(spectrum, stop):
    """Average input noise in pA/rtHz of a kept spectrum up to stop in Hz, which its grid must reach."""
    if not isinstance(spectrum, (list, tuple)) or len(spectrum) != 2:
        raise HandError(f"noise spectrum: got {spectrum!r:.80}")
    grid = [number(value, "noise frequency") for value in spectrum[0]]
    density = [number(value, "noise density") for value in spectrum[1]]
    stop = number(stop, "noise band")
    if len(grid) < 2 or len(grid) != len(density):
        raise HandError(f"noise spectrum: {len(grid)} frequencies and {len(density)} densities")
    if max(grid) < stop - NOISE_STEP:
        raise HandError(f"noise spectrum ends at {max(grid) / 1e9:.2f} GHz, short of {stop / 1e9:.2f} GHz")
    return rms_average(grid, density, stop) * 1e12


def best(candidates):
    """The candidate without misses that puts the least capacitance on Y, then on the outputs."""
    if not isinstance(candidates, dict) or not candidates:
        raise HandError(f"no candidates to choose from: {candidates!r}")
    passing = {}
    for name, figures in candidates.items():
        if not isinstance(figures, dict) or "misses" not in figures:
            raise HandError(f"candidate {name}: no verdict")
        if not figures["misses"]:
            passing[name] = (number(figures.get("y_ff"), f"{name} Y capacitance"),
                             number(figures.get("out_ff"), f"{name} output capacitance"))
    if not passing:
        raise HandError("no candidate keeps every limit")
    return min(passing, key=lambda name: passing[name])


# SCREEN

def screen_jobs(levels):
    jobs = []
    for group, (device, node, _, _) in GROUPS.items():
        for unit in grid(device):
            for name, vdd in points():
                drain = levels[(name, vdd)][NODES[node][0]]
                jobs.append(("unit", TODAY, TODAY, (group, unit, name, vdd, drain)))
    return jobs


def screen_group(group, unit, results, drains):
    """Current figures and group capacitance of one unit size from its unit benches."""
    count = core.SIZES[GROUPS[group][2]]
    totals, margins, figures = {}, {}, {}
    try:
        for point in points():
            found = entry(results, ("unit", TODAY, TODAY, (group, unit, *point, drains[point])))
            totals[point], margins[point] = found["total"], found["margin"]
            if point[0] in BENCH_CORNERS and point[1] == ngspice.corner(point[0]).vdd:
                figures[f"group_{point[0]}"] = capacitance(found["c_group"])
                figures[f"one_{point[0]}"] = capacitance(found["c_one"])
                figures[f"vgs_{point[0]}"] = found["vgs_reference"]
        figures.update(current_figures(totals, margins, count))
    except HandError as error:
        return {"unit": unit, "error": str(error)}
    figures["unit"] = unit
    figures["group_ff"] = max(figures[f"group_{name}"] for name in BENCH_CORNERS) * 1e15
    return figures


def bench_point_of(name):
    return name, ngspice.corner(name).vdd


def ranked(screened, today):
    """Unit sizes under today's group capacitance that miss no limit, least first. Every size gets its
    misses."""
    keep = []
    for figures in screened:
        if "error" in figures:
            figures["misses"] = [f"no result: {figures['error']}"]
            continue
        missed = limit_misses(figures)
        missed.update(finger_misses(figures["unit"]))
        figures["limits"] = sorted(missed)
        figures["misses"] = list(missed.values())
        if not missed and figures["group_ff"] < today["group_ff"]:
            keep.append(figures)
    return sorted(keep, key=lambda figures: (figures["group_ff"], figures["unit"]))


# CANDIDATES
# Names give the rank of each group's unit in the screen, as I2 S1, and T stands for today's unit.

def candidate_pairs(injects, sinks):
    """Today's units, the preliminary pick, its injection with today's sinks, and every pairing of the
    least ranked injection units with the least ranked sink units and today's."""
    for group, found in (("inject", injects), ("sink", sinks)):
        if not isinstance(found, (list, tuple)):
            raise HandError(f"ranked {group} units: got {found!r}")
        for unit in found:
            parse(unit, GROUPS[group][0])
    parse(PICK[0], "pmos")
    parse(PICK[1], "nmos")
    pairs = {"today": (TODAY, TODAY), "pick": PICK, "pick, today's sinks": (PICK[0], TODAY)}
    inject_ranks = list(enumerate(injects[:INJECT_RANKS], 1)) or [("T", TODAY)]
    sink_ranks = list(enumerate(sinks[:SINK_RANKS], 1)) + [("T", TODAY)]
    for inject_rank, inject in inject_ranks:
        for sink_rank, sink in sink_ranks:
            if (inject, sink) not in pairs.values():
                pairs[f"I{inject_rank} S{sink_rank}"] = (inject, sink)
    return pairs


# STUDY

def study(workers=WORKERS, progress=None):
    started = time.monotonic()
    state, digest = bench_state(), bench_digest()
    names = [corner.name for corner in ngspice.corners()]
    found = run_jobs([("trim", TODAY, TODAY, (name,)) for name in names], workers, progress)
    codes = {name: entry(found, ("trim", TODAY, TODAY, (name,)))["code"] for name in names}

    core_jobs = [("core", TODAY, TODAY, (name, vdd, codes[name])) for name, vdd in points()]
    found = run_jobs(core_jobs, workers, progress)
    today_core = {point: entry(found, job) for point, job in zip(points(), core_jobs)}
    levels = {point: result["levels"] for point, result in today_core.items()}

    found = run_jobs(screen_jobs(levels), workers, progress)
    screen = {}
    for group, (device, node, _, _) in GROUPS.items():
        drains = {point: levels[point][NODES[node][0]] for point in points()}
        screened = [screen_group(group, unit, found, drains) for unit in grid(device)]
        today = next(figures for figures in screened if figures["unit"] == TODAY)
        if "error" in today:
            raise HandError(f"today's {group} units: {today['error']}")
        screen[group] = {"all": screened, "ranked": ranked(screened, today), "today": today}

    candidates = candidate_pairs([figures["unit"] for figures in screen["inject"]["ranked"]],
                                 [figures["unit"] for figures in screen["sink"]["ranked"]])
    stage = core_stage(candidates, codes, today_core, workers, progress)
    return {"bench": state, "moved": moved(digest, bench_digest()), "cf_ff": core.SIZES["cf"] * 1e15,
            "workers": workers, "codes": codes, "screen": screen,
            "candidates": candidates, "core": stage, "minutes": (time.monotonic() - started) / 60}


def core_stage(candidates, codes, today_core, workers, progress):
    jobs = []
    for name, (inject, sink) in candidates.items():
        if name != "today":
            jobs += [("core", inject, sink, (corner, vdd, codes[corner])) for corner, vdd in points()]
        jobs += [("trim", inject, sink, (corner,)) for corner in BENCH_CORNERS]
    found = run_jobs(jobs, workers, progress)

    second = []
    for name, (inject, sink) in candidates.items():
        for corner in BENCH_CORNERS:
            key = ("trim", inject, sink, (corner,))
            if "error" not in found[key]:
                second.append(("bench", inject, sink, (corner, found[key]["code"])))
    found.update(run_jobs(second, workers, progress))

    stage = {}
    for name, (inject, sink) in candidates.items():
        stage[name] = candidate_figures(name, inject, sink, found, codes, today_core)
    for name, (inject, sink) in candidates.items():
        measured = capacitance_stage(inject, sink, stage[name], workers, progress)
        errors = stage[name].get("errors", []) + measured.pop("errors", [])
        stage[name].update(measured)
        if errors:
            stage[name]["errors"] = errors
    band_figures(stage)
    today = stage["today"]
    for name, figures in stage.items():
        figures["misses"] = list(figures.get("errors", []))
        if "errors" in today or "errors" in figures:
            if "errors" in today:
                figures["misses"].append("today's units have no result")
            continue
        for group in GROUPS:
            for tag in ("p", "n"):
                key = f"{group}_{tag}"
                figures["misses"] += [f"{key} {line}" for line in current_misses(figures["current"][key])]
        figures["misses"] += noise_misses(figures["bench"], today["bench"])
    stage["choice"] = best(dict(stage))
    return stage


def band_figures(stage):
    """Each bench's noise averaged to today's bandwidth at its corner, or None with the reason."""
    today = stage["today"]["bench"]
    for found in stage.values():
        for corner, bench in found["bench"].items():
            bench["irn_band_pa"] = None
            try:
                if corner not in today:
                    raise HandError(f"today's units have no bench at {corner}")
                bench["irn_band_pa"] = band_noise(bench.get("noise"), today[corner]["bw_ghz"] * 1e9)
            except HandError as error:
                bench["band_error"] = str(error)


def candidate_figures(name, inject, sink, found, codes, today_core):
    figures = {"inject": inject, "sink": sink, "current": {}, "bench": {}, "levels": {}}
    errors = []
    try:
        if name == "today":
            per_point = today_core
        else:
            per_point = {point: entry(found, ("core", inject, sink, (point[0], point[1], codes[point[0]])))
                         for point in points()}
        for group, (_, _, count_key, _) in GROUPS.items():
            for tag in ("p", "n"):
                key = f"{group}_{tag}"
                figures["current"][key] = current_figures(
                    {point: result[key]["total"] for point, result in per_point.items()},
                    {point: result[key]["margin"] for point, result in per_point.items()},
                    core.SIZES[count_key])
        for corner in BENCH_CORNERS:
            figures["levels"][corner] = per_point[bench_point_of(corner)]["levels"]
    except HandError as error:
        errors.append(f"core operating points: {error}")
    for corner in BENCH_CORNERS:
        try:
            code = entry(found, ("trim", inject, sink, (corner,)))["code"]
            figures["bench"][corner] = entry(found, ("bench", inject, sink, (corner, code)))
        except HandError as error:
            errors.append(f"core bench at {corner}: {error}")
    if errors:
        figures["errors"] = errors
    return figures


def capacitance_stage(inject, sink, figures, workers, progress):
    """Group and unit capacitance on Y and the output at the candidate's own levels at tt and slow_cold."""
    if "errors" in figures:
        return {}
    jobs = {}
    for group, (_, node, _, _) in GROUPS.items():
        unit = inject if group == "inject" else sink
        for corner in BENCH_CORNERS:
            name, vdd = bench_point_of(corner)
            drain = figures["levels"][corner][NODES[node][0]]
            jobs[(group, corner)] = ("unit", inject, sink, (group, unit, name, vdd, drain))
    found = run_jobs(list(jobs.values()), workers, progress)
    result = {"capacitance": {}}
    try:
        for (group, corner), job in jobs.items():
            measured = entry(found, job)
            result["capacitance"][(group, corner)] = {"group_ff": capacitance(measured["c_group"]) * 1e15,
                                                      "one_ff": capacitance(measured["c_one"]) * 1e15}
    except HandError as error:
        return {"errors": [f"capacitance: {error}"]}
    for key, group in (("y_ff", "inject"), ("out_ff", "sink")):
        result[key] = max(result["capacitance"][(group, corner)]["group_ff"] for corner in BENCH_CORNERS)
    return result


# REPORT

def percent(value):
    return f"{value * 100:+.2f}"


def where(point):
    return f"{point[0]} {point[1]:g} V"


def screen_table(screen):
    lines = ["| unit | group C, fF | unit C, fF | total at tt, mA | spread, % | at one supply end, % "
             "| worst match, % | at | least Vds - Vdsat, V | at | reference VGS at slow_cold, V | misses |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    rows = sorted(screen["all"], key=lambda figures: (figures.get("group_ff", math.inf), figures["unit"]))
    for figures in rows:
        if "error" in figures:
            lines.append(f"| {figures['unit']} | | | | | | | | | | | no result: {figures['error']} |")
            continue
        lines.append(
            f"| {figures['unit']} | {figures['group_ff']:.1f} | {figures['one_slow_cold'] * 1e15:.2f} "
            f"| {figures['total_tt_ma']:.3f} | {figures['spread'] * 100:.2f} | {figures['end_spread'] * 100:.2f} "
            f"| {percent(figures['match'])} | {where(figures['match_at'])} | {figures['headroom']:.3f} "
            f"| {where(figures['headroom_at'])} | {figures['vgs_slow_cold']:.3f} "
            f"| {', '.join(figures['misses']) or 'none'} |")
    return "\n".join(lines)


def worst_spread(figures, group):
    found = [figures["current"].get(f"{group}_{tag}") for tag in ("p", "n")]
    return max(item["spread"] for item in found) if all(found) else None


def listing_table(stage, candidates):
    lines = ["| candidate | injection | sinks | Y, fF | each output, fF | injection spread, % | sink spread, % "
             "| misses |", "|---|---|---|---|---|---|---|---|"]
    for name, (inject, sink) in candidates.items():
        figures = stage[name]
        cells = [f"{figures[key]:.1f}" if key in figures else "no result" for key in ("y_ff", "out_ff")]
        for group in GROUPS:
            spread = worst_spread(figures, group)
            cells.append("no result" if spread is None else f"{spread * 100:.2f}")
        lines.append(f"| {name} | `{inject}` | `{sink}` | " + " | ".join(cells)
                     + f" | {'; '.join(figures['misses']) or 'none'} |")
    return "\n".join(lines)


def core_table(stage, candidates):
    rows = (("code", "{:d}"), ("zt_db", "{:.2f}"), ("bw_ghz", "{:.1f}"), ("peaking_db", "{:.2f}"),
            ("irn_pa", "{:.2f}"), ("power_mw", "{:.1f}"), ("vce_max_v", "{:.3f}"))
    lines = ["| candidate | corner | trim code | transimpedance, dBOhm | bandwidth, GHz | peaking, dB "
             "| input noise, average, pA/rtHz | noise over today's, pA/rtHz | noise to today's bandwidth, "
             "pA/rtHz | power, worst supply end, mW | largest VCE, both supply ends, V |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in BENCH_CORNERS:
        today = stage["today"]["bench"].get(corner)
        for name in candidates:
            bench = stage[name]["bench"].get(corner)
            if not bench:
                lines.append(f"| {name} | {corner} | no result |" + " |" * (len(rows) + 1))
                continue
            cells = [form.format(bench[key]) for key, form in rows]
            band = bench.get("irn_band_pa")
            cells[5:5] = [f"{bench['irn_pa'] - today['irn_pa']:+.2f}" if today else "no result",
                          "no figure" if band is None else f"{band:.2f}"]
            lines.append(f"| {name} | {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def capacitance_table(stage, candidates):
    lines = ["| candidate | node | units | unit at tt, fF | group at tt, fF | unit at slow_cold, fF "
             "| group at slow_cold, fF |", "|---|---|---|---|---|---|---|"]
    for name in candidates:
        for group, node in (("inject", "Y"), ("sink", "each output")):
            cells = []
            for corner in BENCH_CORNERS:
                found = stage[name].get("capacitance", {}).get((group, corner))
                cells += [f"{found['one_ff']:.2f}", f"{found['group_ff']:.1f}"] if found else ["no result"] * 2
            lines.append(f"| {name} | {node} | {core.SIZES[GROUPS[group][2]]} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def before_after_table(stage):
    today, chosen = stage["today"], stage[stage["choice"]]
    lines = ["| node | units | today at tt, fF | chosen at tt, fF | today at slow_cold, fF "
             "| chosen at slow_cold, fF |", "|---|---|---|---|---|---|"]
    for group, node in (("inject", "Y, each half"), ("sink", "each output")):
        cells = []
        for corner in BENCH_CORNERS:
            cells += [f"{figures['capacitance'][(group, corner)]['group_ff']:.1f}" for figures in (today, chosen)]
        lines.append(f"| {node} | {core.SIZES[GROUPS[group][2]]} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def current_table(stage, candidates):
    lines = ["| candidate | group | total at tt, mA | spread, % | worst match, % | least Vds - Vdsat, V | misses |",
             "|---|---|---|---|---|---|---|"]
    for name in candidates:
        figures = stage[name]
        for key in (f"{group}_{tag}" for group in GROUPS for tag in ("p", "n")):
            found = figures["current"].get(key)
            if found is None:
                lines.append(f"| {name} | {key} | no result | | | | {'; '.join(figures['misses'])} |")
                continue
            misses = [line[len(key) + 1:] for line in figures["misses"] if line.startswith(key + " ")]
            lines.append(f"| {name} | {key} | {found['total_tt_ma']:.3f} | {found['spread'] * 100:.2f} "
                         f"| {percent(found['match'])} | {found['headroom']:.3f} | {', '.join(misses) or 'none'} |")
    return "\n".join(lines)


def choice_text(stage, candidates):
    choice = stage["choice"]
    inject, sink = candidates[choice]
    today, chosen = stage["today"], stage[choice]
    lines = ["| group | count | unit | core.py name |", "|---|---|---|---|",
             f"| injection | {core.SIZES['inject_units']} | `{inject}` | `INJECT` |",
             f"| sinks | {core.SIZES['sink_units']} | `{sink}` | `SINK` |", ""]
    smaller = [name for name in candidates if name not in ("today", choice)
               and stage[name].get("y_ff", -math.inf) < chosen["y_ff"]]
    if choice == "today":
        lines.append("No candidate with less drain capacitance than today's units keeps every limit, so the "
                     "injection and the sinks keep today's unit.")
    else:
        corner = BENCH_CORNERS[-1]
        cold = {key: (today["bench"][corner][key], chosen["bench"][corner][key])
                for key in ("peaking_db", "bw_ghz", "irn_pa")}
        lines += [f"We take the units of candidate {choice}. It keeps every limit with the least drain "
                  "capacitance on Y among the candidates in the core bench, and then the least on the outputs. "
                  f"At {corner} the peaking moves from {cold['peaking_db'][0]:.2f} to {cold['peaking_db'][1]:.2f} "
                  f"dB, the bandwidth from {cold['bw_ghz'][0]:.1f} to {cold['bw_ghz'][1]:.1f} GHz and the average "
                  f"input noise from {cold['irn_pa'][0]:.2f} to {cold['irn_pa'][1]:.2f} pA/rtHz.",
                  "",
                  "Drain capacitance of the group on each node, from the unit bench at the levels of the core "
                  "bench with the same units:",
                  "",
                  before_after_table(stage),
                  "",
                  "The library cells `hv_mirror_pmos` and `hv_mirror_nmos` draw the chosen units as the core "
                  "uses them, and their extracted ratio is held within 2 %."]
    if smaller:
        lines += ["", "The candidates with less capacitance on Y miss these limits:", ""]
        lines += [f"- {name} (`{candidates[name][0]}` and `{candidates[name][1]}`): "
                  f"{'; '.join(stage[name]['misses'])}" for name in smaller]
    return lines


def bench_text(result):
    lines = [f"The core bench is {result['bench']}. It carries the wiring budget of "
             "`kimtrimbias/hand/budget.toml` on every half, holds CAL_EN low so that the replica halves are "
             f"off, and ran with Cf of {result['cf_ff']:g} fF."]
    loaded = [name for name in result["moved"] if name.endswith(".py") or name.endswith("budget.toml")]
    read = [name for name in result["moved"] if name not in loaded]
    if loaded:
        lines.append(f"{listing(loaded)} changed on disk while the study ran. The study had loaded them at "
                     "its start, so it ran them as they were then.")
    if read:
        lines.append(f"{listing(read)} changed on disk while the study ran, and the study reads it at every "
                     "corner, so its figures may mix both versions.")
    return " ".join(lines)


def report(result):
    stage, candidates, screen = result["core"], result["candidates"], result["screen"]
    codes = ", ".join(f"{name} {code}" for name, code in result["codes"].items())
    lines = [
        "# Bias units of the injection and the sinks",
        "",
        f"This file is generated by `{COMMAND}`. Every figure comes from ngspice runs of the kit models, in the "
        "core bench of `kimtrimbias.hand.core` on the halves it builds from `core.SIZES` and in the unit bench of "
        "`kimtrimbias.hand.units`. " + bench_text(result),
        "",
        f"Each core half holds {core.SIZES['inject_units']} HV PMOS injection units on the cascode emitter node "
        f"Y and {core.SIZES['sink_units']} HV NMOS sink units on its output, each mirrored at 100 uA from one "
        "reference unit of the same size. Their drain capacitance loads Y and the outputs. We look for the "
        "units with the least drain capacitance that keep the current, its match to the reference, the "
        "headroom and the noise.",
        "",
        "## Choice",
        "",
        *choice_text(stage, candidates),
        "",
        "## Limits",
        "",
        "A candidate is kept when every one of these holds for its groups in each half:",
        "",
        f"- the total at tt ({ngspice.corner('tt').vdd:g} V) is within {TOTAL_TOLERANCE:.0%} of the units "
        "at 100 uA (1.40 mA and 0.60 mA)",
        "- the spread of the total, its highest less its lowest over the five corners at both supply ends, is "
        f"at most {SPREAD_TOLERANCE:.0%} of the units at 100 uA",
        f"- the total is within {MATCH_TOLERANCE:.0%} of the unit count times the reference current at every "
        "corner and both supply ends, with the drain at the level of its node",
        f"- Vds less Vdsat (the PSP parameter vdss) of every unit is at least {HEADROOM_MARGIN:g} V at every "
        "corner and both supply ends, which holds the -40 C and 85 C corners at 2.375 V",
        f"- every finger (w over ng) is at least {MIRROR_FINGER:g} um, because the library mirror `hv_mirror` "
        "runs its source, reference and leg buses in Metal2 across the fingers, and three buses need 1.6 um of "
        "the finger",
        f"- the core's input noise, averaged to the bandwidth of today's units, rises by no more than "
        f"{NOISE_ALLOWANCE:g} pA/rtHz over today's units at tt and slow_cold",
        "",
        f"The spread is held to {SPREAD_TOLERANCE:.0%} of the nominal total (`SPREAD_TOLERANCE`), because a "
        "spread of a percent or two over the corners and supply ends is absorbed by the trim and moves no row "
        "of the specification.",
        "",
        "The noise limit compares the same band for every candidate. The noise row of the specification "
        "averages to the core's own bandwidth, so a candidate that only gains bandwidth takes more of the noise "
        "that rises towards the top of the band into that average. The row itself is held by the "
        "characterisation of the chosen core at every corner.",
        "",
        f"The {HEADROOM_MARGIN:g} V margin is kept because vdss is a smooth estimate of the saturation edge and "
        "the outputs carry the signal swing on top of their DC level. Among the candidates that keep every "
        "limit, the least capacitance on Y is chosen first and then the least on the outputs.",
        "",
        "## Runs",
        "",
        f"1. At each corner the least code whose 1 GHz transimpedance reaches {characterise.TARGET_DB:g} dBOhm "
        f"is found with today's units ({codes}). The core bench's operating point at that code gives the "
        "levels of Y and the outputs at tt and at every corner and supply end.",
        "2. The unit bench runs every unit size of the grid below at those levels. A diode of one unit is fed "
        "the reference current and its gate is held at AC. The group of units and one more unit each have "
        "their drain on a DC source at the node's level with a 1 V AC part, and the drain capacitance is the "
        "imaginary part of the source current over 2 pi f at 1 GHz. It must hold within "
        f"{FLATNESS:.0%} up to 10 GHz, or the size has no result. The kit model's own drain area and "
        "perimeter are used, so the wiring of a drawn cell is not in these figures. A size is ranked when it "
        "misses no limit of the current and has less group capacitance than today's unit.",
        f"3. The core bench runs today's units, the preliminary pick of `{PICK[0]}` injection with "
        f"`{PICK[1]}` sinks, the pick's injection with today's sinks, and every pairing of the "
        f"{INJECT_RANKS} least ranked injection units with the {SINK_RANKS} least ranked sink units and with "
        "today's sinks. In the names, I2 S1 pairs the injection unit of rank 2 with the sink unit of rank 1, "
        "and T stands for today's unit. Their operating points "
        "at every corner and both supply ends (at the codes of step 1) give the current figures in the core. "
        "At tt and slow_cold each candidate's own trimmed code gives the transimpedance, bandwidth, peaking "
        "and noise (`core.characterise`), and `core.operating` gives the power and the largest VCE at both "
        "supply ends at that code. The unit bench then measures the capacitance at the candidate's own "
        "levels.",
        "",
        f"The study ran on {result['workers']} workers, one ngspice thread each, in {result['minutes']:.0f} "
        "minutes.",
        "",
        "Device mismatch was not run. Smaller units carry a larger random mismatch, which reaches the output "
        "offset (the `offset_mc` row) and the match of the reference. The extracted layout was not run either, "
        "nor the bench with CAL_EN high, so the replica's calibration with these units has no figure here. "
        "Unit sizes of the screen outside the pairings of step 3 were not run in the core bench.",
        "",
        "## Candidates in the core bench",
        "",
        "The capacitance is the group's on Y and on each output, the larger of tt and slow_cold, and the "
        "spread is the larger of the two halves.",
        "",
        listing_table(stage, candidates),
        "",
        core_table(stage, candidates),
        "",
        "The average input noise is taken from 10 MHz to the candidate's own bandwidth, as the noise row of "
        "the specification takes it. The column of the noise to today's bandwidth averages the same spectrum "
        "to the bandwidth of today's units at that corner, and the noise limit reads that column. The noise "
        f"runs go on to {NOISE_REACH:g} times the candidate's own bandwidth for it, and a spectrum that ends "
        "short of today's bandwidth has no figure and misses the limit.",
        "",
        "Drain capacitance of each candidate, measured in the unit bench at the levels of Y and the outputs "
        "in the core bench with its own units:",
        "",
        capacitance_table(stage, candidates),
        "",
        "Current figures in the core, per group and half:",
        "",
        current_table(stage, candidates),
        "",
        "## Unit screen",
        "",
        f"The grid holds widths of {', '.join(f'{width:g}' for width in WIDTHS)} um, lengths from the kit's "
        f"least ({MINIMUM_LENGTH['pmos']:g} um for sg13_hv_pmos, {MINIMUM_LENGTH['nmos']:g} um for "
        f"sg13_hv_nmos, from DRC rules Gat.a4 and Gat.a3) and {', '.join(f'{length:g}' for length in LENGTHS)} "
        "um, and 1 or 2 fingers. The group capacitance is the larger of tt and slow_cold, and the unit "
        "capacitance is the one at slow_cold. The spread at one supply end is the larger of the two and is "
        "not a limit.",
        "",
        f"### Injection (sg13_hv_pmos, {core.SIZES['inject_units']} units on Y)",
        "",
        screen_table(screen["inject"]),
        "",
        f"### Sinks (sg13_hv_nmos, {core.SIZES['sink_units']} units on each output)",
        "",
        screen_table(screen["sink"]),
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default=str(REPORT))
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)

    def progress(count, total, job, result):
        if "error" in result or count == total:
            print(f"{count}/{total} {job[0]} {job[3]}" + (f" {result['error']}" if "error" in result else ""),
                  flush=True)

    try:
        result = study(arguments.workers, progress)
        text = report(result)
    except HandError as error:
        print(f"units: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
