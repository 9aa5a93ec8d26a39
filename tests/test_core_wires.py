import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kimtrimbias.extract import wire_paths, wire_resistance as wires

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "cells" / "tia_core.gds"
LABEL = db.Point(-64900, -6020)    # VSS label on Metal4
Q2P_UNIT = db.Point(-13725, -143650)

# HAND COUNT
# Q2P unit 0 (the left unit) from its two emitter strips to the VSS label, read off the drawn core:
# Via1 under the strips, the Metal2, Metal3 and Metal4 pads over the unit, a Metal5 strap to the left
# VSS trunk (Metal4) and the trunk up to the label. A strap between two via arrays counts from edge to
# edge plus a third of each array's length, as for current fed evenly along them. In um, y of array
# centres, and the cut count of each array from the unit up.
DRAWN = {
    "cuts": (16, 24, 24, 48, 186),
    "pad": (3.7, -143.88, -153.505),          # width, Via3 and Via4 array centres
    "strap": (3.0, 42.105, 3.55, 14.59),      # width, gap between its via arrays, their lengths
    "trunk": (15.1, -153.505, -6.02),         # width, strap centre, label
}


def hand_count(tech):
    cut = tech.via["Via1"] / 0.19 ** 2
    vias = sum(cut / count for count in DRAWN["cuts"])
    width, top, bottom = DRAWN["pad"]
    pad = tech.sheet["Metal4"] * (top - bottom) / width
    width, gap, near, far = DRAWN["strap"]
    strap = tech.sheet["Metal5"] * (gap + (near + far) / 3) / width
    width, start, end = DRAWN["trunk"]
    trunk = tech.sheet["Metal4"] * (end - start) / width
    return vias + pad + strap + trunk


@pytest.fixture(scope="module")
def core():
    layout = wires.Layout(GDS, "tia_core")
    devices = wires.read_devices(layout)
    return layout, devices


def test_hand_count_still_describes_the_drawing(core):
    """The hand count holds for this drawing only: a redraw must redo it."""
    layout, _ = core
    vss = layout.net_at("Metal4", LABEL)
    strap = [shape.bbox() for shape in layout.shapes(vss, "Metal5").merged().each()
             if shape.bbox().contains(db.Point(-40000, -153500))]
    trunk = [shape.bbox() for shape in layout.shapes(vss, "Metal4").merged().each()
             if shape.bbox().contains(LABEL)]
    assert [box.height() for box in strap] == [3000]
    assert [box.width() for box in trunk] == [15100]
    window = db.Region(db.Box(-16000, -156000, -11000, -142000))
    counts = [(layout.shapes(vss, cut) & window).count() for cut in ("Via2", "Via3", "Via4")]
    assert counts == list(DRAWN["cuts"][1:4])


def test_q2p_emitters_to_vss_against_the_hand_count(core):
    layout, devices = core
    tech = wires.read_itf()
    unit = next(device for device in devices if device.model == wires.BIPOLAR and device.where == Q2P_UNIT)
    emitter = unit.terminals[2]
    vss = layout.net_at("Metal4", LABEL)
    assert emitter.net == vss
    found = wires.extract_network(layout, tech, vss, {"emitter": [(emitter.layer, polygon) for polygon in emitter.polygons]},
                                  {"label": [("Metal4", LABEL)]})
    links = wires.reduce(found, {"emitter", "label"})
    ohms = wires.effective(links, ["emitter"], ["label"])
    hand = hand_count(tech)
    assert 4.0 < hand < 4.8
    assert abs(ohms / hand - 1) < 0.15, (ohms, hand)


# WHOLE CORE
# signoff extract, then the stand-in, as make runs them.
@pytest.fixture(scope="module")
def annotated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("core-wires")
    subprocess.run(["signoff", "extract", "signoff/tia.toml", "tia_core", "-D", "tia_core_extracted=",
                    "--to", str(folder)], cwd=ROOT, check=True, capture_output=True, text=True)
    magic = folder / "tia_core.spice"
    result = wires.annotate(GDS, magic, "tia_core")
    wires.write(result, folder / "annotated.spice", GDS, magic, wires.read_itf())
    return wires.read_netlist(magic, "tia_core"), wires.read_netlist(folder / "annotated.spice", "tia_core"), result


def test_every_capacitor_and_device_is_kept(annotated):
    magic, written, _ = annotated
    capacitors = [element for element in magic.elements if element.name[0].upper() == "C"]
    kept = [element for element in written.elements if element.name[0].upper() == "C"]
    assert len(kept) == len(capacitors)
    assert sum(element.value for element in kept) == pytest.approx(sum(element.value for element in capacitors))
    for model in ("rppd", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"):
        assert sum(element.model == model for element in written.elements) == \
            sum(element.model == model for element in magic.elements)

    def emitters(netlist):
        return sum(int(wires.parameter(element, "nx")) for element in netlist.elements if element.model == "npn13g2")

    assert emitters(written) == emitters(magic)


def test_each_hbt_terminal_has_its_own_node(annotated):
    _, written, _ = annotated
    nodes = [node for element in written.elements if element.model == "npn13g2" for node in element.nodes[:3]]
    q2 = wire_paths.bipolars(written, "yp", "xp", "VSS")
    assert len(q2) == 2
    assert all(element.nodes[2] != "VSS" for element in q2)
    signal = [node for node in nodes if wires.net_of(node) != "VSS"]
    assert len(set(signal)) > 50


def test_halves_against_the_hand_count(annotated):
    _, written, _ = annotated
    paths = wire_paths.half_paths(written, "P")
    assert abs(paths["Q2 unit 0 emitter to the VSS label"] / hand_count(wires.read_itf()) - 1) < 0.15
    # the halves are mirrored and VSS is labelled on both sides, so their paths agree
    mirrored = wire_paths.half_paths(written, "N")
    for name in ("RF head to the Q1 base", "RF head to the Q3 collectors", "RF head to the Q4 base",
                 "Q1 emitter to the RE head"):
        assert mirrored[name] == pytest.approx(paths[name], rel=0.05)
    assert mirrored["Q2 emitters to the VSS label"] == pytest.approx(paths["Q2 emitters to the VSS label"], rel=0.1)
