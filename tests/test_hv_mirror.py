import json
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kimtrimbias.checks import current_density
from kimtrimbias.layout.hv_mirror import arrange, build, centroids, check_centroids, unit_current
from kimtrimbias.layout.kit import LAYERS, new_layout

from connectivity import Connectivity

ROOT = Path(__file__).resolve().parents[1]
VARIANTS = {"hv_mirror_nmos": ("nmosHV", "VBN", "VSS"), "hv_mirror_pmos": ("pmosHV", "VBP", "VCC")}
# unit, leg units, columns, unit and row pitch, rows
LIBRARY = {
    "hv_mirror_nmos": ("w=4u l=0.45u ng=2", 6, 7, (2.5, 3.62), ["DAAARAAAD"]),
    "hv_mirror_pmos": ("w=2u l=0.4u ng=1", 14, 5, (2.4, 3.62), ["DAAAAAD", "DAARAAD", "DAAAAAD"]),
}
PITCH = (3.6, 6.62)   # unit and row pitch of a 10u/1u/ng=2 unit
THREE_LEGS = [("YA", 4, 0.4), ("YB", 4, 0.4), ("YC", 1, 0.1)]
DEVICE_LINE = re.compile(r"^XM(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) (.*)$")
BUSES = """
import sys
sys.path.insert(0, {root!r})
from kimtrimbias.layout import hv_mirror
from kimtrimbias.layout.kit import new_layout
for legs in ([("YA", 14, 1.4)], [("YA", 8, 0.8), ("YB", 6, 0.6)]):
    try:
        hv_mirror.build(new_layout(), "buses", device="pmos", w=4.0, l=0.4, ng=2, legs=legs, reference=(1, 0.1),
                        gate="VBP", source="VCC", columns=5)
        print("built", len(legs))
    except ValueError as error:
        print("refused", len(legs), error)
"""


# HELPERS

def klayout_run(script, *settings, scratch=None):
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    environment["TMPDIR"] = str(scratch)
    command = ["klayout", "-zz", "-r", str(script)]
    for setting in settings:
        command += ["-rd", setting]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def klayout_build(out, cells, kit=None, scratch=None):
    settings = [f"out={out}", f"cells={cells}"] + ([f"kit={kit}"] if kit else [])
    return klayout_run("kimtrimbias/layout/build.py", *settings, scratch=scratch)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    scratch = tmp_path_factory.mktemp("scratch")
    result = klayout_build(out, ",".join(VARIANTS), scratch=scratch)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def devices(path):
    found = []
    for line in path.read_text().splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            found.append(match.groups())
        elif line.startswith("X"):
            raise AssertionError(f"unparsed device line: {line}")
    return found


class Nets(Connectivity):
    """Connectivity from GatPoly up to Metal5 of a built cell, flattened."""

    def __init__(self, path):
        super().__init__(path, gates=True)

    def ports(self):
        found = {}
        for metal in ("Metal3", "Metal5"):
            index = self.layout.find_layer(LAYERS[metal][0], 25)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                point = shape.text.trans.disp
                net = self.net(metal, point.x * self.layout.dbu, point.y * self.layout.dbu)
                assert found.get(shape.text.string, net) == net, f"{shape.text.string} pins on two nets"
                found[shape.text.string] = net
        return found

    def units(self):
        """Instances of the unit PCell as (x, y, instance) sorted by row, then x."""
        found = [(i.dcplx_trans.disp.x, i.dcplx_trans.disp.y, i) for i in self.top.each_inst()]
        return sorted(found, key=lambda item: (round(item[1], 3), item[0]))

    def terminals(self, instance):
        """Nets of the Metal1 strips (in x order) and of the gate of one unit."""
        cell = instance.cell
        trans = instance.dcplx_trans
        strips = sorted((s.dbox.transformed(trans) for s in cell.shapes(self.layout.layer(8, 0)).each()),
                        key=lambda b: b.left)
        gates = sorted((s.dbox.transformed(trans) for s in cell.shapes(self.layout.layer(5, 0)).each()),
                       key=lambda b: b.left)
        strip_nets = [self.net("Metal1", b.center().x, b.center().y) for b in strips]
        gate_nets = {self.net("GatPoly", b.center().x, b.center().y) for b in gates}
        assert len(gate_nets) == 1
        return strip_nets, gate_nets.pop()


def drawn_rows(path):
    """Rows of unit letters read back from the drawn connectivity, as arrange() writes them."""
    nets = Nets(path)
    ports = nets.ports()
    letters = {ports["YA"]: "A"}
    rows = {}
    for x, y, instance in nets.units():
        strips, gate = nets.terminals(instance)
        source, drain = strips[0], strips[1]
        if len({gate, drain, source}) == 1:
            letter = "D"
        elif drain == gate:
            letter = "R"
        else:
            letter = letters[drain]
        rows.setdefault(round(y, 3), []).append(letter)
    return ["".join(rows[y]) for y in sorted(rows)], nets, ports


# UNIT COUNTS

@pytest.mark.parametrize("cell", VARIANTS)
def test_netlist_states_the_ratio(built, cell):
    pcell, gate, source = VARIANTS[cell]
    unit, legs, columns, pitch, rows = LIBRARY[cell]
    found = devices(built / f"{cell}.spice")
    text = (built / f"{cell}.spice").read_text()
    assert "m=" not in text
    assert {sizes for *_, sizes in found} == {unit}
    drains = [drain for name, drain, g, s, b, model, sizes in found if g == gate]
    assert drains.count("YA") == legs
    assert drains.count(gate) == 1
    dummies = [row for row in found if row[1:5] == (source, source, source, source)]
    assert len(dummies) == "".join(rows).count("D")
    assert len(found) == 1 + legs + len(dummies)


@pytest.mark.parametrize("cell", VARIANTS)
def test_drawing_matches_netlist(built, cell):
    unit, legs, columns, pitch, expected = LIBRARY[cell]
    rows, nets, ports = drawn_rows(built / f"{cell}.gds")
    assert rows == expected == arrange([("YA", legs, legs * 0.1)], (1, 0.1), columns, pitch)
    assert sum(len(row) for row in rows) == len(devices(built / f"{cell}.spice"))


@pytest.mark.parametrize("cell", VARIANTS)
def test_dummies_at_both_ends(built, cell):
    rows, nets, ports = drawn_rows(built / f"{cell}.gds")
    pcell, gate, source = VARIANTS[cell]
    assert len(rows) == len(LIBRARY[cell][4])
    for row in rows:
        assert row[0] == row[-1] == "D"
        assert "D" not in row[1:-1]
    for x, y, instance in nets.units():
        strips, gate_net = nets.terminals(instance)
        if len(set(strips) | {gate_net}) == 1:
            assert gate_net == ports[source]


# ORDER RULE

@pytest.mark.parametrize("legs, reference, columns", [
    (THREE_LEGS, (1, 0.1), 5),
    (THREE_LEGS, (1, 0.1), None),
    ([("YP", 14, 1.4), ("YN", 14, 1.4)], None, 7),
    ([("YP", 6, 0.6), ("YN", 6, 0.6)], None, 6),
    ([("YA", 3, 0.3), ("YB", 5, 0.5)], (2, 0.2), 4),
])
def test_centroids_within_half_a_pitch(legs, reference, columns):
    rows = arrange(legs, reference, columns, PITCH)
    inner = [row[1:-1] for row in rows]
    for letter, (x, y) in centroids(inner, PITCH).items():
        assert abs(x) <= PITCH[0] / 2 + 1e-9
        assert abs(y) <= PITCH[1] / 2 + 1e-9
    counts = {letter: "".join(rows).count(letter) for letter in "RABC"}
    assert counts["A"] == legs[0][1] and counts["B"] == legs[1][1]
    assert counts["R"] == (reference[0] if reference else 0)


def test_order_interleaves():
    assert arrange(THREE_LEGS, (1, 0.1), 5, PITCH) == ["DABRABD", "DBACBAD"]
    assert arrange(THREE_LEGS, (1, 0.1), None, PITCH) == ["DABABRCBABAD"]
    rows = arrange([("YP", 14, 1.4), ("YN", 14, 1.4)], None, 7, PITCH)
    assert rows == ["DABABABAD", "DBABABABD", "DBABABABD", "DABABABAD"]


def test_centroid_just_past_half_a_pitch_raises():
    check_centroids(["DAADA"], PITCH)  # A a third of a pitch right of the centre
    with pytest.raises(ValueError, match="centroid"):
        check_centroids(["DADAA"], PITCH)  # two thirds
    check_centroids(["A", "A", "D"], PITCH)  # half a row pitch
    with pytest.raises(ValueError, match="centroid"):
        check_centroids(["A", "D", "D"], PITCH)


def test_three_single_legs_cannot_be_centred():
    rows = arrange([("YA", 1, 0.1), ("YB", 1, 0.1), ("YC", 1, 0.1)], None, None, PITCH)
    with pytest.raises(ValueError, match="centroid"):
        check_centroids([row[1:-1] for row in rows], PITCH)


def test_spare_slots_become_outer_dummies():
    rows = arrange([("YA", 4, 0.4), ("YB", 4, 0.4)], (2, 0.2), 4, PITCH)
    assert [len(row) for row in rows] == [6, 6, 6]
    assert [sum(row.count(letter) for row in rows) for letter in "RABD"] == [2, 4, 4, 8]
    spare = [(row, column) for row, pattern in enumerate(rows) for column, letter in enumerate(pattern[1:-1])
             if letter == "D"]
    assert spare == [(0, 3), (2, 0)]  # opposite corners


# RATIO AND LEG LIST

def test_unit_current():
    assert unit_current(THREE_LEGS, (1, 0.1)) == pytest.approx(0.1)


@pytest.mark.parametrize("legs, reference", [
    ([("YA", 4, 0.4), ("YB", 4, 0.5)], None),
    ([("YA", 4, 0.5), ("YB", 4, 0.4)], None),
    ([("YA", 4, 0.4), ("YB", 5, 0.4)], None),
    ([("YA", 5, 0.4), ("YB", 4, 0.4)], None),
    (THREE_LEGS, (2, 0.1)),
    (THREE_LEGS, (1, 0.2)),
])
def test_wrong_ratio_raises(legs, reference):
    with pytest.raises(ValueError, match="ratio"):
        unit_current(legs, reference)


def test_ratio_tolerance_edge():
    unit_current([("YA", 10, 1.0), ("YB", 10, 1.0009)])
    with pytest.raises(ValueError, match="ratio"):
        unit_current([("YA", 10, 1.0), ("YB", 10, 1.0011)])
    unit_current([("YA", 1, 0.01), ("YB", 1, 0.01009)])  # 0.1 uA of rounding
    with pytest.raises(ValueError, match="ratio"):
        unit_current([("YA", 1, 0.01), ("YB", 1, 0.01011)])


@pytest.mark.parametrize("legs, reference", [
    ([], None),
    ("YA 4 0.4", None),
    ([("YA", 4)], None),
    ([("YA", 4, 0.4, 1)], None),
    ([("YA", 0, 0.4)], None),
    ([("YA", 4.0, 0.4)], None),
    ([("YA", "4", 0.4)], None),
    ([("YA", 4, -0.4)], None),
    ([("YA", 4, float("nan"))], None),
    ([("", 4, 0.4)], None),
    ([("Y A", 4, 0.4)], None),
    ([("YA", 4, 0.4), ("YA", 4, 0.4)], None),
    ([("YA", 4, 0.4)], (1,)),
    ([("YA", 4, 0.4)], (0, 0.0)),
])
def test_garbled_leg_list_raises(legs, reference):
    with pytest.raises(ValueError):
        unit_current(legs, reference)


@pytest.mark.parametrize("options", [
    {"legs": [("YA", 4, 0.4), ("YB", 4, 0.5)]},
    {"legs": THREE_LEGS, "device": "nfet"},
    {"legs": [("VBN", 4, 0.4)]},
    {"legs": [("VSS", 4, 0.4)]},
    {"legs": THREE_LEGS, "gate": "VSS"},
    {"legs": THREE_LEGS, "columns": 0},
    {"legs": THREE_LEGS, "ng": 0},
])
def test_build_refuses_before_drawing(options):
    layout = new_layout()
    with pytest.raises(ValueError):
        build(layout, "refused", **options)
    assert layout.cells() == 0


def test_two_micron_fingers_hold_one_leg(tmp_path):
    script = tmp_path / "buses.py"
    script.write_text(BUSES.format(root=str(ROOT)))
    result = klayout_run(script, scratch=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "built 1"
    assert lines[1].startswith("refused 2 4 buses need") and "2.00 um finger width" in lines[1]


# PORTS AND STRAPS

@pytest.mark.parametrize("cell", VARIANTS)
def test_ports_reach_the_edges(built, cell):
    layout = db.Layout()
    layout.read(str(built / f"{cell}.gds"))
    top = layout.top_cell()
    edge = top.dbbox()
    pins = {}
    for metal in ("Metal3", "Metal5"):
        index = layout.find_layer(LAYERS[metal][0], 2)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            pin = shape.dbox
            assert pin.height() >= 1.0 - 1e-9
            assert pin.width() == pytest.approx(1.0)
            assert pin.left == pytest.approx(edge.left) or pin.right == pytest.approx(edge.right)
            pins.setdefault(round(pin.bottom, 3), []).append(pin)
    assert all(len(row) == 2 for row in pins.values())
    pcell, gate, source = VARIANTS[cell]
    assert set(Nets(built / f"{cell}.gds").ports()) == {"YA", gate, source}
    metal4 = layout.find_layer(*LAYERS["Metal4"])
    assert top.dbbox_per_layer(metal4).inside(edge)


@pytest.mark.parametrize("cell", VARIANTS)
def test_straps_within_limits(built, cell):
    straps = json.loads((built / f"{cell}.straps.json").read_text())
    results = current_density.check(str(built / f"{cell}.gds"), straps)
    assert current_density.worst(results).ratio <= 1.0
    names = {result.name for result in results}
    assert {"tie_left_via3", "ya_track", "source_vertical"} <= names


# KIT NAME

def test_wrong_kit_is_refused(tmp_path):
    out = tmp_path / "out"
    result = klayout_build(out, "hv_mirror_nmos", kit="nokit", scratch=tmp_path)
    assert result.returncode != 0
    assert "kit 'nokit' is not supported" in result.stderr
    assert not out.exists()
