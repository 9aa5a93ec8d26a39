import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kimtrimbias.layout.kit import LAYERS, METALS, KitError, check_kit
from kimtrimbias.layout.res_array import interdigitate, segment_length, segment_ohms
from kimtrimbias.layout.npn_pair import centroid_pattern

from connectivity import Connectivity

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "build" / "cells"
GRID = 0.005


# HELPERS

@pytest.fixture(scope="session")
def built():
    result = subprocess.run(["make", "-s", "cells"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return CELLS


class Probe(Connectivity):
    """Metal connectivity of a built cell, for finding which net a point is on."""

    def shapes(self, name, purpose=None):
        number, datatype = LAYERS[name]
        index = self.layout.find_layer(number, datatype if purpose is None else purpose)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def labels(self):
        found = {}
        for metal in METALS:
            number = LAYERS[metal][0]
            index = self.layout.find_layer(number, 25)
            if index is None:
                continue
            for text in self.top.shapes(index).each():
                point = text.text.trans.disp
                found[text.text.string] = self.net(metal, point.x * self.layout.dbu, point.y * self.layout.dbu)
        return found


def device_texts(probe):
    """Collector, base and emitter texts of every npn13G2, grouped by device outline."""
    index = probe.layout.find_layer(*LAYERS["TEXT"])
    texts = []
    iterator = probe.top.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            texts.append((text.string, text.trans.disp.x * probe.layout.dbu, text.trans.disp.y * probe.layout.dbu))
        iterator.next()
    return texts


# COMMON CENTROID

def test_pair_is_common_centroid(built):
    probe = Probe(built / "npn_pair.gds")
    nets = probe.labels()
    devices = [polygon.bbox() for polygon in probe.shapes("TRANS").each()]
    emitters = probe.shapes("EmWind")
    side_of = {}
    for string, x, y in device_texts(probe):
        if string == "E":
            side_of[(x, y)] = probe.net("Metal2", x, y)
    weighted = {"EA": [0.0, 0.0, 0.0], "EB": [0.0, 0.0, 0.0]}
    for outline in devices:
        inside = emitters & db.Region(outline)
        points = [(x, y) for (x, y) in side_of if outline.contains(db.Point(round(x / 0.001), round(y / 0.001)))]
        assert len(points) == 1
        net = side_of[points[0]]
        for port in weighted:
            if net == nets[port]:
                for polygon in inside.each():
                    centre = polygon.bbox().center()
                    area = polygon.area()
                    weighted[port][0] += centre.x * area
                    weighted[port][1] += centre.y * area
                    weighted[port][2] += area
    centroid = {port: (sx / a * 0.001, sy / a * 0.001) for port, (sx, sy, a) in weighted.items() if a}
    assert set(centroid) == {"EA", "EB"}
    assert weighted["EA"][2] == weighted["EB"][2]
    (ax, ay), (bx, by) = centroid["EA"], centroid["EB"]
    assert abs(ax - bx) <= GRID and abs(ay - by) <= GRID


def test_pair_has_four_emitters_a_side(built):
    probe = Probe(built / "npn_pair.gds")
    assert probe.shapes("EmWind").count() == 12  # two sides of four and two dummies of two


# INTERDIGITATION

@pytest.mark.parametrize("cell", ["res_array_rppd", "res_array_rsil"])
def test_array_is_interdigitated(built, cell):
    probe = Probe(built / f"{cell}.gds")
    nets = probe.labels()
    bodies = sorted((p.bbox() for p in probe.shapes("PolyRes").each()), key=lambda b: b.left)
    heads = probe.shapes("Metal1") - probe.shapes("PolyRes")
    owners = []
    for body in bodies:
        x = body.center().x * 0.001
        ends = []
        for y in (body.bottom * 0.001 - 0.25, body.top * 0.001 + 0.25):
            ends.append(probe.net("Metal1", x, y))
        owners.append(ends)
    groups = {}
    for position, ends in enumerate(owners):
        if ends[0] == ends[1] == nets["VSS"]:
            groups[position] = "D"
    # segments that share a head net belong to one resistor
    for port in ("A1", "A2", "B1", "B2"):
        for position, ends in enumerate(owners):
            if nets[port] in ends:
                groups[position] = port[0]
    for position, ends in enumerate(owners):
        if position in groups:
            continue
        for other, role in list(groups.items()):
            if role != "D" and set(ends) & set(owners[other]):
                groups[position] = role
    pattern = "".join(groups[position] for position in range(len(bodies)))
    assert pattern == "D" + interdigitate(2, 2) + "D" == "DABBAD"


def test_interdigitate_patterns():
    assert interdigitate(2, 2) == "ABBA"
    assert interdigitate(2, 4) == "ABBAABBA"
    assert interdigitate(3, 2) == "ABCCBA"
    with pytest.raises(ValueError):
        interdigitate(2, 3)


def test_centroid_patterns():
    assert centroid_pattern(4, 2) == "ABBA"
    assert centroid_pattern(8, 2) == "ABBAABBA"
    with pytest.raises(ValueError):
        centroid_pattern(5, 2)


# RESISTOR VALUES

def test_segment_length_round_trip():
    # rppd 2 um wide, 1.85 um long: 260 * 1.85 / 2.006 + 2 * 35 / 2 = 239.78 + 35 = 274.78 Ohm
    assert segment_ohms("rppd", 2.0, 1.85) == pytest.approx(274.78, abs=0.01)
    assert segment_length("rppd", 275.0, 2.0) == pytest.approx(1.85, abs=0.005)
    with pytest.raises(ValueError):
        segment_length("rppd", 40.0, 2.0)


def test_array_values_in_netlist(built):
    text = (built / "res_array_rppd.spice").read_text()
    assert text.count(" rppd w=2.0u l=1.85u") == 6
    assert "m=" not in text


# KIT NAME

def test_wrong_kit_is_refused(tmp_path):
    with pytest.raises(KitError):
        check_kit("nokit")
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    environment["TMPDIR"] = str(scratch)
    out = tmp_path / "out"
    result = subprocess.run(["klayout", "-zz", "-r", "kimtrimbias/layout/build.py", "-rd", f"out={out}",
                             "-rd", "kit=nokit"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "kit 'nokit' is not supported" in result.stderr
    assert not out.exists()
