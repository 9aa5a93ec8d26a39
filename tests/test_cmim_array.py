import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kimtrimbias import ngspice
from kimtrimbias.layout import cmim_array
from kimtrimbias.checks.current_density import check
from kimtrimbias.layout.kit import LAYERS, KitError, check_kit

from connectivity import Connectivity

ROOT = Path(__file__).resolve().parents[1]
MIM = (36, 0)

FORMS = {
    "cmim_feedback": {"units": [["GP", "INP"], ["GN", "INN"]], "w": 2.235, "l": 2.235, "ripple_ma": 0.1},
    "cmim_uneven": {"units": [["VCC", "VSS"], ["C1P", "VSS"], ["VCC", "VSS"]], "w": 6.0, "l": 6.0,
                    "columns": 2, "ripple_ma": 1.0},
    "cmim_uneven_reversed": {"units": [["C1P", "VSS"], ["VCC", "VSS"], ["C1P", "VSS"]], "w": 6.0, "l": 6.0,
                             "columns": 2, "ripple_ma": 1.0},
}

SCRIPT = """
import json, os, sys
sys.path.insert(0, {root!r})
from kimtrimbias.layout import cmim_array
from kimtrimbias.layout.kit import new_layout
for name, options in json.load(open({forms!r})).items():
    layout = new_layout()
    cell, netlist, straps = cmim_array.build(layout, name, **options)
    layout.write(os.path.join({out!r}, name + ".gds"))
    open(os.path.join({out!r}, name + ".spice"), "w").write("\\n".join(netlist) + "\\n")
    json.dump({{"cell": name, "straps": straps}}, open(os.path.join({out!r}, name + ".straps.json"), "w"))
"""


# HELPERS

def klayout(arguments, tmp):
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    scratch = tmp / "scratch"
    scratch.mkdir(exist_ok=True)
    environment["TMPDIR"] = str(scratch)
    return subprocess.run(["klayout", "-zz", *arguments], cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("cmim")
    out = tmp / "cells"
    out.mkdir()
    result = klayout(["-r", "kimtrimbias/layout/build.py", "-rd", f"out={out}", "-rd", "cells=cmim_array"], tmp)
    assert result.returncode == 0, result.stdout + result.stderr
    forms = tmp / "forms.json"
    forms.write_text(json.dumps(FORMS))
    script = tmp / "forms.py"
    script.write_text(SCRIPT.format(root=str(ROOT), forms=str(forms), out=str(out)))
    result = klayout(["-r", str(script)], tmp)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


class Cell(Connectivity):
    """Nets of a built cell's metals and its pin boxes."""

    def __init__(self, path):
        super().__init__(path)
        self.box = self.top.dbbox()

    def region(self, number, datatype=0):
        index = self.layout.find_layer(number, datatype)
        return db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index)).merged()

    def ports(self):
        """(net, metal, pin box in um) of every pin with its text."""
        found = []
        for metal in ("Metal3", "Metal5"):
            number = LAYERS[metal][0]
            pins = [p.bbox().to_dtype(self.layout.dbu) for p in self.region(number, 2).each()]
            index = self.layout.find_layer(number, 25)
            for text in ([] if index is None else self.top.shapes(index).each()):
                point = text.text.trans.disp.to_dtype(self.layout.dbu)
                boxes = [b for b in pins if b.contains(point)]
                assert len(boxes) == 1, f"text {text.text.string} at {point} is in {len(boxes)} pin boxes"
                found.append((text.text.string, metal, boxes[0]))
        return found

    def plates(self):
        """Top and bottom net of every MIM, probed on TopMetal1 at its centre and on Metal5 beside it."""
        found = []
        for mim in self.region(*MIM).each():
            box = mim.bbox().to_dtype(self.layout.dbu)
            centre = box.center()
            found.append((self.net("TopMetal1", centre.x, centre.y), self.net("Metal5", box.left - 0.3, centre.y)))
        return found


# NETLIST

def test_one_line_per_unit(built):
    lines = (built / "cmim_array.spice").read_text().splitlines()
    units = [line for line in lines if " cap_cmim " in line]
    assert units == [f"XC{index} VCC VSS cap_cmim w=12.91u l=12.91u" for index in (1, 2, 3, 4)]
    assert "m=" not in "\n".join(lines)
    assert Cell(built / "cmim_array.gds").region(*MIM).count() == 4


def test_feedback_units_top_plate_first(built):
    lines = (built / "cmim_feedback.spice").read_text().splitlines()
    assert lines[0] == ".subckt cmim_feedback GP INP GN INN VSS"
    assert lines[1:3] == ["XC1 GP INP cap_cmim w=2.235u l=2.235u", "XC2 GN INN cap_cmim w=2.235u l=2.235u"]


# CAPACITANCE

# by hand: 1.5 fF/um2 x 12.91 um x 12.91 um + 2 x 0.04 fF/um x (12.91 + 12.91) um
#        = 250.00215 fF + 2.0656 fF = 252.06775 fF a unit, 1.008271 pF for four
HAND_UNIT = 252.06775e-15
HAND_TOTAL = 4 * HAND_UNIT


def test_table_against_hand():
    found = cmim_array.table([("VCC", "VSS")] * 4, 12.91, 12.91)
    assert found["farad_per_um2"] == 1.5e-15
    assert found["unit_farad"] == pytest.approx(HAND_UNIT, rel=1e-9)
    assert found["total_farad"] == pytest.approx(HAND_TOTAL, rel=1e-9)
    assert found["pairs"] == {("VCC", "VSS"): pytest.approx(HAND_TOTAL, rel=1e-9)}
    assert found["total_farad"] >= 1e-12


def test_total_of_built_netlist(built):
    netlist = (built / "cmim_array.spice").read_text().splitlines()
    assert cmim_array.check_total(netlist, HAND_TOTAL) == pytest.approx(HAND_TOTAL, rel=1e-9)


@pytest.mark.parametrize("factor", [2.0, 0.5, 1.0102, 1 / 1.0102])
def test_total_off_by_a_factor_fails(built, factor):
    netlist = (built / "cmim_array.spice").read_text().splitlines()
    with pytest.raises(ValueError, match="add up to"):
        cmim_array.check_total(netlist, HAND_TOTAL * factor)


@pytest.mark.parametrize("factor", [1.0098, 1 / 1.0098])
def test_total_just_inside_tolerance_passes(built, factor):
    netlist = (built / "cmim_array.spice").read_text().splitlines()
    cmim_array.check_total(netlist, HAND_TOTAL * factor)


@pytest.mark.parametrize("netlist", [
    [".subckt x A B", "XC1 A B cap_cmim w=12.91u", ".ends x"],
    [".subckt x A B", "XC1 A B cap_cmim w=12.91u l=12.91u m=2", ".ends x"],
    [".subckt x A B", "XR1 A B rppd w=1u l=2u", ".ends x"],
    [".subckt x A B", ".ends x"],
    [],
])
def test_garbled_netlist_fails(netlist):
    with pytest.raises(ValueError):
        cmim_array.netlist_farads(netlist)


def test_table_matches_the_kit_model():
    tt = ngspice.corner("tt")
    deck = "\n".join([
        "* cap_cmim units",
        tt.header(),
        "vbig big 0 dc 0 ac 1",
        "xbig big 0 cap_cmim w=25.82u l=25.82u",
        "vsmall small 0 dc 0 ac 1",
        "xsmall small 0 cap_cmim w=2.235u l=2.235u",
        ".control",
        "ac lin 1 1meg 1meg",
        "let big_farad = mag(i(vbig)) / (2 * pi * 1e6)",
        "let small_farad = mag(i(vsmall)) / (2 * pi * 1e6)",
        "print big_farad small_farad",
        ".endc",
        ".end",
    ])
    figures = ngspice.run(deck)
    assert figures["big_farad"] == pytest.approx(cmim_array.unit_farads(25.82, 25.82), rel=1e-4)
    assert figures["small_farad"] == pytest.approx(cmim_array.unit_farads(2.235, 2.235), rel=1e-4)


# GARBLED UNITS

@pytest.mark.parametrize("units, options, message", [
    ([], {}, "non-empty"),
    ("VCC VSS", {}, "non-empty list"),
    (["VC"], {}, "not a \\(top, bottom\\) pair"),
    ([("VCC",)], {}, "not a \\(top, bottom\\) pair"),
    ([("VCC", "VSS", "X")], {}, "not a \\(top, bottom\\) pair"),
    ([("VCC", "")], {}, "not a net name"),
    ([("VCC", "V SS")], {}, "not a net name"),
    ([("VCC", 3)], {}, "not a net name"),
    ([("VCC", "VCC")], {}, "both plates on one net"),
    ([("VCC", "VSS"), ("C1P", "VSS")], {"columns": 1}, "mixes net pairs"),
    ([("VCC", "VSS")], {"w": 1.135}, "minimum"),
    ([("VCC", "VSS")], {"w": 2.236}, "grid"),
    ([("VCC", "VSS")], {"columns": 0}, "columns"),
    ([("VCC", "VSS")], {"ripple_ma": 0.0}, "ripple_ma"),
])
def test_garbled_units_raise(units, options, message):
    arguments = {"w": 12.91, "l": 12.91, "ripple_ma": 1.0, **options}
    with pytest.raises(ValueError, match=message):
        cmim_array.build(db.Layout(), "bad", units, **arguments)


def test_least_side_is_accepted():
    assert cmim_array._check([("VCC", "VSS")], 1.14, 1.14, None, 1.0) == [[("VCC", "VSS")]]


# STRAPS

def test_strap_width_just_past_a_limit():
    # Metal3 carries 2.0 mA/um, sized to 80 %: 1.0 um holds 1.6 mA
    assert cmim_array._width("Metal3", 1.6, 1.0) == 1.0
    assert cmim_array._width("Metal3", 1.61, 1.0) == 1.1


@pytest.mark.parametrize("name", ["cmim_array", "cmim_feedback", "cmim_uneven", "cmim_uneven_reversed"])
def test_straps_within_limits(built, name):
    straps = json.loads((built / f"{name}.straps.json").read_text())
    results = check(str(built / f"{name}.gds"), straps)
    assert max(result.ratio for result in results) <= cmim_array.USE + 1e-9


# PORTS

@pytest.mark.parametrize("name", ["cmim_array", "cmim_feedback", "cmim_uneven", "cmim_uneven_reversed"])
def test_ports_follow_the_convention(built, name):
    cell = Cell(built / f"{name}.gds")
    ports = cell.ports()
    left, right = cell.box.left, cell.box.right
    for net, metal, pin in ports:
        assert pin.height() >= 1.0 - 1e-9
        assert pin.width() == pytest.approx(1.0)
        assert pin.left == pytest.approx(left) or pin.right == pytest.approx(right)
    bands = {}
    for net, metal, pin in ports:
        bands.setdefault(net, set()).add((pin.bottom, pin.top))
    for net, spans in bands.items():
        for other, others in bands.items():
            if net == other:
                continue
            for bottom, top in spans:
                for low, high in others:
                    assert bottom >= high + 0.6 - 1e-9 or low >= top + 0.6 - 1e-9, (net, other)
    assert cell.region(*LAYERS["Metal4"]).bbox().to_dtype(0.001).left > left


def test_input_tracks_are_short(built):
    cell = Cell(built / "cmim_feedback.gds")
    ports = {(net, pin.left == pytest.approx(cell.box.left)): pin for net, metal, pin in cell.ports()}
    assert set(ports) >= {("INP", True), ("INN", False), ("GP", True), ("GP", False)}
    assert ("INP", False) not in ports and ("INN", True) not in ports
    assert ports[("INP", True)].height() == pytest.approx(1.0)
    assert ports[("INN", False)].height() == pytest.approx(1.0)
    metal3 = cell.region(*LAYERS["Metal3"])
    for polygon in metal3.each():
        box = polygon.bbox().to_dtype(0.001)
        assert box.width() < cell.box.width() / 2 + 1.0


@pytest.mark.parametrize("name", ["cmim_feedback", "cmim_uneven", "cmim_uneven_reversed"])
def test_plates_reach_their_ports(built, name):
    cell = Cell(built / f"{name}.gds")
    nets = {}
    for net, metal, pin in cell.ports():
        centre = pin.center()
        nets.setdefault(net, set()).add(cell.net(metal, centre.x, centre.y))
    assert all(len(found) == 1 for found in nets.values())
    port_of = {found.pop(): net for net, found in nets.items()}
    drawn = sorted((port_of.get(top), port_of.get(bottom)) for top, bottom in cell.plates())
    wanted = sorted(tuple(unit) for unit in FORMS[name]["units"])
    assert drawn == wanted


# KIT NAME

def test_wrong_kit_is_refused(tmp_path):
    with pytest.raises(KitError):
        check_kit("nokit")
    out = tmp_path / "out"
    result = klayout(["-r", "kimtrimbias/layout/build.py", "-rd", f"out={out}", "-rd", "kit=nokit",
                      "-rd", "cells=cmim_array"], tmp_path)
    assert result.returncode != 0
    assert "kit 'nokit' is not supported" in result.stderr
    assert not out.exists()
