import json
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kimtrimbias.generate import core_layout

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "build" / "cells"
PORTS = "INP INN OUTP OUTN RINP RINN ROUTP ROUTN VCC VCCR VCAS VST VBP VBN VCASR VSTR VBNR VSS".split()
DRAWN = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
SLIVER = 5  # nm, the centring of a cell on the 5 nm grid


@pytest.fixture(scope="module")
def layout():
    result = subprocess.run(["make", "-s", "build/cells/tia_core.gds"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    loaded = db.Layout()
    loaded.read(str(CELLS / "tia_core.gds"))
    return loaded


def bands(loaded, prefixes):
    top = loaded.top_cell()
    found = {}
    for instance in top.each_inst():
        name = instance.cell.name.split("$")[0]
        if name in prefixes:
            found[name] = (instance.bbox().bottom, instance.bbox().top)
    return found


def asymmetry(loaded, low, high, flip=None):
    top = loaded.top_cell()
    total = 0
    for layer in DRAWN:
        index = loaded.find_layer(*layer)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged() & db.Region(db.Box(-10 ** 9, low, 10 ** 9, high))
        if flip is not None:
            region = flip(region)
        mirrored = region.transformed(db.Trans(db.Trans.M90))
        total += (region ^ mirrored).sized(-SLIVER).area()
    return total


# SYMMETRY

def test_feedback_and_emitter_resistors_routed_mirror_symmetric(layout):
    found = bands(layout, {"core_rf", "core_re", "replica_rf", "replica_re"})
    assert len(found) == 4
    for name, (low, high) in found.items():
        assert asymmetry(layout, low, high) == 0, name


def test_symmetry_check_sees_a_moved_wire(layout):
    low, high = bands(layout, {"core_rf"})["core_rf"]

    def moved(region):
        return region + db.Region(db.Box(-40000, low + 100, -39000, low + 1100))
    assert asymmetry(layout, low, high, moved) > 0


# PORTS

def test_every_port_labelled_on_metal_in_the_top_cell(layout):
    top = layout.top_cell()
    index = layout.find_layer(50, 25)
    texts = [shape.text.string for shape in top.shapes(index).each() if shape.is_text()]
    assert sorted(texts) == sorted(PORTS + ["VSS", "VCC", "VCCR"])


def test_supplies_labelled_on_both_sides(layout):
    top = layout.top_cell()
    index = layout.find_layer(50, 25)
    for supply in ("VSS", "VCC", "VCCR"):
        sides = sorted(shape.text.x for shape in top.shapes(index).each() if shape.is_text()
                       and shape.text.string == supply)
        assert len(sides) == 2 and sides[0] < 0 < sides[1], supply
        assert sides[0] == -sides[1], supply


def test_primitive_labels_removed(layout):
    top = layout.top_cell()
    for child in top.each_child_cell():
        cell = layout.cell(child)
        for layer in ((30, 25), (67, 25), (30, 2), (67, 2)):
            index = layout.find_layer(*layer)
            if index is not None:
                assert cell.shapes(index).is_empty(), cell.name


# STRAPS

def test_straps_carry_the_plan_currents():
    straps = json.loads((CELLS / "tia_core.straps.json").read_text())["straps"]
    assert all(strap["current_ma"] > 0 for strap in straps)
    rc = [strap for strap in straps if strap["name"].startswith("core_rc/") and strap["kind"] == "rppd"]
    assert rc and min(strap["current_ma"] for strap in rc) > 3.0


def test_port_current_of_each_builder():
    pair = {"name": "q3", "builder": "npn_pair", "params": {"ic_ma": 3.0, "beta": 100.0}}
    assert core_layout.port_current(pair, "CA") == 3.0
    assert core_layout.port_current(pair, "EB") == pytest.approx(3.03)
    assert core_layout.port_current(pair, "VSS") == 0.0
    mirror = {"name": "mi", "builder": "hv_mirror",
              "params": {"legs": [["YP", 14, 1.4]], "source": "VCC", "bulk": "VCC", "gate": "VBP"}}
    assert core_layout.port_current(mirror, "YP") == 1.4 and core_layout.port_current(mirror, "VBP") == 0.0
    with pytest.raises(core_layout.CoreError):
        core_layout.port_current({"name": "x", "builder": "nothing", "params": {}}, "A")


def test_piece_current_is_the_least_side():
    points = [(0.0, 1.0), (10.0, 3.0), (20.0, 0.5)]
    assert core_layout.piece_currents(points, 10.0) == [1.0, 1.0, 0.5]
    assert core_layout.piece_currents(list(reversed(points)), 10.0) == [0.5, 1.0, 1.0]
    assert core_layout.piece_currents(points, 0.8) == [0.8, 0.8, 0.5]


# PINS

def pin_cell(with_box=True):
    loaded = db.Layout()
    loaded.dbu = 0.001
    cell = loaded.create_cell("pins")
    cell.shapes(loaded.layer(30, 0)).insert(db.Box(0, 0, 10000, 1000))
    if with_box:
        cell.shapes(loaded.layer(30, 2)).insert(db.Box(0, 0, 1000, 1000))
    cell.shapes(loaded.layer(30, 25)).insert(db.Text("GP", db.Trans(db.Vector(500, 500))))
    cell.shapes(loaded.layer(8, 25)).insert(db.Text("VSS", db.Trans(db.Vector(5000, 500))))
    cell.shapes(loaded.layer(8, 2)).insert(db.Box(4000, 0, 6000, 1000))
    return loaded, cell


def test_edge_pins_taken_and_labels_removed():
    loaded, cell = pin_cell()
    assert core_layout.take_pins(loaded, cell) == [("GP", "Metal3", (0.0, 0.0, 1.0, 1.0))]
    assert cell.shapes(loaded.layer(30, 25)).is_empty() and cell.shapes(loaded.layer(8, 25)).is_empty()


def test_text_without_pin_box_fails():
    loaded, cell = pin_cell(with_box=False)
    with pytest.raises(core_layout.CoreError, match="pin boxes"):
        core_layout.take_pins(loaded, cell)
