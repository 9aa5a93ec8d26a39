import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kimtrimbias.checks import rules
from kimtrimbias.layout.kit import DBU, LAYERS, KitError, box, layer, pdk_klayout_path, um

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout_rules"
GENERATOR = CASES / "cells.py"
CELLS = ["npn_pair", "res_array_rppd", "res_array_rsil", "guard_ring"]
BUILT = CELLS + ["cmim_array", "hv_mirror_nmos", "hv_mirror_pmos", "tia_core"]
DEVICE_CELLS = {"npn13G2", "rppd", "rsil", "nmosHV", "pmosHV"}


# SKETCHES
# Hand-drawn cells on exactly the layers the check reads, for the limit cases.

class Sketch:
    def __init__(self, name="sketch"):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.own_ring = False

    def rect(self, name, x1, y1, x2, y2, purpose=None, cell=None):
        (cell or self.top).shapes(layer(self.layout, name, purpose)).insert(box(x1, y1, x2, y2))

    def region(self, name, region):
        self.top.shapes(layer(self.layout, name)).insert(region)

    def text(self, name, purpose, string, x, y, cell=None):
        target = (cell or self.top).shapes(layer(self.layout, name, purpose))
        target.insert(db.Text(string, db.Trans(db.Vector(um(x), um(y)))))

    def ring(self, x1, y1, x2, y2, width=0.5, gap=0.0, metal=True, label=True, kind="ptap", net=None):
        """Contacted ptap ring, or ntap ring in NWell, with its inner edge on the box; a gap cuts the left side
        above mid-height."""
        outer = db.Region(box(x1 - width, y1 - width, x2 + width, y2 + width))
        inner = db.Region(box(x1, y1, x2, y2))
        middle = (y1 + y2) / 2
        cut = db.Region(box(x1 - width - 1.0, middle, x1 + 0.2, middle + gap)) if gap else db.Region()
        frame = outer - inner - cut
        self.region("Activ", frame)
        if kind == "ptap":
            self.region("pSD", outer.sized(um(0.1)) - inner.sized(-um(0.1)) - cut)
        else:
            self.region("NWell", outer.sized(um(0.5)))
        if metal:
            self.region("Metal1", frame)
        contacts = db.Region()
        sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
                 (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
        for left, bottom, right, top in sides:
            along_x = right - left > top - bottom
            span = (right - left) if along_x else (top - bottom)
            for step in range(int((span - 0.3) / 0.5) + 1):
                offset = 0.15 + step * 0.5
                if along_x:
                    y = (bottom + top) / 2 - 0.08
                    contacts.insert(box(left + offset, y, left + offset + 0.16, y + 0.16))
                else:
                    x = (left + right) / 2 - 0.08
                    contacts.insert(box(x, bottom + offset, x + 0.16, bottom + offset + 0.16))
        self.region("Cont", contacts - contacts.interacting(cut))
        if label:
            self.text("Metal1", 25, net or ("VSS" if kind == "ptap" else "VCC"), (x1 + x2) / 2, y1 - width / 2)

    def mos(self, x, y, kind="nmos", fingers=2, width=2.0, length=0.5, shorted=False, thick=True):
        """Thick-oxide MOS with upright fingers from (x, y), gates joined on a bar above, sources on a
        Metal1 bar below at y - 0.8 .. y - 0.5; returns the right edge of its Activ."""
        strip = 0.5
        right = x + (fingers + 1) * strip + fingers * length
        self.rect("Activ", x, y, right, y + width)
        if thick:
            self.top.shapes(self.layout.layer(*rules.THICK_OXIDE)).insert(box(x - 0.3, y - 0.3, right + 0.3,
                                                                               y + width + 0.9))
        if kind == "pmos":
            self.rect("pSD", x - 0.2, y - 0.2, right + 0.2, y + width + 0.2)
            self.rect("NWell", x - 0.6, y - 0.6, right + 0.6, y + width + 0.6)
        self.rect("GatPoly", x + strip, y + width + 0.3, right - strip, y + width + 0.6)
        self.rect("Metal1", x + strip, y + width + 0.3, right - strip, y + width + 0.6)
        self.rect("Metal1", x, y - 0.8, right, y - 0.5)
        for index in range(fingers + 1):
            left = x + index * (strip + length)
            self.rect("Cont", left + 0.17, y + width / 2 - 0.08, left + 0.33, y + width / 2 + 0.08)
            top = y + width + 0.6 if shorted else y + width - 0.1
            bottom = y - 0.8 if index % 2 == 0 else y + 0.1
            self.rect("Metal1", left + 0.05, bottom, left + strip - 0.05, top)
            if index < fingers:
                gate = left + strip
                self.rect("GatPoly", gate, y - 0.3, gate + length, y + width + 0.6)
                self.rect("Cont", gate + length / 2 - 0.08, y + width + 0.37, gate + length / 2 + 0.08,
                          y + width + 0.53)
        if shorted:
            self.rect("Metal1", x + 0.05, y + width + 0.3, right - 0.05, y + width + 0.6)
        return right

    def resistor(self, x, y, width=1.0, length=2.0, kind="rppd", shorted=False):
        """Upright resistor, PolyRes from (x, y); its extent reaches 0.4 um beyond each end."""
        self.rect("PolyRes", x, y, x + width, y + length)
        self.rect("GatPoly", x, y - 0.4, x + width, y)
        self.rect("GatPoly", x, y + length, x + width, y + length + 0.4)
        self.rect("Metal1", x + 0.02, y - 0.38, x + width - 0.02, y - 0.08)
        self.rect("Metal1", x + 0.02, y + length + 0.08, x + width - 0.02, y + length + 0.38)
        if kind == "rppd":
            self.rect("SalBlock", x - 0.2, y, x + width + 0.2, y + length)
            self.rect("pSD", x - 0.18, y - 0.6, x + width + 0.18, y + length + 0.6)
        elif kind == "rsil":
            self.rect("RES", x, y, x + width, y + length)
        if shorted:
            self.rect("Metal1", x + 0.02, y - 0.38, x + 0.22, y + length + 0.38)

    def npn(self, x, y, shorted=False, terminals="CBE", own_ring=False):
        """npn13G2 outline centred on (x, y) with the PCell's bars and terminal texts."""
        self.rect("TRANS", x - 1.5, y - 1.5, x + 1.5, y + 1.8)
        self.rect("EmWind", x - 0.035, y - 0.45, x + 0.035, y + 0.45)
        self.rect("Metal1", x - 0.9, y + 1.02, x + 0.9, y + 1.46)
        self.rect("Metal1", x - 0.9, y - 1.26, x + 0.9, y - 1.02)
        self.rect("Metal2", x - 0.35, y - 0.785, x + 0.35, y + 0.77)
        spots = {"C": (x, y + 1.24), "B": (x, y - 1.14), "E": (x, y - 0.007)}
        for terminal in terminals:
            self.text("TEXT", None, terminal, *spots[terminal])
        if shorted:
            self.rect("Metal2", x + 0.2, y - 1.26, x + 0.7, y + 1.46)
            for middle in (y + 1.24, y - 1.14):
                self.rect("Via1", x + 0.355, middle - 0.095, x + 0.545, middle + 0.095)
        if own_ring:
            frame = db.Region(box(x - 2.2, y - 2.2, x + 2.2, y + 2.5))
            frame -= db.Region(box(x - 1.9, y - 1.9, x + 1.9, y + 2.2))
            self.region("Activ", frame)
            self.region("pSD", frame.sized(um(0.2)))
            self.own_ring = True

    def cut(self, x1, y1, x2, y2, names=("Activ", "pSD")):
        for name in names:
            kept = flat_region(self.layout, self.top, name) - db.Region(box(x1, y1, x2, y2))
            replace(self.layout, self.top, name, kept)

    def write(self, folder, name=None):
        path = Path(folder) / f"{name or self.top.name}.gds"
        self.layout.write(str(path))
        return path

    def findings(self):
        return rules.check_layout(self.layout, kit=SketchKit(self.own_ring))

    def codes(self):
        return codes(self.findings())


class SketchKit:
    """Stands in for the kit's PCells in sketches: every npn13G2 is the sketch's own, drawn at the origin."""

    def __init__(self, own_ring=False):
        sketch = Sketch("kit")
        sketch.npn(0.0, 0.0, terminals="", own_ring=own_ring)
        self.reference = rules.Reference.of_cell(sketch.top)

    def draw(self, parameter_sets):
        return {rules.parameter_key(parameters): self.reference for parameters in parameter_sets}


def codes(findings):
    return sorted({finding.code for finding in findings})


def resistor_row(sketch, ends="both", reverse=False, y=0.0):
    """Four rppd at a 2 um pitch; ends tells which end devices are shorted dummies."""
    xs = [0.0, 2.0, 4.0, 6.0]
    order = list(reversed(range(4))) if reverse else list(range(4))
    for index in order:
        dummy = (index == 0 and ends in ("both", "left")) or (index == 3 and ends in ("both", "right"))
        sketch.resistor(xs[index], y, shorted=dummy)
    sketch.ring(-1.0, -1.0, 8.0, 3.0)


def mos_row(sketch, kind="pmos", ends="both", reverse=False, tie=True, ring=True, net=None):
    """Four MOS at a 3 um pitch in their ring; tie joins the source bars to the ring's Metal1."""
    xs = [0.0, 3.0, 6.0, 9.0]
    order = list(reversed(range(4))) if reverse else list(range(4))
    for index in order:
        dummy = (index == 0 and ends in ("both", "left")) or (index == 3 and ends in ("both", "right"))
        sketch.mos(xs[index], 0.0, kind=kind, shorted=dummy)
    if tie:
        sketch.rect("Metal1", 0.0, -1.5, 11.0, -0.5)
    if ring:
        sketch.ring(-1.0, -1.5, 12.0, 3.5, kind="ntap" if kind == "pmos" else "ptap", net=net)


# CLEAN SKETCHES

def test_sketch_row_with_both_dummies_passes():
    sketch = Sketch()
    resistor_row(sketch)
    assert sketch.findings() == []


def test_sketch_rsil_and_npn_pass():
    sketch = Sketch()
    for x in (0.0, 2.0):
        sketch.resistor(x, 0.0, kind="rsil", shorted=True)
    for x in (6.0, 10.0, 14.0):
        sketch.npn(x, 1.0, shorted=x != 10.0)
    sketch.ring(-1.0, -1.5, 16.0, 3.5)
    assert sketch.findings() == []


# ROWS

@pytest.mark.parametrize("offset, failing", [(0.05, True), (-0.05, True), (0.051, False), (-0.051, False)])
def test_row_takes_centres_within_tolerance(offset, failing):
    sketch = Sketch()
    sketch.resistor(0.0, 0.0)
    sketch.resistor(3.0, offset)
    sketch.ring(-1.0, -1.0, 5.0, 3.0)
    findings = sketch.findings()
    assert codes(findings) == (["dummy"] if failing else [])


@pytest.mark.parametrize("widths, failing", [((1.0, 1.0), True), ((1.0, 1.001), False), ((1.001, 1.0), False)])
def test_row_needs_equal_size(widths, failing):
    sketch = Sketch()
    sketch.resistor(0.0, 0.0, width=widths[0])
    sketch.resistor(3.0, 0.0, width=widths[1])
    sketch.ring(-1.0, -1.0, 5.0, 3.0)
    assert sketch.codes() == (["dummy"] if failing else [])


def test_row_needs_equal_kind():
    sketch = Sketch()
    sketch.resistor(0.0, 0.0, kind="rppd")
    sketch.resistor(3.0, 0.0, kind="rsil")
    sketch.ring(-1.0, -1.0, 5.0, 3.0)
    assert sketch.codes() == []


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("shorted, missing", [("left", "right"), ("right", "left")])
def test_row_names_the_end_without_dummy(shorted, missing, reverse):
    sketch = Sketch("res_array_rppd")
    resistor_row(sketch, ends=shorted, reverse=reverse)
    findings = sketch.findings()
    assert [finding.code for finding in findings] == ["dummy"]
    assert str(findings[0]).startswith("res_array_rppd: row of rppd (w=1, l=2) at y=1.000 lacks its end dummy")
    assert f"on the {missing}" in findings[0].message


@pytest.mark.parametrize("rise", [0.02, -0.02])
def test_row_orders_by_x_not_by_y(rise):
    sketch = Sketch()
    for step, x in enumerate((0.0, 2.0, 4.0)):
        sketch.resistor(x, step * rise, shorted=x == 0.0)
    sketch.ring(-1.0, -1.0, 6.0, 3.0)
    messages = [finding.message for finding in sketch.findings()]
    assert len(messages) == 1 and "on the right, the rppd at (4.500, " in messages[0]


def test_npn_row_without_left_dummy():
    sketch = Sketch("npn_pair")
    for x, shorted in ((0.0, False), (4.0, False), (8.0, True)):
        sketch.npn(x, 0.0, shorted=shorted)
    sketch.ring(-2.0, -2.0, 10.0, 2.5)
    findings = sketch.findings()
    assert [finding.code for finding in findings] == ["dummy"]
    assert "row of npn13G2 (Nx=1)" in findings[0].message and "on the left" in findings[0].message


def test_single_device_needs_no_dummy():
    sketch = Sketch()
    sketch.resistor(0.0, 0.0)
    sketch.ring(-1.0, -1.0, 2.0, 3.0)
    assert sketch.codes() == []


# GUARD RINGS

@pytest.mark.parametrize("gap, failing", [(0.001, True), (0.0, False)])
def test_ring_gap(gap, failing):
    sketch = Sketch()
    for x, shorted in ((0.0, True), (2.0, False), (4.0, True)):
        sketch.resistor(x, 0.0, shorted=shorted)
    sketch.ring(-1.0, -1.0, 6.0, 3.0, gap=gap)
    found = sketch.codes()
    assert found == (["ring_missing", "ring_open"] if failing else [])


@pytest.mark.parametrize("arm, failing", [(1.66, True), (1.67, False)])
def test_open_ring_takes_a_sparse_u(arm, failing):
    sketch = Sketch()
    sketch.ring(0.0, 0.0, 14.0, 8.0)
    shape = (db.Region(box(2.0, 2.0, 12.0, 6.0)) - db.Region(box(2.0 + arm, 3.0, 12.0 - arm, 6.0)))
    sketch.region("Activ", shape)
    sketch.region("pSD", shape)
    sketch.rect("Cont", 2.2, 2.2, 2.36, 2.36)
    sketch.rect("Metal1", 2.1, 2.1, 2.46, 2.46)
    findings = sketch.findings()
    assert codes(findings) == (["ring_open", "ring_vss"] if failing else [])
    if failing:
        assert findings[0].message == "guard ring not closed, the open ring spans (2.000, 2.000)..(12.000, 6.000)"


def test_open_ring_leaves_an_l_strip():
    sketch = Sketch()
    sketch.ring(0.0, 0.0, 14.0, 8.0)
    shape = db.Region(box(2.0, 2.0, 12.0, 2.5)) + db.Region(box(2.0, 2.0, 2.5, 6.0))
    sketch.region("Activ", shape)
    sketch.region("pSD", shape)
    sketch.rect("Cont", 2.2, 2.2, 2.36, 2.36)
    sketch.rect("Metal1", 2.1, 2.1, 2.46, 2.46)
    assert sketch.codes() == []


def test_ring_gap_message():
    sketch = Sketch("guard_ring")
    sketch.ring(0.0, 0.0, 10.0, 8.0, gap=0.5)
    messages = [str(finding) for finding in sketch.findings()]
    assert "guard_ring: no closed guard ring (contacted ptap or ntap with a hole)" in messages
    assert any(message.startswith("guard_ring: guard ring not closed") for message in messages)


@pytest.mark.parametrize("side", ["bottom", "left"])
@pytest.mark.parametrize("overlap, failing", [(0.0, False), (0.001, True)])
def test_device_at_the_hole_edge(side, overlap, failing):
    sketch = Sketch()
    sketch.resistor(0.0, 0.0, kind="rsil")
    if side == "bottom":
        sketch.ring(-1.0, -0.4 + overlap, 2.0, 3.0)
    else:
        sketch.ring(0.0 + overlap, -1.0, 2.0, 3.0)
    findings = sketch.findings()
    assert codes(findings) == (["ring_missing"] if failing else [])
    if failing:
        assert findings[0].message == "guard ring missing around rsil at (0.500, 1.000)"


def test_device_outside_the_ring():
    sketch = Sketch("npn_pair")
    sketch.npn(0.0, 0.0)
    sketch.ring(4.0, -2.0, 8.0, 2.5)
    messages = [str(finding) for finding in sketch.findings()]
    assert messages == ["npn_pair: guard ring missing around npn13G2 at (0.000, 0.150)"]


def test_uncontacted_device_ring_is_no_guard_ring():
    sketch = Sketch("npn_pair")
    sketch.npn(0.0, 0.0, own_ring=True)
    sketch.text("Metal1", 25, "VSS", 0.0, 1.24)
    messages = [str(finding) for finding in sketch.findings()]
    assert "npn_pair: no closed guard ring (contacted ptap or ntap with a hole)" in messages
    assert "npn_pair: guard ring missing around npn13G2 at (0.000, 0.150)" in messages

    sketch.ring(-3.0, -3.0, 3.0, 3.5)
    assert sketch.codes() == []


def test_empty_cell_fails():
    sketch = Sketch("guard_ring")
    assert sketch.codes() == ["ring_missing", "vss_label"]


# VSS TIE

def test_vss_on_pin_purpose_passes():
    sketch = Sketch()
    sketch.ring(0.0, 0.0, 4.0, 4.0, label=False)
    sketch.text("Metal1", 2, "VSS", 2.0, -0.25)
    assert sketch.codes() == []


def test_vss_label_missing():
    sketch = Sketch("guard_ring")
    sketch.ring(0.0, 0.0, 4.0, 4.0, label=False)
    messages = [str(finding) for finding in sketch.findings()]
    assert messages[0] == "guard_ring: no VSS text on a metal label or pin in the top cell"
    assert messages[1].startswith("guard_ring: guard ring not tied to VSS")


def test_vss_label_in_subcell_does_not_count():
    sketch = Sketch()
    sketch.ring(0.0, 0.0, 4.0, 4.0, label=False)
    child = sketch.layout.create_cell("child")
    sketch.text("Metal1", 25, "VSS", 2.0, -0.25, cell=child)
    sketch.top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    assert sketch.codes() == ["ring_vss", "vss_label"]


def test_vss_label_off_metal():
    sketch = Sketch()
    sketch.ring(0.0, 0.0, 4.0, 4.0, label=False)
    sketch.text("Metal1", 25, "VSS", 2.0, -2.0)
    messages = [finding.message for finding in sketch.findings()]
    assert "VSS label at (2.000, -2.000) is not on Metal1" in messages
    assert sketch.codes() == ["ring_vss", "vss_label"]


def test_vss_label_on_upper_metal_through_vias_passes():
    sketch = Sketch()
    sketch.ring(0.0, 0.0, 4.0, 4.0, label=False)
    for metal in ("Metal2", "Metal3", "Metal4"):
        sketch.rect(metal, 1.5, -0.5, 2.5, 0.0)
    for cut in ("Via1", "Via2", "Via3"):
        sketch.rect(cut, 1.9, -0.35, 2.09, -0.16)
    sketch.text("Metal4", 25, "VSS", 2.0, -0.25)
    assert sketch.codes() == []


def test_vss_label_on_upper_metal_without_vias_fails():
    sketch = Sketch()
    sketch.ring(0.0, 0.0, 4.0, 4.0, label=False)
    sketch.rect("Metal4", 1.5, -0.5, 2.5, 0.0)
    sketch.text("Metal4", 25, "VSS", 2.0, -0.25)
    assert sketch.codes() == ["ring_vss"]


def test_vss_on_an_island():
    sketch = Sketch("guard_ring")
    sketch.ring(0.0, 0.0, 4.0, 4.0, label=False)
    sketch.rect("Metal1", 6.0, 0.0, 7.0, 1.0)
    sketch.text("Metal1", 25, "VSS", 6.5, 0.5)
    findings = sketch.findings()
    assert [finding.code for finding in findings] == ["ring_vss"]
    assert str(findings[0]).startswith("guard_ring: guard ring not tied to VSS, Metal1 of the ring at (-0.500, -0.500)")


@pytest.mark.parametrize("tied", [True, False])
def test_vss_tie_through_vias(tied):
    sketch = Sketch()
    sketch.ring(0.0, 0.0, 4.0, 4.0, label=False)
    sketch.rect("Metal1", 6.0, 0.0, 7.0, 1.0)
    sketch.text("Metal1", 25, "VSS", 6.5, 0.5)
    sketch.rect("Metal2", 4.1, 0.2, 6.9, 0.8)
    sketch.rect("Via1", 6.4, 0.4, 6.59, 0.59)
    if tied:
        sketch.rect("Via1", 4.15, 0.4, 4.34, 0.59)
    assert sketch.codes() == ([] if tied else ["ring_vss"])


def test_vss_tie_through_diffusion_does_not_count():
    sketch = Sketch()
    sketch.ring(0.0, 0.0, 4.0, 4.0, label=False)
    sketch.rect("Activ", 4.5, 1.0, 7.0, 2.0)
    sketch.rect("pSD", 4.4, 0.9, 7.1, 2.1)
    sketch.rect("Cont", 6.42, 1.42, 6.58, 1.58)
    sketch.rect("Metal1", 6.0, 1.0, 7.0, 2.0)
    sketch.text("Metal1", 25, "VSS", 6.5, 1.5)
    assert sketch.codes() == ["ring_vss"]


def test_ring_metal_split_with_a_floating_piece():
    sketch = Sketch()
    sketch.ring(0.0, 0.0, 4.0, 4.0, metal=False)
    frame = db.Region(box(-0.5, -0.5, 4.5, 4.5)) - db.Region(box(0.0, 0.0, 4.0, 4.0))
    sketch.region("Metal1", frame - db.Region(box(-1.0, 1.9, 5.0, 2.1)))
    assert sketch.codes() == ["ring_vss"]


def test_ring_without_metal():
    sketch = Sketch()
    sketch.ring(0.0, 0.0, 4.0, 4.0, metal=False)
    messages = [finding.message for finding in sketch.findings()]
    assert "VSS label at (2.000, -0.250) is not on Metal1" in messages
    assert any(message.startswith("guard ring not tied to VSS, no Metal1 on the contacts") for message in messages)


# MOS ROWS

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_sketch_mos_row_passes(kind):
    sketch = Sketch()
    mos_row(sketch, kind=kind)
    result = rules.inspect(sketch.layout)
    assert result.findings == []
    assert (result.devices, result.rows, result.rings) == (4, 1, 1)


def test_pmos_cell_needs_no_vss_label():
    sketch = Sketch()
    mos_row(sketch)
    assert not [text for text, *_ in rules.Geometry(sketch.layout, sketch.top).top_labels if text == "VSS"]
    assert sketch.codes() == []


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("shorted, missing", [("left", "right"), ("right", "left")])
def test_mos_row_names_the_end_without_dummy(kind, shorted, missing, reverse):
    sketch = Sketch("hv_mirror")
    mos_row(sketch, kind=kind, ends=shorted, reverse=reverse)
    findings = sketch.findings()
    assert [finding.code for finding in findings] == ["dummy"]
    x = 1.25 if missing == "left" else 10.25
    assert findings[0].message == (f"row of sg13_hv_{kind} (w=4, l=0.5, ng=2) at y=1.000 lacks its end dummy "
                                   f"on the {missing}, the sg13_hv_{kind} at ({x:.3f}, 1.000) is not shorted")


@pytest.mark.parametrize("apart", ["gate", "drain"])
def test_mos_dummy_with_one_terminal_apart_is_not_shorted(apart):
    sketch = Sketch()
    mos_row(sketch, ends="right")
    if apart == "drain":
        sketch.rect("Metal1", 0.05, 1.9, 0.55, 2.6)
    else:
        sketch.rect("Metal1", 1.05, -0.8, 1.45, 0.1)
    messages = [finding.message for finding in sketch.findings()]
    assert len(messages) == 1 and messages[0].endswith("on the left, the sg13_hv_pmos at (1.250, 1.000) is not "
                                                       "shorted")


@pytest.mark.parametrize("widths, failing", [((4.0, 4.0), True), ((4.0, 4.005), False), ((4.005, 4.0), False)])
def test_mos_row_needs_equal_width(widths, failing):
    sketch = Sketch()
    sketch.mos(0.0, 0.0, width=widths[0] / 2)
    sketch.mos(3.0, 0.0, width=widths[1] / 2)
    sketch.ring(-1.0, -1.5, 6.0, 3.5)
    assert sketch.codes() == (["dummy"] if failing else [])


@pytest.mark.parametrize("fingers, failing", [((2, 2), True), ((2, 3), False), ((3, 2), False)])
def test_mos_row_needs_equal_fingers(fingers, failing):
    sketch = Sketch()
    sketch.mos(0.0, 0.0, fingers=fingers[0], width=1.0)
    sketch.mos(4.0, 0.0, fingers=fingers[1], width=1.0)
    sketch.ring(-1.0, -1.5, 8.0, 2.5)
    assert sketch.codes() == (["dummy"] if failing else [])


def test_nmos_and_pmos_make_no_row():
    sketch = Sketch()
    sketch.mos(0.0, 0.0, kind="nmos")
    sketch.ring(-1.0, -1.5, 3.0, 3.5)
    sketch.mos(7.0, 0.0, kind="pmos")
    sketch.rect("Metal1", 7.0, -1.5, 9.0, -0.5)
    sketch.ring(6.0, -1.5, 10.0, 3.5, kind="ntap")
    result = rules.inspect(sketch.layout)
    assert result.findings == [] and result.rows == 0 and result.devices == 2


def test_thin_oxide_mos_is_not_read():
    sketch = Sketch()
    sketch.mos(0.0, 0.0, thick=False)
    sketch.ring(-1.0, -1.5, 3.0, 3.5)
    messages = [finding.message for finding in sketch.findings()]
    assert messages == ["MOS at (1.250, 1.000) has a gate outside ThickGateOx, only sg13_hv devices are read"]


def test_mos_diffusion_without_contact():
    sketch = Sketch()
    sketch.mos(0.0, 0.0)
    contacts = sketch.top.shapes(layer(sketch.layout, "Cont"))
    for shape in list(contacts.each()):
        if shape.bbox().left < um(0.5):
            contacts.erase(shape)
    sketch.ring(-1.0, -1.5, 3.0, 3.5)
    messages = [finding.message for finding in sketch.findings()]
    assert messages == ["sg13_hv_nmos at (1.250, 1.000) has no contacted Metal1 on its diffusion at "
                        "(0.000, 0.000)..(0.500, 2.000)"]


def test_mos_gate_without_contact():
    sketch = Sketch()
    sketch.mos(0.0, 0.0)
    contacts = sketch.top.shapes(layer(sketch.layout, "Cont"))
    for shape in list(contacts.each()):
        if shape.bbox().bottom > um(2.0):
            contacts.erase(shape)
    sketch.ring(-1.0, -1.5, 3.0, 3.5)
    messages = [finding.message for finding in sketch.findings()]
    assert len(messages) == 1 and messages[0].startswith("sg13_hv_nmos at (1.250, 1.000) has no contacted "
                                                         "Metal1 on its gate")


# NTAP RINGS

def test_pmos_in_a_ptap_ring_is_outside_its_ring():
    sketch = Sketch("hv_mirror")
    sketch.mos(0.0, 0.0, kind="pmos")
    sketch.ring(-1.0, -1.5, 3.0, 3.5)
    messages = [str(finding) for finding in sketch.findings()]
    assert messages == ["hv_mirror: guard ring missing around sg13_hv_pmos at (1.250, 1.000)"]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_mos_without_any_ring(kind):
    sketch = Sketch("hv_mirror")
    mos_row(sketch, kind=kind, ring=False)
    messages = [str(finding) for finding in sketch.findings()]
    assert messages[0] == "hv_mirror: no closed guard ring (contacted ptap or ntap with a hole)"
    assert messages[1:5] == [f"hv_mirror: guard ring missing around sg13_hv_{kind} at ({x:.3f}, 1.000)"
                             for x in (1.25, 4.25, 7.25, 10.25)]


def test_nmos_in_an_ntap_ring_is_outside_its_ring():
    sketch = Sketch()
    sketch.mos(0.0, 0.0, kind="nmos")
    sketch.ring(-1.0, -1.5, 3.0, 3.5, kind="ntap", net="VSS")
    assert sketch.codes() == ["ring_bulk", "ring_missing"]


@pytest.mark.parametrize("gap, failing", [(0.001, True), (0.0, False)])
def test_ntap_ring_gap(gap, failing):
    sketch = Sketch()
    mos_row(sketch, ring=False)
    sketch.ring(-1.0, -1.5, 12.0, 3.5, kind="ntap", gap=gap)
    assert sketch.codes() == (["ring_missing", "ring_open"] if failing else [])


@pytest.mark.parametrize("x, failing", [(0.0, False), (4.5, True)])
def test_pmos_beside_its_ntap_ring_in_one_nwell(x, failing):
    sketch = Sketch("hv_mirror")
    sketch.mos(x, 0.0, kind="pmos")
    sketch.rect("Metal1", x, -1.5, x + 0.3, -0.5)
    sketch.rect("Metal1", 0.0, -1.5, 7.0, -1.2)
    sketch.ring(-1.0, -1.5, 3.0, 3.5, kind="ntap")
    sketch.rect("NWell", -2.0, -2.5, 8.0, 4.5)
    messages = [str(finding) for finding in sketch.findings()]
    assert messages == (["hv_mirror: guard ring missing around sg13_hv_pmos at (5.750, 1.000)"] if failing else [])


def test_ntap_ring_on_the_vss_net():
    sketch = Sketch("hv_mirror")
    mos_row(sketch, net="VSS")
    messages = [str(finding) for finding in sketch.findings()]
    assert messages == ["hv_mirror: ntap ring not tied to the bulk net, Metal1 of the ring at (-1.500, -2.000)"
                        "..(12.500, 4.000) is on the net of the VSS label"]


def test_ntap_ring_on_no_labelled_net():
    sketch = Sketch()
    mos_row(sketch, ring=False)
    sketch.ring(-1.0, -1.5, 12.0, 3.5, kind="ntap", label=False)
    sketch.rect("Metal1", 14.0, 0.0, 15.0, 1.0)
    sketch.text("Metal1", 25, "VCC", 14.5, 0.5)
    messages = [finding.message for finding in sketch.findings()]
    assert messages == ["ntap ring not tied to the bulk net, Metal1 of the ring at (-1.500, -2.000)..(12.500, "
                        "4.000) is on no labelled net"]


@pytest.mark.parametrize("untied", [[0], [3], [1, 2]])
def test_ntap_ring_must_reach_every_pmos(untied):
    sketch = Sketch()
    for index, x in enumerate((0.0, 3.0, 6.0, 9.0)):
        sketch.mos(x, 0.0, kind="pmos", shorted=index in (0, 3))
        if index not in untied:
            sketch.rect("Metal1", x, -1.5, x + 0.3, -0.5)
    sketch.ring(-1.0, -1.5, 12.0, 3.5, kind="ntap")
    messages = [finding.message for finding in sketch.findings()]
    first = (0.0, 3.0, 6.0, 9.0)[untied[0]] + 1.25
    assert messages == [f"ntap ring not tied to the bulk net, Metal1 of the ring at (-1.500, -2.000)..(12.500, "
                        f"4.000) reaches no source or drain of {len(untied)} of the 4 sg13_hv_pmos in it, the "
                        f"first at ({first:.3f}, 1.000)"]


def test_ntap_ring_without_metal():
    sketch = Sketch()
    mos_row(sketch, tie=False, ring=False)
    sketch.ring(-1.0, -1.5, 12.0, 3.5, kind="ntap", metal=False, label=False)
    messages = [finding.message for finding in sketch.findings()]
    assert messages == ["ntap ring not tied to the bulk net, no Metal1 on the contacts of the ring at "
                        "(-1.500, -2.000)..(12.500, 4.000)"]


def test_ntap_ring_on_two_nets():
    sketch = Sketch()
    mos_row(sketch, ring=False)
    sketch.ring(-1.0, -1.5, 12.0, 3.5, kind="ntap", metal=False)
    frame = db.Region(box(-1.5, -2.0, 12.5, 4.0)) - db.Region(box(-1.0, -1.5, 12.0, 3.5))
    sketch.region("Metal1", frame - db.Region(box(-2.0, 1.0, 13.0, 1.2)))
    sketch.text("Metal1", 25, "VBP", 5.5, 3.75)
    assert sketch.codes() == ["ring_bulk"]
    assert "is on 2 nets" in sketch.findings()[0].message


def test_ptap_ring_in_nwell_is_no_ptap_ring():
    sketch = Sketch()
    sketch.mos(0.0, 0.0, kind="nmos")
    sketch.ring(-1.0, -1.5, 3.0, 3.5)
    sketch.rect("NWell", -3.0, -3.0, 5.0, 5.0)
    assert "ring_missing" in sketch.codes()


# DEVICE READING

@pytest.mark.parametrize("terminals", ["BE", "CE", "CB"])
def test_npn_label_missing(terminals):
    sketch = Sketch()
    sketch.npn(0.0, 0.0, terminals=terminals)
    sketch.ring(-2.0, -2.0, 2.0, 2.5)
    findings = sketch.findings()
    assert codes(findings) == ["device"]
    missing = ({"C", "B", "E"} - set(terminals)).pop()
    assert findings[0].message == f"npn13G2 at (0.000, 0.150) has no '{missing}' label"


def test_npn_label_off_metal():
    sketch = Sketch()
    sketch.npn(0.0, 0.0, terminals="CB")
    sketch.text("TEXT", None, "E", 1.2, -0.007)
    sketch.ring(-2.0, -2.0, 2.0, 2.5)
    messages = [finding.message for finding in sketch.findings()]
    assert messages == ["npn13G2 at (0.000, 0.150): 'E' label at (1.200, -0.007) is on no Metal2"]


def test_polyres_of_unknown_kind():
    sketch = Sketch()
    sketch.resistor(0.0, 0.0, kind="none")
    sketch.ring(-1.0, -1.0, 2.0, 3.0)
    messages = [finding.message for finding in sketch.findings()]
    assert messages == ["PolyRes at (0.500, 1.000) is neither rsil (RES) nor rppd (SalBlock and pSD)"]


def test_resistor_head_without_metal():
    sketch = Sketch()
    sketch.resistor(0.0, 0.0, kind="rsil")
    metal = sketch.top.shapes(layer(sketch.layout, "Metal1"))
    for shape in list(metal.each()):
        if shape.bbox().top < 0:
            metal.erase(shape)
    sketch.ring(-1.0, -1.0, 2.0, 3.0)
    messages = [finding.message for finding in sketch.findings()]
    assert messages == ["rsil at (0.500, 1.000) has no Metal1 on its head at (0.500, -0.200)"]


def test_resistor_with_one_head():
    sketch = Sketch()
    sketch.rect("PolyRes", 0.0, 0.0, 1.0, 2.0)
    sketch.rect("RES", 0.0, 0.0, 1.0, 2.0)
    sketch.rect("GatPoly", 0.0, -0.4, 1.0, 0.0)
    sketch.ring(-1.0, -1.0, 2.0, 3.0)
    messages = [finding.message for finding in sketch.findings()]
    assert messages == ["rsil at (0.500, 1.000) has 1 GatPoly heads, expected 2"]


def test_resistor_across_its_width():
    sketch = Sketch()
    for x in (0.0, 4.0):
        sketch.rect("PolyRes", x, 0.0, x + 2.0, 1.0)
        sketch.rect("RES", x, 0.0, x + 2.0, 1.0)
        sketch.rect("GatPoly", x - 0.4, 0.0, x, 1.0)
        sketch.rect("GatPoly", x + 2.0, 0.0, x + 2.4, 1.0)
        sketch.rect("Metal1", x - 0.38, 0.02, x - 0.08, 0.98)
        sketch.rect("Metal1", x + 2.08, 0.02, x + 2.38, 0.98)
    sketch.ring(-1.0, -1.0, 7.0, 2.0)
    messages = [finding.message for finding in sketch.findings()]
    assert len(messages) == 2
    assert messages[0].startswith("row of rsil (w=1, l=2) at y=0.500 lacks its end dummy on the left")


# KIT DEVICES
# A sketch's npn13G2 is compared with the same sketch drawn at the origin; the
# built and generated cells further down are compared with the kit's PCells.

def npn_in_ring(name="npn_pair"):
    sketch = Sketch(name)
    sketch.npn(0.0, 0.0, own_ring=True)
    sketch.ring(-3.0, -3.0, 3.0, 3.5)
    return sketch


def test_sketch_npn_equal_to_its_kit_passes():
    result = rules.inspect(npn_in_ring().layout, kit=SketchKit(own_ring=True))
    assert result.findings == [] and result.kit_devices == 1


@pytest.mark.parametrize("gap, failing", [(0.001, True), (0.0, False)])
def test_npn_ring_cut(gap, failing):
    sketch = npn_in_ring()
    if gap:
        sketch.cut(0.0, -2.5, gap, -1.6)
    messages = [str(finding) for finding in sketch.findings()]
    assert messages == (["npn_pair: npn13G2 (Nx=1) at (0.000, 0.150) differs from the kit's PCell: Activ 1/0 "
                         "missing over (0.000, -2.200)..(0.001, -1.900), pSD 14/0 missing over (0.000, -2.400).."
                         "(0.001, -1.700)"] if failing else [])


def test_npn_ring_deleted():
    sketch = npn_in_ring()
    sketch.cut(-2.5, -2.5, 2.5, 2.8)
    messages = [finding.message for finding in sketch.findings()]
    assert messages == ["npn13G2 (Nx=1) at (0.000, 0.150) differs from the kit's PCell: Activ 1/0 missing over "
                        "(-2.200, -2.200)..(2.200, 2.500), pSD 14/0 missing over (-2.400, -2.400)..(2.400, 2.700)"]


@pytest.mark.parametrize("name", ["Activ", "nSD", "NWell", "GatPoly"])
@pytest.mark.parametrize("overlap, failing", [(0.0, False), (0.001, True)])
def test_npn_extra_shape_at_its_outline(name, overlap, failing):
    sketch = npn_in_ring()
    sketch.rect(name, 2.4 - overlap, -1.0, 2.8, 1.0)
    messages = [finding.message for finding in sketch.findings()]
    assert messages == ([f"npn13G2 (Nx=1) at (0.000, 0.150) differs from the kit's PCell: {name} "
                         f"{LAYERS[name][0]}/0 extra over (2.399, -1.000)..(2.400, 1.000)"] if failing else [])


@pytest.mark.parametrize("name", ["Metal1", "Via1", "Metal2", "Metal3"])
def test_npn_wiring_across_passes(name):
    sketch = npn_in_ring()
    sketch.rect(name, -2.8, -0.3, 2.8, -0.1)
    assert sketch.codes() == []


def test_npn_metal_removed_fails():
    sketch = npn_in_ring()
    sketch.cut(-0.5, 1.2, -0.4, 1.3, names=["Metal1"])
    messages = [finding.message for finding in sketch.findings()]
    assert messages == ["npn13G2 (Nx=1) at (0.000, 0.150) differs from the kit's PCell: Metal1 8/0 missing over "
                        "(-0.500, 1.200)..(-0.400, 1.300)"]


@pytest.mark.parametrize("rotation", [0, 1, 2, 3])
@pytest.mark.parametrize("mirror", [False, True])
def test_npn_turned_passes(rotation, mirror):
    sketch = Sketch("npn_pair")
    unit = Sketch("unit")
    unit.npn(0.0, 0.0, own_ring=True)
    child = sketch.layout.create_cell("unit")
    child.copy_tree(unit.top)
    sketch.top.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, mirror, db.Vector())))
    sketch.ring(-3.0, -3.0, 3.0, 3.0)
    result = rules.inspect(sketch.layout, kit=SketchKit(own_ring=True))
    assert result.findings == [] and result.kit_devices == 1


def test_turned_npn_with_a_cut_fails():
    sketch = npn_in_ring()
    sketch.cut(0.0, -2.5, 0.5, -1.6)
    sketch.top.transform(db.Trans(1, False, db.Vector()))
    assert sketch.codes() == ["kit"]


def test_npn_with_a_shorter_trans_fails():
    sketch = npn_in_ring()
    sketch.cut(-2.0, 1.7, 2.0, 2.0, names=["TRANS"])
    findings = sketch.findings()
    assert codes(findings) == ["kit"] and len(findings) == 1
    assert findings[0].message.startswith("npn13G2 (Nx=1) at (0.000, 0.100) differs from the kit's PCell: ")


def test_emitter_window_in_no_npn():
    sketch = npn_in_ring()
    sketch.rect("EmWind", 5.0, -0.45, 5.07, 0.45)
    messages = [finding.message for finding in sketch.findings()]
    assert messages == ["emitter window at (5.035, 0.000) is in no npn13G2"]


def test_npn_without_trans_leaves_its_emitter_loose():
    sketch = npn_in_ring()
    sketch.cut(-2.0, -2.0, 2.0, 2.0, names=["TRANS"])
    messages = [finding.message for finding in sketch.findings()]
    assert messages == ["emitter window at (0.000, 0.000) is in no npn13G2"]


def test_kit_without_klayout_fails(monkeypatch):
    monkeypatch.setenv("KLAYOUT", "/nonexistent/klayout")
    sketch = npn_in_ring()
    messages = [finding.message for finding in rules.check_layout(sketch.layout, kit=rules.KitDevices())]
    assert messages == ["cannot compare the npn13G2 with the kit's PCell: klayout (/nonexistent/klayout) is not on "
                        "PATH"]


def test_kit_without_pdk_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    sketch = npn_in_ring()
    messages = [finding.message for finding in rules.check_layout(sketch.layout, kit=rules.KitDevices())]
    assert messages == ["cannot compare the npn13G2 with the kit's PCell: PDK_ROOT is not set"]


def test_kit_script_failure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(rules, "ROOT", tmp_path)
    sketch = npn_in_ring()
    messages = [finding.message for finding in rules.check_layout(sketch.layout, kit=rules.KitDevices())]
    assert len(messages) == 1
    assert messages[0].startswith("cannot compare the npn13G2 with the kit's PCell: klayout did not draw the kit's "
                                  "npn13G2 (ERROR: ")
    assert "kimtrimbias" in messages[0]


def test_kit_drawing_nothing_fails():
    with pytest.raises(KitError, match="klayout drew no npn13G2 for"):
        rules.KitDevices().draw([{"Nx": "many"}])


# INPUT

def test_missing_gds(tmp_path):
    findings = rules.check_gds(str(tmp_path / "npn_pair.gds"))
    assert [finding.code for finding in findings] == ["input"]
    assert "no GDS file at" in findings[0].message


@pytest.mark.parametrize("content", [b"", b"not a stream\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02"])
def test_garbled_gds(tmp_path, content):
    path = tmp_path / "npn_pair.gds"
    path.write_bytes(content)
    findings = rules.check_gds(str(path))
    assert [finding.code for finding in findings] == ["input"]
    assert findings[0].message.startswith(f"cannot read {path} as GDS")


@pytest.mark.parametrize("tops", [0, 2])
def test_top_cell_count(tmp_path, tops):
    layout = db.Layout()
    for index in range(tops):
        layout.create_cell(f"top{index}").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    findings = rules.check_gds(str(path))
    assert [finding.code for finding in findings] == ["input"]
    assert f"has {tops} top cells, expected exactly one" in findings[0].message


# COMMAND LINE

def run_rules(*paths):
    return subprocess.run([sys.executable, "-m", "kimtrimbias.checks.rules", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_command_line(tmp_path):
    clean = Sketch("clean")
    resistor_row(clean)
    broken = Sketch("broken")
    resistor_row(broken, ends="left")
    run = run_rules(clean.write(tmp_path))
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout == "clean: OK, 1 guard ring(s), 4 device(s), 1 row(s) of matched devices\n"

    run = run_rules(clean.write(tmp_path), broken.write(tmp_path), tmp_path / "none.gds")
    assert run.returncode == 1
    lines = run.stdout.splitlines()
    assert lines[0].startswith("clean: OK")
    assert lines[1].startswith("broken: row of rppd (w=1, l=2) at y=1.000 lacks its end dummy on the right")
    assert lines[2].startswith("none.gds: no GDS file at")


def test_command_line_without_arguments():
    run = run_rules()
    assert run.returncode != 0
    assert "usage" in run.stderr


# PLANTED CASES
# Each JSON case is an edit of a copy of a clean cell, built by `make cells` or drawn
# with the kit PCells by the generator next to the cases.

def planted_cases():
    found = []
    for path in sorted(CASES.glob("*.json")):
        case = json.loads(path.read_text())
        for cell in case["cells"]:
            for source in ["built_cells", "generated_cells"] if cell in CELLS else ["built_cells"]:
                name = f"{source.split('_')[0]}-{path.stem}-{cell}"
                found.append(pytest.param(source, path.stem, case, cell, id=name))
    return found


@pytest.fixture(scope="session")
def built_cells():
    paths = {name: ROOT / "build" / "cells" / f"{name}.gds" for name in BUILT}
    targets = [str(path.relative_to(ROOT)) for path in paths.values()]
    run = subprocess.run(["make", "-s", f"PYTHON={sys.executable}", *targets], cwd=ROOT, capture_output=True,
                         text=True, timeout=1800)
    if run.returncode != 0:
        pytest.fail(f"make {' '.join(targets)} failed:\n{run.stdout[-3000:]}\n{run.stderr[-3000:]}")
    missing = [name for name, path in paths.items() if not path.is_file()]
    if missing:
        pytest.fail(f"make wrote no GDS for {', '.join(missing)}")
    return paths


@pytest.fixture(scope="session")
def generated_cells(tmp_path_factory):
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH, the PCell cells cannot be drawn")
    try:
        environment = dict(os.environ, KLAYOUT_PATH=pdk_klayout_path())
    except KitError as error:
        pytest.fail(str(error))
    folder = tmp_path_factory.mktemp("generated")
    run = subprocess.run([klayout, "-zz", "-r", str(GENERATOR), "-rd", f"out={folder}"], env=environment,
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        pytest.fail(f"cell generator failed:\n{run.stdout[-3000:]}\n{run.stderr[-3000:]}")
    paths = {name: folder / f"{name}.gds" for name in CELLS}
    missing = [name for name, path in paths.items() if not path.is_file()]
    if missing:
        pytest.fail(f"cell generator wrote no GDS for {', '.join(missing)}")
    return paths


@pytest.fixture(params=["built_cells", "generated_cells"], ids=["built", "generated"])
def source(request):
    return request.getfixturevalue(request.param)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def replace(layout, top, name, region):
    """New polygons for one layer of a flat cell, texts kept."""
    shapes = top.shapes(layer(layout, name))
    texts = [shape.text for shape in shapes.each(db.Shapes.STexts)]
    shapes.clear()
    shapes.insert(region)
    for text in texts:
        shapes.insert(text)


def flat_region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layer(layout, name))).merged()


def outer_ring(layout, top):
    """Largest contacted Activ shape with a hole, ptap or ntap, and its largest hole."""
    tap = flat_region(layout, top, "Activ")
    rings = [polygon for polygon in tap.interacting(flat_region(layout, top, "Cont")).each() if polygon.holes()]
    assert rings, "the clean cell has no guard ring to edit"
    ring = max(rings, key=lambda polygon: polygon.bbox().area())
    holes = [db.Polygon(list(ring.each_point_hole(index))) for index in range(ring.holes())]
    return ring, max(holes, key=lambda hole: hole.bbox().area())


def ring_footprint(ring, hole):
    """The ring and 1 um around it, the hole left out."""
    hull = db.Region(db.Polygon(list(ring.each_point_hull())))
    return hull.sized(um(1.0)) - db.Region(hole)


def edit_ring_gap(layout, top, case):
    ring, hole = outer_ring(layout, top)
    outside, inside = ring.bbox(), hole.bbox()
    gap = um(case["gap"])
    middle_x = (outside.left + outside.right) // 2
    middle_y = (outside.bottom + outside.top) // 2
    reach = um(1.0)
    side = case["side"]
    cut = {
        "left": db.Box(outside.left - reach, middle_y, inside.left, middle_y + gap),
        "right": db.Box(inside.right, middle_y, outside.right + reach, middle_y + gap),
        "bottom": db.Box(middle_x, outside.bottom - reach, middle_x + gap, inside.bottom),
        "top": db.Box(middle_x, inside.top, middle_x + gap, outside.top + reach),
    }[side]
    for name in ("Activ", "pSD", "Cont", "Metal1"):
        replace(layout, top, name, flat_region(layout, top, name) - db.Region(cut))


def edit_ring_delete(layout, top, case):
    footprint = ring_footprint(*outer_ring(layout, top))
    for name in case["layers"]:
        replace(layout, top, name, flat_region(layout, top, name) - footprint)


def vss_texts(layout, top, string="VSS"):
    found = []
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        for purpose in (25, 2):
            index = layout.find_layer(LAYERS[metal][0], purpose)
            if index is not None:
                found += [shape for shape in top.shapes(index).each(db.Shapes.STexts) if shape.text_string == string]
    assert found, f"the clean cell has no {string} label to edit"
    return found


def edit_vss_remove(layout, top, case):
    for shape in vss_texts(layout, top, case.get("text", "VSS")):
        shape.delete()


def edit_vss_island(layout, top, case):
    edit_vss_remove(layout, top, case)
    extent = top.bbox()
    x, y = extent.right * DBU + 2.0, extent.top * DBU + 2.0
    text = case.get("text", "VSS")
    top.shapes(layer(layout, "Metal1")).insert(box(x, y, x + 1.0, y + 1.0))
    top.shapes(layer(layout, "Metal1", 2)).insert(box(x, y, x + 1.0, y + 1.0))
    top.shapes(layer(layout, "Metal1", 25)).insert(db.Text(text, db.Trans(db.Vector(um(x + 0.5), um(y + 0.5)))))


def edit_relabel(layout, top, case):
    for shape in vss_texts(layout, top, case["text"]):
        shape.text = db.Text(case["to"], shape.text.trans)


def edit_dummy_open(layout, top, case):
    """Cuts the Metal1 between the diffusion strips and the gate bar of the end unit of a MOS row."""
    active = flat_region(layout, top, "Activ")
    units = [polygon.bbox() for polygon in active.interacting(flat_region(layout, top, "GatPoly")).each()]
    assert units, "the clean cell has no MOS to edit"
    rows = {}
    for unit in units:
        rows.setdefault(unit.center().y, []).append(unit)
    row = sorted(max(rows.values(), key=len), key=lambda unit: unit.center().x)
    unit = row[0] if case["end"] == "left" else row[-1]
    cut = db.Box(unit.left, unit.top - um(0.05), unit.right, unit.top + um(0.2))
    replace(layout, top, "Metal1", flat_region(layout, top, "Metal1") - db.Region(cut))


def npn_unit(layout, top, case):
    """Parent cell and instance of the chosen npn13G2 unit, counted from the left among the parent's units."""
    parent = layout.cell(case.get("parents", {}).get(top.name, top.name))
    assert parent is not None, f"{top.name} has no cell {case['parents'][top.name]}"
    units = [instance for instance in parent.each_inst() if instance.cell.basic_name() == "npn13G2"]
    assert len(units) > case["unit"], f"{parent.name} holds {len(units)} npn13G2 units"
    units.sort(key=lambda instance: (instance.bbox().center().x, instance.bbox().center().y))
    return parent, units[case["unit"]]


def placement_in(top, cell):
    if cell.cell_index() == top.cell_index():
        return db.ICplxTrans()
    instances = top.begin_instances_rec()
    instances.targets = [cell.cell_index()]
    assert not instances.at_end(), f"{cell.name} is not placed in {top.name}"
    return instances.trans() * instances.inst_trans()


def edit_npn_ring(layout, top, case):
    """Cuts the p+ ring (Activ and pSD) that an npn13G2 unit draws around itself at its bottom, or deletes it,
    where a mutation may land: in the PCell variant, in the unit flattened into its parent cell, or in the
    flattened top cell. The action keep only flattens."""
    parent, unit = npn_unit(layout, top, case)
    where = case["where"]
    if where == "variant":
        target, outline = unit.cell, unit.cell.bbox()
    elif where == "unit":
        target, outline = parent, unit.bbox()
        unit.flatten()
    else:
        target, outline = top, unit.bbox().transformed(placement_in(top, parent))
        top.flatten(True)
    if case["action"] == "keep":
        return
    rings = {}
    for name in ("Activ", "pSD"):
        shapes = db.Region(target.shapes(layer(layout, name))).merged()
        rings[name] = [polygon for polygon in shapes.each() if polygon.holes() and polygon.bbox().inside(outline)]
        assert len(rings[name]) == 1, f"the unit has {len(rings[name])} {name} rings"
    if case["action"] == "cut":
        inner = max(db.Polygon(list(ring[0].each_point_hole(0))).bbox().bottom for ring in rings.values())
        left = outline.center().x - um(case["length"]) // 2
        removed = {name: db.Region(db.Box(left, outline.bottom, left + um(case["length"]), inner)) for name in rings}
    else:
        removed = {name: db.Region(ring) for name, ring in rings.items()}
    for name in rings:
        replace(layout, target, name, db.Region(target.shapes(layer(layout, name))) - removed[name])


def drop_dummy(layout, top, end):
    """Deletes the end instance of the longest row of device instances in the top cell."""
    devices = [instance for instance in top.each_inst()
               if layout.cell(instance.cell_index).name.split("$")[0] in DEVICE_CELLS]
    assert devices, "the clean cell has no device instances in its top cell"
    rows = {}
    for instance in devices:
        rows.setdefault(instance.bbox().center().y, []).append(instance)
    row = max(rows.values(), key=len)
    assert len(row) >= 3, "the clean cell has no row of three or more devices"
    row.sort(key=lambda instance: instance.bbox().center().x)
    (row[0] if end == "left" else row[-1]).delete()


EDITS = {
    "ring_gap": edit_ring_gap,
    "ring_delete": edit_ring_delete,
    "vss_remove": edit_vss_remove,
    "vss_island": edit_vss_island,
    "relabel": edit_relabel,
    "dummy_open": edit_dummy_open,
}


def plant(path, case, folder):
    layout, top = read(path)
    if case["edit"] == "drop_dummy":
        drop_dummy(layout, top, case["end"])
    elif case["edit"] == "npn_ring":
        edit_npn_ring(layout, top, case)
    else:
        top.flatten(True)
        EDITS[case["edit"]](layout, top, case)
    out = Path(folder) / path.name
    layout.write(str(out))
    return out


def npn_units(path):
    layout, top = read(path)
    variants = [cell.cell_index() for cell in layout.each_cell() if cell.basic_name() == "npn13G2"]
    instances = top.begin_instances_rec()
    instances.targets = variants
    count = 0
    while variants and not instances.at_end():
        count += 1
        instances.next()
    return count


@pytest.mark.parametrize("cell", CELLS)
def test_clean_cell_passes(source, cell):
    result = rules.inspect_gds(str(source[cell]))
    assert result.findings == [], "\n".join(map(str, result.findings))
    assert result.kit_devices == npn_units(source[cell])


@pytest.mark.parametrize("cell", BUILT[len(CELLS):])
def test_clean_built_cell_passes(built_cells, cell):
    result = rules.inspect_gds(str(built_cells[cell]))
    assert result.findings == [], "\n".join(map(str, result.findings))
    assert result.kit_devices == (36 if cell == "tia_core" else 0)
    assert result.kit_devices == npn_units(built_cells[cell])
    if cell == "hv_mirror_nmos":
        assert (result.rings, result.devices, result.rows) == (1, 9, 1)
    if cell == "hv_mirror_pmos":
        assert (result.rings, result.devices, result.rows) == (1, 21, 3)
    if cell == "tia_core":
        assert (result.rings, result.devices, result.rows) == (6, 188, 24)


@pytest.mark.parametrize("source, name, case, cell", planted_cases())
def test_planted_case_fails(request, source, name, case, cell, tmp_path):
    source = request.getfixturevalue(source)
    findings = rules.check_gds(str(plant(source[cell], case, tmp_path)))
    found = codes(findings)
    report = "\n".join(map(str, findings)) or "no findings"
    for code in case["expect"]:
        assert code in found, f"{name} on {cell} expected {code}, got:\n{report}"
    assert all(str(finding).startswith(f"{cell}: ") for finding in findings)
    if "says" in case:
        assert any(case["says"] in finding.message for finding in findings), report


def test_command_line_on_cells(source, tmp_path):
    run = run_rules(*(source[cell] for cell in CELLS))
    assert run.returncode == 0, run.stdout + run.stderr
    assert [line.split(":")[0] for line in run.stdout.splitlines()] == CELLS

    broken = plant(source["npn_pair"], {"edit": "ring_gap", "side": "left", "gap": 0.5}, tmp_path)
    run = run_rules(broken)
    assert run.returncode == 1
    assert "npn_pair: guard ring not closed" in run.stdout


# KIT NPN13G2 IN BUILT CELLS

HBT_CELLS = {"npn_pair": {}, "tia_core": {"parents": {"tia_core": "tia_core_half"}}}


@pytest.mark.parametrize("cell", HBT_CELLS)
@pytest.mark.parametrize("where", ["variant", "unit", "flat"])
def test_npn_unit_flattened_or_in_its_variant_passes(built_cells, cell, where, tmp_path):
    case = dict(HBT_CELLS[cell], edit="npn_ring", action="keep", where=where, unit=1)
    result = rules.inspect_gds(str(plant(built_cells[cell], case, tmp_path)))
    assert result.findings == [], "\n".join(map(str, result.findings))
    assert result.kit_devices == {"npn_pair": 6, "tia_core": 36}[cell]


def test_npn_ring_cut_in_the_core_half_names_the_unit(built_cells, tmp_path):
    """The half cell is placed four times, so the cut shows once at each placement, mirrored with it."""
    case = dict(HBT_CELLS["tia_core"], edit="npn_ring", action="cut", length=2.0, where="unit", unit=1)
    messages = [str(finding) for finding in rules.check_gds(str(plant(built_cells["tia_core"], case, tmp_path)))]
    layout, top = read(built_cells["tia_core"])
    parent, unit = npn_unit(layout, top, case)
    placements = [instance.cplx_trans for instance in top.each_inst() if instance.cell_index == parent.cell_index()]
    assert len(placements) == 4
    assert len(messages) == 4, "\n".join(messages)
    outline_in_half = unit.bbox()
    for placement in placements:
        trans = placement * unit.cplx_trans
        centre = db.Region(unit.cell.shapes(layer(layout, "TRANS"))).bbox().transformed(trans).center()
        x, y = centre.x * DBU, centre.y * DBU
        outline = outline_in_half.transformed(placement)
        left = outline.center().x * DBU - 1.0
        edge = placement * db.Point(outline_in_half.center().x, outline_in_half.bottom)
        found = [message for message in messages if message.startswith(
            f"tia_core: npn13G2 (Nx=2) at ({x:.3f}, {y:.3f}) differs from the kit's PCell: "
            f"Activ 1/0 missing over ({left:.3f}, ")]
        assert len(found) == 1, (x, y, messages)
        if edge.y == outline.bottom:
            assert f", pSD 14/0 missing over ({left:.3f}, {outline.bottom * DBU:.3f})..({left + 2.0:.3f}, " in found[0]
        else:
            assert f"..({left + 2.0:.3f}, {outline.top * DBU:.3f})" in found[0].split("pSD 14/0")[1]


@pytest.mark.parametrize("overlap, failing", [(0.0, False), (0.001, True)])
def test_built_npn_extra_active_at_its_outline(built_cells, overlap, failing, tmp_path):
    layout, top = read(built_cells["npn_pair"])
    _, unit = npn_unit(layout, top, {"unit": 1})
    outline = unit.bbox()
    right = outline.right * DBU
    bottom = outline.bottom * DBU + 1.0
    top.shapes(layer(layout, "Activ")).insert(box(right - overlap, bottom, right + 0.3, bottom + 1.0))
    path = tmp_path / "npn_pair.gds"
    layout.write(str(path))
    findings = rules.check_gds(str(path))
    assert codes(findings) == (["kit"] if failing else [])
    if failing:
        assert findings[0].message.endswith(f"differs from the kit's PCell: Activ 1/0 extra over "
                                            f"({right - overlap:.3f}, {bottom:.3f})..({right:.3f}, "
                                            f"{bottom + 1.0:.3f})")


def test_command_line_without_the_kit_fails(built_cells):
    environment = dict(os.environ, KLAYOUT="/nonexistent/klayout")
    run = subprocess.run([sys.executable, "-m", "kimtrimbias.checks.rules", str(built_cells["npn_pair"]),
                          str(built_cells["guard_ring"])], cwd=ROOT, env=environment, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 1
    assert run.stdout.splitlines() == ["npn_pair: cannot compare the npn13G2 with the kit's PCell: klayout "
                                       "(/nonexistent/klayout) is not on PATH",
                                       "guard_ring: OK, 1 guard ring(s), 0 device(s), 0 row(s) of matched devices"]


# A cut in the variant reaches every unit of it; tia_core keeps its eight Nx=1 units.
@pytest.mark.parametrize("cell, action, equal", [("npn_pair", "keep", 6), ("npn_pair", "cut", 0),
                                                 ("tia_core", "keep", 36), ("tia_core", "cut", 8)])
def test_npn_without_pcell_context(built_cells, cell, action, equal, tmp_path):
    layout, top = read(built_cells[cell])
    edit_npn_ring(layout, top, dict(HBT_CELLS[cell], action=action, length=2.0, where="variant", unit=1))
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    path = tmp_path / f"{cell}.gds"
    layout.write(str(path), options)
    result = rules.inspect_gds(str(path))
    assert codes(result.findings) == (["kit"] if action == "cut" else [])
    assert result.kit_devices == equal
