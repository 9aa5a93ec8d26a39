import copy
import math

import numpy as np
import pytest
import sympy as sp

from kimtrimbias import ngspice
from kimtrimbias.hand import figures, half, model, report
from kimtrimbias.hand.half import HandError

POINT = {
    "rf": 550, "rc": 180, "re1": 800, "rq1": 0, "n1": 1, "n2": 4, "n3": 4, "vcas": 1.85,
    "cw_in": 5e-15, "cw_out": 5e-15, "cw_y": 5e-15, "width": 2.0,
}


@pytest.fixture(scope="session")
def bench():
    return figures.simulate(POINT, ngspice.corner("tt"))


@pytest.fixture(scope="session")
def simulated(bench):
    return figures.measured(bench)


def planted(point, factor, *path):
    """Copy of the operating point with one value scaled, the bench's own data left alone."""
    copied = copy.deepcopy(point)
    holder = copied
    for key in path[:-1]:
        holder = holder[key]
    holder[path[-1]] *= factor
    return copied


PLANTS = {
    "as_built": None,
    "rf_halved": (0.5, "resistors", "rf", "ohms"),
    "rf_doubled": (2.0, "resistors", "rf", "ohms"),
    "cpd_doubled": (2.0, "cpd"),
}


def hand_at(bench, plant):
    point = bench["point"] if PLANTS[plant] is None else planted(bench["point"], *PLANTS[plant])
    return figures.hand(point, bench["ac_frequency"], bench["noise_frequency"], stop=bench["bandwidth"]), point


# STATIC POINT

def test_static_point_is_the_stated_one():
    assert half.check_sizes(half.STATIC) == half.check_sizes(POINT)


def test_operating_point_values(bench):
    devices = bench["point"]["devices"]
    for name in model.HBTS:
        device = devices[name]
        print(f"{name}: Ic {device['ic'] * 1e3:.3f} mA, beta {device['beta']:.0f}, gm {device['gm'] * 1e3:.1f} mS, "
              f"rb {device['rb']:.1f} Ohm, Cbe {device['cbe_total'] * 1e15:.2f} fF, "
              f"Cbc {device['cbc_total'] * 1e15:.2f} fF")
        assert device["gm"] > 0 and device["gpi"] > 0 and device["gx"] > 0
        assert device["beta"] == pytest.approx(device["ic"] / device["ib"])
        assert device["rb"] == pytest.approx(device["rbx"] + 1 / device["gx"])
    assert devices["q2"]["ic"] == pytest.approx(devices["q3"]["ic"], rel=0.01)


# NOISE AGAINST NGSPICE

NOISE_CASES = [
    ("irn_1g", "equation_3_1g", "as_built", True),
    ("irn_1g", "equation_3_1g", "rf_halved", False),
    ("irn_20g", "equation_3_20g", "as_built", True),
    ("irn_20g", "equation_3_20g", "cpd_doubled", False),
    ("irn_average", "equation_3_average", "as_built", True),
    ("irn_average", "equation_3_average", "cpd_doubled", False),
]


@pytest.mark.parametrize("figure, paper, plant, agrees", NOISE_CASES,
                         ids=[f"{case[0]}-{case[2]}" for case in NOISE_CASES])
def test_noise_within_2db(bench, simulated, figure, paper, plant, agrees):
    mine, point = hand_at(bench, plant)
    errors = figures.paper_errors(bench, point)
    print(f"{figure} {plant}: hand {mine[figure] * 1e12:.2f}, ngspice {simulated[figure] * 1e12:.2f} pA/rtHz, "
          f"ours {figures.error_db(mine[figure], simulated[figure]):+.2f} dB, Equation 3 {errors[paper]:+.2f} dB")
    assert figures.agrees_db(mine[figure], simulated[figure], 2.0) is agrees


# TRANSIMPEDANCE AGAINST NGSPICE

@pytest.mark.parametrize("plant, agrees", [("as_built", True), ("rf_doubled", False)])
def test_closed_loop_within_factor_2(bench, simulated, plant, agrees):
    mine, point = hand_at(bench, plant)
    errors = figures.paper_errors(bench, point)
    print(f"Zt at 1 GHz {plant}: closed loop {mine['zt_loop']:.1f}, ngspice {simulated['zt']:.1f} Ohm, "
          f"ours {figures.error_db(mine['zt_loop'], simulated['zt']):+.2f} dB, "
          f"Equation 1 {errors['equation_1']:+.2f} dB")
    assert figures.within_factor(mine["zt_loop"], simulated["zt"], 2.0) is agrees


@pytest.mark.parametrize("plant, agrees", [("as_built", True), ("rf_doubled", False)])
def test_nodal_zt_within_1db(bench, simulated, plant, agrees):
    mine, _ = hand_at(bench, plant)
    print(f"Zt at 1 GHz {plant}: nodal {mine['zt']:.1f}, ngspice {simulated['zt']:.1f} Ohm")
    assert figures.agrees_db(mine["zt"], simulated["zt"], 1.0) is agrees


@pytest.mark.parametrize("plant, agrees", [("as_built", True), ("cpd_doubled", False)])
def test_nodal_bandwidth_within_10_percent(bench, simulated, plant, agrees):
    mine, _ = hand_at(bench, plant)
    print(f"bandwidth {plant}: nodal {mine['bw'] / 1e9:.2f}, two-pole {mine['bw_loop'] / 1e9:.2f}, "
          f"ngspice {simulated['bw'] / 1e9:.2f} GHz")
    assert (abs(mine["bw"] / simulated["bw"] - 1) <= 0.1) is agrees


@pytest.mark.parametrize("plant, agrees", [("as_built", True), ("cpd_doubled", False)])
def test_nodal_peaking_within_1db(bench, simulated, plant, agrees):
    mine, _ = hand_at(bench, plant)
    print(f"peaking {plant}: nodal {mine['peaking']:.2f}, two-pole {mine['peaking_loop']:.2f}, "
          f"ngspice {simulated['peaking']:.2f} dB")
    assert (abs(mine["peaking"] - simulated["peaking"]) <= 1.0) is agrees


def test_flicker_negligible_at_10mhz(bench):
    share = model.flicker_share(bench["point"], 1e7)
    print(f"flicker share at 10 MHz: {100 * share:.2f} %")
    assert share < 0.01


def test_planted_copy_leaves_bench_alone(bench):
    before = bench["point"]["resistors"]["rf"]["ohms"]
    planted(bench["point"], 2.0, "resistors", "rf", "ohms")
    assert bench["point"]["resistors"]["rf"]["ohms"] == before


# DIFFERENTIAL FIGURES

def test_hand_figures_follow_from_one_half(bench):
    corner = ngspice.corner("tt")
    result = figures.hand_figures(POINT, corner)
    ac_frequency, noise_frequency = figures.hand_grids(result["bw_ghz"] * 1e9)
    one_half = figures.hand(bench["point"], ac_frequency, noise_frequency)
    assert result["zt_db"] == pytest.approx(20 * math.log10(one_half["zt"]) + 6.0206, abs=1e-3)
    assert result["irn_pa"] == pytest.approx(one_half["irn_average"] * 1e12 / math.sqrt(2), rel=1e-6)
    assert result["bw_ghz"] == pytest.approx(one_half["bw"] / 1e9, rel=1e-9)
    assert result["peaking_db"] == pytest.approx(one_half["peaking"], abs=1e-9)


def test_hand_figures_reject_garbled_sizes():
    sizes = dict(POINT, rf="five hundred")
    with pytest.raises(HandError, match="rf"):
        figures.hand_figures(sizes, ngspice.corner("tt"))


def test_report_prints_the_table(capsys):
    assert report.main([]) == 0
    text = capsys.readouterr().out
    for label, *_ in figures.ROWS:
        assert label in text


def test_report_unknown_corner_fails(capsys):
    assert report.main(["--corner", "nocorner"]) == 1
    assert "nocorner" in capsys.readouterr().err


# SYMBOLIC FORMS

def test_closed_loop_tends_to_feedback_limit():
    gain = model.LOOP_GAIN
    limit = sp.limit(model.CLOSED_LOOP_DC, model.beta1, sp.oo)
    assert sp.simplify(limit - model.R_F * gain / (1 + gain)) == 0


def test_equation_1_is_loop_gain_times_input_impedance():
    assert sp.simplify(model.EQUATION_1 - model.LOOP_GAIN * model.beta1 * model.R_E) == 0


def test_closed_loop_poles_are_equation_2_without_feedback():
    # with RF open the loop denominator factors into the two poles of Equation 2
    open_loop = sp.limit(model.CLOSED_LOOP, model.R_F, sp.oo)
    poles = sp.solve(sp.denom(sp.together(open_loop)), model.s)
    expected = {-2 * sp.pi * model.POLE_1, -2 * sp.pi * sp.limit(model.POLE_2, model.R_F, sp.oo)}
    assert {sp.simplify(pole) for pole in poles} == {sp.simplify(pole) for pole in expected}


# COMPARISON HELPERS

@pytest.mark.parametrize("error, agrees", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_agrees_db_at_the_limit(error, agrees):
    assert figures.agrees_db(10 ** (error / 20), 1.0, 2.0) is agrees
    assert figures.agrees_db(1.0, 10 ** (-error / 20), 2.0) is agrees


@pytest.mark.parametrize("ratio, inside", [(1.99, True), (2.01, False), (1 / 1.99, True), (1 / 2.01, False)])
def test_within_factor_at_the_limit(ratio, inside):
    assert figures.within_factor(ratio, 1.0, 2.0) is inside
    assert figures.within_factor(1.0, 1 / ratio, 2.0) is inside


@pytest.mark.parametrize("hand, simulated", [(float("nan"), 1.0), (1.0, 0.0), (-1.0, 1.0), ("x", 1.0)])
def test_error_db_rejects_garbled_values(hand, simulated):
    with pytest.raises((HandError, ValueError)):
        figures.error_db(hand, simulated)


def one_pole(frequencies, pole):
    return 1 / (1 + 1j * frequencies / pole)


def second_order(frequencies, natural, quality):
    ratio = frequencies / natural
    return 1 / (1 - ratio ** 2 + 1j * ratio / quality)


def test_bandwidth_of_one_pole():
    grid = np.logspace(7, 11.5, 4000)
    level = abs(one_pole(1e9, 1e10)) ** 2 / 10 ** 0.3
    expected = 1e10 * math.sqrt(1 / level - 1)
    assert figures.bandwidth(grid, one_pole(grid, 1e10)) == pytest.approx(expected, rel=1e-4)


def test_bandwidth_takes_the_last_crossing():
    grid = np.logspace(7, 11.5, 4000)
    notch = 1 - 0.9 * np.exp(-((np.log10(grid) - 9.7) / 0.05) ** 2)
    curve = one_pole(grid, 3e10) * notch
    assert figures.bandwidth(grid, curve) > 2e10


def test_bandwidth_without_crossing_fails():
    grid = np.logspace(7, 10, 100)
    with pytest.raises(HandError, match="still above"):
        figures.bandwidth(grid, one_pole(grid, 1e12))


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_peaking_picks_the_greatest(first, second):
    grid = np.logspace(7, 11.3, 6000)
    bumps = (1 + (10 ** (first / 20) - 1) * np.exp(-((np.log10(grid) - 9.8) / 0.05) ** 2)
             + (10 ** (second / 20) - 1) * np.exp(-((np.log10(grid) - 10.5) / 0.05) ** 2))
    assert figures.peaking(grid, bumps) == pytest.approx(max(first, second), abs=0.01)


def test_peaking_of_second_order():
    grid = np.logspace(7, 11.3, 20000)
    curve = second_order(grid, 3e10, 1.0)
    expected = 20 * math.log10(1 / math.sqrt(0.75) / abs(second_order(1e9, 3e10, 1.0)))
    assert figures.peaking(grid, curve) == pytest.approx(expected, abs=0.01)


def test_peaking_needs_the_whole_band():
    grid = np.logspace(8, 11, 100)
    with pytest.raises(HandError, match="10 MHz to 100 GHz"):
        figures.peaking(grid, one_pole(grid, 1e10))


def test_spot_outside_the_grid_fails():
    with pytest.raises(HandError, match="outside"):
        figures.spot([1e7, 1e8], [1.0, 1.0], 1e9)


def test_rms_average_on_linear_grid():
    grid = half.noise_grid(1e9)
    assert figures.rms_average(grid, np.full(len(grid), 3e-12), 1e9) == pytest.approx(3e-12)
    assert figures.rms_average(grid, np.sqrt(grid), 1e9) == pytest.approx(math.sqrt(grid.mean()))


def test_rms_average_rejects_log_grid():
    grid = np.logspace(7, 10, 50)
    with pytest.raises(HandError, match="not linear"):
        figures.rms_average(grid, np.ones(50), 1e10)


def test_curve_rejects_mismatched_grid():
    with pytest.raises(HandError, match="frequencies against"):
        figures.spot([1e7, 1e8, 1e9], [1.0, 1.0], 1e8)


# SIZES AND OPERATING POINT INPUT

def test_sizes_missing_key_fails():
    sizes = dict(POINT)
    del sizes["rc"]
    with pytest.raises(HandError, match="missing \\['rc'\\]"):
        half.check_sizes(sizes)


def test_sizes_unknown_key_fails():
    with pytest.raises(HandError, match="unknown \\['rb'\\]"):
        half.check_sizes(dict(POINT, rb=10))


@pytest.mark.parametrize("key, value", [("n2", 2.5), ("n1", 0), ("rf", -550), ("rc", float("nan")), ("rf", 30)])
def test_sizes_garbled_value_fails(key, value):
    with pytest.raises(HandError, match=key):
        half.check_sizes(dict(POINT, **{key: value}))


def printed_names():
    return [line.split()[1] for line in half.op_control().splitlines() if line.startswith("let ")]


def test_parse_op_reads_every_printed_value():
    printed = {name: 1.0 for name in printed_names()}
    printed.update({name: 27.0 for name in printed if name.endswith("_m_tnom")})
    printed.update({name: 0.0 for name in printed if name.endswith("_dtemp")})
    point = half.parse_op(printed, POINT, ngspice.corner("tt"))
    assert point["devices"]["q2"]["rb"] == pytest.approx(2.0)
    assert point["resistors"]["rc"]["ohms"] == 1.0


def test_parse_op_missing_value_fails():
    figures_printed = {name: 1.0 for name in printed_names() if name != "q2_gm"}
    with pytest.raises(HandError, match="no q2_gm"):
        half.parse_op(figures_printed, POINT, ngspice.corner("tt"))


def test_rppd_length_gives_the_nominal_value():
    # 550 Ohm at 2 um: (550 - 70 / 2) * 2.006 / 260 = 3.9734 um, drawn on the 5 nm grid as 3.975 um
    assert half.rppd_length(550, 2.0) == pytest.approx(3.975)
    for ohms in (180, 550, 800):
        length = half.rppd_length(ohms, 2.0)
        assert 260 * length / 2.006 + 70 / 2.0 == pytest.approx(ohms, abs=0.35)


def test_rppd_too_short_fails():
    with pytest.raises(HandError, match="shorter than"):
        half.rppd_length(60, 2.0)
