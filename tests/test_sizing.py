import math

import pytest

from kimtrimbias import ngspice
from kimtrimbias.hand import sizing
from kimtrimbias.hand.half import HandError

SPEC = {"zt_db": 59.5, "zt_max": 60.5, "bw_ghz": 30.0, "peaking_db": 2.0, "irn_pa": 20.0,
        "power_mw": 35.0, "vce_max_v": 1.5}


def row(**changes):
    values = {"zt_db": 60.0, "bw_ghz": 33.0, "peaking_db": 0.5, "irn_pa": 17.0, "power_mw": 30.0, "vce_max_v": 1.3}
    values.update(changes)
    return values


# SPECIFICATION

def test_limits_read_from_the_locked_table():
    spec = sizing.limits()
    assert spec == SPEC


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        sizing.limits(tmp_path / "absent.toml")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[corner]\nname = tt")
    with pytest.raises(ngspice.SimulationError):
        sizing.limits(path)


def test_row_without_its_bound_fails(tmp_path):
    text = ngspice.LIMITS.read_text().replace("max = 35\n", "")
    path = tmp_path / "no_power_max.toml"
    path.write_text(text)
    with pytest.raises(HandError, match="power"):
        sizing.limits(path)


def test_bound_that_is_not_a_number_fails(tmp_path):
    text = ngspice.LIMITS.read_text().replace("max = 35\n", 'max = "35 mW"\n')
    path = tmp_path / "text_power.toml"
    path.write_text(text)
    with pytest.raises(HandError, match="not a number"):
        sizing.limits(path)


# MARGINS

def test_margins_take_the_least_over_corners_in_both_orders():
    rows = {"a": row(bw_ghz=31.0, power_mw=33.0), "b": row(bw_ghz=34.0, power_mw=29.0)}
    for ordered in (rows, dict(reversed(list(rows.items())))):
        least = sizing.margins(ordered, SPEC)
        assert least["bw_ghz"] == pytest.approx(1.0)
        assert least["power_mw"] == pytest.approx(2.0)


def test_transimpedance_margin_counts_both_edges_of_the_window():
    assert sizing.margins({"a": row(zt_db=60.4)}, SPEC)["zt_db"] == pytest.approx(0.1)
    assert sizing.margins({"a": row(zt_db=59.6)}, SPEC)["zt_db"] == pytest.approx(0.1)
    assert sizing.margins({"a": row(zt_db=60.51)}, SPEC)["zt_db"] < 0


@pytest.mark.parametrize("key, just_past", [
    ("bw_ghz", 30.0 + sizing.MARGIN["bw_ghz"] - 0.01),
    ("peaking_db", 2.0 - sizing.MARGIN["peaking_db"] + 0.01),
    ("irn_pa", 20.0 - sizing.MARGIN["irn_pa"] + 0.01),
    ("power_mw", 35.0 - sizing.MARGIN["power_mw"] + 0.01),
    ("vce_max_v", 1.5 - sizing.MARGIN["vce_max_v"] + 0.001),
])
def test_a_row_just_past_its_margin_is_not_feasible(key, just_past):
    assert sizing.feasible(sizing.margins({"a": row()}, SPEC))
    assert not sizing.feasible(sizing.margins({"a": row(**{key: just_past})}, SPEC))


def test_trimmed_value_outside_the_window_is_not_feasible():
    assert not sizing.feasible(sizing.margins({"a": row(zt_db=59.45)}, SPEC))


def test_missing_figure_fails():
    values = row()
    del values["irn_pa"]
    with pytest.raises(HandError, match="irn_pa"):
        sizing.margins({"a": values}, SPEC)


def test_no_corners_fails():
    with pytest.raises(HandError):
        sizing.margins({}, SPEC)


# CHOICE

def result(power_margin, bw_margin=2.0):
    least = {"zt_db": 0.2, "bw_ghz": bw_margin, "peaking_db": 1.0, "irn_pa": 2.0, "power_mw": power_margin,
             "vce_max_v": 0.2}
    return {"sizes": {"power": power_margin}, "margins": least}


def test_choice_takes_least_power_of_feasible_in_both_orders():
    low, high = result(5.0), result(2.0)
    for results in ([low, high], [high, low]):
        chosen, ok = sizing.choose(results)
        assert ok and chosen is low


def test_choice_skips_an_infeasible_lower_power():
    infeasible, feasible = result(8.0, bw_margin=0.5), result(3.0)
    chosen, ok = sizing.choose([infeasible, feasible])
    assert ok and chosen is feasible


def test_choice_without_feasible_result_says_so():
    worse, better = result(3.0, bw_margin=-2.0), result(3.0, bw_margin=-0.5)
    for results in ([worse, better], [better, worse]):
        chosen, ok = sizing.choose(results)
        assert not ok and chosen is better


def test_choice_of_only_failures_fails():
    with pytest.raises(HandError, match="failed"):
        sizing.choose([{"sizes": {}, "error": "no convergence"}])
    with pytest.raises(HandError):
        sizing.choose([])


def test_dac_offset_scales_as_absolute_temperature():
    sizes = {"rt": 2000.0, "dac_lsb": 2e-6, "dac_offset_units": 10}
    cold, warm = ngspice.corner("slow_cold"), ngspice.corner("tt")
    ratio = sizing.delta_of(sizes, cold, 5) / sizing.delta_of(sizes, warm, 5)
    assert ratio == pytest.approx((273.15 - 40) / (273.15 + 27), rel=1e-6)
    assert sizing.delta_of(sizes, warm, 5) == pytest.approx(2000 * 2e-6 * 15 * 300.15 / 300.15)
    assert not math.isclose(sizing.delta_of(sizes, warm, 6), sizing.delta_of(sizes, warm, 5))
