import math

import pytest

from kimtrimbias import ngspice
from kimtrimbias.hand import characterise, core
from kimtrimbias.hand.half import HandError

TARGET = characterise.TARGET_DB
CORNER = ngspice.corner("tt")


def crossing(code, first, step=0.001):
    """A figure that first reaches the target at code first, half a step past it."""
    return TARGET + step * (code - first) + step / 2


def replica_of(figure, calls=None):
    def replica_zt(sizes, corner, code, ical, schematic=None, wiring=None):
        assert ical == characterise.ICAL
        if calls is not None:
            calls.append(code)
        return figure(code)
    return replica_zt


def spot_of(figure):
    return lambda sizes, corner, code, schematic=None, wiring=None, **others: figure(code)


# REPLICA CRITERION

@pytest.mark.parametrize("first", [1, 8, 16, 17, 30, 31])
def test_replica_code_is_the_first_past_the_target(monkeypatch, first):
    calls = []
    monkeypatch.setattr(core, "replica_zt", replica_of(lambda code: crossing(code, first), calls))
    code, found = characterise.replica_code(core.SIZES, CORNER, None)
    assert code == first
    assert found[first] >= TARGET > found[first - 1]
    assert len(set(calls)) == len(calls) <= 7


def test_replica_code_counts_the_target_itself(monkeypatch):
    monkeypatch.setattr(core, "replica_zt", replica_of(lambda code: TARGET + 0.3 * (code - 12)))
    assert characterise.replica_code(core.SIZES, CORNER, None)[0] == 12


def test_replica_code_takes_off_the_replica_scale(monkeypatch):
    scale = 20 * math.log10(2)
    monkeypatch.setattr(core, "replica_zt", replica_of(lambda code: crossing(code, 9) + scale))
    sizes = dict(core.SIZES, replica_scale=2)
    assert characterise.replica_code(sizes, CORNER, None)[0] == 9
    monkeypatch.setattr(core, "replica_zt", replica_of(lambda code: crossing(code, 9) + scale - 0.002))
    assert characterise.replica_code(sizes, CORNER, None)[0] == 11


def test_replica_code_reached_at_code_0(monkeypatch):
    monkeypatch.setattr(core, "replica_zt", replica_of(lambda code: crossing(code, 0)))
    code, found = characterise.replica_code(core.SIZES, CORNER, None)
    assert code == 0 and found[0] >= TARGET


def test_replica_code_reached_at_no_code_fails(monkeypatch):
    monkeypatch.setattr(core, "replica_zt", replica_of(lambda code: crossing(code, core.CODES)))
    with pytest.raises(HandError, match="no code reaches"):
        characterise.replica_code(core.SIZES, CORNER, None)


def test_replica_code_falling_past_the_crossing_fails(monkeypatch):
    # code 15, where the bisection starts, stands above the target alone
    monkeypatch.setattr(core, "replica_zt", replica_of(lambda code: crossing(20 if code == 15 else code, 20)))
    with pytest.raises(HandError, match="falls from"):
        characterise.replica_code(core.SIZES, CORNER, None)


def test_replica_code_falling_below_the_target_fails(monkeypatch):
    # codes 7 and 11 both fall short, but 7 reads above 11
    figures = {code: crossing(code, 12, step=0.01) for code in range(core.CODES)}
    figures[7] = TARGET - 0.002
    monkeypatch.setattr(core, "replica_zt", replica_of(figures.get))
    with pytest.raises(HandError, match="falls from"):
        characterise.replica_code(core.SIZES, CORNER, None)


def test_replica_code_of_a_figure_falling_with_the_code_fails(monkeypatch):
    monkeypatch.setattr(core, "replica_zt", replica_of(lambda code: crossing(-code, -20)))
    with pytest.raises(HandError):
        characterise.replica_code(core.SIZES, CORNER, None)


@pytest.mark.parametrize("garbled", [math.nan, math.inf])
def test_replica_code_of_a_garbled_figure_fails(monkeypatch, garbled):
    monkeypatch.setattr(core, "replica_zt", replica_of(lambda code: garbled if code == 15 else crossing(code, 9)))
    with pytest.raises(HandError, match="figure"):
        characterise.replica_code(core.SIZES, CORNER, None)


def test_code_search_without_a_figure_fails():
    with pytest.raises(HandError, match="figure None"):
        characterise.least_code(lambda code: None if code == 7 else crossing(code, 5))


# 1 GHZ CRITERION

@pytest.mark.parametrize("first", [0, 8, 31])
def test_trim_code_is_the_first_past_the_target(monkeypatch, first):
    monkeypatch.setattr(core, "spot_zt", spot_of(lambda code: crossing(code, first)))
    assert characterise.trim_code(core.SIZES, CORNER, None) == first


def test_trim_code_reached_at_no_code_fails(monkeypatch):
    monkeypatch.setattr(core, "spot_zt", spot_of(lambda code: crossing(code, core.CODES)))
    with pytest.raises(HandError, match="no code reaches"):
        characterise.trim_code(core.SIZES, CORNER, None)


# EXTRACTED COLUMN

def test_extracted_column_runs_at_the_replica_code(monkeypatch):
    replica_calls = []
    # the replica reads 0.15 dB above the 1 GHz figure, so it picks the code below the 1 GHz one
    spot = lambda code: 59.8 + 0.1 * code
    monkeypatch.setattr(core, "spot_zt", spot_of(spot))
    monkeypatch.setattr(core, "replica_zt", replica_of(lambda code: spot(code) + 0.15, replica_calls))
    monkeypatch.setattr(core, "characterise", lambda sizes, corner, code, **others: {
        "zt_db": spot(code), "bw_ghz": 30.0 + code, "peaking_db": 1.0, "irn_pa": 18.0})
    monkeypatch.setattr(core, "operating", lambda sizes, corner, code, calibrating=False, **others: {
        "power_mw": 50.0 if calibrating else 30.0, "vce_max_v": 1.3})
    result = characterise.extracted_figures(core.SIZES, CORNER, "tia_core.spice", 8)
    assert (result["code"], result["spot_code"]) == (1, 2)
    assert result["zt_db"] == pytest.approx(59.9) and result["bw_ghz"] == 31.0
    assert result["replica_error_db"] == pytest.approx(0.15)
    assert result["zt_same_code_db"] == pytest.approx(60.6)
    assert replica_calls.count(1) == 1


def test_report_names_both_codes_of_the_extracted_column():
    rows = {"zt_db": 60.1, "bw_ghz": 31.0, "peaking_db": 1.0, "irn_pa": 18.0, "power_mw": 30.0,
            "vce_max_v": 1.3, "power_calibrating_mw": 57.0, "replica_error_db": 0.12}
    extracted = dict(rows, zt_db=59.93, code=9, spot_code=10, zt_same_code_db=59.5, replica_error_db=0.14)
    results = [{"corner": name, "code": 8, "hand": rows, "schematic": rows, "extracted": extracted}
               for name in ("tt", "slow_cold", "fast_hot", "passive_slow_hot", "passive_fast_cold")]
    text = characterise.report(results, extracted="tia_core.spice")
    assert "| tt | 8 | 60.10 | 59.50 | 9 | 10 | 59.93 | +0.140 | 31.0 | 31.0 |" in text
    assert "replica DC transimpedance" in text and "1 GHz transimpedance reaches" in text
