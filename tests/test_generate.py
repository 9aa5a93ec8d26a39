import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kimtrimbias.generate import core_layout, core_plan
from kimtrimbias.generate.core_plan import GenerateError
from kimtrimbias.hand.core import SINK

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "schematics" / "tia_core.spice"
CURRENTS = ROOT / "schematics" / "tia_core.currents.json"


@pytest.fixture(scope="module")
def plan():
    return core_plan.plan(SCHEMATIC, CURRENTS)


def edited(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "tia_core.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def cell(plan, name):
    return next(entry for entry in plan["cells"] if entry["name"] == name)


# PLAN

def test_every_device_drawn_once(plan):
    drawn = [name for entry in plan["cells"] for name in entry["devices"]]
    assert sorted(drawn) == sorted(device["name"] for device in plan["devices"])
    written = [line for line in SCHEMATIC.read_text().splitlines() if line[:1] == "X"]
    assert len(drawn) == len(set(drawn)) == len(written) == 136


def test_pairs_put_half_p_left(plan):
    q2 = cell(plan, "core_q2")
    assert q2["builder"] == "npn_pair"
    assert q2["params"]["nx"] == 4 and q2["params"]["unit_nx"] == 2
    assert (q2["ports"]["CA"], q2["ports"]["BA"], q2["ports"]["CB"]) == ("YP", "XP", "YN")
    assert plan["mirror"]["INP"] == "INN" and plan["mirror"]["GRP"] == "GRN"
    assert plan["nets"]["INP"] == "A" and plan["nets"]["INN"] == "B" and plan["nets"]["VCAS"] == "shared"


def test_resistor_pair_keeps_drawn_length(plan):
    rf = cell(plan, "core_rf")
    assert rf["params"]["length"] == 4.705 and rf["params"]["width"] == 2.0
    assert (rf["ports"]["A1"], rf["ports"]["A2"]) == ("GP", "INP")


def test_size_change_reaches_the_plan(tmp_path):
    path = edited(tmp_path, "XRFP GP INP VSS rppd w=2u l=4.7050u", "XRFP GP INP VSS rppd w=2u l=4.9050u")
    path.write_text(path.read_text().replace("XRFN GN INN VSS rppd w=2u l=4.7050u",
                                             "XRFN GN INN VSS rppd w=2u l=4.9050u"))
    currents = json.loads(CURRENTS.read_text())
    out = tmp_path / "currents.json"
    out.write_text(json.dumps(currents))
    assert cell(core_plan.plan(path, out), "core_rf")["params"]["length"] == 4.905


def test_unequal_halves_fail(tmp_path):
    path = edited(tmp_path, "XRFN GN INN VSS rppd w=2u l=4.7050u", "XRFN GN INN VSS rppd w=2u l=4.9050u")
    with pytest.raises(GenerateError, match="unequal size"):
        core_plan.plan(path, CURRENTS)


def test_missing_unit_fails(tmp_path):
    path = edited(tmp_path, f"XMSN_5 OUTN VBN VSS VSS sg13_hv_nmos {SINK}\n", "")
    with pytest.raises(GenerateError, match="devices in one half"):
        core_plan.plan(path, CURRENTS)


@pytest.mark.parametrize("old, new, message", [
    ("XRFP GP INP VSS rppd w=2u l=4.7050u", "XRFP GP INP 645", "not a kit device"),
    ("XQ5P INP VST YP VSS npn13G2 Nx=1", "XQ5P INP VST YP VSS npn13G2 Nx=1 m=2", "m="),
    ("XQ5P INP VST YP VSS npn13G2 Nx=1", "XSPLITX INP VST YP VSS npn13G2 Nx=1", "role and half"),
])
def test_bad_schematic_fails(tmp_path, old, new, message):
    with pytest.raises(GenerateError, match=message):
        core_plan.plan(edited(tmp_path, old, new), CURRENTS)


def test_missing_or_garbled_currents_fail(tmp_path):
    with pytest.raises(GenerateError, match="no currents file"):
        core_plan.plan(SCHEMATIC, tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"devices": [1, 2]}')
    with pytest.raises(GenerateError, match="not a currents file"):
        core_plan.plan(SCHEMATIC, garbled)
    partial = json.loads(CURRENTS.read_text())
    partial["devices"] = {name: entry for name, entry in partial["devices"].items()
                          if sorted(entry["nets"]) != ["gp", "inp", "vss"]}
    short = tmp_path / "short.json"
    short.write_text(json.dumps(partial))
    with pytest.raises(GenerateError, match="XRFP"):
        core_plan.plan(SCHEMATIC, short)


# NET CURRENTS

def test_port_net_carries_whole_sum_and_inner_net_half():
    devices = [{"name": "XR1P", "model": "rppd", "nodes": ["VCC", "MID", "VSS"], "params": {}},
               {"name": "XR2P", "model": "rppd", "nodes": ["MID", "VSS", "VSS"], "params": {}}]
    currents = {("rppd", ("MID", "VCC", "VSS")): {"i_ma": 2.0}, ("rppd", ("MID", "VSS", "VSS")): {"i_ma": 3.0}}
    totals = core_plan.net_currents(devices, currents, ["VCC", "VSS"])
    assert totals["VCC"] == 2.0
    assert totals["MID"] == 2.5
    assert totals["VSS"] == 3.0


def test_fingers_of_one_unit_add_up():
    unit = {"name": "XMIP_0", "model": "sg13_hv_pmos", "nodes": ["YP", "VBP", "VCC", "VCC"], "params": {}}
    for first, second in ((0.04, 0.06), (0.06, 0.04)):
        table = {"x0": {"model": "sg13_hv_pmos", "nets": ["vcc", "vbp", "yp", "vcc"], "i_ma": first},
                 "x1": {"model": "sg13_hv_pmos", "nets": ["yp", "vbp", "vcc", "vcc"], "i_ma": second}}
        assert core_plan.by_nets(table, [unit])[("sg13_hv_pmos", ("VCC", "VBP", "YP", "VCC"))]["i_ma"] == \
            pytest.approx(0.1)
        assert core_plan.by_nets(table, [unit, dict(unit, name="XMIP_1")])[
            ("sg13_hv_pmos", ("VCC", "VBP", "YP", "VCC"))]["i_ma"] == pytest.approx(0.05)


# DRAWN AGAINST SCHEMATIC

def test_every_device_is_a_unit_of_the_half(plan):
    roles = core_layout.roles_of(plan["devices"])
    assert sum(entry["count"] for entry in roles.values()) * len(core_layout.HALVES) == len(plan["devices"]) == 136
    assert roles["Q2"] == {"nx": 2, "count": 2}
    assert roles["RE"] == {"w": pytest.approx(2e-6), "l": pytest.approx(8.99e-6), "count": 1}


def test_device_the_half_does_not_draw_fails(tmp_path):
    # an HBT beside Q5 in both core halves: the plan takes any role, the half draws none as Q6
    path = edited(tmp_path, "XQ5P INP VST YP VSS npn13G2 Nx=1",
                  "XQ5P INP VST YP VSS npn13G2 Nx=1\nXQ6P INP VST YP VSS npn13G2 Nx=1")
    path.write_text(path.read_text().replace("XQ5N INN VST YN VSS npn13G2 Nx=1",
                                             "XQ5N INN VST YN VSS npn13G2 Nx=1\nXQ6N INN VST YN VSS npn13G2 Nx=1"))
    planned = core_plan.plan(path, CURRENTS)
    with pytest.raises(core_layout.CoreError, match="draws no npn13g2 as Q6"):
        core_layout.roles_of(planned["devices"])


# LAYOUT FROM THE SCHEMATIC
# The core is drawn in klayout, which holds the kit's PCells, from the plan of an edited schematic.

def rppd_boxes(path):
    """Sizes in nm of the rppd instances of the half cell, sorted."""
    loaded = db.Layout()
    loaded.read(str(path))
    half = loaded.cell("tia_core_half")
    return sorted((instance.bbox().width(), instance.bbox().height()) for instance in half.each_inst()
                  if instance.cell.basic_name() == "rppd")


def test_size_change_reaches_the_layout(tmp_path):
    path = tmp_path / "tia_core.spice"
    text = SCHEMATIC.read_text()
    for half in ("P", "N", "RP", "RN"):
        line = next(line for line in text.splitlines() if line.startswith(f"XRF{half} "))
        assert line.endswith("rppd w=2u l=4.7050u")
        text = text.replace(line, line.replace("l=4.7050u", "l=4.9050u"))
    path.write_text(text)
    planned = core_plan.plan(path, CURRENTS)
    assert core_layout.roles_of(planned["devices"])["RF"]["l"] == pytest.approx(4.905e-6)
    built = subprocess.run(["make", "-s", "build/cells/tia_core.gds"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr

    # build.py reads the plan from build/cells below the folder it runs in
    folder = tmp_path / "run"
    (folder / "build" / "cells").mkdir(parents=True)
    (folder / "build" / "cells" / "tia_core.plan.json").write_text(json.dumps(planned))
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    environment = dict(os.environ, TMPDIR=str(scratch),
                       KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "kimtrimbias" / "layout" / "build.py"),
                             "-rd", f"out={tmp_path / 'out'}", "-rd", "cells=tia_core"], cwd=folder,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    before, after = rppd_boxes(ROOT / "build" / "cells" / "tia_core.gds"), rppd_boxes(tmp_path / "out" / "tia_core.gds")
    gone = [box for box in before if box not in after]
    come = [box for box in after if box not in before]
    # RF and its dummy, turned a quarter, so that the longer body widens their boxes
    assert len(gone) == len(come) == 2
    assert come == [(width + 200, height) for width, height in gone]
