import math

import pytest

from kimtrimbias import ngspice
from kimtrimbias.hand import core, trim
from kimtrimbias.hand.half import HandError

SIZES = core.check_sizes(dict(core.SIZES))
SETTING = dict(trim.TRIM, injection_lsb=30e-6)


# CODE SWEEP FIGURES

def test_rising_needs_every_step_up():
    assert trim.rising([59.0, 59.5, 60.2])
    assert not trim.rising([59.0, 59.5, 59.5])
    assert not trim.rising([59.0, 60.2, 59.9])


def test_largest_step_in_either_place_and_direction():
    assert trim.largest_step([59.0, 59.1, 59.6]) == pytest.approx(0.5)
    assert trim.largest_step([59.0, 59.5, 59.6]) == pytest.approx(0.5)
    assert trim.largest_step([60.0, 60.2, 59.5]) == pytest.approx(0.7)


def test_margin_inside_and_outside():
    assert trim.margin(59.0, 60.3) == pytest.approx(0.3)
    assert trim.margin(59.8, 61.5) == pytest.approx(0.2)
    assert trim.margin(60.1, 62.0) == pytest.approx(-0.1)


def test_centred_margin_takes_the_highest_low_and_the_lowest_high():
    best, shift = trim.centred_margin([59.0, 59.4], [61.0, 60.6])
    assert best == pytest.approx(0.6)
    assert shift == pytest.approx(60.0 - 60.0)
    best, shift = trim.centred_margin([61.4, 61.0], [63.0, 64.0])
    assert best == pytest.approx(0.8)
    assert shift == pytest.approx(-2.2)


def test_authority_of_a_sweep():
    values = [59.0 + 0.1 * code for code in range(core.CODES)]
    figures = trim.authority(values)
    assert figures["range"] == pytest.approx(3.1)
    assert figures["step"] == pytest.approx(0.1)
    assert figures["rising"]
    assert figures["margin"] == pytest.approx(min(1.0, 2.1))


@pytest.mark.parametrize("values", [
    None, "60 61 62", [59.0 + 0.1 * code for code in range(core.CODES - 1)], [60.0] * 31 + ["high"],
    [60.0] * 31 + [math.nan],
])
def test_authority_refuses_a_short_or_garbled_sweep(values):
    with pytest.raises(HandError):
        trim.authority(values)


def test_figures_refuse_missing_numbers():
    with pytest.raises(HandError):
        trim.rising([60.0])
    with pytest.raises(HandError):
        trim.largest_step([])
    with pytest.raises(HandError):
        trim.margin(None, 61.0)


# TRACKING AND POWER LIMITS

def test_tracking_just_inside_and_just_past_the_limit():
    scale_db = 20 * math.log10(2)
    assert trim.tracking_error(60.0999 + scale_db, 2, 60.0) == pytest.approx(0.0999)
    assert trim.tracks(trim.tracking_error(60.0999 + scale_db, 2, 60.0))
    assert not trim.tracks(trim.tracking_error(60.1001 + scale_db, 2, 60.0))
    assert not trim.tracks(trim.tracking_error(59.8999 + scale_db, 2, 60.0))


def test_tracking_refuses_a_bad_scale_or_value():
    with pytest.raises(HandError):
        trim.tracking_error(66.0, 0, 60.0)
    with pytest.raises(HandError):
        trim.tracking_error("sixty", 2, 60.0)


def test_power_just_inside_and_just_past_the_limit():
    assert trim.within_power(34.999)
    assert not trim.within_power(35.001)
    with pytest.raises(HandError):
        trim.within_power(None)


def test_injection_lsb_spends_the_room_or_takes_the_floor():
    lsb = trim.injection_lsb(30.0, 2.625, 1.0, 2, 1e-6)
    assert lsb * 31 * 3 * 2.625 * 1e3 == pytest.approx(5.0)
    assert trim.injection_lsb(36.0, 2.625, 1.2, 2, 30e-6) == 30e-6


# PICKING

@pytest.mark.parametrize("mapping, expected", [
    ({"a": 0.05, "b": -0.08}, "b"), ({"b": -0.08, "a": 0.05}, "b"),
    ({"a": 0.09, "b": -0.02}, "a"), ({"b": -0.02, "a": 0.09}, "a"),
])
def test_worst_takes_the_largest_magnitude(mapping, expected):
    assert trim.worst(mapping)[0] == expected


@pytest.mark.parametrize("mapping", [{"q1": 0.9, "q2": 0.7}, {"q2": 0.7, "q1": 0.9}])
def test_least_and_greatest_in_both_orders(mapping):
    assert trim.least(mapping) == ("q2", 0.7)
    assert trim.greatest(mapping) == ("q1", 0.9)


@pytest.mark.parametrize("mapping", [{}, None, {"q1": "low"}, {"q1": math.inf}])
def test_picking_refuses_empty_or_garbled(mapping):
    with pytest.raises(HandError):
        trim.least(mapping)


def planted_point(vce_q2, vcb_q3, saturation):
    return {
        "power_mw": 30.0, "replica_mw": 10.0,
        "hbt": {"xq2p": {"vce": vce_q2, "vcb": 0.2, "diode": False},
                "xq3p": {"vce": 0.9, "vcb": vcb_q3, "diode": False},
                "xqtp": {"vce": 0.85, "vcb": 0.0, "diode": True}},
        "mos": {"xmsp_0": {"vds": 0.9, "vdss": 0.9 - saturation, "ids": 1e-4, "switch": False},
                "xdac0": {"vds": 0.0, "vdss": 0.3, "ids": 1e-12, "switch": False},
                "xsw0": {"vds": 0.02, "vdss": 0.8, "ids": 3e-6, "switch": True}},
    }


def test_headroom_leaves_out_diodes_open_units_and_switches():
    figures = trim.headroom(planted_point(0.95, 0.1, 0.4))
    assert figures["vce"] == ("xqtp", 0.85)
    assert figures["vcb"] == ("xq3p", 0.1)
    assert figures["saturation"] == ("xmsp_0", pytest.approx(0.4))
    assert figures["switch"] == ("xsw0", 0.02)
    figures = trim.headroom(planted_point(0.6, -0.05, -0.1))
    assert figures["vce"] == ("xq2p", 0.6)
    assert figures["vcb"] == ("xq3p", -0.05)
    assert figures["saturation"][1] == pytest.approx(-0.1)


def test_headroom_leaves_out_an_idle_replica_hbt():
    point = planted_point(0.95, 0.1, 0.4)
    point["hbt"]["xq2rp_0"] = {"vce": 0.0, "vcb": 0.0, "diode": False, "ic": 1e-12}
    assert trim.headroom(point)["vce"] == ("xqtp", 0.85)
    point["hbt"]["xq2rp_0"]["ic"] = 2e-7
    assert trim.headroom(point)["vce"] == ("xq2rp_0", 0.0)


def test_headroom_refuses_a_point_without_sources():
    point = planted_point(0.95, 0.1, 0.4)
    del point["mos"]["xmsp_0"]
    with pytest.raises(HandError):
        trim.headroom(point)


# NETLISTS

def lines_of(candidate, code=31):
    return trim.netlist(candidate, SIZES, SETTING, ngspice.corner("tt"), code)


def test_injection_netlist_drops_the_split_and_adds_pmos_units():
    lines = lines_of("injection")
    assert not [line for line in lines if line.startswith(("xq5", "xrt ", "iref_d "))]
    sources = [line for line in lines if line.startswith("xdaci") and "sg13_hv_pmos" in line]
    per_core_half = 31 * SIZES["replica_scale"]
    assert len(sources) == 2 * per_core_half + 2 * 31
    switches_on = [line for line in lines if line.startswith("xswip_") and line.split()[2] == "0"]
    assert len(switches_on) == per_core_half


def test_tee_netlist_splits_rf_and_adds_the_shunt():
    lines = lines_of("tee", 5)
    assert not [line for line in lines if line.startswith(("xq5", "xrfp ", "xsw0 "))]
    assert [line for line in lines if line.startswith("xqtp mp mp sp 0 npn13G2")]
    assert [line for line in lines if line.startswith("xctp sp 0 cap_cmim")]
    assert len([line for line in lines if line.startswith(("xrfap ", "xrfbp "))]) == 2
    on = [line for line in lines if line.startswith("xswtp_") and line.split()[2] == "vcc"]
    assert len(on) == 5 * SIZES["replica_scale"]


def test_split_netlist_is_the_core_bench():
    lines = lines_of("split", 7)
    assert "\n".join(lines) in core.bench(SIZES, ngspice.corner("tt"), 7, "", start=None)


@pytest.mark.parametrize("candidate, code", [("nokit", 0), ("tee", 32), ("injection", -1), ("split", "31")])
def test_netlist_refuses_unknown_candidate_or_code(candidate, code):
    with pytest.raises(HandError):
        trim.netlist(candidate, SIZES, SETTING, ngspice.corner("tt"), code)


# REPORT

def fake_results(candidate, fail=None):
    results = {}
    for job in trim.jobs_of(candidate, SIZES, SETTING):
        kind, _, corner, vdd, code = job[:5]
        if kind == "spot":
            result = {"zt_db": 59.0 + 0.1 * code}
        elif kind == "tracking":
            result = {"zt_db": 59.0 + 0.1 * code, "replica_db": 65.1 + 0.1 * code, "error_db": 0.08}
        elif kind == "operating":
            result = planted_point(0.9, 0.1, 0.4)
        else:
            result = {"zt_db": 60.0, "bw_ghz": 31.0, "peaking_db": 0.5, "irn_pa": 17.0}
        results[job[:5]] = {"error": "planted"} if job[:5] == fail else result
    return results


def test_report_of_planted_results():
    settings = {"sizes": SIZES, "trim": SETTING}
    text, figures = trim.report(["split"], settings, fake_results("split"), "the command")
    assert text.startswith("# Trim study\n\nThis file is generated by `the command`")
    summary = figures["split"]["summary"]
    assert summary["range"][1] == pytest.approx(3.1)
    assert summary["margin"][1] == pytest.approx(1.0)
    assert summary["tracking"][1] == pytest.approx(0.08)
    assert not figures["split"]["errors"]


def test_report_marks_a_failed_point():
    settings = {"sizes": SIZES, "trim": SETTING}
    failed = ("spot", "tee", "fast_hot", 2.625, 17)
    text, figures = trim.report(["tee"], settings, fake_results("tee", failed), "the command")
    assert "range" not in figures["tee"]["summary"]
    assert any("fast_hot 2.625 V" in error for error in figures["tee"]["errors"])
    assert "| fast_hot | 2.625 | failed |" in text


# SIMULATION

def test_split_transimpedance_rises_with_code():
    corner = ngspice.corner("tt")
    low = trim.spot("split", SIZES, SETTING, corner, 0)["zt_db"]
    high = trim.spot("split", SIZES, SETTING, corner, 31)["zt_db"]
    print(f"split at tt: {low:.2f} dBOhm at code 0, {high:.2f} dBOhm at code 31")
    assert high > low
