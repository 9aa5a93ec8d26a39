import math

import pytest

from kimtrimbias import ngspice
from kimtrimbias.hand import budget, characterise, core
from kimtrimbias.hand.half import HandError

SCHEMATIC = characterise.SCHEMATIC


def write(tmp_path, text):
    path = tmp_path / "budget.toml"
    path.write_text(text)
    return path


def table(capacitance=None, resistance=None):
    capacitance = dict({"x": 8, "y": 15, "gain": 6, "input": 5, "output": 4}, **(capacitance or {}))
    resistance = dict({"q2_emitter": 1, "q1_emitter": 5, "rf_gain": 5, "rf_input": 5}, **(resistance or {}))
    lines = ["[capacitance]"] + [f"{key} = {value}" for key, value in capacitance.items() if value is not None]
    lines += ["[resistance]"] + [f"{key} = {value}" for key, value in resistance.items() if value is not None]
    return "\n".join(lines) + "\n"


# TABLE

def test_package_budget_reads_against_the_schematic():
    found = budget.load(schematic=SCHEMATIC)
    assert set(found.capacitance) == set(budget.CAPACITANCE)
    assert set(found.resistance) == set(budget.RESISTANCE)
    assert found.farads("y") == pytest.approx(core.WIRING.farads("y"))


def test_values_come_in_farads_and_ohms(tmp_path):
    found = budget.load(write(tmp_path, table({"y": 12.5}, {"q2_emitter": 0.75})))
    assert found.farads("y") == pytest.approx(12.5e-15)
    assert found.ohms("q2_emitter") == pytest.approx(0.75)


@pytest.mark.parametrize("text, message", [
    (table({"y": None}), "no value for y"),
    (table(resistance={"rf_input": None}), "no value for rf_input"),
    (table({"x": -0.1}), "negative"),
    (table(resistance={"q1_emitter": -1}), "negative"),
    (table({"gain": '"six"'}), "not a number"),
    (table({"gain": "true"}), "not a number"),
    (table({"z": 3}), "no node of the budget"),
    (table() + "[other]\nx = 1\n", "unknown table"),
    ("[capacitance]\nx = 8\n", "no value"),
    ("x = = 1\n", "not readable"),
])
def test_broken_budget_fails(tmp_path, text, message):
    with pytest.raises(HandError, match=message):
        budget.load(write(tmp_path, text))


def test_missing_budget_fails(tmp_path):
    with pytest.raises(HandError, match="no wiring budget"):
        budget.load(tmp_path / "absent.toml")


def test_zero_is_allowed_and_just_below_is_not(tmp_path):
    assert budget.load(write(tmp_path, table({"output": 0}))).farads("output") == 0
    with pytest.raises(HandError, match="negative"):
        budget.load(write(tmp_path, table({"output": -1e-9})))


@pytest.mark.parametrize("old, new, message", [
    (" XP ", " XPP ", "node XP"),
    ("XRFN ", "XRFQ ", "device XRFN"),
    ("XQ2RP_", "XQ9RP_", "device XQ2RP"),
])
def test_node_not_in_the_schematic_fails(tmp_path, old, new, message):
    text = SCHEMATIC.read_text()
    assert old in text
    copy = tmp_path / "tia_core.spice"
    copy.write_text(text.replace(old, new))
    with pytest.raises(HandError, match=message):
        budget.load(schematic=copy)


# BENCH LINES

def test_apply_cuts_every_series_resistor_in():
    lines = core.core(core.SIZES)
    changed, added = budget.apply(lines, core.WIRING, "0")
    text = "\n".join(changed)
    assert "xq2p_0 yp xp bq2ep 0" in text and "xq2p_1 yp xp bq2ep 0" in text
    assert "xq1p c1p inp bq1ep 0" in text
    assert "xrfp brfgp brfip 0 rppd" in text
    assert f"rbq2emitterp bq2ep 0 {core.WIRING.ohms('q2_emitter'):g}" in added
    assert f"rbrfinputrn brfirn rinn {core.WIRING.ohms('rf_input'):g}" in added
    assert sum(line.startswith("cb") for line in added) == 5 * len(budget.HALVES)
    assert len(changed) == len(lines)


def test_apply_leaves_a_zero_resistance_out():
    empty = budget.Budget({"y": 1e-15}, {"q2_emitter": 0.0})
    changed, added = budget.apply(core.core(core.SIZES), empty, "0")
    assert changed == core.core(core.SIZES)
    assert added == [f"cby{tag} y{tag} 0 1e-15" for tag in budget.HALVES]


def test_apply_without_the_device_fails():
    lines = [line for line in core.core(core.SIZES) if not line.startswith("xq1n ")]
    with pytest.raises(HandError, match="no XQ1N"):
        budget.apply(lines, core.WIRING, "0")


def test_schematic_bench_cuts_inside_the_subcircuit():
    lines = core.schematic_text(SCHEMATIC, core.WIRING)
    inside = lines[[index for index, line in enumerate(lines) if line.lower().startswith(".subckt tia_core")][0]:]
    end = next(index for index, line in enumerate(inside) if line.lower().startswith(".ends"))
    body = "\n".join(inside[:end]).lower()
    assert "xq2p_0 yp xp bq2ep vss" in body and f"rbq2emitterp bq2ep vss {core.WIRING.ohms('q2_emitter'):g}" in body
    assert f"cbgainrn grn vss {core.WIRING.farads('gain'):g}" in body


# MARGINS

def figures(**values):
    base = {"zt_db": 60.0, "bw_ghz": 31.0, "peaking_db": 1.0, "irn_pa": 18.0, "power_mw": 30.0, "vce_max_v": 1.3}
    return dict(base, **values)


def by_row(results):
    return {name: (value, corner, margin) for name, _, value, corner, margin in characterise.margins(results)}


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_margins_pick_the_worst_corner_in_either_order(first, second):
    results = {"a": figures(bw_ghz=32.0, power_mw=34.0, zt_db=59.7),
               "b": figures(bw_ghz=30.5, power_mw=31.0, zt_db=60.4)}
    rows = by_row([{"corner": name, "schematic": results[name]} for name in (first, second)])
    assert rows["bw"][1] == "b" and rows["bw"][2] == pytest.approx(0.5)
    assert rows["power"][1] == "a" and rows["power"][2] == pytest.approx(1.0)
    assert rows["zt_trim"][1] == "b" and rows["zt_trim"][2] == pytest.approx(0.1)


@pytest.mark.parametrize("key, value, row", [
    ("bw_ghz", 29.99, "bw"), ("peaking_db", 2.01, "peaking"), ("irn_pa", 20.01, "noise"),
    ("power_mw", 35.01, "power"), ("vce_max_v", 1.501, "vce"), ("zt_db", 60.51, "zt_trim"), ("zt_db", 59.49, "zt_trim"),
])
def test_a_figure_just_past_its_limit_shows_a_miss(key, value, row):
    rows = by_row([{"corner": "tt", "schematic": figures(**{key: value})}])
    assert rows[row][2] < 0
    assert "missed" in characterise.margin_table([{"corner": "tt", "schematic": figures(**{key: value})}])


def test_margins_without_a_figure_fail():
    broken = figures()
    del broken["irn_pa"]
    with pytest.raises(HandError, match="no irn_pa"):
        characterise.margins([{"corner": "tt", "schematic": broken}])


def test_margin_limits_come_from_the_specification():
    rows = {name: limit for name, limit, *_ in characterise.margins([{"corner": "tt", "schematic": figures()}])}
    assert rows["bw"] == f"at least {ngspice.spec('bw')['min']:g} GHz"
    assert math.isclose(float(rows["vce"].split()[2]), ngspice.spec("vce")["max"])
