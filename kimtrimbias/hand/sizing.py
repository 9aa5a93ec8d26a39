import argparse
import itertools
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor

from .. import ngspice
from . import core
from .half import HandError

# MARGINS
# Held inside every limit of the specification, to leave room for extraction and mismatch.
MARGIN = {"bw_ghz": 1.0, "peaking_db": 0.5, "irn_pa": 1.0, "power_mw": 1.5, "vce_max_v": 0.1}
TRIM_MARGIN_DB = 0.4         # authority beyond the target at both code ends
TARGET_DB = 60.0
OFF_DELTA = 0.6              # V below vcas, Q5 carries no current: the untrimmed core
SEARCH_STEPS = 8             # bisection steps of a vst offset
HOT_SUPPLY = 2.625
COLD_SUPPLY = 2.375

# The last grid searched, around the point that earlier grids found best. A constant bias current
# (exponent 0) gives the cold corners more gm and the hot ones less power than a PTAT one.
GRID = {"rc": (325.0,), "inject_units": (14,), "cf": (8.25e-15,), "n5": (1,), "replica_scale": (1,),
        "bias_exponent": (0.0,)}


def limits(path=ngspice.LIMITS):
    """The rows that size the core, read from the specification."""
    rows = {}
    for name, key, bound in (("zt_trim", "zt_db", "min"), ("zt_trim", "zt_max", "max"), ("bw", "bw_ghz", "min"),
                             ("peaking", "peaking_db", "max"), ("noise", "irn_pa", "max"),
                             ("power", "power_mw", "max"), ("vce", "vce_max_v", "max")):
        row = ngspice.spec(name, path)
        if bound not in row:
            raise HandError(f"specification row {name} has no {bound}")
        try:
            rows[key] = float(row[bound])
        except (TypeError, ValueError):
            raise HandError(f"specification row {name}: {bound} = {row[bound]!r} is not a number") from None
    if not rows["zt_db"] < TARGET_DB < rows["zt_max"]:
        raise HandError(f"the trim window {rows['zt_db']} to {rows['zt_max']} dBOhm does not hold {TARGET_DB}")
    return rows


# COLLECTOR DROPS
# Q1 and Q4 see their largest VCE at the high supply and 85 C, where their currents are least.

def collector_drops(sizes, corners, ceiling):
    sizes = dict(sizes)
    hot = [entry.at(HOT_SUPPLY) for entry in corners if entry.temp >= 85]
    if not hot:
        raise HandError("no 85 C corner to size the collector drops at")
    for _ in range(3):
        worst = {"q1": -1.0, "q4": -1.0}
        for entry in hot:
            point = core.operating(sizes, entry, 0, replica=False, delta=OFF_DELTA)
            for device in worst:
                worst[device] = max(worst[device], point["vce"][f"{device}p"], point["vce"][f"{device}n"])
        current = {"q1": core_current(sizes, "q1"), "q4": core_current(sizes, "q4")}
        for device, resistor in (("q1", "r1c"), ("q4", "r4c")):
            sizes[resistor] = max(50.0, sizes[resistor] + (worst[device] - ceiling) / current[device])
    return sizes


def core_current(sizes, device):
    # first-order currents: Q1 carries about 0.8 V over RE1, Q4 its sink
    if device == "q1":
        return 0.8 / sizes["re1"]
    return sizes["sink_units"] * sizes["unit_current"]


# UNTRIMMED LEVEL AND TRIM RANGE

def untrimmed(sizes, corners):
    return {entry.name: core.spot_zt(sizes, entry, 0, replica=False, delta=OFF_DELTA) for entry in corners}


def scale_feedback(sizes, corners, floor_db):
    """RF scaled until the least untrimmed transimpedance over the corners reaches floor_db."""
    sizes = dict(sizes)
    for _ in range(3):
        least = min(untrimmed(sizes, corners).values())
        if abs(least - floor_db) < 0.05:
            break
        sizes["rf"] *= 10 ** ((floor_db - least) / 20)
    return sizes


def rt_ratio(sizes, corner):
    """RT at the corner's resistor corner and temperature over its nominal value."""
    deck = "\n".join(["* rt alone", corner.header(), "vr a 0 1",
                      core.rppd("rt", "a", "0", sizes["rt"], sizes["width"]),
                      ".control", "op", "let ohms = -1 / i(vr)", "print ohms", ".endc", ".end", ""])
    return ngspice.run(deck)["ohms"] / sizes["rt"]


def offset_for(sizes, corner, level_db):
    """The vst offset (V, at 27 C) that puts the transimpedance at level_db; it rises with the offset."""
    kelvin = (corner.temp + 273.15) / core.NOMINAL_KELVIN
    low, high = 0.0, OFF_DELTA
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        if core.spot_zt(sizes, corner, 0, replica=False, delta=middle * kelvin) > level_db:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def dac_range(sizes, corners):
    """LSB and offset units so that code 0 lies below and code 31 above the target by the margin.

    The offsets are taken back to DAC current through RT at each corner, because RT follows the
    resistor corner while the DAC current does not."""
    sizes = dict(sizes)
    ratio = {entry.name: rt_ratio(sizes, entry) for entry in corners}
    low = min(offset_for(sizes, entry, TARGET_DB - TRIM_MARGIN_DB) / ratio[entry.name] for entry in corners)
    high = max(offset_for(sizes, entry, TARGET_DB + TRIM_MARGIN_DB) / ratio[entry.name] for entry in corners)
    if high <= low:
        raise HandError(f"trim range: code 31 offset {high:.3f} V does not exceed code 0 offset {low:.3f} V")
    lsb_volts = (high - low) / (core.CODES - 1)
    offset_units = max(1, math.floor(low / lsb_volts))
    sizes["dac_lsb"] = lsb_volts / sizes["rt"]
    sizes["dac_offset_units"] = offset_units
    return sizes


# TRIMMED FIGURES

def delta_of(sizes, corner, code, ratio=1.0):
    kelvin = (corner.temp + 273.15) / core.NOMINAL_KELVIN
    return ratio * sizes["rt"] * sizes["dac_lsb"] * (sizes["dac_offset_units"] + code) * kelvin


def trim_code(sizes, corner, ratio=1.0):
    """Least code whose transimpedance reaches the target, as the comparator criterion picks it."""
    low, high = 0, core.CODES - 1
    while low < high:
        middle = (low + high) // 2
        if core.spot_zt(sizes, corner, 0, replica=False, delta=delta_of(sizes, corner, middle, ratio)) >= TARGET_DB:
            high = middle
        else:
            low = middle + 1
    return low


def trimmed(sizes, corners):
    rows = {}
    for entry in corners:
        ratio = rt_ratio(sizes, entry)
        code = trim_code(sizes, entry, ratio)
        delta = delta_of(sizes, entry, code, ratio)
        row = core.characterise(sizes, entry, 0, replica=False, delta=delta)
        row["code"] = code
        ends = [core.operating(sizes, entry.at(vdd), 0, replica=False, delta=delta)
                for vdd in (COLD_SUPPLY, HOT_SUPPLY)]
        row["power_mw"] = max(end["power_mw"] for end in ends)
        row["vce_max_v"] = max(end["vce_max_v"] for end in ends)
        rows[entry.name] = row
    return rows


def margins(rows, spec):
    """Least margin of each row over the corners, in units of the row; negative is a miss."""
    if not rows:
        raise HandError("no corners to take margins over")
    least = {}
    for key in ("zt_db", "bw_ghz", "peaking_db", "irn_pa", "power_mw", "vce_max_v"):
        for name, row in rows.items():
            if key not in row:
                raise HandError(f"corner {name} has no {key}")
            if key == "zt_db":
                value = min(row[key] - spec["zt_db"], spec["zt_max"] - row[key])
            elif key == "bw_ghz":
                value = row[key] - spec[key]
            else:
                value = spec[key] - row[key]
            least[key] = min(least.get(key, math.inf), value)
    return least


def feasible(least):
    return least["zt_db"] >= 0 and all(least[key] >= MARGIN[key] for key in MARGIN)


# ROUTINE

def size_one(sizes, corners=None, spec=None):
    corners = corners or ngspice.corners()
    spec = spec or limits()
    # sized untrimmed, so a little below the margin to leave room for the trimmed point
    sizes = collector_drops(sizes, corners, spec["vce_max_v"] - MARGIN["vce_max_v"] - 0.02)
    sizes = scale_feedback(sizes, corners, TARGET_DB + TRIM_MARGIN_DB + 0.1)
    sizes = dac_range(sizes, corners)
    rows = trimmed(sizes, corners)
    return {"sizes": sizes, "rows": rows, "margins": margins(rows, spec)}


def _candidate(values):
    sizes = dict(core.SIZES, **values)
    try:
        return size_one(sizes)
    except (HandError, ngspice.SimulationError) as error:
        return {"sizes": sizes, "error": str(error)}


def choose(results):
    """Least power of the feasible results; with none feasible, the least worst shortfall."""
    if not results:
        raise HandError("no sizing results")
    usable = [result for result in results if "margins" in result]
    if not usable:
        raise HandError("every sizing candidate failed: " + "; ".join(result["error"] for result in results))
    good = [result for result in usable if feasible(result["margins"])]
    if good:
        return max(good, key=lambda result: result["margins"]["power_mw"]), True
    return max(usable, key=lambda result: min(result["margins"][key] - MARGIN.get(key, 0.0)
                                              for key in result["margins"])), False


def size(grid=GRID, workers=4):
    limits()
    points = [dict(zip(grid, values)) for values in itertools.product(*grid.values())]
    with ProcessPoolExecutor(workers) as pool:
        results = list(pool.map(_candidate, points))
    best, ok = choose(results)
    return best, ok, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimtrimbias.hand.sizing")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--out", help="JSON file for every candidate")
    arguments = parser.parse_args(argv)
    best, ok, results = size(workers=arguments.workers)
    if arguments.out:
        with open(arguments.out, "w") as handle:
            json.dump(results, handle, indent=1)
    print(json.dumps(best, indent=1))
    print("sizing: every row met with its margin" if ok else "sizing: no candidate meets every row")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
