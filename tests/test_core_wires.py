import subprocess
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from kimtrimbias.extract import wire_paths, wire_resistance as wires
from kimtrimbias.layout.draw import CUT_SIZE

from drawn_core import across, along, devices_of_p, span

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "cells" / "tia_core.gds"

# HAND COUNT
# Q2P emitters to the VSS labels over VSS as drawn: every cut from the emitter windows up to the TopMetal1
# strap, each cut of a level beside the others of its unit, then the strap from over each unit to every VSS
# label on it. A unit's plates are taken as one node at each level, and the Metal5 between its Via4 and
# TopVia1 cuts is left out. Counts and lengths are read off the GDS, so that the count follows a redraw
# of the plates and the strap.
UP_TO_STRAP = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def q2_of_p(layout):
    """The Q2 units of half P, the cuts of each between its emitters and the strap, the strap, and the x of
    each VSS label on it, nm."""
    _, _, _, q2 = devices_of_p(layout, GDS)
    vss = q2[0].terminals[2].net
    hull = db.Box()
    for unit in q2:
        hull += unit.body.bbox()
    cuts = {unit.where.x: dict.fromkeys(wires.CUTS, 0) for unit in q2}
    # a cut between two units counts with the nearer one
    for cut in wires.CUTS:
        for shape in (layout.shapes(vss, cut) & db.Region(hull)).each():
            nearest = min(cuts, key=lambda x: abs(x - shape.bbox().center().x))
            cuts[nearest][cut] += 1
    strap = layout.shapes(vss, "TopMetal1").merged()
    rows = {x: span(strap, along(x, hull.bottom, hull.top)) for x in cuts}
    low, high = max(row[0] for row in rows.values()), min(row[1] for row in rows.values())
    labels = sorted(point.x for text, conductor, point in layout.labels
                    if text == "VSS" and conductor == "TopMetal1" and low <= point.y <= high
                    and layout.net_at(conductor, point) == vss)
    return {"units": q2, "net": vss, "cuts": cuts, "strap": strap, "labels": labels, "middle": (low + high) // 2}


def hand_count(tech, drawn):
    strap, middle = drawn["strap"], drawn["middle"]
    links = defaultdict(dict)

    def join(a, b, ohms):
        links[a][b] = links[b][a] = links[a].get(b, 0.0) + 1 / ohms

    for x, counts in drawn["cuts"].items():
        join("emitters", ("unit", x), sum(tech.via[cut] / CUT_SIZE[cut] ** 2 / count
                                          for cut, count in counts.items() if count))
    stops = sorted([(x, ("unit", x)) for x in drawn["cuts"]] + [(x, ("label", x)) for x in drawn["labels"]])
    for (x1, a), (x2, b) in zip(stops, stops[1:]):
        low, high = span(strap, along((x1 + x2) // 2, middle - 10000, middle + 10000),
                         db.Point((x1 + x2) // 2, middle))
        join(a, b, tech.sheet["TopMetal1"] * (x2 - x1) / (high - low))
    return wires.effective(links, ["emitters"], [("label", x) for x in drawn["labels"]])


@pytest.fixture(scope="module")
def core():
    layout = wires.Layout(GDS, "tia_core")
    return layout, q2_of_p(layout)


def test_hand_count_still_describes_the_drawing(core):
    """The hand count reads a via stack over each Q2 unit under one TopMetal1 strap: a redraw of another
    shape must redo it."""
    layout, drawn = core
    assert len(drawn["units"]) == 2
    for x, counts in drawn["cuts"].items():
        assert [cut for cut, count in counts.items() if count] == UP_TO_STRAP, (x, counts)
    assert drawn["labels"], "no VSS label on the strap over Q2P"
    # one strap over every unit and label, unbroken between them
    stops = sorted(list(drawn["cuts"]) + drawn["labels"])
    pieces = (drawn["strap"] & db.Region(across(stops[0], stops[-1], drawn["middle"]))).merged()
    assert pieces.count() == 1 and pieces.bbox().width() == stops[-1] - stops[0]


def test_q2p_emitters_to_vss_against_the_hand_count(core):
    layout, drawn = core
    tech = wires.read_itf()
    vss = drawn["net"]
    emitters = [(unit.terminals[2].layer, polygon) for unit in drawn["units"] for polygon in unit.terminals[2].polygons]
    assert all(unit.terminals[2].net == vss for unit in drawn["units"])
    labels = [(conductor, point) for text, conductor, point in layout.labels
              if text == "VSS" and conductor == "TopMetal1" and point.x in drawn["labels"]]
    found = wires.extract_network(layout, tech, vss, {"emitters": emitters}, {"label": labels})
    links = wires.reduce(found, {"emitters", "label"})
    ohms = wires.effective(links, ["emitters"], ["label"])
    hand = hand_count(tech, drawn)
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


def test_halves_against_the_hand_count(core, annotated):
    _, written, _ = annotated
    paths = wire_paths.half_paths(written, "P")
    hand = hand_count(wires.read_itf(), core[1])
    assert abs(paths["Q2 emitters to the VSS label"] / hand - 1) < 0.15, (paths["Q2 emitters to the VSS label"], hand)
    # the halves are mirrored and VSS is labelled on both sides, so their paths agree
    mirrored = wire_paths.half_paths(written, "N")
    for name in ("RF head to the Q1 base", "RF head to the Q3 collectors", "RF head to the Q4 base",
                 "Q1 emitter to the RE head"):
        assert mirrored[name] == pytest.approx(paths[name], rel=0.05)
    assert mirrored["Q2 emitters to the VSS label"] == pytest.approx(paths["Q2 emitters to the VSS label"], rel=0.1)
