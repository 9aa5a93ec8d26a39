import math
import re

import numpy as np
import pytest

from kimtrimbias import ngspice
from kimtrimbias.hand import core, units
from kimtrimbias.hand.half import HandError

PASSING = {"tt_error": 0.001, "spread": 0.002, "match": -0.01, "headroom": 0.5}


def totals(scale=1.0, count=14, unit=100e-6):
    return {point: scale * count * unit for point in units.points()}


def margins(value=0.6):
    return {point: value for point in units.points()}


# UNIT STRINGS

@pytest.mark.parametrize("text, device, expected", [
    ("w=10u l=1u ng=2", "pmos", (10.0, 1.0, 2)),
    ("w=4u l=0.4u ng=1", "pmos", (4.0, 0.4, 1)),
    ("w=4u l=0.45u ng=2", "nmos", (4.0, 0.45, 2)),
    ("w=0.6u l=1u ng=2", "nmos", (0.6, 1.0, 2)),
])
def test_unit_parses(text, device, expected):
    assert units.parse(text, device) == expected


@pytest.mark.parametrize("text, device", [
    ("w=4u l=0.395u ng=1", "pmos"),
    ("w=4u l=0.4u ng=1", "nmos"),
    ("w=0.58u l=1u ng=2", "pmos"),
    ("w=10.5u l=1u ng=2", "nmos"),
    ("w=4u l=1u ng=0", "pmos"),
    ("w=4u l=1u", "pmos"),
    ("w=4 l=1u ng=1", "pmos"),
    ("l=1u w=4u ng=1", "pmos"),
    ("", "pmos"),
    (None, "pmos"),
    ("w=4u l=1u ng=1", "nfet"),
])
def test_garbled_or_illegal_unit_fails(text, device):
    with pytest.raises(HandError):
        units.parse(text, device)


def test_grid_keeps_the_kit_limits():
    for device in ("pmos", "nmos"):
        found = units.grid(device)
        assert units.TODAY in found
        for text in found:
            width, length, fingers = units.parse(text, device)
            assert length >= units.MINIMUM_LENGTH[device]


def test_unit_deck_refuses_a_garbled_unit():
    with pytest.raises(HandError):
        units.unit_deck("inject", "w=4u l=0.3u ng=1", ngspice.corner("tt"), 0.95)


# CAPACITANCE

def test_flat_capacitance_passes_at_the_edge():
    assert units.capacitance([10e-15, 10e-15, 10.49e-15]) == pytest.approx(10e-15)
    assert units.capacitance([10e-15, 10e-15, 9.51e-15]) == pytest.approx(10e-15)


@pytest.mark.parametrize("values", [
    [10e-15, 10e-15, 10.51e-15],
    [10e-15, 10e-15, 9.49e-15],
    [-1e-15, -1e-15, -1e-15],
    [10e-15, 10e-15],
    [10e-15, math.nan, 10e-15],
    [10e-15, "10e-15", 10e-15],
    None,
])
def test_capacitance_that_is_not_one_fails(values):
    with pytest.raises(HandError):
        units.capacitance(values)


# CURRENT FIGURES

def test_current_figures():
    found = totals()
    found[("fast_hot", 2.625)] *= 1.015
    found[("slow_cold", 2.375)] *= 0.99
    low = margins()
    low[("passive_slow_hot", 2.375)] = 0.3
    figures = units.current_figures(found, low, 14)
    assert figures["tt_error"] == pytest.approx(0.0)
    assert figures["spread"] == pytest.approx(0.025)
    assert figures["end_spread"] == pytest.approx(0.015)
    assert figures["match"] == pytest.approx(0.015)
    assert figures["match_at"] == ("fast_hot", 2.625)
    assert figures["headroom"] == pytest.approx(0.3)
    assert figures["headroom_at"] == ("passive_slow_hot", 2.375)


def test_worst_match_in_both_orders():
    for first, second in ((1.01, 0.97), (0.97, 1.01)):
        found = totals()
        found[("fast_hot", 2.375)] *= first
        found[("slow_cold", 2.625)] *= second
        figures = units.current_figures(found, margins(), 14)
        assert figures["match"] == pytest.approx(-0.03)
        assert figures["match_at"] == (("fast_hot", 2.375) if first == 0.97 else ("slow_cold", 2.625))


def test_least_headroom_in_both_orders():
    for first, second in ((0.3, 0.25), (0.25, 0.3)):
        low = margins()
        low[("tt", 2.375)], low[("fast_hot", 2.625)] = first, second
        figures = units.current_figures(totals(), low, 14)
        assert figures["headroom"] == pytest.approx(0.25)
        assert figures["headroom_at"] == (("tt", 2.375) if first == 0.25 else ("fast_hot", 2.625))


@pytest.mark.parametrize("change", ["missing", "nan", "text", "zero"])
def test_missing_or_garbled_current_fails(change):
    found = totals()
    point = ("passive_fast_cold", 2.625)
    if change == "missing":
        del found[point]
    else:
        found[point] = {"nan": math.nan, "text": "1.4e-3", "zero": 0.0}[change]
    with pytest.raises(HandError):
        units.current_figures(found, margins(), 14)


def test_missing_headroom_fails():
    low = margins()
    del low[("tt", 2.625)]
    with pytest.raises(HandError):
        units.current_figures(totals(), low, 14)


def spread_totals(high, low, count=14, unit=100e-6):
    found = totals(count=count, unit=unit)
    found[("fast_hot", 2.625)] = count * unit * (1 + high)
    found[("passive_fast_cold", 2.375)] = count * unit * (1 - low)
    return found


@pytest.mark.parametrize("high, low", [(0.0100, 0.0099), (0.0099, 0.0100)])
def test_spread_just_past_two_percent_fails(high, low):
    figures = units.current_figures(spread_totals(high, low), margins(), 14)
    assert figures["spread"] == pytest.approx(0.0199)
    assert units.current_misses(figures) == []
    figures = units.current_figures(spread_totals(high + 0.0002, low), margins(), 14)
    assert figures["spread"] == pytest.approx(0.0201)
    assert units.current_misses(figures) == ["spread 2.01% over 2%"]


def test_spread_of_the_sinks_just_past_two_percent_fails():
    inside = units.current_figures(spread_totals(0.0099, 0.0100, count=6), margins(), 6)
    outside = units.current_figures(spread_totals(0.0101, 0.0100, count=6), margins(), 6)
    assert list(units.limit_misses(inside)) == []
    assert list(units.limit_misses(outside)) == ["spread"]


# LIMITS

def test_passing_figures_miss_nothing():
    assert units.current_misses(PASSING) == []
    assert units.current_misses(dict(PASSING, spread=units.SPREAD_TOLERANCE)) == []


def test_spread_limit_is_two_percent_of_the_units():
    assert units.SPREAD_TOLERANCE == 0.02


@pytest.mark.parametrize("key, inside, outside, limit", [
    ("tt_error", 0.0199, 0.0201, "total"),
    ("tt_error", -0.0199, -0.0201, "total"),
    ("match", 0.0199, 0.0201, "match"),
    ("match", -0.0199, -0.0201, "match"),
    ("headroom", 0.2001, 0.1999, "headroom"),
    ("spread", 0.0199, 0.0201, "spread"),
])
def test_just_past_each_limit_fails(key, inside, outside, limit):
    assert units.limit_misses(dict(PASSING, **{key: inside})) == {}
    assert list(units.limit_misses(dict(PASSING, **{key: outside}))) == [limit]


@pytest.mark.parametrize("figures", [
    {key: value for key, value in PASSING.items() if key != "match"},
    {key: value for key, value in PASSING.items() if key != "spread"},
    dict(PASSING, headroom=math.nan),
    dict(PASSING, spread="0.002"),
    dict(PASSING, spread=math.inf),
    dict(PASSING, spread=None),
    dict(PASSING, spread=True),
    dict(PASSING, spread=-0.001),
    None,
    [0.001, 0.002, -0.01, 0.5],
])
def test_missing_or_garbled_figure_fails(figures):
    with pytest.raises(HandError):
        units.limit_misses(figures)


def test_noise_just_past_the_allowance_fails():
    today = {"tt": {"irn_pa": 18.0}, "slow_cold": {"irn_pa": 16.5}}
    inside = {"tt": {"irn_band_pa": 18.19}, "slow_cold": {"irn_band_pa": 16.69}}
    assert units.noise_misses(inside, today) == []
    outside = {"tt": {"irn_band_pa": 18.21}, "slow_cold": {"irn_band_pa": 16.5}}
    assert units.noise_misses(outside, today) == ["noise at tt +0.21 pA/rtHz"]


def test_noise_reads_the_average_to_todays_bandwidth():
    today = {"tt": {"irn_pa": 18.0}, "slow_cold": {"irn_pa": 16.5}}
    wider = {"tt": {"irn_pa": 18.7, "irn_band_pa": 18.1}, "slow_cold": {"irn_pa": 17.1, "irn_band_pa": 16.6}}
    assert units.noise_misses(wider, today) == []
    noisier = {"tt": {"irn_pa": 18.1, "irn_band_pa": 18.3}, "slow_cold": {"irn_pa": 16.5, "irn_band_pa": 16.5}}
    assert units.noise_misses(noisier, today) == ["noise at tt +0.30 pA/rtHz"]


def test_noise_without_a_band_figure_is_a_miss():
    today = {"tt": {"irn_pa": 18.0}, "slow_cold": {"irn_pa": 16.5}}
    short = {"tt": {"irn_band_pa": None, "band_error": "noise spectrum ends at 30.00 GHz, short of 31.50 GHz"},
             "slow_cold": {"irn_band_pa": 16.5}}
    assert units.noise_misses(short, today) == ["noise at tt: noise spectrum ends at 30.00 GHz, short of 31.50 GHz"]


@pytest.mark.parametrize("candidate", [
    {"tt": {"irn_band_pa": 18.0}},
    {"tt": {"irn_band_pa": 18.0}, "slow_cold": {}},
    {"tt": {"irn_band_pa": 18.0}, "slow_cold": {"irn_band_pa": math.inf}},
    {"tt": {"irn_band_pa": 18.0}, "slow_cold": {"irn_band_pa": None}},
])
def test_missing_noise_fails(candidate):
    with pytest.raises(HandError):
        units.noise_misses(candidate, {"tt": {"irn_pa": 18.0}, "slow_cold": {"irn_pa": 16.5}})


def spectrum(stop, step=1e7, level=16e-12, slope=0.0):
    grid = [step * index for index in range(1, int(stop // step) + 1)]
    return grid, [level * (1 + slope * frequency / 1e10) for frequency in grid]


def test_band_noise_averages_to_the_band():
    grid, density = spectrum(40e9, slope=0.2)
    inside = [value for frequency, value in zip(grid, density) if frequency <= 30e9]
    expected = math.sqrt(sum(value ** 2 for value in inside) / len(inside)) * 1e12
    assert units.band_noise((grid, density), 30e9) == pytest.approx(expected)
    assert units.band_noise((grid, density), 30e9) < units.band_noise((grid, density), 35e9)


def test_band_noise_at_the_end_of_its_grid():
    assert units.band_noise(spectrum(30e9), 30.005e9) == pytest.approx(16.0)
    with pytest.raises(HandError, match="short of"):
        units.band_noise(spectrum(30e9), 30.011e9)


@pytest.mark.parametrize("found", [
    None,
    ([1e7, 2e7],),
    ([1e7, 2e7], [1e-11]),
    ([1e7], [1e-11]),
    ([1e7, 2e7], [1e-11, math.nan]),
    ([1e7, "2e7"], [1e-11, 1e-11]),
])
def test_garbled_noise_spectrum_fails(found):
    with pytest.raises(HandError):
        units.band_noise(found, 1.5e7)


def band_stage(today_stop, candidate_stop):
    today = {"bw_ghz": 31.5, "noise": spectrum(today_stop)}
    return {"today": {"bench": {"tt": dict(today), "slow_cold": dict(today)}},
            "pick": {"bench": {"tt": {"bw_ghz": 33.3, "noise": spectrum(candidate_stop)}}}}


def test_band_figures_take_todays_bandwidth_at_each_corner():
    stage = band_stage(36.2e9, 38.3e9)
    units.band_figures(stage)
    assert stage["pick"]["bench"]["tt"]["irn_band_pa"] == pytest.approx(16.0)
    assert stage["today"]["bench"]["slow_cold"]["irn_band_pa"] == pytest.approx(16.0)


def test_band_figures_without_a_spectrum_that_reaches_today_have_none():
    stage = band_stage(36.2e9, 30e9)
    units.band_figures(stage)
    assert stage["pick"]["bench"]["tt"]["irn_band_pa"] is None
    assert "short of" in stage["pick"]["bench"]["tt"]["band_error"]
    del stage["today"]["bench"]["slow_cold"]
    stage["pick"]["bench"]["slow_cold"] = {"bw_ghz": 30.0, "noise": spectrum(35e9)}
    units.band_figures(stage)
    assert stage["pick"]["bench"]["slow_cold"]["irn_band_pa"] is None
    assert "no bench at slow_cold" in stage["pick"]["bench"]["slow_cold"]["band_error"]


def test_bench_point_gives_the_figures_of_core_characterise(monkeypatch):
    frequency = np.logspace(7, math.log10(2e11), 500)
    zd = 1000 / (1 + 1j * frequency / 32e9)
    stops = []

    def noise(sizes, corner, code, stop, *arguments, **options):
        stops.append(stop)
        grid, density = spectrum(stop, slope=0.3)
        return np.array(grid), np.array(density)

    monkeypatch.setattr(core, "response", lambda *arguments, **options: (frequency, zd))
    monkeypatch.setattr(core, "noise", noise)
    monkeypatch.setattr(core, "operating", lambda sizes, corner, code: {"power_mw": 29.0, "vce_max_v": 1.28})
    found = units.bench_point(ngspice.corner("tt"), 8)
    expected = core.characterise(core.SIZES, ngspice.corner("tt"), 8)
    for key in ("zt_db", "bw_ghz", "peaking_db", "irn_pa"):
        assert found[key] == pytest.approx(expected[key], rel=1e-9)
    assert stops[0] == pytest.approx(units.NOISE_REACH * stops[1])
    assert max(found["noise"][0]) > 1.1 * found["bw_ghz"] * 1e9
    assert found["power_mw"] == 29.0 and found["code"] == 8


# CHOICE

def test_best_takes_the_least_capacitance_on_y_in_both_orders():
    first = {"misses": [], "y_ff": 18.0, "out_ff": 30.0}
    second = {"misses": [], "y_ff": 24.0, "out_ff": 12.0}
    assert units.best({"a": first, "b": second}) == "a"
    assert units.best({"a": second, "b": first}) == "b"


def test_best_breaks_a_tie_on_y_by_the_outputs_in_both_orders():
    first = {"misses": [], "y_ff": 18.0, "out_ff": 12.0}
    second = {"misses": [], "y_ff": 18.0, "out_ff": 30.0}
    assert units.best({"a": first, "b": second}) == "a"
    assert units.best({"a": second, "b": first}) == "b"


def test_best_skips_a_candidate_with_a_miss():
    failing = {"misses": ["inject_p spread 2.01% over 2%"], "y_ff": 10.0, "out_ff": 12.0}
    today = {"misses": [], "y_ff": 44.0, "out_ff": 30.0}
    assert units.best({"small": failing, "today": today}) == "today"
    assert units.best({"today": today, "small": failing}) == "today"


@pytest.mark.parametrize("candidates", [
    {},
    None,
    {"a": {"misses": ["noise at tt +0.30 pA/rtHz"], "y_ff": 10.0, "out_ff": 12.0}},
    {"a": {"y_ff": 10.0, "out_ff": 12.0}},
    {"a": {"misses": [], "y_ff": math.nan, "out_ff": 12.0}},
    {"a": {"misses": [], "y_ff": 10.0}},
])
def test_choice_without_a_passing_candidate_or_with_garbled_figures_fails(candidates):
    with pytest.raises(HandError):
        units.best(candidates)


def screened(unit, group_ff, **changes):
    return dict(PASSING, unit=unit, group_ff=group_ff, **changes)


def test_ranked_orders_by_group_capacitance_in_both_orders():
    today = screened(units.TODAY, 44.0, spread=0.003)
    small, smaller = screened("w=4u l=0.4u ng=2", 18.0), screened("w=2u l=0.4u ng=1", 10.0, spread=0.0199)
    for order in ([small, smaller], [smaller, small]):
        found = units.ranked([today, *order], today)
        assert [figures["unit"] for figures in found] == ["w=2u l=0.4u ng=1", "w=4u l=0.4u ng=2"]
        assert found[0]["limits"] == [] and found[1]["limits"] == []


def test_ranked_drops_a_spread_just_past_the_limit_in_both_orders():
    today = screened(units.TODAY, 44.0, spread=0.003)
    inside, outside = screened("w=4u l=0.4u ng=2", 18.0, spread=0.0199), screened("w=2u l=0.4u ng=1", 10.0,
                                                                                    spread=0.0201)
    for order in ([inside, outside], [outside, inside]):
        found = units.ranked([today, *order], today)
        assert [figures["unit"] for figures in found] == ["w=4u l=0.4u ng=2"]
        assert outside["limits"] == ["spread"] and outside["misses"] == ["spread 2.01% over 2%"]


def test_ranked_drops_other_misses_larger_units_and_failed_runs():
    today = screened(units.TODAY, 44.0, spread=0.003)
    found = units.ranked([today, screened("w=3u l=0.4u ng=2", 14.0, match=-0.0201),
                          screened("w=10u l=1.5u ng=2", 45.0),
                          {"unit": "w=1u l=2u ng=2", "error": "drain capacitance moves"}], today)
    assert found == []


# CANDIDATES

RANKED_INJECTS = ["w=2u l=0.4u ng=2", "w=2u l=0.4u ng=1", "w=3u l=0.4u ng=2", "w=3u l=0.6u ng=2",
                  "w=4u l=0.4u ng=2"]
RANKED_SINKS = ["w=4u l=0.45u ng=2", "w=4u l=0.45u ng=1", "w=6u l=0.45u ng=2"]


def test_candidates_hold_the_pick_and_its_injection_with_todays_sinks():
    pairs = units.candidate_pairs(RANKED_INJECTS, RANKED_SINKS)
    assert pairs["today"] == (units.TODAY, units.TODAY)
    assert pairs["pick"] == ("w=4u l=0.4u ng=2", "w=4u l=0.45u ng=2")
    assert pairs["pick, today's sinks"] == ("w=4u l=0.4u ng=2", units.TODAY)


def test_candidates_pair_every_ranked_injection_with_every_ranked_sink():
    pairs = units.candidate_pairs(RANKED_INJECTS, RANKED_SINKS)
    crossed = {name: pair for name, pair in pairs.items() if name.startswith("I")}
    assert len(crossed) == units.INJECT_RANKS * (units.SINK_RANKS + 1)
    assert crossed["I1 S1"] == ("w=2u l=0.4u ng=2", "w=4u l=0.45u ng=2")
    assert crossed["I4 S2"] == ("w=3u l=0.6u ng=2", "w=4u l=0.45u ng=1")
    assert crossed["I3 ST"] == ("w=3u l=0.4u ng=2", units.TODAY)
    assert len(set(pairs.values())) == len(pairs)


def test_candidates_run_a_ranked_pick_once():
    pairs = units.candidate_pairs(["w=4u l=0.4u ng=2"], ["w=4u l=0.45u ng=2"])
    assert list(pairs) == ["today", "pick", "pick, today's sinks"]


def test_candidates_without_ranked_units_pair_todays_unit():
    pairs = units.candidate_pairs(["w=2u l=0.4u ng=2"], [])
    assert list(pairs) == ["today", "pick", "pick, today's sinks", "I1 ST"]
    assert pairs["I1 ST"] == ("w=2u l=0.4u ng=2", units.TODAY)
    pairs = units.candidate_pairs([], ["w=4u l=0.45u ng=1"])
    assert list(pairs) == ["today", "pick", "pick, today's sinks", "IT S1"]


@pytest.mark.parametrize("injects, sinks", [
    (None, RANKED_SINKS),
    (RANKED_INJECTS, "w=4u l=0.45u ng=2"),
    (["w=2u l=0.3u ng=2"], RANKED_SINKS),
    (RANKED_INJECTS, ["w=4u l=0.4u ng=2"]),
    ([None], RANKED_SINKS),
])
def test_candidates_from_garbled_units_fail(injects, sinks):
    with pytest.raises(HandError):
        units.candidate_pairs(injects, sinks)


def test_garbled_pick_fails(monkeypatch):
    monkeypatch.setattr(units, "PICK", ("w=4u l=0.4u ng=2", "w=4u l=0.4u ng=2"))
    with pytest.raises(HandError):
        units.candidate_pairs(RANKED_INJECTS, RANKED_SINKS)


# JOBS

def test_failed_point_comes_back_as_its_error(monkeypatch):
    def broken(*arguments):
        raise ngspice.SimulationError("no start converged")
    monkeypatch.setattr(units, "unit_point", broken)
    job = ("unit", units.TODAY, units.TODAY, ("inject", units.TODAY, "tt", 2.5, 0.95))
    key, result = units.run_job(job)
    assert key == job and "no start converged" in result["error"]
    with pytest.raises(HandError, match="no start converged"):
        units.entry({job: result}, job)


def test_unknown_job_kind_comes_back_as_its_error():
    job, result = units.run_job(("sweep", units.TODAY, units.TODAY, ()))
    assert "no job kind" in result["error"]


def test_missing_result_fails():
    with pytest.raises(HandError, match="no result"):
        units.entry({}, ("trim", units.TODAY, units.TODAY, ("tt",)))


@pytest.mark.parametrize("workers", [0, 4, 2.0, None])
def test_workers_outside_one_to_three_fail(workers):
    with pytest.raises(HandError):
        units.run_jobs([], workers)


# UNIT BENCH

def test_unit_bench_of_todays_sink():
    found = units.unit_point("sink", units.TODAY, ngspice.corner("tt"), 0.92)
    group, one = units.capacitance(found["c_group"]), units.capacitance(found["c_one"])
    assert group == pytest.approx(6 * one, rel=0.01)
    assert 1e-15 < one < 20e-15
    assert found["total"] == pytest.approx(600e-6, rel=0.02)
    assert found["margin"] > units.HEADROOM_MARGIN


# BENCH STATE

def fake_git(status):
    def run(root, *arguments):
        return "0cded98\n" if arguments[0] == "rev-parse" else status
    return run


def test_bench_state_names_a_commit():
    assert re.fullmatch(r"(commit [0-9a-f]{7,40}|the working tree on top of commit [0-9a-f]{7,40}, with .+)",
                        units.bench_state())


def test_bench_state_of_a_clean_tree_is_its_commit(monkeypatch):
    monkeypatch.setattr(units, "git", fake_git(""))
    assert units.bench_state() == "commit 0cded98"


def test_bench_state_names_changed_and_new_files(monkeypatch):
    monkeypatch.setattr(units, "git", fake_git(" M kimtrimbias/hand/core.py\nM  kimtrimbias/hand/characterise.py\n"
                                                "?? kimtrimbias/hand/budget.py\n?? kimtrimbias/hand/budget.toml\n"))
    assert units.bench_state() == (
        "the working tree on top of commit 0cded98, with uncommitted changes to kimtrimbias/hand/core.py and "
        "kimtrimbias/hand/characterise.py, and with the new files kimtrimbias/hand/budget.py and "
        "kimtrimbias/hand/budget.toml, which no commit holds yet")


def test_bench_state_with_a_changed_file_alone(monkeypatch):
    monkeypatch.setattr(units, "git", fake_git(" M kimtrimbias/hand/core.py\n"))
    assert units.bench_state() == ("the working tree on top of commit 0cded98, with uncommitted changes to "
                                   "kimtrimbias/hand/core.py")


def test_bench_state_asks_git_about_the_files_given(monkeypatch):
    asked = []

    def run(root, *arguments):
        asked.append(arguments)
        return "0cded98\n" if arguments[0] == "rev-parse" else " M kimtrimbias/hand/trim.py\n"
    monkeypatch.setattr(units, "git", run)
    state = units.bench_state(files=units.BENCH_FILES + ("kimtrimbias/hand/trim.py",))
    assert state.endswith("uncommitted changes to kimtrimbias/hand/trim.py")
    assert asked[-1][-1] == "kimtrimbias/hand/trim.py"


def test_bench_state_from_a_garbled_status_fails(monkeypatch):
    monkeypatch.setattr(units, "git", fake_git("Mkimtrimbias/hand/core.py\n"))
    with pytest.raises(HandError, match="not 'XY path'"):
        units.bench_state()


def test_bench_state_from_a_garbled_commit_fails(monkeypatch):
    monkeypatch.setattr(units, "git", lambda root, *arguments: "fatal: not a commit\n")
    with pytest.raises(HandError, match="no commit"):
        units.bench_state()


def test_bench_state_without_git_fails(monkeypatch):
    def missing(*arguments, **options):
        raise FileNotFoundError("git")
    monkeypatch.setattr(units.subprocess, "run", missing)
    with pytest.raises(HandError, match="no commit"):
        units.bench_state()


def test_bench_state_outside_a_repository_fails(tmp_path):
    with pytest.raises(HandError, match="no commit"):
        units.bench_state(tmp_path)


def test_moved_names_the_files_that_changed():
    before = units.bench_digest()
    assert units.moved(before, dict(before)) == []
    after = dict(before, **{"kimtrimbias/hand/core.py": "0" * 64})
    assert units.moved(before, after) == ["kimtrimbias/hand/core.py"]
    assert units.moved(after, before) == ["kimtrimbias/hand/core.py"]


@pytest.mark.parametrize("after", [None, {}, {"kimtrimbias/hand/core.py": "0" * 64}])
def test_moved_with_a_garbled_digest_fails(after):
    with pytest.raises(HandError):
        units.moved(units.bench_digest(), after)


# REPORT

def candidate(inject, sink, y_ff, out_ff, misses, peaking):
    capacitance = {(group, corner): {"one_ff": value / count, "group_ff": value}
                   for group, value, count in (("inject", y_ff, 14), ("sink", out_ff, 6))
                   for corner in units.BENCH_CORNERS}
    bench = {"code": 8, "zt_db": 60.0, "bw_ghz": 31.0, "peaking_db": peaking, "irn_pa": 16.5, "power_mw": 29.0,
             "vce_max_v": 1.29}
    current = {f"{group}_{tag}": dict(PASSING, total_tt_ma=1.4, spread=0.0155) for group in units.GROUPS
               for tag in ("p", "n")}
    return {"inject": inject, "sink": sink, "y_ff": y_ff, "out_ff": out_ff, "misses": misses,
            "capacitance": capacitance, "bench": {corner: bench for corner in units.BENCH_CORNERS},
            "current": current}


def synthetic(choice, misses, moved=()):
    today = screened(units.TODAY, 44.0, spread=0.0029, end_spread=0.0005, one_slow_cold=3.2e-15, total_tt_ma=1.4,
                     match_at=("tt", 2.375), headroom_at=("fast_hot", 2.375), vgs_slow_cold=1.5)
    small = dict(today, unit="w=4u l=0.4u ng=2", group_ff=18.4, spread=0.0155, end_spread=0.0057)
    screen = {}
    for group in units.GROUPS:
        screen[group] = {"all": [dict(today), dict(small)], "today": today}
        screen[group]["ranked"] = units.ranked(screen[group]["all"], screen[group]["all"][0])
    candidates = {"today": (units.TODAY, units.TODAY), "pick": units.PICK}
    stage = {"today": candidate(units.TODAY, units.TODAY, 44.5, 30.0, [], 0.51),
             "pick": candidate(*units.PICK, 18.4, 12.0, misses, 0.0), "choice": choice}
    stage["pick"]["bench"] = {corner: dict(bench, irn_pa=16.4) for corner, bench in stage["pick"]["bench"].items()}
    return {"bench": "commit 0cded98", "moved": list(moved), "cf_ff": 8.5, "workers": 3, "minutes": 14.2,
            "codes": {"tt": 8, "slow_cold": 5}, "screen": screen, "candidates": candidates, "core": stage}


def test_report_keeps_todays_units_and_lists_the_misses():
    text = units.report(synthetic("today", ["inject_p spread 2.01% over 2%", "noise at tt +0.30 pA/rtHz"]))
    assert text.startswith("# Bias units of the injection and the sinks\n")
    assert f"generated by `{units.COMMAND}`" in text and "The core bench is commit 0cded98." in text
    assert "| injection | 14 | `w=10u l=1u ng=2` | `INJECT` |" in text
    assert "No candidate with less drain capacitance than today's units keeps every limit" in text
    assert ("- pick (`w=4u l=0.4u ng=2` and `w=4u l=0.45u ng=2`): inject_p spread 2.01% over 2%; "
            "noise at tt +0.30 pA/rtHz") in text
    assert "The library cells `hv_mirror_pmos`" not in text


def test_report_of_a_new_choice():
    text = units.report(synthetic("pick", []))
    assert "| injection | 14 | `w=4u l=0.4u ng=2` | `INJECT` |" in text
    assert "| sinks | 6 | `w=4u l=0.45u ng=2` | `SINK` |" in text
    assert "We take the units of candidate pick." in text and "0.51 to 0.00 dB" in text
    assert "from 16.50 to 16.40 pA/rtHz" in text
    assert "| Y, each half | 14 | 44.5 | 18.4 | 44.5 | 18.4 |" in text
    assert "| each output | 6 | 30.0 | 12.0 | 30.0 | 12.0 |" in text
    assert "The library cells `hv_mirror_pmos` and `hv_mirror_nmos` draw the chosen units" in text
    assert "miss these limits" not in text


def test_report_states_the_spread_limit_and_its_reason():
    text = units.report(synthetic("pick", []))
    assert "at most 2% of the units at 100 uA" in text
    assert "The spread is held to 2% of the nominal total" in text
    assert "absorbed by the trim and moves no row of the specification" in text
    assert "no worse than today" not in text and "no larger than with today's" not in text


def test_report_names_the_bench_it_ran():
    result = synthetic("pick", [])
    result["bench"] = ("the working tree on top of commit 0cded98, with uncommitted changes to "
                       "kimtrimbias/hand/core.py")
    text = units.report(result)
    assert ("The core bench is the working tree on top of commit 0cded98, with uncommitted changes to "
            "kimtrimbias/hand/core.py. It carries the wiring budget") in text
    assert "ran with Cf of 8.5 fF" in text and "on 3 workers" in text and "in 14 minutes" in text
    assert "changed on disk" not in text


def test_report_names_bench_files_that_moved_during_the_run():
    text = units.report(synthetic("pick", [], moved=["kimtrimbias/hand/core.py", "signoff/tia.limits.toml"]))
    assert "kimtrimbias/hand/core.py changed on disk while the study ran. The study had loaded them" in text
    assert "signoff/tia.limits.toml changed on disk while the study ran, and the study reads it" in text


def test_report_lists_spreads_and_a_missing_bench_point():
    result = synthetic("today", ["core bench at slow_cold: no start converged"])
    del result["core"]["pick"]["bench"]["slow_cold"]
    text = units.report(result)
    assert ("| pick | `w=4u l=0.4u ng=2` | `w=4u l=0.45u ng=2` | 18.4 | 12.0 | 1.55 | 1.55 "
            "| core bench at slow_cold: no start converged |") in text
    assert "| pick | slow_cold | no result | | | | | | | | |" in text
    assert "| pick | tt | 8 | 60.00 | 31.0 | 0.00 | 16.40 | -0.10 | no figure | 29.0 | 1.290 |" in text


def test_job_puts_the_core_units_back(monkeypatch):
    seen = []
    monkeypatch.setattr(units, "unit_point", lambda *arguments: seen.append((core.INJECT, core.SINK)) or {})
    kept = core.INJECT, core.SINK
    units.run_job(("unit", "w=4u l=0.4u ng=2", "w=4u l=0.45u ng=2", ("inject", units.TODAY, "tt", 2.5, 0.95)))
    assert seen == [("w=4u l=0.4u ng=2", "w=4u l=0.45u ng=2")]
    assert (core.INJECT, core.SINK) == kept


@pytest.mark.parametrize("unit, missed", [
    ("w=4u l=0.4u ng=2", False),
    ("w=2u l=0.4u ng=1", False),
    ("w=3.9u l=0.4u ng=2", True),
    ("w=2u l=0.4u ng=2", True),
])
def test_finger_just_under_the_mirror_bus_width_misses(unit, missed):
    assert bool(units.finger_misses(unit)) == missed


@pytest.mark.parametrize("unit", [None, "w=2u l=0.4u", "w=2u l=0.4u ng=0", "2u 0.4u 1"])
def test_garbled_unit_fails_the_finger_limit(unit):
    with pytest.raises(HandError):
        units.finger_misses(unit)


def test_ranking_leaves_out_a_narrow_finger():
    figures = {"tt_error": 0.0, "spread": 0.01, "match": 0.01, "headroom": 0.6, "group_ff": 10.0}
    today = {"group_ff": 44.5}
    narrow = dict(figures, unit="w=2u l=0.4u ng=2")
    wide = dict(figures, unit="w=2u l=0.4u ng=1", group_ff=13.4)
    assert [found["unit"] for found in units.ranked([narrow, wide], today)] == ["w=2u l=0.4u ng=1"]
    assert narrow["misses"] == ["fingers of 1 um under 2 um"]
