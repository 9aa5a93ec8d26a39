import copy
import math

import numpy as np
import pytest

from kimtrimbias import ngspice
from kimtrimbias.hand import core, figures, follower, model, report
from kimtrimbias.hand.half import HandError, taker

CODE = 16


@pytest.fixture(scope="session")
def corner():
    return ngspice.corner("tt")


@pytest.fixture(scope="session")
def bench(corner):
    return figures.simulate_core(dict(core.SIZES), corner, CODE)


@pytest.fixture(scope="session")
def simulated(bench):
    return figures.core_measured(bench)


@pytest.fixture(scope="session")
def units(bench, corner):
    return follower.unit_noise(bench["point"], corner)


def planted(point, *changes):
    """Copy of the operating point with values scaled, the bench's own data left alone."""
    copied = copy.deepcopy(point)
    for factor, *path in changes:
        holder = copied
        for key in path[:-1]:
            holder = holder[key]
        holder[path[-1]] *= factor
    return copied


PLANTS = {
    "as_built": (),
    "rf_halved": ((0.5, "resistors", "rf", "ohms"),),
    "rf_doubled": ((2.0, "resistors", "rf", "ohms"),),
    "cpd_doubled": ((2.0, "cpd"),),
    # every rppd value off by a factor of 2, as a wrong sheet resistance would give
    "rppd_halved": tuple((0.5, "resistors", name, "ohms") for name in model.FOLLOWER_RESISTORS),
    "re1_halved": ((0.5, "resistors", "re1", "ohms"),),
    "r1c_halved": ((0.5, "resistors", "r1c", "ohms"),),
    "r4c_halved": ((0.5, "resistors", "r4c", "ohms"),),
}
HAND = {}


def hand_at(bench, plant):
    if plant not in HAND:
        point = planted(bench["point"], *PLANTS[plant])
        HAND[plant] = figures.core_hand(point, bench["ac_frequency"], bench["noise_frequency"],
                                        stop=bench["bandwidth"])
    return HAND[plant]


# STATIC POINT

def test_operating_point_obeys_kcl_at_the_cascode_emitter(bench):
    point = bench["point"]
    devices, injection = point["devices"], point["mosfets"]["mp"]
    print("sizes: " + ", ".join(f"{key}={value:g}" for key, value in point["sizes"].items()))
    emitter = sum(devices[name]["ic"] + devices[name]["ib"] for name in ("q3", "q5"))
    injected = injection["units"] * abs(injection["ide"])
    assert devices["q2"]["ic"] == pytest.approx(emitter + injected, rel=0.01)
    sink = point["mosfets"]["mn"]
    assert devices["q4"]["ic"] + devices["q4"]["ib"] == pytest.approx(sink["units"] * abs(sink["ide"]), rel=0.01)


# NOISE AGAINST NGSPICE

NOISE_CASES = [
    ("irn_1g_pa", "irn_equation_3_1g_pa", "as_built", True),
    ("irn_1g_pa", "irn_equation_3_1g_pa", "rf_halved", False),
    ("irn_20g_pa", "irn_equation_3_20g_pa", "as_built", True),
    ("irn_20g_pa", "irn_equation_3_20g_pa", "cpd_doubled", False),
    ("irn_pa", "irn_equation_3_pa", "as_built", True),
    ("irn_pa", "irn_equation_3_pa", "cpd_doubled", False),
]


@pytest.mark.parametrize("figure, paper, plant, agrees", NOISE_CASES,
                         ids=[f"{case[0]}-{case[2]}" for case in NOISE_CASES])
def test_noise_within_2db(bench, simulated, figure, paper, plant, agrees):
    mine = hand_at(bench, plant)
    print(f"{figure} {plant}: hand {mine[figure]:.2f}, ngspice {simulated[figure]:.2f} pA/rtHz, "
          f"ours {figures.error_db(mine[figure], simulated[figure]):+.2f} dB, "
          f"Equation 3 {figures.error_db(mine[paper], simulated[figure]):+.2f} dB")
    assert figures.agrees_db(mine[figure], simulated[figure], 2.0) is agrees


# TRANSIMPEDANCE AGAINST NGSPICE

@pytest.mark.parametrize("plant, agrees", [("as_built", True), ("rppd_halved", False)])
def test_zt_within_factor_2(bench, simulated, plant, agrees):
    mine = hand_at(bench, plant)
    print(f"Zt at 1 GHz {plant}: nodal {mine['zt_db']:.2f}, closed loop {mine['zt_loop_db']:.2f}, "
          f"Equation 1 {mine['zt_equation_1_db']:.2f}, ngspice {simulated['zt_db']:.2f} dBOhm")
    ratio = 10 ** ((mine["zt_db"] - simulated["zt_db"]) / 20)
    assert figures.within_factor(ratio, 1.0, 2.0) is agrees


@pytest.mark.parametrize("plant, agrees", [("as_built", True), ("rf_doubled", False)])
def test_zt_within_1db(bench, simulated, plant, agrees):
    mine = hand_at(bench, plant)
    assert (abs(mine["zt_db"] - simulated["zt_db"]) <= 1.0) is agrees


@pytest.mark.parametrize("plant, agrees", [("as_built", True), ("cpd_doubled", False)])
def test_bandwidth_within_10_percent(bench, simulated, plant, agrees):
    mine = hand_at(bench, plant)
    print(f"bandwidth {plant}: hand {mine['bw_ghz']:.2f}, ngspice {simulated['bw_ghz']:.2f} GHz")
    assert (abs(mine["bw_ghz"] / simulated["bw_ghz"] - 1) <= 0.1) is agrees


@pytest.mark.parametrize("plant, agrees", [("as_built", True), ("rf_halved", False)])
def test_peaking_within_1db(bench, simulated, plant, agrees):
    mine = hand_at(bench, plant)
    print(f"peaking {plant}: hand {mine['peaking_db']:.2f}, ngspice {simulated['peaking_db']:.2f} dB")
    assert (abs(mine["peaking_db"] - simulated["peaking_db"]) <= 1.0) is agrees


# DC ESTIMATE AGAINST THE OP

@pytest.mark.parametrize("plant, agrees", [("as_built", True), ("re1_halved", False)])
def test_power_within_3_percent(bench, simulated, plant, agrees):
    mine = hand_at(bench, plant)
    print(f"power {plant}: hand {mine['power_mw']:.2f}, ngspice {simulated['power_mw']:.2f} mW")
    assert (abs(mine["power_mw"] / simulated["power_mw"] - 1) <= 0.03) is agrees


@pytest.mark.parametrize("plant, agrees", [("as_built", True), ("r1c_halved", False)])
def test_vce_within_25mv(bench, simulated, plant, agrees):
    mine = hand_at(bench, plant)
    print(f"largest VCE {plant}: hand {mine['vce_max_v']:.3f}, ngspice {simulated['vce_max_v']:.3f} V")
    assert (abs(mine["vce_max_v"] - simulated["vce_max_v"]) <= 0.025) is agrees


@pytest.mark.parametrize("plant, largest", [("r4c_halved", "q4"), ("r1c_halved", "q1")])
def test_largest_vce_in_both_orders(bench, plant, largest):
    estimate = follower.dc_estimate(planted(bench["point"], *PLANTS[plant]))
    assert max(estimate["vce"], key=estimate["vce"].get) == largest
    assert estimate["vce_max_v"] == estimate["vce"][largest]


# MOS UNITS AGAINST NGSPICE

UNIT_PLANTS = {"as_built": (), "sid_doubled": ("mp_sid", "mn_sid"), "sig_doubled": ("mp_sig", "mn_sig")}


@pytest.mark.parametrize("plant, agrees", [("as_built", True), ("sid_doubled", False), ("sig_doubled", False)])
def test_mos_unit_noise_within_half_db(units, plant, agrees):
    printed = dict(units["printed"])
    for name in UNIT_PLANTS[plant]:
        printed[name] *= 2.0
    take = taker(printed)
    values = {label: follower.mosfet_values(take, label, 1) for label in follower.MOSFETS}
    errors = 20 * np.log10(follower.unit_model(values, units["frequency"]) / units["ngspice"])
    print(f"MOS units {plant}: {errors.min():+.2f} to {errors.max():+.2f} dB, "
          f"{units['frequency'][0]:g} to {units['frequency'][-1]:g} Hz")
    assert bool(np.abs(errors).max() <= 0.5) is agrees


def test_noise_network_gives_sid_at_low_frequency(units):
    take = taker(units["printed"])
    values = {label: follower.mosfet_values(take, label, 1) for label in follower.MOSFETS}
    _, output = model.responses(follower.unit_topology(), values, [1e3])
    for label in follower.MOSFETS:
        channel = output[f"{label}.igig"][0] + output[f"{label}.idid"][0]
        assert channel == pytest.approx(values[label]["sid"], rel=1e-3)


# DIFFERENTIAL FIGURES AND PAPER EQUATIONS

def test_hand_core_follows_from_one_half(bench, corner):
    result = figures.hand_core(dict(core.SIZES), corner, CODE)
    ac_frequency, noise_frequency = figures.hand_grids(result["bw_ghz"] * 1e9)
    zt, _ = model.nodal(bench["point"], ac_frequency)
    density, _ = model.input_noise(bench["point"], noise_frequency)
    assert result["zt_db"] == pytest.approx(20 * math.log10(figures.spot(ac_frequency, zt, 1e9)) + 6.0206, abs=1e-3)
    assert result["irn_pa"] == pytest.approx(
        figures.rms_average(noise_frequency, density, result["bw_ghz"] * 1e9) * 1e12 / math.sqrt(2), rel=1e-6)
    assert result["power_mw"] == pytest.approx(follower.dc_estimate(bench["point"])["power_mw"], rel=1e-9)


def test_equation_1_uses_q1_and_q2(bench):
    point = bench["point"]
    q1, q2 = point["devices"]["q1"], point["devices"]["q2"]
    rc, rf = point["resistors"]["rc"]["ohms"], point["resistors"]["rf"]["ohms"]
    expected = q1["beta"] * point["resistors"]["re1"]["ohms"] * q2["gm"] * rc * rf / (rc + rf)
    assert hand_at(bench, "as_built")["zt_equation_1_db"] == pytest.approx(
        20 * math.log10(expected) + 6.0206, abs=1e-3)


def test_report_lists_every_row(bench, corner):
    text = report.core_report(bench, corner, CODE)
    for label, *_ in figures.CORE_ROWS:
        assert label in text


def test_report_unknown_corner_fails(capsys):
    assert report.main(["--core", "--corner", "nocorner"]) == 1
    assert "nocorner" in capsys.readouterr().err


# MISSING OR GARBLED INPUT

def test_garbled_sizes_fail_before_ngspice(corner):
    with pytest.raises(HandError, match="rf"):
        figures.hand_core(dict(core.SIZES, rf="seven hundred"), corner, CODE)


def test_code_out_of_range_fails(corner):
    with pytest.raises(HandError, match="trim code"):
        figures.hand_core(dict(core.SIZES), corner, 32)


def printed_names():
    return [line.split()[1] for line in follower.op_control(core.SIZES).splitlines() if line.startswith("let ")]


def test_parse_op_missing_value_fails(corner):
    printed = {name: 1.0 for name in printed_names() if name != "mp_cigid"}
    with pytest.raises(HandError, match="no mp_cigid"):
        follower.parse_op(printed, core.SIZES, corner, CODE)


@pytest.mark.parametrize("name, value, message", [
    ("mn_sdint", -1.0, "interchanged"), ("mp_lp_rde", 5.0, "series resistance"),
    ("mp_rg", 20.0, "not whole"), ("mn_lp_rjund", 0.0, "collapsed"), ("mp_sig", 0.0, "not positive"),
])
def test_mosfet_values_reject_what_the_model_lacks(units, name, value, message):
    printed = dict(units["printed"], **{name: value})
    with pytest.raises(HandError, match=message):
        follower.mosfet_values(taker(printed), name[:2], 1)
