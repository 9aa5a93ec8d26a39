import argparse
import math
import multiprocessing
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import ngspice
from . import core, figures
from .half import HandError, read_table

CANDIDATES = ("split", "injection", "tee")
TARGET_DB = 60.0
TRACKING_LIMIT_DB = 0.1
POWER_LIMIT_MW = 35.0
SUPPLIES = (2.375, 2.625)
TRACKING_CODES = (0, 16, 31)
NOISE_CODES = (0, 16, 31)
HEADROOM = (("slow_cold", 2.375), ("passive_fast_cold", 2.375))
POWER = (("fast_hot", 2.625), ("passive_slow_hot", 2.625))
ICAL = 10e-6                 # A, replica test current, taken at plus and minus this value
CONDUCTING = 100e-9          # A, a current source below this sits behind an open switch
WORKERS = 4
COMMAND = "python -m kimtrimbias.hand.trim"

# CANDIDATE SIZES
# Each DAC unit is one LSB of a core half, drawn as replica_scale repeated cells of a current source and
# a switch, so a replica half takes one cell per unit. The injection LSB is set at run time from the
# power left at 85 C and 2.625 V, and never below the floor.
TRIM = {
    "injection_unit": "w=4u l=1u ng=1",
    "injection_switch": "w=4u l=0.45u ng=1",
    "injection_floor_lsb": 30e-6,
    "injection_offset_units": 0,
    "tee_unit": "w=2u l=2u ng=1",
    "tee_switch": "w=2u l=0.45u ng=1",
    "tee_lsb": 4e-6,
    "tee_offset_units": 0,
    "tee_nx": 2,
    "tee_cap": 2e-12,
}
SPLIT_DAC = ("iref_d ", "xmbd", "xrt ", "xsw", "xdac")
LOGIC = ("vcc", "0")


def kelvin_scale(corner):
    return (corner.temp + 273.15) / core.NOMINAL_KELVIN


# DAC
# Thermometer units, the first `on` of them conducting. The reference is an ideal PTAT current into
# DAC_REFERENCE_UNITS diode cells, as in the core bench.

def dac_reference(name, polarity, cell, cell_current, corner):
    current = cell_current * core.DAC_REFERENCE_UNITS * kelvin_scale(corner)
    node = f"vb{name}"
    if polarity == "n":
        lines = [f"iref_{name} vcc {node} {current:.6g}"]
        lines += [f"xmb{name}{index} {node} {node} 0 0 sg13_hv_nmos {cell}"
                  for index in range(core.DAC_REFERENCE_UNITS)]
    elif polarity == "p":
        lines = [f"iref_{name} {node} 0 {current:.6g}"]
        lines += [f"xmb{name}{index} {node} {node} vcc vcc sg13_hv_pmos {cell}"
                  for index in range(core.DAC_REFERENCE_UNITS)]
    else:
        raise HandError(f"DAC polarity {polarity!r} is neither n nor p")
    return node, lines


def dac(name, output, polarity, bias, units, on, cells, unit, switch, supply="vcc"):
    if not 0 <= on <= units:
        raise HandError(f"DAC {name}: {on} of {units} units switched on")
    lines = []
    for index in range(units):
        for copy in range(cells):
            cell = f"{name}_{index}_{copy}"
            if polarity == "n":
                gate = LOGIC[0] if index < on else LOGIC[1]
                lines += [f"xsw{cell} {output} {gate} d{cell} 0 sg13_hv_nmos {switch}",
                          f"xdac{cell} d{cell} {bias} 0 0 sg13_hv_nmos {unit}"]
            else:
                gate = LOGIC[1] if index < on else LOGIC[0]
                lines += [f"xdac{cell} d{cell} {bias} {supply} {supply} sg13_hv_pmos {unit}",
                          f"xsw{cell} {output} {gate} d{cell} {supply} sg13_hv_pmos {switch}"]
    return lines


# NETLISTS

def drop(lines, prefixes):
    kept = [line for line in lines if not line.startswith(prefixes)]
    for prefix in prefixes:
        if not any(line.startswith(prefix) for line in lines):
            raise HandError(f"core bench has no line starting {prefix!r} to remove")
    return kept


def halves(sizes):
    """Tag, input, supply and scale of the two core halves and the two replica halves."""
    for tag, (inp, _) in core.HALVES.items():
        replica = tag.startswith("r")
        yield tag, inp, "vccr" if replica else "vcc", sizes["replica_scale"] if replica else 1


def injection(lines, sizes, trim, corner, code):
    lines = drop(lines, SPLIT_DAC + ("xq5",))
    scale = sizes["replica_scale"]
    bias, reference = dac_reference("inj", "p", trim["injection_unit"], trim["injection_lsb"] / scale, corner)
    lines += reference
    units = trim["injection_offset_units"] + core.CODES - 1
    on = trim["injection_offset_units"] + core.dac_units(code)
    for tag, _, supply, half_scale in halves(sizes):
        lines += dac(f"i{tag}", f"y{tag}", "p", bias, units, on, scale // half_scale,
                     trim["injection_unit"], trim["injection_switch"], supply)
    return lines


def tee(lines, sizes, trim, corner, code):
    lines = drop(lines, SPLIT_DAC + ("xq5",))
    scale = sizes["replica_scale"]
    if trim["tee_nx"] % scale:
        raise HandError(f"tee: Nx {trim['tee_nx']} does not divide by the replica scale {scale}")
    bias, reference = dac_reference("tee", "n", trim["tee_unit"], trim["tee_lsb"] / scale, corner)
    lines += reference
    units = trim["tee_offset_units"] + core.CODES - 1
    on = trim["tee_offset_units"] + core.dac_units(code)
    for tag, inp, _, half_scale in halves(sizes):
        feedback = f"xrf{tag} "
        if sum(line.startswith(feedback) for line in lines) != 1:
            raise HandError(f"core bench has no single RF line for half {tag}")
        resistance = sizes["rf"] * half_scale / 2
        lines = [line for line in lines if not line.startswith(feedback)]
        lines += [
            core.rppd(f"rfa{tag}", f"g{tag}", f"m{tag}", resistance, sizes["width"]),
            core.rppd(f"rfb{tag}", f"m{tag}", inp, resistance, sizes["width"]),
            f"xqt{tag} m{tag} m{tag} s{tag} 0 npn13G2 Nx={trim['tee_nx'] // half_scale}",
            core.mim(f"ct{tag}", f"s{tag}", "0", trim["tee_cap"] / half_scale),
        ]
        lines += dac(f"t{tag}", f"s{tag}", "n", bias, units, on, scale // half_scale,
                     trim["tee_unit"], trim["tee_switch"])
    return lines


VARIANTS = {"split": None, "injection": injection, "tee": tee}


def netlist(candidate, sizes, trim, corner, code, ical=0.0, wiring=core.WIRING, calibrating=False):
    """Bench lines of one candidate up to its control block, built on the core bench."""
    if candidate not in VARIANTS:
        raise HandError(f"unknown trim candidate {candidate!r}")
    text = core.bench(sizes, corner, code, "", wiring=wiring, ical=ical, start=None, calibrating=calibrating)
    head, found, _ = text.partition("\n.control\n")
    if not found:
        raise HandError("core bench has no control block")
    lines = head.split("\n")
    if VARIANTS[candidate]:
        lines = VARIANTS[candidate](lines, core.check_sizes(sizes), trim, corner, code)
    return lines


def deck(lines, control):
    return "\n".join(lines + [".control", control, ".endc", ".end", ""])


# SOLVING
# Each variant is seeded by its own op with self-heating off (core.cold_levels), first with the leak in
# that seed run and then without it. As in the core bench, the measured deck never holds the leak.

def solve(make, control, folder=None):
    """Runs control on the bench lines that make() gives, trying each start in turn."""
    lines = make()
    text = "\n".join(lines)
    starts = (lambda: core.cold_levels(text, core.DRIVEN, leak=True), lambda: core.cold_levels(text, core.DRIVEN),
              lambda: "", lambda: core.cold_levels(text, core.DRIVEN, leak=True) + "\n" + core.FLOOR)
    errors = []
    for start, extra in enumerate(starts):
        try:
            result = ngspice.run(deck(lines + [extra()], control), folder=folder)
        except ngspice.SimulationError as error:
            errors.append(str(error)[-160:])
            continue
        result["start"] = start
        return result
    raise ngspice.SimulationError(f"no start converged: {errors}")


# MEASUREMENTS

def builder(candidate, sizes, trim, corner, code, ical=0.0, calibrating=False):
    return lambda: netlist(candidate, sizes, trim, corner, code, ical=ical, calibrating=calibrating)


def spot(candidate, sizes, trim, corner, code):
    control = f"ac lin 1 {figures.REFERENCE:g} {figures.REFERENCE:g}\nlet zt = vdb(outp, outn)\nprint zt"
    result = solve(builder(candidate, sizes, trim, corner, code), control)
    return {"zt_db": result["zt"], "start": result["start"]}


def tracking_point(candidate, sizes, trim, corner, code, ical=ICAL):
    """Core 1 GHz transimpedance and replica DC transimpedance, referred to the core, in one run with
    CAL_EN high."""
    control = "\n".join([
        f"ac lin 1 {figures.REFERENCE:g} {figures.REFERENCE:g}", "let zt = vdb(outp, outn)", "print zt",
        "op", "let level_plus = v(routp) - v(routn)", "print level_plus",
        f"alter ical dc = {-ical:g}",
        "op", "let level_minus = v(routp) - v(routn)", "print level_minus",
    ])
    result = solve(builder(candidate, sizes, trim, corner, code, ical=ical, calibrating=True), control)
    # inverting, like the core: current into RINP pulls ROUTP down
    slope = (result["level_minus"] - result["level_plus"]) / (2 * ical)
    if slope <= 0:
        raise HandError(f"replica: differential output rises with ICAL ({-slope:g} Ohm)")
    replica_db = 20 * math.log10(slope)
    return {"zt_db": result["zt"], "replica_db": replica_db,
            "error_db": tracking_error(replica_db, sizes["replica_scale"], result["zt"]), "start": result["start"]}


def devices(lines):
    """HBTs as name: (collector, base, emitter) and HV MOS as name: (model, drain, gate, source)."""
    hbts, mos = {}, {}
    for line in lines:
        tokens = line.split()
        if len(tokens) > 5 and tokens[0].startswith("x") and tokens[5] == "npn13G2":
            hbts[tokens[0]] = tuple(tokens[1:4])
        elif len(tokens) > 5 and tokens[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            mos[tokens[0]] = (tokens[5], tokens[1], tokens[2], tokens[3])
    if not hbts or not mos:
        raise HandError(f"bench holds {len(hbts)} HBTs and {len(mos)} HV MOS devices")
    return hbts, mos


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def op_control(lines):
    hbts, mos = devices(lines)
    commands = ["op", "let power = (-i(vcc) - i(vcas)) * v(vcc)", "let replica_current = i(vccr)"]
    names = ["power", "replica_current"]
    for name, (collector, base, emitter) in hbts.items():
        commands += [f"let vce_{name} = {voltage(collector)} - {voltage(emitter)}",
                     f"let vcb_{name} = {voltage(collector)} - {voltage(base)}",
                     f"let ic_{name} = @q.{name}.qnpn13g2[ic]"]
        names += [f"vce_{name}", f"vcb_{name}", f"ic_{name}"]
    for name, (model, *_) in mos.items():
        path = f"@n.{name}.n{model}"
        for parameter in ("vds", "vdss", "ids"):
            commands.append(f"let {parameter}_{name} = {path}[{parameter}]")
            names.append(f"{parameter}_{name}")
    for start in range(0, len(names), 8):
        commands.append("print " + " ".join(names[start:start + 8]))
    return "\n".join(commands)


def operating(candidate, sizes, trim, corner, code):
    make = builder(candidate, sizes, trim, corner, code)
    lines = make()
    hbts, mos = devices(lines)
    result = solve(make, op_control(lines))
    point = {"power_mw": result["power"] * 1e3, "replica_mw": result["replica_current"] * corner.vdd * 1e3,
             "hbt": {}, "mos": {}, "start": result["start"]}
    for name, (collector, base, _) in hbts.items():
        point["hbt"][name] = {"vce": result[f"vce_{name}"], "vcb": result[f"vcb_{name}"],
                              "diode": collector == base, "ic": result[f"ic_{name}"]}
    for name, (_, _, gate, _) in mos.items():
        point["mos"][name] = {key: result[f"{key}_{name}"] for key in ("vds", "vdss", "ids")}
        point["mos"][name]["switch"] = gate in LOGIC
    return point


def characterise(candidate, sizes, trim, corner, code):
    """Transimpedance, bandwidth, peaking and input noise of the core, as core.characterise gives them."""
    make = builder(candidate, sizes, trim, corner, code)
    control = "\n".join([
        f"ac dec {core.AC_POINTS} {core.AC_START:g} {core.AC_STOP:g}", "let zd = v(outp) - v(outn)",
        "let points = length(frequency)", "print points",
        "set wr_singlescale", "set wr_vecnames", "wrdata ac.txt zd",
    ])
    with tempfile.TemporaryDirectory(prefix="trim-ac-") as folder:
        solve(make, control, folder)
        header, data = read_table(Path(folder) / "ac.txt")
    if len(header) != 3:
        raise HandError(f"ac.txt: expected frequency and a complex zd, got {header}")
    frequency, zd = data[:, 0], data[:, 1] + 1j * data[:, 2]
    result = {"zt_db": 20 * math.log10(figures.spot(frequency, zd, figures.REFERENCE)),
              "bw_ghz": figures.bandwidth(frequency, zd) / 1e9, "peaking_db": figures.peaking(frequency, zd)}
    step = figures.half.NOISE_STEP
    count = max(2, int(result["bw_ghz"] * 1e9 // step))
    control = "\n".join([
        f"noise v(outp,outn) iin lin {count} {step:g} {count * step:g}",
        "setplot noise1", "let points = length(frequency)", "print points",
        "set wr_singlescale", "set wr_vecnames", "wrdata noise.txt inoise_spectrum",
    ])
    with tempfile.TemporaryDirectory(prefix="trim-noise-") as folder:
        solve(make, control, folder)
        _, data = read_table(Path(folder) / "noise.txt")
    result["irn_pa"] = figures.rms_average(data[:, 0], data[:, 1], result["bw_ghz"] * 1e9) * 1e12
    return result


# FIGURES

def numbers(values, count=2):
    if values is None or isinstance(values, (str, bytes)):
        raise HandError(f"expected a list of numbers, got {values!r}")
    try:
        checked = [float(value) for value in values]
    except (TypeError, ValueError):
        raise HandError(f"expected a list of numbers, got {values!r}") from None
    if len(checked) < count or not all(math.isfinite(value) for value in checked):
        raise HandError(f"expected at least {count} finite numbers, got {values!r}")
    return checked


def rising(values):
    values = numbers(values)
    return all(later > earlier for earlier, later in zip(values, values[1:]))


def largest_step(values):
    values = numbers(values)
    return max(abs(later - earlier) for earlier, later in zip(values, values[1:]))


def margin(low, high, target=TARGET_DB):
    """How far target sits inside [low, high], negative when outside."""
    low, high = numbers([low, high])
    return min(target - low, high - target)


def centred_margin(lows, highs):
    """Best margin over every point if the whole window were shifted by one offset, and that offset."""
    lows, highs = numbers(lows, 1), numbers(highs, 1)
    if len(lows) != len(highs):
        raise HandError(f"{len(lows)} low ends against {len(highs)} high ends")
    return (min(highs) - max(lows)) / 2, TARGET_DB - (min(highs) + max(lows)) / 2


def spread(values):
    values = numbers(values, 1)
    return max(values) - min(values)


def tracking_error(replica_db, replica_scale, core_db):
    replica_db, core_db = numbers([replica_db, core_db])
    scale = numbers([replica_scale], 1)[0]
    if scale <= 0:
        raise HandError(f"replica scale {replica_scale!r} must be positive")
    return replica_db - 20 * math.log10(scale) - core_db


def tracks(error_db):
    return abs(numbers([error_db], 1)[0]) <= TRACKING_LIMIT_DB


def within_power(power_mw):
    return numbers([power_mw], 1)[0] <= POWER_LIMIT_MW


def picked(mapping, key):
    if not isinstance(mapping, dict) or not mapping:
        raise HandError(f"nothing to pick from in {mapping!r}")
    values = dict(zip(mapping, numbers(list(mapping.values()), 1)))
    name = key(values)
    return name, values[name]


def least(mapping):
    return picked(mapping, lambda values: min(values, key=values.get))


def greatest(mapping):
    return picked(mapping, lambda values: max(values, key=values.get))


def worst(mapping):
    """Entry with the largest magnitude."""
    return picked(mapping, lambda values: max(values, key=lambda name: abs(values[name])))


def injection_lsb(base_mw, vdd, kelvin, replica_scale, floor):
    """LSB that spends the power left over base_mw on code 31 in both halves and both replica halves."""
    base_mw, vdd, kelvin, replica_scale, floor = numbers([base_mw, vdd, kelvin, replica_scale, floor], 5)
    current = (POWER_LIMIT_MW - base_mw) * 1e-3 / vdd
    units = (core.CODES - 1) * (2 + 2 / replica_scale) * kelvin
    return max(current / units, floor)


def authority(values):
    """Figures of one corner and supply from its 32 codes."""
    values = numbers(values, core.CODES)
    if len(values) != core.CODES:
        raise HandError(f"expected {core.CODES} codes, got {len(values)}")
    return {"zt_0": values[0], "zt_16": values[16], "zt_31": values[-1], "range": values[-1] - values[0],
            "step": largest_step(values), "rising": rising(values), "margin": margin(values[0], values[-1])}


def headroom(point):
    """Least VCE and least VCB of every conducting HBT (diode-connected ones left out of VCB), least
    Vds - Vdsat of every conducting current source, and the largest Vds of a closed switch. The replica
    HBTs conduct nothing while CAL_EN is low."""
    mos = point["mos"]
    hbt = {name: device for name, device in point["hbt"].items() if abs(device.get("ic", 1.0)) > CONDUCTING}
    sources = {name: device["vds"] - device["vdss"] for name, device in mos.items()
               if not device["switch"] and abs(device["ids"]) > CONDUCTING}
    switches = {name: device["vds"] for name, device in mos.items()
                if device["switch"] and abs(device["ids"]) > CONDUCTING}
    return {"vce": least({name: device["vce"] for name, device in hbt.items()}),
            "vcb": least({name: device["vcb"] for name, device in hbt.items() if not device["diode"]}),
            "saturation": least(sources), "switch": greatest(switches) if switches else ("none", 0.0),
            "vce_max": greatest({name: device["vce"] for name, device in hbt.items()})}


# STUDY
# Each job is one bench point, run in a pool of worker processes that each start ngspice one at a time.
# A failed point comes back as its error, so the report shows it and every figure built on it fails.

MEASURES = {"spot": spot, "tracking": tracking_point, "operating": operating, "characterise": characterise}


def work(job):
    kind, candidate, corner_name, vdd, code, sizes, trim = job
    corner = ngspice.corner(corner_name).at(vdd)
    try:
        return job[:5], MEASURES[kind](candidate, sizes, trim, corner, code)
    except Exception as error:  # reported with the point, and every figure on it fails
        return job[:5], {"error": f"{type(error).__name__}: {str(error)[-300:]}"}


def pool(jobs, workers=WORKERS, progress=None, task=None):
    """Results by key of task(job) -> (key, result) over the jobs, each worker one ngspice thread."""
    results = {}
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as executor:
        futures = [executor.submit(task or work, job) for job in jobs]
        for count, future in enumerate(as_completed(futures), 1):
            key, result = future.result()
            results[key] = result
            if progress:
                progress(count, len(jobs), key, result)
    return results


def injection_setting(sizes, trim, workers, progress):
    """Injection LSB from the code-0 power of the injection bench at the hot supply end."""
    trial = dict(trim, injection_lsb=trim["injection_floor_lsb"])
    jobs = [("operating", "injection", name, vdd, 0, sizes, trial) for name, vdd in POWER]
    results = pool(jobs, workers, progress)
    failed = [key for key, result in results.items() if "error" in result]
    if failed:
        raise HandError(f"injection base power failed at {failed}: {[results[key] for key in failed]}")
    base = max(result["power_mw"] for result in results.values())
    hot = max((ngspice.corner(name).at(vdd) for name, vdd in POWER), key=lambda corner: corner.temp)
    lsb = injection_lsb(base, hot.vdd, kelvin_scale(hot), sizes["replica_scale"], trim["injection_floor_lsb"])
    return dict(trim, injection_lsb=lsb), base


def jobs_of(candidate, sizes, trim):
    jobs = []
    for corner in ngspice.corners():
        for vdd in SUPPLIES:
            jobs += [("spot", candidate, corner.name, vdd, code, sizes, trim) for code in range(core.CODES)]
        jobs += [("tracking", candidate, corner.name, corner.vdd, code, sizes, trim) for code in TRACKING_CODES]
    for name, vdd in HEADROOM + POWER:
        jobs.append(("operating", candidate, name, vdd, core.CODES - 1, sizes, trim))
    jobs += [("characterise", candidate, "tt", ngspice.corner("tt").vdd, code, sizes, trim) for code in NOISE_CODES]
    return jobs


UNTRIMMED = {"split": core.CODES - 1, "injection": 0, "tee": 0}


def study(candidates, sizes=None, trim=None, workers=WORKERS, progress=None):
    sizes = core.check_sizes(dict(core.SIZES) if sizes is None else sizes)
    trim = dict(TRIM if trim is None else trim)
    settings = {"sizes": sizes, "trim": trim}
    if "injection" in candidates:
        trim, settings["injection_base_mw"] = injection_setting(sizes, trim, workers, progress)
        settings["trim"] = trim
    jobs = [job for candidate in candidates for job in jobs_of(candidate, sizes, trim)]
    return settings, pool(jobs, workers, progress)


# REPORT

def cell(value, form="{:.2f}"):
    return "n/a" if value is None else form.format(value)


def attempt(function, *arguments):
    """A figure, or None with its error when a point under it failed."""
    try:
        return function(*arguments), None
    except (HandError, KeyError, TypeError, ValueError) as error:
        return None, str(error)[:200]


def measured(results, key, field):
    return measured_point(results, key)[field]


def candidate_figures(candidate, results):
    corners = ngspice.corners()
    figures_ = {"authority": {}, "tracking": {}, "headroom": {}, "power": {}, "noise": {}, "errors": []}
    for corner in corners:
        for vdd in SUPPLIES:
            values, error = attempt(lambda: [measured(results, ("spot", candidate, corner.name, vdd, code), "zt_db")
                                             for code in range(core.CODES)])
            summary, error = (attempt(authority, values) if values else (None, error))
            figures_["authority"][(corner.name, vdd)] = summary
            if error:
                figures_["errors"].append(f"authority {corner.name} {vdd:g} V: {error}")
        for code in TRACKING_CODES:
            key = ("tracking", candidate, corner.name, corner.vdd, code)
            point, error = attempt(lambda: {field: measured(results, key, field)
                                            for field in ("zt_db", "replica_db", "error_db")})
            figures_["tracking"][(corner.name, code)] = point
            if error:
                figures_["errors"].append(f"tracking {corner.name} code {code}: {error}")
    for name, vdd in HEADROOM:
        key = ("operating", candidate, name, vdd, core.CODES - 1)
        summary, error = attempt(lambda: headroom(measured_point(results, key)))
        figures_["headroom"][(name, vdd)] = summary
        if error:
            figures_["errors"].append(f"headroom {name}: {error}")
    for name, vdd in POWER:
        key = ("operating", candidate, name, vdd, core.CODES - 1)
        point, error = attempt(lambda: power_figures(measured_point(results, key)))
        figures_["power"][(name, vdd)] = point
        if error:
            figures_["errors"].append(f"power {name}: {error}")
    for code in NOISE_CODES:
        key = ("characterise", candidate, "tt", ngspice.corner("tt").vdd, code)
        point, error = attempt(lambda: measured_point(results, key))
        figures_["noise"][code] = point
        if error:
            figures_["errors"].append(f"noise code {code}: {error}")
    figures_["summary"] = summary_of(candidate, figures_, corners)
    figures_["fallbacks"] = sum(1 for key, result in results.items()
                                if key[1] == candidate and result.get("start", 0) > 0)
    return figures_


def measured_point(results, key):
    result = results.get(key)
    if result is None:
        raise HandError(f"no result for {key}")
    if "error" in result:
        raise HandError(f"{key} failed: {result['error']}")
    return result


def power_figures(point):
    return {"power_mw": point["power_mw"], "replica_mw": point["replica_mw"],
            "core_mw": point["power_mw"] - point["replica_mw"], "within": within_power(point["power_mw"]),
            "vce_max": headroom(point)["vce_max"]}


def summary_of(candidate, figures_, corners):
    summary = {}
    untrimmed = UNTRIMMED[candidate]
    own = {}
    for corner in corners:
        point = figures_["tracking"].get((corner.name, untrimmed))
        if point:
            own[corner.name] = point["zt_db"]
    if len(own) == len(corners):
        summary["untrimmed"] = (min(own.values()), max(own.values()), spread(list(own.values())))
    points = {key: value for key, value in figures_["authority"].items() if value}
    if points and len(points) == len(figures_["authority"]):
        summary["margin"] = least({key: value["margin"] for key, value in points.items()})
        summary["centred"] = centred_margin([value["zt_0"] for value in points.values()],
                                            [value["zt_31"] for value in points.values()])
        summary["range"] = least({key: value["range"] for key, value in points.items()})
        summary["step"] = greatest({key: value["step"] for key, value in points.items()})
        summary["rising"] = all(value["rising"] for value in points.values())
    tracked = {key: value["error_db"] for key, value in figures_["tracking"].items() if value}
    if tracked and len(tracked) == len(figures_["tracking"]):
        summary["tracking"] = worst(tracked)
    headrooms = [value for value in figures_["headroom"].values() if value]
    if headrooms and len(headrooms) == len(figures_["headroom"]):
        summary["vce"] = min((value["vce"] for value in headrooms), key=lambda pair: pair[1])
        summary["vcb"] = min((value["vcb"] for value in headrooms), key=lambda pair: pair[1])
        summary["saturation"] = min((value["saturation"] for value in headrooms), key=lambda pair: pair[1])
    powers = {key: value["power_mw"] for key, value in figures_["power"].items() if value}
    if powers and len(powers) == len(figures_["power"]):
        summary["power"] = greatest(powers)
    return summary


DESCRIPTIONS = {
    "split": "Q5 steers part of Q2's collector current into the input. The DAC pulls vst down from vcas through "
             "RT, so a higher code closes Q5 further and raises the transimpedance. This is the core bench "
             "unchanged. Untrimmed means code 31, where Q5 is nearly off.",
    "injection": "Q5 is removed. Switched HV PMOS units from the half's supply inject the DAC current at the "
                 "cascode emitter of each half and each replica half, on top of the fixed injection, so "
                 "Ic2 = I_RC + I_DAC. The split DAC and RT are removed. Untrimmed means code 0, the fixed "
                 "injection alone.",
    "tee": "Q5 is removed and RF is split into two halves of RF/2 with a midpoint m. A diode-connected npn13G2 "
           "from m carries the trimmed current into node s, which a switched HV NMOS DAC sinks, and a cap_cmim "
           "from s to ground lets the shunt act at 1 GHz. The split DAC and RT are removed. Untrimmed means "
           "code 0, the shunt carrying no DAC current.",
}


def dac_line(candidate, settings):
    sizes, trim = settings["sizes"], settings["trim"]
    if candidate == "split":
        return (f"DAC: {sizes['dac_offset_units']} offset units and 31 code units of {sizes['dac_lsb'] * 1e6:g} uA "
                f"at 27 C through RT = {sizes['rt']:g} Ohm.")
    if candidate == "injection":
        line = (f"DAC: {trim['injection_offset_units']} offset units and 31 code units of "
                f"{trim['injection_lsb'] * 1e6:.2f} uA per core half at 27 C, PMOS cells "
                f"{trim['injection_unit']} with switches {trim['injection_switch']}.")
        base = settings.get("injection_base_mw")
        if base is not None:
            room = POWER_LIMIT_MW - base
            line += (f" The code-0 power at the hot supply end is {base:.2f} mW, which leaves {room:.2f} mW "
                     f"for the DAC at code 31.")
            if trim["injection_lsb"] <= trim["injection_floor_lsb"]:
                line += f" That is below the floor, so the LSB is the floor of {trim['injection_floor_lsb'] * 1e6:g} uA."
        return line
    return (f"DAC: {trim['tee_offset_units']} offset units and 31 code units of {trim['tee_lsb'] * 1e6:g} uA per "
            f"core half at 27 C, NMOS cells {trim['tee_unit']} with switches {trim['tee_switch']}. Shunt "
            f"npn13G2 Nx={trim['tee_nx']}, cap_cmim {trim['tee_cap'] * 1e12:g} pF per core half.")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return lines


def section(candidate, figures_, settings):
    lines = [f"## {candidate}", "", DESCRIPTIONS[candidate], "", dac_line(candidate, settings), ""]

    # authority
    lines += ["Transimpedance at 1 GHz over the codes (dBOhm), with the margin of 60 dBOhm inside the "
              "code-0 to code-31 range:", ""]
    rows = []
    for (name, vdd), value in figures_["authority"].items():
        if value is None:
            rows.append([name, f"{vdd:g}"] + ["failed"] * 7)
        else:
            rows.append([name, f"{vdd:g}", cell(value["zt_0"]), cell(value["zt_16"]), cell(value["zt_31"]),
                         cell(value["range"]), cell(value["step"], "{:.3f}"), "yes" if value["rising"] else "no",
                         cell(value["margin"])])
    lines += table(["corner", "VCC (V)", "code 0", "code 16", "code 31", "range", "largest step", "rising",
                    "margin"], rows) + [""]

    # tracking
    lines += [f"Replica DC transimpedance (ICAL +/-{ICAL * 1e6:g} uA, less 20 log10 of the replica scale) "
              "against the core at 1 GHz, at each corner's own supply (dBOhm):", ""]
    rows = []
    for (name, code), value in figures_["tracking"].items():
        if value is None:
            rows.append([name, code, "failed", "failed", "failed"])
        else:
            rows.append([name, code, cell(value["zt_db"]), cell(value["replica_db"] - 20 * math.log10(
                settings["sizes"]["replica_scale"])), cell(value["error_db"], "{:+.3f}")])
    lines += table(["corner", "code", "core 1 GHz", "replica DC", "error"], rows) + [""]

    # headroom
    lines += ["Headroom at code 31 (V). VCB excludes diode-connected HBTs, Vds - Vdsat covers every conducting "
              "current source, and the switch column is the largest Vds of a closed switch:", ""]
    rows = []
    for (name, vdd), value in figures_["headroom"].items():
        if value is None:
            rows.append([name, f"{vdd:g}"] + ["failed"] * 4)
        else:
            rows.append([name, f"{vdd:g}"] + [f"{value[key][1]:.3f} ({value[key][0]})"
                                              for key in ("vce", "vcb", "saturation", "switch")])
    lines += table(["corner", "VCC (V)", "least VCE", "least VCB", "least Vds - Vdsat", "switch Vds"], rows) + [""]

    # power
    lines += ["Power at code 31 (mW), with the largest HBT VCE (V):", ""]
    rows = []
    for (name, vdd), value in figures_["power"].items():
        if value is None:
            rows.append([name, f"{vdd:g}"] + ["failed"] * 5)
        else:
            rows.append([name, f"{vdd:g}", cell(value["power_mw"]), cell(value["replica_mw"]), cell(value["core_mw"]),
                         "yes" if value["within"] else "no", f"{value['vce_max'][1]:.3f} ({value['vce_max'][0]})"])
    lines += table(["corner", "VCC (V)", "total", "replica", "without replica", "within 35 mW", "largest VCE"],
                   rows) + [""]

    # noise and bandwidth
    lines += ["Noise and bandwidth at tt:", ""]
    rows = []
    for code, value in figures_["noise"].items():
        if value is None:
            rows.append([code] + ["failed"] * 4)
        else:
            rows.append([code, cell(value["zt_db"]), cell(value["bw_ghz"]), cell(value["peaking_db"]),
                         cell(value["irn_pa"])])
    lines += table(["code", "Zt at 1 GHz (dBOhm)", "bandwidth (GHz)", "peaking (dB)", "noise (pA/rtHz)"], rows)
    lines += ["", "### Result", "", result_text(candidate, figures_), ""]
    if figures_["errors"]:
        lines += ["Failed points:", ""] + [f"- {error}" for error in figures_["errors"]] + [""]
    return lines


def result_text(candidate, figures_):
    summary = figures_["summary"]
    sentences = []
    if "untrimmed" in summary:
        low, high, width = summary["untrimmed"]
        sentences.append(f"Untrimmed (code {UNTRIMMED[candidate]}) the core spans {low:.2f} to {high:.2f} dBOhm "
                         f"over the five corners at their own supply, a spread of {width:.2f} dB.")
    if "range" in summary:
        (name, vdd), value = summary["range"]
        sentences.append(f"The smallest range from code 0 to code 31 is {value:.2f} dB ({name}, {vdd:g} V).")
        (name, vdd), value = summary["step"]
        sentences.append(f"The largest step between adjacent codes is {value:.3f} dB ({name}, {vdd:g} V), and "
                         f"the transimpedance {'rises' if summary['rising'] else 'does not rise'} with every "
                         f"code at every point.")
        (name, vdd), value = summary["margin"]
        best, shift = summary["centred"]
        sentences.append(f"The worst margin of 60 dBOhm inside the range is {value:+.2f} dB ({name}, {vdd:g} V). "
                         f"Shifted by {shift:+.2f} dB, the windows of all points would hold 60 dBOhm with "
                         f"{best:+.2f} dB.")
    if "tracking" in summary:
        (name, code), value = summary["tracking"]
        sentences.append(f"The worst tracking error is {value:+.3f} dB ({name}, code {code}) against a limit of "
                         f"{TRACKING_LIMIT_DB:g} dB.")
    if "vce" in summary:
        sentences.append(f"At -40 C, 2.375 V and code 31 the least VCE is {summary['vce'][1]:.3f} V "
                         f"({summary['vce'][0]}), the least VCB {summary['vcb'][1]:.3f} V ({summary['vcb'][0]}) and "
                         f"the least Vds - Vdsat {summary['saturation'][1]:.3f} V ({summary['saturation'][0]}).")
    if "power" in summary:
        (name, vdd), value = summary["power"]
        sentences.append(f"The largest power at 85 C, {vdd:g} V and code 31 is {value:.2f} mW ({name}) against "
                         f"{POWER_LIMIT_MW:g} mW.")
    noise = figures_["noise"]
    if all(noise.values()):
        bandwidths = [value["bw_ghz"] for value in noise.values()]
        noises = [value["irn_pa"] for value in noise.values()]
        sentences.append(f"At tt over codes {', '.join(str(code) for code in noise)} the bandwidth runs "
                         f"{', '.join(f'{value:.1f}' for value in bandwidths)} GHz and the noise "
                         f"{', '.join(f'{value:.2f}' for value in noises)} pA/rtHz.")
    if figures_["errors"]:
        sentences.append(f"{len(figures_['errors'])} figures could not be formed because a point failed.")
    return " ".join(sentences)


def overview(candidates, all_figures):
    rows = []
    for candidate in candidates:
        summary = all_figures[candidate]["summary"]
        rows.append([
            candidate,
            cell(summary["untrimmed"][2]) if "untrimmed" in summary else "failed",
            cell(summary["range"][1]) if "range" in summary else "failed",
            cell(summary["step"][1], "{:.3f}") if "step" in summary else "failed",
            cell(summary["margin"][1], "{:+.2f}") if "margin" in summary else "failed",
            cell(summary["centred"][0], "{:+.2f}") if "centred" in summary else "failed",
            cell(summary["tracking"][1], "{:+.3f}") if "tracking" in summary else "failed",
            cell(summary["vce"][1], "{:.3f}") if "vce" in summary else "failed",
            cell(summary["saturation"][1], "{:.3f}") if "saturation" in summary else "failed",
            cell(summary["power"][1]) if "power" in summary else "failed",
        ])
    return table(["candidate", "untrimmed spread (dB)", "least range (dB)", "largest step (dB)",
                  "worst margin (dB)", "centred margin (dB)", "worst tracking (dB)", "least VCE (V)",
                  "least Vds - Vdsat (V)", "largest power (mW)"], rows)


CHOICE = [
    "## Choice", "",
    "We take the split. Its code range straddles 60 dBOhm at every corner and both supply ends, its steps "
    "are small against the 0.5 dB window, and the DAC sets it through a DC path, so the replica sees the "
    "trim at DC. The injection moves the transimpedance by a few hundredths of a dB over all codes, because "
    "the loop absorbs the change of gm. The tee only raises the transimpedance and acts through its bypass, "
    "so its replica at DC does not see the trim at all, which is the failure of design-review finding R3.", "",
    "Two figures of the split stay open. Its power with the replica halves on is over 35 mW, so the replica "
    "supply is switched off while CAL_EN is low and the power row is met in normal operation only (design "
    "review row T2). Its replica error at DC comes from self-heating, which acts at DC and not at 1 GHz, "
    "and the pending list keeps the replica-tracking row open where it exceeds 0.1 dB.",
]


CUT = [
    "## Choice", "",
    "This run holds the split alone, the candidate that the study of all three chose. The injection and the tee "
    "were not run again on this schematic. In that earlier run, on the schematic before the layout, the "
    "injection moved the transimpedance by a few hundredths of a dB over all codes and the tee acted only "
    "through its bypass, so that its replica at DC did not see the trim (design-review finding R3). Neither "
    "reason depends on the sizes, units or wiring changed since.", "",
    "Every bench of this run carries the wiring budget of the hand analysis on every half. Authority, headroom "
    "and power are read with CAL_EN low, the replica's supply and bias held at VSS, and the tracking with "
    "CAL_EN high.",
]


def report(candidates, settings, results, command, run=None):
    all_figures = {candidate: candidate_figures(candidate, results) for candidate in candidates}
    sizes = settings["sizes"]
    lines = [
        "# Trim study", "",
        f"This file is generated by `{command}`. The tables come from ngspice runs of the core bench of the "
        "hand analysis with real sg13_hv devices. Reference currents, TRIM levels, vcas and the bench sources are "
        "ideal." + (f" The run was made on {run}." if run else ""), "",
        "Core sizes of the run: " + ", ".join(f"{key} = {value:g}" for key, value in sizes.items()) + ".", "",
        f"Authority covers every code at every corner and both supply ends. Tracking is taken at codes "
        f"{', '.join(str(code) for code in TRACKING_CODES)} at each corner's own supply, headroom at "
        f"{' and '.join(f'{name} {vdd:g} V' for name, vdd in HEADROOM)}, and power at "
        f"{' and '.join(f'{name} {vdd:g} V' for name, vdd in POWER)}. The margin is how far 60 dBOhm sits inside "
        "the code-0 to code-31 range, and the centred margin is the best margin all points would share if the "
        "transimpedance were shifted by one offset (half the lowest code-31 value less the highest code-0 "
        "value). Vdsat is the PSP operating-point parameter vdss.", "",
    ]
    lines += overview(candidates, all_figures) + [""] + (CHOICE if set(candidates) == set(CANDIDATES) else CUT) + [""]
    for candidate in candidates:
        lines += section(candidate, all_figures[candidate], settings)
        lines.append(f"Bench points that needed a start other than the first: {all_figures[candidate]['fallbacks']}.")
        lines.append("")
    return "\n".join(lines), all_figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--candidates", default=",".join(CANDIDATES))
    parser.add_argument("--out", default="doc/trim_study.md")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    candidates = [name.strip() for name in arguments.candidates.split(",") if name.strip()]
    unknown = [name for name in candidates if name not in CANDIDATES]
    if unknown or not candidates:
        parser.error(f"candidates must be among {', '.join(CANDIDATES)}, got {arguments.candidates!r}")
    if not 1 <= arguments.workers <= WORKERS:
        parser.error(f"workers must be 1 to {WORKERS}")
    command = f"{COMMAND} --candidates {','.join(candidates)} --out {arguments.out}"

    def progress(count, total, key, result):
        state = "failed" if "error" in result else "done"
        print(f"{count}/{total} {state} {' '.join(str(item) for item in key)}", file=sys.stderr, flush=True)

    from .units import BENCH_FILES, bench_state  # units imports this module
    state = bench_state(files=BENCH_FILES + ("kimtrimbias/hand/trim.py",))
    settings, results = study(candidates, workers=arguments.workers, progress=progress)
    text, all_figures = report(candidates, settings, results, command, state)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    failed = sum(len(all_figures[candidate]["errors"]) for candidate in candidates)
    print(f"wrote {arguments.out}, {failed} figures failed", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
