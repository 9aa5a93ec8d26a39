import copy
import json
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kimtrimbias.generate import core_half, core_layout, core_plan
from kimtrimbias.layout.kit import LABEL_PURPOSE, LAYERS, METALS, PIN_PURPOSE

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "build" / "cells"
PORTS = "INP INN OUTP OUTN RINP RINN ROUTP ROUTN VCC VCCR VCAS VST VBP VBN VCASR VSTR VBNR VSS".split()
SUPPLIES = ("VSS", "VCC", "VCCR")
SLIVER = 5  # nm, the centring of a cell on the 5 nm grid
HALF = "tia_core_half"


@pytest.fixture(scope="module")
def layout():
    result = subprocess.run(["make", "-s", "build/cells/tia_core.gds"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    loaded = db.Layout()
    loaded.read(str(CELLS / "tia_core.gds"))
    return loaded


@pytest.fixture(scope="module")
def plan():
    return core_plan.plan()


def drawn_layers(loaded):
    """Every layer with shapes except the pin and label purposes."""
    return [index for index in loaded.layer_indexes()
            if loaded.get_info(index).datatype not in (PIN_PURPOSE, LABEL_PURPOSE)]


def texts(loaded, cell):
    """(text, metal, point) of every label in a cell, on any metal."""
    found = []
    for metal in METALS:
        index = loaded.find_layer(LAYERS[metal][0], LABEL_PURPOSE)
        if index is not None:
            found += [(shape.text.string, metal, db.Point(shape.text.x, shape.text.y))
                      for shape in cell.shapes(index).each() if shape.is_text()]
    return found


# SYMMETRY
# Each rppd of RF's and RE's size in the half cell, as the four placements put it in the top cell.

def rppd_size(loaded, cell):
    """(w, l) in nm of an rppd variant, from its PolyRes body."""
    body = db.Region(cell.begin_shapes_rec(loaded.layer(*LAYERS["PolyRes"]))).bbox()
    across = sorted((body.width(), body.height()))
    return across[0], across[1]


def bands(loaded, roles):
    """{(role, placement): (bottom, top)} of the rppd units of each role in the top cell, nm."""
    top = loaded.top_cell()
    half = loaded.cell(HALF)
    placements = [instance.trans for instance in top.each_inst() if instance.cell_index == half.cell_index()]
    found = {}
    for role in ("RF", "RE"):
        size = (round(roles[role]["w"] * 1e9), round(roles[role]["l"] * 1e9))
        units = [instance for instance in half.each_inst()
                 if instance.cell.basic_name() == "rppd" and rppd_size(loaded, instance.cell) == size]
        assert units, f"no rppd of {role}'s size in the half cell"
        for number, placement in enumerate(placements):
            boxes = [instance.bbox().transformed(placement) for instance in units]
            found[role, number] = (min(box.bottom for box in boxes), max(box.top for box in boxes))
    return found


def asymmetry(loaded, low, high, edit=None):
    top = loaded.top_cell()
    total = 0
    for index in drawn_layers(loaded):
        region = db.Region(top.begin_shapes_rec(index)).merged() & db.Region(db.Box(-10 ** 9, low, 10 ** 9, high))
        if edit is not None:
            region = edit(index, region)
        mirrored = region.transformed(db.Trans(db.Trans.M90))
        total += (region ^ mirrored).sized(-SLIVER).area()
    return total


def test_feedback_and_emitter_resistors_routed_mirror_symmetric(layout, plan):
    found = bands(layout, core_layout.roles_of(plan["devices"]))
    assert len(found) == 8
    # P and N share their bands, RP and RN theirs
    assert len(set(found.values())) == 4
    for (role, number), (low, high) in found.items():
        assert asymmetry(layout, low, high) == 0, (role, number)


def test_symmetry_check_sees_a_moved_wire(layout, plan):
    low, high = bands(layout, core_layout.roles_of(plan["devices"]))["RF", 0]
    metal2 = layout.find_layer(*LAYERS["Metal2"])

    def moved(index, region):
        if index != metal2:
            return region
        left = [polygon for polygon in region.each() if polygon.bbox().right < 0]
        assert left
        return (region - db.Region(left[0])) + db.Region(left[0].moved(200, 0))
    assert asymmetry(layout, low, high) == 0
    assert asymmetry(layout, low, high, moved) > 0


# PORTS

def test_every_port_labelled_on_metal_in_the_top_cell(layout):
    top = layout.top_cell()
    found = texts(layout, top)
    assert sorted({text for text, _, _ in found}) == sorted(PORTS)
    signals = sorted(text for text, _, _ in found if text not in SUPPLIES)
    assert signals == sorted(port for port in PORTS if port not in SUPPLIES)
    for text, metal, point in found:
        drawn = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS[metal])))
        pins = db.Region(top.shapes(layout.find_layer(LAYERS[metal][0], PIN_PURPOSE)))
        spot = db.Region(db.Box(point, point).enlarged(1))
        assert not drawn.interacting(spot).is_empty(), (text, metal)
        assert not pins.interacting(spot).is_empty(), (text, metal)


def test_supplies_labelled_on_both_sides(layout):
    top = layout.top_cell()
    for supply in SUPPLIES:
        spots = sorted((point.x, point.y) for text, _, point in texts(layout, top) if text == supply)
        assert any(x < 0 for x, _ in spots) and any(x > 0 for x, _ in spots), supply
        assert sorted((-x, y) for x, y in spots) == spots, supply


def test_no_labels_below_the_top_cell(layout):
    top = layout.top_cell()
    for child in top.each_child_cell():
        cell = layout.cell(child)
        for metal in METALS:
            for purpose in (PIN_PURPOSE, LABEL_PURPOSE):
                index = layout.find_layer(LAYERS[metal][0], purpose)
                if index is not None:
                    assert cell.shapes(index).is_empty(), (cell.name, metal, purpose)


# STRAPS

def test_straps_carry_the_plan_currents(layout, plan):
    straps = json.loads((CELLS / "tia_core.straps.json").read_text())["straps"]
    currents = core_layout.role_currents(plan)
    assert all(strap["current_ma"] > 0 for strap in straps)
    halves = {name.lower(): sorted(strap["name"].split("/", 1)[1] for strap in straps
                                   if strap["name"].startswith(f"{name.lower()}/")) for name in core_layout.HALVES}
    assert halves["p"] and all(names == halves["p"] for names in halves.values())
    for half in halves:
        rc = [strap for strap in straps if strap["name"] == f"{half}/rc_low_via1"]
        assert len(rc) == 1 and rc[0]["current_ma"] == pytest.approx(currents["RC"], abs=1e-5)
        assert rc[0]["current_ma"] > 3.0
    # N is P mirrored about the axis
    boxes = {strap["name"]: strap["box"] for strap in straps if "box" in strap}
    for name, box in boxes.items():
        if name.startswith("p/"):
            x1, y1, x2, y2 = boxes["n/" + name[2:]]
            assert [-x2, y1, -x1, y2] == pytest.approx(box, abs=1e-4), name


# SIZING OF CUTS AND LINES

@pytest.mark.parametrize("current, cuts", [(1.12, 1), (1.121, 2)])
def test_top_via_count_just_past_its_rating(current, cuts):
    assert core_half.cuts_needed("TopVia1", current) == cuts


# A Via1 box holds one cut from 0.29 um and two from 0.77 um.
@pytest.mark.parametrize("width, count", [(0.289, 0), (0.291, 1), (0.769, 1), (0.771, 2)])
def test_cuts_that_fit_a_box(width, count):
    assert core_half.fits("Via1", (0.0, 0.0, width, 0.3)) == count


@pytest.mark.parametrize("current, width", [(0.96, 0.6), (0.961, 0.7)])
def test_line_width_just_past_its_rating(current, width):
    assert core_half.width_for("Metal2", current) == width


@pytest.mark.parametrize("current, refused", [(0.32, False), (0.321, True)])
def test_via_refuses_too_few_cuts(current, refused):
    loaded = db.Layout()
    half = core_half.Half(loaded, "half", {}, {})
    if refused:
        with pytest.raises(core_half.HalfError, match="too few"):
            half.via("one", "Via1", (0.0, 0.0, 0.3, 0.3), current)
    else:
        half.via("one", "Via1", (0.0, 0.0, 0.3, 0.3), current)
        assert half.straps[0]["current_ma"] == current


# ROLES OF THE SCHEMATIC

def devices_without(plan, role):
    return [device for device in plan["devices"] if core_layout.NAME.match(device["name"])["role"] != role]


def resized(plan, name, **params):
    devices = copy.deepcopy(plan["devices"])
    (device,) = [device for device in devices if device["name"] == name]
    device["params"].update(params)
    return devices


def test_roles_of_the_schematic(plan):
    roles = core_layout.roles_of(plan["devices"])
    assert roles["Q2"] == {"nx": 2, "count": 2}
    assert roles["MI"] == {"w": 2e-06, "l": 4e-07, "ng": 1, "count": 14}
    assert roles["MS"]["count"] == 6
    assert roles["RF"]["l"] == pytest.approx(4.705e-6)


@pytest.mark.parametrize("device, message", [
    ({"name": "XQ6P", "model": "npn13g2", "nodes": ["YP", "XP", "VSS", "VSS"], "params": {"nx": 2.0}},
     "draws no npn13g2 as Q6"),
    ({"name": "XRFP", "model": "cap_cmim", "nodes": ["GP", "INP"], "params": {"w": 2e-6, "l": 2e-6}},
     "draws no cap_cmim as RF"),
    ({"name": "XSPLITX", "model": "npn13g2", "nodes": ["YP", "XP", "VSS", "VSS"], "params": {"nx": 2.0}},
     "no role and half"),
])
def test_role_the_half_does_not_draw_fails(plan, device, message):
    with pytest.raises(core_layout.CoreError, match=message):
        core_layout.roles_of(plan["devices"] + [device])


def test_unequal_units_of_a_role_fail(plan):
    with pytest.raises(core_layout.CoreError, match="units of MI differ"):
        core_layout.roles_of(resized(plan, "XMIP_3", w=3e-6))


@pytest.mark.parametrize("name, half", [("XRFN", "N"), ("XRFRN", "RN")])
def test_halves_that_differ_fail(plan, name, half):
    with pytest.raises(core_layout.CoreError, match=f"half {half} differs from half P"):
        core_layout.roles_of(resized(plan, name, l=4.905e-6))


# The roles drawn once are counted from the schematic, the others need a current from the plan; the
# drawing stops before it places a PCell.
@pytest.mark.parametrize("role, message", [("RE", "draws one RE, the schematic has 0"),
                                           ("Q2", "no current for Q2"), ("MS", "no current for MS")])
def test_missing_role_fails(plan, role, message):
    edited = dict(plan, devices=devices_without(plan, role),
                  cells=[cell for cell in plan["cells"] if cell["name"].split("_")[1] != role.lower()])
    with pytest.raises(core_layout.CoreError, match=message):
        core_layout.draw(db.Layout(), edited)


def test_missing_half_fails(plan):
    devices = [device for device in plan["devices"] if core_layout.NAME.match(device["name"])["half"] != "RN"]
    with pytest.raises(core_layout.CoreError, match="halves"):
        core_layout.roles_of(devices)


# CURRENTS OF THE ROLES

def current_plan(core, replica, vss=(20.0, 1.0), vcc=(10.0, 12.0)):
    """A plan whose core and replica give each role the two currents, in mA."""
    cells = []
    for section, value in (("core", core), ("replica", replica)):
        for role in ("q1", "q2", "q3", "q4", "q5"):
            cells.append({"name": f"{section}_{role}", "builder": "npn_pair",
                          "params": {"ic_ma": value, "beta": 100.0}})
        for role in ("rc", "rf", "re", "r1c", "r4c"):
            cells.append({"name": f"{section}_{role}", "builder": "res_array", "params": {"current_ma": value}})
        for role in ("mi", "ms"):
            for side in "ab":
                cells.append({"name": f"{section}_{role}_{side}", "builder": "hv_mirror",
                              "params": {"legs": [["Y", 14, value / 2], ["Z", 14, value / 2]]}})
        cells.append({"name": f"{section}_cf", "builder": "cmim_array", "params": {"ripple_ma": 0.1}})
    return {"cells": cells, "net_ma": {"VSS": vss[0], "VCC": vcc[0], "VCCR": vcc[1]}}


@pytest.mark.parametrize("core, replica", [(1.0, 2.0), (2.0, 1.0)])
def test_role_current_is_the_largest_over_halves(core, replica):
    found = core_layout.role_currents(current_plan(core, replica))
    assert found["Q1"] == pytest.approx(2.0 * 1.01)
    assert found["RF"] == found["RE"] == 2.0
    assert found["MI"] == found["MS"] == pytest.approx(2.0)


@pytest.mark.parametrize("vss, q2, expected", [((20.0, 0.0), 1.0, 10.0), ((2.0, 0.0), 5.0, 5.05)])
def test_vss_current_is_half_the_net_or_the_q2_current(vss, q2, expected):
    found = core_layout.role_currents(current_plan(q2, q2, vss=vss))
    assert found["VSS"] == pytest.approx(expected)


@pytest.mark.parametrize("vcc", [(10.0, 12.0), (12.0, 10.0)])
def test_vcc_current_is_half_the_larger_supply(vcc):
    assert core_layout.role_currents(current_plan(1.0, 1.0, vcc=vcc))["VCC"] == 6.0


@pytest.mark.parametrize("role", ["re", "ms"])
def test_missing_current_fails(role):
    plan = current_plan(1.0, 1.0)
    plan["cells"] = [cell for cell in plan["cells"] if cell["name"].split("_")[1] != role]
    with pytest.raises(core_layout.CoreError, match=f"no current for {role.upper()}"):
        core_layout.role_currents(plan)


def test_role_currents_of_the_plan(plan):
    found = core_layout.role_currents(plan)
    by_name = {cell["name"]: cell["params"] for cell in plan["cells"]}
    assert found["RC"] == max(by_name["core_rc"]["current_ma"], by_name["replica_rc"]["current_ma"])
    assert found["VCC"] == pytest.approx(max(plan["net_ma"]["VCC"], plan["net_ma"]["VCCR"]) / 2)
