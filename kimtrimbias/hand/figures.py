import math

import numpy as np

from .. import ngspice
from . import core, follower, half, model
from .half import HandError

REFERENCE = 1e9             # Hz, transimpedance and peaking reference
PEAKING_BAND = (1e7, 1e11)  # Hz
SPOTS = {"1g": 1e9, "20g": 2e10}
DIFFERENTIAL_DB = 20 * math.log10(2)


# CURVE FIGURES

def _grid(frequencies, values):
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values)
    if frequencies.ndim != 1 or frequencies.shape != values.shape or len(frequencies) < 2:
        raise HandError(f"curve: {frequencies.shape} frequencies against {values.shape} values")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise HandError("curve: frequencies or values not finite")
    if np.any(np.diff(frequencies) <= 0):
        raise HandError("curve: frequencies not rising")
    return frequencies, values


def decibels(values):
    return 20 * np.log10(np.abs(values))


def spot(frequencies, values, at):
    """Value at one frequency, interpolated on log frequency, only inside the grid."""
    frequencies, values = _grid(frequencies, values)
    if not frequencies[0] <= at <= frequencies[-1]:
        raise HandError(f"curve: {at:g} Hz lies outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    return float(np.interp(math.log(at), np.log(frequencies), np.abs(values)))


def bandwidth(frequencies, zt):
    """Last falling crossing of the 1 GHz value minus 3 dB."""
    frequencies, zt = _grid(frequencies, zt)
    level = decibels(zt)
    threshold = 20 * math.log10(spot(frequencies, zt, REFERENCE)) - 3
    above = level >= threshold
    if above[-1]:
        raise HandError(f"bandwidth: still above -3 dB at {frequencies[-1]:g} Hz")
    last = int(np.nonzero(above)[0][-1])
    fraction = (level[last] - threshold) / (level[last] - level[last + 1])
    logs = np.log(frequencies[last:last + 2])
    return float(math.exp(logs[0] + fraction * (logs[1] - logs[0])))


def peaking(frequencies, zt):
    """Largest rise above the 1 GHz value between 10 MHz and 100 GHz, in dB."""
    frequencies, zt = _grid(frequencies, zt)
    band = (frequencies >= PEAKING_BAND[0]) & (frequencies <= PEAKING_BAND[1])
    if frequencies[0] > PEAKING_BAND[0] or frequencies[-1] < PEAKING_BAND[1]:
        raise HandError("peaking: the grid does not cover 10 MHz to 100 GHz")
    return float(decibels(zt[band]).max() - 20 * math.log10(spot(frequencies, zt, REFERENCE)))


def rms_average(frequencies, density, stop):
    """Rms of a noise density over the points of a linear grid from its start up to stop."""
    frequencies, density = _grid(frequencies, density)
    band = frequencies <= stop * (1 + 1e-9)
    if band.sum() < 2:
        raise HandError(f"noise average: fewer than two grid points below {stop:g} Hz")
    steps = np.diff(frequencies[band])
    if not np.allclose(steps, steps[0], rtol=1e-6):
        raise HandError("noise average: the grid is not linear")
    return float(np.sqrt(np.mean(np.abs(density[band]) ** 2)))


def error_db(hand, simulated):
    hand, simulated = float(hand), float(simulated)
    if not (math.isfinite(hand) and math.isfinite(simulated)) or hand <= 0 or simulated <= 0:
        raise HandError(f"comparison: {hand!r} against {simulated!r} is not a pair of positive numbers")
    return 20 * math.log10(hand / simulated)


def agrees_db(hand, simulated, limit_db):
    return abs(error_db(hand, simulated)) <= limit_db


def within_factor(hand, simulated, factor):
    return abs(error_db(hand, simulated)) <= 20 * math.log10(factor)


# BENCH

def simulate(sizes=None, corner=None):
    """One op, one .ac and one .noise of the half circuit."""
    sizes = dict(half.STATIC if sizes is None else sizes)
    corner = corner or ngspice.corner("tt")
    point = half.operating_point(sizes, corner)
    ac_frequency, ac_zt = half.ac_response(sizes, corner)
    stop = bandwidth(ac_frequency, ac_zt)
    noise_frequency, noise = half.noise_spectrum(sizes, corner, max(stop, SPOTS["20g"]))
    return {"point": point, "ac_frequency": ac_frequency, "ac_zt": ac_zt, "bandwidth": stop,
            "noise_frequency": noise_frequency, "noise": noise}


def measured(bench):
    """Half-circuit figures of ngspice."""
    frequency, zt = bench["ac_frequency"], bench["ac_zt"]
    figures = {"zt": spot(frequency, zt, REFERENCE), "bw": bench["bandwidth"], "peaking": peaking(frequency, zt)}
    for name, at in SPOTS.items():
        figures[f"irn_{name}"] = spot(bench["noise_frequency"], bench["noise"], at)
    figures["irn_average"] = rms_average(bench["noise_frequency"], bench["noise"], bench["bandwidth"])
    return figures


def hand(point, ac_frequency, noise_frequency, stop=None):
    """Half-circuit hand figures: full nodal model, two-pole closed loop and the paper equations.

    The noise average runs up to stop (the ngspice bandwidth in a comparison), or else to the
    bandwidth of the nodal model.
    """
    zt, _ = model.nodal(point, ac_frequency)
    paper = model.paper(point, ac_frequency)
    loop = paper["closed_loop"]
    figures = {
        "zt": spot(ac_frequency, zt, REFERENCE), "bw": bandwidth(ac_frequency, zt),
        "peaking": peaking(ac_frequency, zt),
        "zt_loop": spot(ac_frequency, loop, REFERENCE), "bw_loop": bandwidth(ac_frequency, loop),
        "peaking_loop": peaking(ac_frequency, loop),
        "equation_1": paper["equation_1"], "loop_gain": paper["loop_gain"],
        "pole_1": paper["pole_1"], "pole_2": paper["pole_2"], "c_in": paper["c_in"], "c_out": paper["c_out"],
        "closed_loop_dc": paper["closed_loop_dc"],
        "flicker_share_10m": model.flicker_share(point, 1e7),
    }
    stop = figures["bw"] if stop is None else stop
    density, _ = model.input_noise(point, noise_frequency)
    paper_noise = model.paper(point, noise_frequency)["equation_3"]
    for name, at in SPOTS.items():
        figures[f"irn_{name}"] = spot(noise_frequency, density, at)
        figures[f"equation_3_{name}"] = spot(noise_frequency, paper_noise, at)
    figures["irn_average"] = rms_average(noise_frequency, density, stop)
    figures["equation_3_average"] = rms_average(noise_frequency, paper_noise, stop)
    return figures


# COMPARISON

ROWS = (
    # label, hand figure, ngspice figure, unit
    ("Zt at 1 GHz, nodal", "zt", "zt", "dBOhm"),
    ("Zt at 1 GHz, closed loop", "zt_loop", "zt", "dBOhm"),
    ("Zt, Equation 1", "equation_1", "zt", "dBOhm"),
    ("bandwidth, nodal", "bw", "bw", "GHz"),
    ("bandwidth, two-pole loop", "bw_loop", "bw", "GHz"),
    ("peaking, nodal", "peaking", "peaking", "dB"),
    ("peaking, two-pole loop", "peaking_loop", "peaking", "dB"),
    ("noise at 1 GHz", "irn_1g", "irn_1g", "pA/rtHz"),
    ("noise at 20 GHz", "irn_20g", "irn_20g", "pA/rtHz"),
    ("noise average", "irn_average", "irn_average", "pA/rtHz"),
    ("noise at 1 GHz, Equation 3", "equation_3_1g", "irn_1g", "pA/rtHz"),
    ("noise at 20 GHz, Equation 3", "equation_3_20g", "irn_20g", "pA/rtHz"),
    ("noise average, Equation 3", "equation_3_average", "irn_average", "pA/rtHz"),
)


def compare(bench, point=None):
    """Hand against ngspice, row by row. A planted copy of the operating point may replace the bench's."""
    point = bench["point"] if point is None else point
    mine = hand(point, bench["ac_frequency"], bench["noise_frequency"], stop=bench["bandwidth"])
    theirs = measured(bench)
    rows = []
    for label, hand_name, sim_name, unit in ROWS:
        hand_value, sim_value = mine[hand_name], theirs[sim_name]
        if unit == "dBOhm":
            shown = (20 * math.log10(hand_value), 20 * math.log10(sim_value))
            error = shown[0] - shown[1]
        elif unit == "GHz":
            shown = (hand_value / 1e9, sim_value / 1e9)
            error = 100 * (hand_value / sim_value - 1)
        elif unit == "dB":
            shown = (hand_value, sim_value)
            error = hand_value - sim_value
        else:
            shown = (hand_value * 1e12, sim_value * 1e12)
            error = error_db(hand_value, sim_value)
        rows.append({"label": label, "hand": shown[0], "ngspice": shown[1], "unit": unit, "error": error,
                     "error_unit": "%" if unit == "GHz" else "dB", "hand_name": hand_name})
    return rows


def paper_errors(bench, point=None):
    """Errors of Equations 1 and 3 against ngspice, in dB."""
    return {row["hand_name"]: row["error"] for row in compare(bench, point)
            if row["hand_name"].startswith("equation")}


# DIFFERENTIAL FIGURES
# The two halves share no signal node. With i into INP and out of INN, OUTP moves by +Zt i and
# OUTN by -Zt i, so the differential transimpedance is 2 Zt (+6.02 dB), and bandwidth and peaking
# are those of one half. The output noise of the halves is uncorrelated, so the differential output
# density is 2 Sv. Referred through 2 Zt it gives 2 Sv / (4 |Zt|^2) = Si / 2, so the differential
# input noise current is the half-circuit density over sqrt(2).

def differential(figures):
    return {
        "zt_db": 20 * math.log10(figures["zt"]) + DIFFERENTIAL_DB,
        "bw_ghz": figures["bw"] / 1e9,
        "peaking_db": figures["peaking"],
        "irn_pa": figures["irn_average"] * 1e12 / math.sqrt(2),
        "irn_1g_pa": figures["irn_1g"] * 1e12 / math.sqrt(2),
        "irn_20g_pa": figures["irn_20g"] * 1e12 / math.sqrt(2),
        "zt_loop_db": 20 * math.log10(figures["zt_loop"]) + DIFFERENTIAL_DB,
        "bw_loop_ghz": figures["bw_loop"] / 1e9,
        "peaking_loop_db": figures["peaking_loop"],
        "zt_equation_1_db": 20 * math.log10(figures["equation_1"]) + DIFFERENTIAL_DB,
        "irn_equation_3_pa": figures["equation_3_average"] * 1e12 / math.sqrt(2),
        "loop_gain": figures["loop_gain"],
        "pole_1_ghz": figures["pole_1"] / 1e9,
        "pole_2_ghz": figures["pole_2"] / 1e9,
    }


def hand_grids(stop):
    decades = math.log10(half.AC_STOP / half.AC_START)
    ac_frequency = np.logspace(math.log10(half.AC_START), math.log10(half.AC_STOP),
                               int(round(decades * half.AC_POINTS)) + 1)
    return ac_frequency, half.noise_grid(max(stop, SPOTS["20g"]))


def hand_figures(sizes, corner):
    """Differential hand figures of a half-circuit size dict at a corner, from one ngspice op."""
    point = half.operating_point(sizes, corner)
    ac_frequency, _ = hand_grids(SPOTS["20g"])
    zt, _ = model.nodal(point, ac_frequency)
    _, noise_frequency = hand_grids(bandwidth(ac_frequency, zt))
    return differential(hand(point, ac_frequency, noise_frequency))


# FOLLOWER CORE
# The hand model is one half of the core. Differential figures follow as in DIFFERENTIAL FIGURES,
# and the ngspice benches of the core already give differential curves.

def core_hand(point, ac_frequency, noise_frequency, stop=None):
    """Differential hand figures of the follower core from one operating point.

    The noise average runs up to stop (the ngspice bandwidth in a comparison), or else to the
    bandwidth of the nodal model.
    """
    zt, _ = model.nodal(point, ac_frequency)
    loop = model.paper(point, ac_frequency)
    paper = model.paper(point, noise_frequency)
    figures = {
        "zt_db": 20 * math.log10(spot(ac_frequency, zt, REFERENCE)) + DIFFERENTIAL_DB,
        "bw_ghz": bandwidth(ac_frequency, zt) / 1e9,
        "peaking_db": peaking(ac_frequency, zt),
        "zt_loop_db": 20 * math.log10(spot(ac_frequency, loop["closed_loop"], REFERENCE)) + DIFFERENTIAL_DB,
        "zt_equation_1_db": 20 * math.log10(paper["equation_1"]) + DIFFERENTIAL_DB,
        "loop_gain": paper["loop_gain"],
        "pole_1_ghz": paper["pole_1"] / 1e9,
        "pole_2_ghz": paper["pole_2"] / 1e9,
        "flicker_share_10m": model.flicker_share(point, 1e7),
    }
    stop = figures["bw_ghz"] * 1e9 if stop is None else stop
    density, _ = model.input_noise(point, noise_frequency)
    for name, at in SPOTS.items():
        figures[f"irn_{name}_pa"] = spot(noise_frequency, density, at) * 1e12 / math.sqrt(2)
        figures[f"irn_equation_3_{name}_pa"] = spot(noise_frequency, paper["equation_3"], at) * 1e12 / math.sqrt(2)
    figures["irn_pa"] = rms_average(noise_frequency, density, stop) * 1e12 / math.sqrt(2)
    figures["irn_equation_3_pa"] = rms_average(noise_frequency, paper["equation_3"], stop) * 1e12 / math.sqrt(2)
    estimate = follower.dc_estimate(point)
    figures["power_mw"] = estimate["power_mw"]
    figures["replica_mw"] = estimate["replica_mw"]
    figures["vce_max_v"] = estimate["vce_max_v"]
    return figures


def hand_core(sizes, corner, code, wiring=None, replica=True):
    """Differential hand figures of the follower core at a corner and trim code, from one ngspice op."""
    point = follower.operating_point(sizes, corner, code, wiring, replica)
    ac_frequency, _ = hand_grids(SPOTS["20g"])
    zt, _ = model.nodal(point, ac_frequency)
    _, noise_frequency = hand_grids(bandwidth(ac_frequency, zt))
    return core_hand(point, ac_frequency, noise_frequency)


def simulate_core(sizes, corner, code, wiring=None, replica=True):
    """One op, one .ac and one .noise of the core bench."""
    wiring = core.WIRING if wiring is None else wiring
    point = follower.operating_point(sizes, corner, code, wiring, replica)
    ac_frequency, ac_zt = core.response(sizes, corner, code, wiring, replica)
    stop = bandwidth(ac_frequency, ac_zt)
    noise_frequency, noise = core.noise(sizes, corner, code, max(stop, SPOTS["20g"]), wiring, replica)
    return {"point": point, "ac_frequency": ac_frequency, "ac_zt": ac_zt, "bandwidth": stop,
            "noise_frequency": noise_frequency, "noise": noise}


def core_measured(bench):
    """Differential figures of ngspice on the core bench."""
    frequency, zt = bench["ac_frequency"], bench["ac_zt"]
    figures = {"zt_db": 20 * math.log10(spot(frequency, zt, REFERENCE)), "bw_ghz": bench["bandwidth"] / 1e9,
               "peaking_db": peaking(frequency, zt)}
    for name, at in SPOTS.items():
        figures[f"irn_{name}_pa"] = spot(bench["noise_frequency"], bench["noise"], at) * 1e12
    figures["irn_pa"] = rms_average(bench["noise_frequency"], bench["noise"], bench["bandwidth"]) * 1e12
    figures["power_mw"] = bench["point"]["ngspice"]["power_mw"]
    figures["vce_max_v"] = bench["point"]["ngspice"]["vce_max_v"]
    return figures


CORE_ROWS = (
    # label, hand figure, ngspice figure, unit
    ("Zt at 1 GHz, nodal", "zt_db", "zt_db", "dBOhm"),
    ("Zt at 1 GHz, closed loop", "zt_loop_db", "zt_db", "dBOhm"),
    ("Zt, Equation 1", "zt_equation_1_db", "zt_db", "dBOhm"),
    ("bandwidth, nodal", "bw_ghz", "bw_ghz", "GHz"),
    ("peaking, nodal", "peaking_db", "peaking_db", "dB"),
    ("noise at 1 GHz", "irn_1g_pa", "irn_1g_pa", "pA/rtHz"),
    ("noise at 20 GHz", "irn_20g_pa", "irn_20g_pa", "pA/rtHz"),
    ("noise average", "irn_pa", "irn_pa", "pA/rtHz"),
    ("noise at 1 GHz, Equation 3", "irn_equation_3_1g_pa", "irn_1g_pa", "pA/rtHz"),
    ("noise at 20 GHz, Equation 3", "irn_equation_3_20g_pa", "irn_20g_pa", "pA/rtHz"),
    ("noise average, Equation 3", "irn_equation_3_pa", "irn_pa", "pA/rtHz"),
    ("power, DC estimate", "power_mw", "power_mw", "mW"),
    ("largest HBT VCE, DC estimate", "vce_max_v", "vce_max_v", "V"),
)


def compare_core(bench, point=None):
    """Differential hand figures against ngspice, row by row. A planted copy of the op may replace the bench's."""
    point = bench["point"] if point is None else point
    mine = core_hand(point, bench["ac_frequency"], bench["noise_frequency"], stop=bench["bandwidth"])
    theirs = core_measured(bench)
    rows = []
    for label, hand_name, sim_name, unit in CORE_ROWS:
        hand_value, sim_value = mine[hand_name], theirs[sim_name]
        if unit in ("dBOhm", "dB"):
            error, error_unit = hand_value - sim_value, "dB"
        elif unit == "pA/rtHz":
            error, error_unit = error_db(hand_value, sim_value), "dB"
        elif unit == "V":
            error, error_unit = 1e3 * (hand_value - sim_value), "mV"
        else:
            error, error_unit = 100 * (hand_value / sim_value - 1), "%"
        rows.append({"label": label, "hand": hand_value, "ngspice": sim_value, "unit": unit, "error": error,
                     "error_unit": error_unit, "hand_name": hand_name})
    return rows
