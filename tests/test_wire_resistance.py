import re
import subprocess
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from kimtrimbias.layout.kit import LABEL_PURPOSE, box, new_layout, um
from kimtrimbias.extract.wire_resistance import (BESIDE, BIPOLAR, LAYERS, MARGIN, MOVE, NEAR, RESISTORS, SNAP, Device, Element,
                                                Layout, Netlist, Terminal, WireError, annotate, distance, effective,
                                                extract_network, itf_path, magic_files, main, match_nets, net_of,
                                                pair_devices, read_devices, read_itf, read_netlist, read_places,
                                                reduce, to_ground, worst)

CASES = Path(__file__).resolve().parent / "cases" / "wire_resistance"
CELL = "wirecell"
CUT = 0.19           # um, Via1 cut
PITCH = 0.48         # um, Via1 array
BAR = 0.01           # um, end-bar port


@pytest.fixture(scope="module")
def tech():
    return read_itf()


def cut_ohms(tech):
    return tech.via["Via1"] / CUT ** 2


# HELPERS

def write_gds(path, shapes, labels=(), name=CELL):
    layout = new_layout()
    top = layout.create_cell(name)
    for layer, corners in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(box(*corners))
    for layer, string, x, y in labels:
        target = top.shapes(layout.layer(LAYERS[layer][0], LABEL_PURPOSE))
        target.insert(db.Text(string, db.Trans(db.Vector(um(x), um(y)))))
    layout.write(str(path))
    return path


def cut_array(x, y, rows, columns):
    cuts = []
    for column in range(columns):
        for row in range(rows):
            centre_x = x + (column - (columns - 1) / 2) * PITCH
            centre_y = y + (row - (rows - 1) / 2) * PITCH
            cuts.append(("Via1", (centre_x - CUT / 2, centre_y - CUT / 2, centre_x + CUT / 2, centre_y + CUT / 2)))
    return cuts


def resistance(tech, path, first, second):
    """Ohm between two polygon ports, each given as (conductor, corners)."""
    layout = Layout(path, CELL)
    ports = {name: [(conductor, db.Polygon(box(*corners)))] for name, (conductor, corners) in
             (("first", first), ("second", second))}
    net = layout.net_at(first[0], box(*first[1]).center())
    assert net is not None
    wires = extract_network(layout, tech, net, ports, {})
    return effective(reduce(wires, set(ports)), ["first"], ["second"])


def links_of(*resistors):
    links = defaultdict(dict)
    for a, b, ohms in resistors:
        links[a][b] = links[b][a] = links[a].get(b, 0.0) + 1 / ohms
    return links


# STRIPS
# Hand values count squares between the port centres.

@pytest.mark.parametrize("layer, width, length, port", [
    ("Metal1", 0.5, 20.0, BAR),
    ("Metal1", 1.0, 12.0, 1.0),
    ("Metal2", 1.2, 15.0, BAR),
])
def test_strip_by_squares(tmp_path, tech, layer, width, length, port):
    gds = write_gds(tmp_path / "strip.gds", [(layer, (0, 0, length, width))])
    ohms = resistance(tech, gds, (layer, (0, 0, port, width)), (layer, (length - port, 0, length, width)))
    hand = tech.sheet[layer] * (length - port) / width
    assert ohms == pytest.approx(hand, rel=0.01)


def test_strip_of_twice_the_length_misses(tmp_path, tech):
    width, length = 0.5, 20.0
    gds = write_gds(tmp_path / "strip.gds", [("Metal1", (0, 0, 2 * length, width))])
    ohms = resistance(tech, gds, ("Metal1", (0, 0, BAR, width)), ("Metal1", (2 * length - BAR, 0, 2 * length, width)))
    hand = tech.sheet["Metal1"] * (length - BAR) / width
    assert ohms != pytest.approx(hand, rel=0.01)
    assert ohms == pytest.approx(2 * hand, rel=0.01)


# VIA ARRAYS
# Two 2 um wide plates overlap by a 2 um square that holds the array.

def plates(tmp_path, tech, rows, width=2.0, length=10.0):
    """(extracted Ohm, hand Ohm of the two plates alone) for a rows x rows Via1 array."""
    centre, end = length - width / 2, 2 * length - width
    shapes = [("Metal1", (0, 0, length, width)), ("Metal2", (length - width, 0, end, width)),
              *cut_array(centre, width / 2, rows, rows)]
    gds = write_gds(tmp_path / f"plates_{rows}.gds", shapes)
    ohms = resistance(tech, gds, ("Metal1", (0, 0, BAR, width)), ("Metal2", (end - BAR, 0, end, width)))
    squares = (tech.sheet["Metal1"] * (centre - BAR / 2) + tech.sheet["Metal2"] * (end - BAR / 2 - centre)) / width
    return ohms, squares


@pytest.mark.parametrize("rows", [2, 3])
def test_via_array_by_hand(tmp_path, tech, rows):
    ohms, squares = plates(tmp_path, tech, rows)
    assert ohms == pytest.approx(squares + cut_ohms(tech) / rows ** 2, rel=0.03)


def test_single_cut_is_one_cut(tmp_path, tech):
    ohms, squares = plates(tmp_path, tech, 1)
    assert ohms - squares == pytest.approx(cut_ohms(tech), rel=0.01)


@pytest.mark.parametrize("rows", [2, 3])
def test_single_cut_against_array(tmp_path, tech, rows):
    single, squares = plates(tmp_path, tech, 1)
    array, _ = plates(tmp_path, tech, rows)
    assert (single - squares) / (array - squares) == pytest.approx(rows ** 2, rel=0.05)


# TWO-LAYER PATH

def test_metal1_via_metal2_path(tmp_path, tech):
    lower, upper, overlap, cuts = 0.6, 1.0, 1.44, 3
    centre, end = 10.0 - overlap / 2, 10.0 - overlap + 15.0
    middle = lower / 2
    shapes = [("Metal1", (0, 0, 10.0, lower)),
              ("Metal2", (10.0 - overlap, middle - upper / 2, end, middle + upper / 2)),
              *cut_array(centre, middle, 1, cuts)]
    gds = write_gds(tmp_path / "path.gds", shapes)
    ohms = resistance(tech, gds, ("Metal1", (0, 0, BAR, lower)),
                      ("Metal2", (end - BAR, middle - upper / 2, end, middle + upper / 2)))
    hand = (tech.sheet["Metal1"] * (centre - BAR / 2) / lower + cut_ohms(tech) / cuts
            + tech.sheet["Metal2"] * (end - BAR / 2 - centre) / upper)
    assert ohms == pytest.approx(hand, rel=0.03)


# NETWORKS

def test_series():
    links = links_of(("a", "b", 1.0), ("b", "c", 2.0))
    assert effective(links, ["a"], ["c"]) == pytest.approx(3.0)


def test_parallel():
    links = links_of(("a", "b", 2.0), ("a", "m", 1.0), ("m", "b", 1.0))
    assert effective(links, ["a"], ["b"]) == pytest.approx(1.0)


def test_unbalanced_bridge():
    # node analysis with 1 V on a gives 4/7 V on c and 3/7 V on d, so 5/7 A flows
    links = links_of(("a", "c", 1.0), ("a", "d", 2.0), ("c", "b", 2.0), ("d", "b", 1.0), ("c", "d", 1.0))
    assert effective(links, ["a"], ["b"]) == pytest.approx(7 / 5)


def test_balanced_bridge_ignores_bridge():
    links = links_of(("a", "c", 1.0), ("a", "d", 1.0), ("c", "b", 1.0), ("d", "b", 1.0), ("c", "d", 5.0))
    assert effective(links, ["a"], ["b"]) == pytest.approx(1.0)


def test_groups_are_shorted():
    links = links_of(("a1", "b", 2.0), ("a2", "b", 3.0), ("b", "c1", 4.0), ("b", "c2", 4.0))
    assert effective(links, ["a1", "a2"], ["b"]) == pytest.approx(1.2)
    assert effective(links, ["a1"], ["c1", "c2"]) == pytest.approx(4.0)


def test_to_ground():
    links = links_of(("g", "x", 1.0), ("x", "y", 2.0))
    assert to_ground(links, ["g"]) == pytest.approx({"x": 1.0, "y": 3.0})


def test_to_ground_with_two_grounds():
    links = links_of(("g1", "x", 1.0), ("x", "g2", 1.0))
    assert to_ground(links, ["g1", "g2"]) == pytest.approx({"x": 0.5})


@pytest.mark.parametrize("first, second", [(["a", "b"], ["b"]), ([], ["b"]), (["a"], [])])
def test_groups_must_be_disjoint_and_filled(first, second):
    links = links_of(("a", "b", 1.0))
    with pytest.raises(WireError):
        effective(links, first, second)


def test_node_without_resistor_fails():
    links = links_of(("a", "b", 1.0))
    with pytest.raises(WireError):
        effective(links, ["a"], ["nowhere"])


def test_island_fails():
    links = links_of(("a", "b", 1.0), ("island", "w", 1.0))
    with pytest.raises(WireError):
        effective(links, ["a"], ["island"])


def test_group_member_on_island_fails():
    links = links_of(("a", "b", 1.0), ("island", "w", 1.0))
    with pytest.raises(WireError):
        effective(links, ["a", "island"], ["b"])


def test_to_ground_without_ground_fails():
    links = links_of(("a", "b", 1.0))
    with pytest.raises(WireError):
        to_ground(links, ["nowhere"])


# WORST

@pytest.mark.parametrize("table, expected", [({"a": 1.0, "b": 2.0}, ("b", 2.0)), ({"a": 2.0, "b": 1.0}, ("a", 2.0))])
def test_worst_picks_largest(table, expected):
    assert worst(table) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(WireError):
        worst({})


# ITF

ITF_EDITS = {
    "metal2_rpsq_removed": (r"(CONDUCTOR\s+Metal2\s*\{[^}]*?)\bRPSQ\s*=\s*[^\s}]+", r"\1"),
    "metal4_removed": (r"^\s*CONDUCTOR\s+Metal4\b.*\n", ""),
    "metal1_rpsq_zero": (r"(CONDUCTOR\s+Metal1\s*\{[^}]*?\bRPSQ\s*=\s*)[^\s}]+", r"\g<1>0"),
    "metal3_rpsq_negative": (r"(CONDUCTOR\s+Metal3\s*\{[^}]*?\bRPSQ\s*=\s*)", r"\1-"),
    "metal1_rpsq_garbled": (r"(CONDUCTOR\s+Metal1\s*\{[^}]*?\bRPSQ\s*=\s*)[^\s}]+", r"\g<1>0.1.1"),
    "metal2_rpsq_trailing_text": (r"(CONDUCTOR\s+Metal2\s*\{[^}]*?\bRPSQ\s*=\s*[^\s}]+)", r"\1ohm"),
    "via1_rpv_removed": (r"(VIA\s+Via1\s*\{[^}]*?)\bRPV\s*=\s*[^\s}]+", r"\1"),
    "via2_area_zero": (r"(VIA\s+Via2\s*\{[^}]*?\bAREA\s*=\s*)[^\s}]+", r"\g<1>0"),
}


def test_itf_copy_reads_like_kit(tmp_path, tech):
    copy = tmp_path / "copy.itf"
    copy.write_text(itf_path().read_text())
    read = read_itf(copy)
    assert (read.sheet, read.via) == (tech.sheet, tech.via)


@pytest.mark.parametrize("edit", sorted(ITF_EDITS))
def test_broken_itf_fails(tmp_path, edit):
    pattern, replacement = ITF_EDITS[edit]
    text, count = re.subn(pattern, replacement, itf_path().read_text(), count=1, flags=re.M)
    assert count == 1
    broken = tmp_path / "broken.itf"
    broken.write_text(text)
    with pytest.raises(WireError):
        read_itf(broken)


def test_missing_itf_fails(tmp_path):
    with pytest.raises(WireError):
        read_itf(tmp_path / "absent.itf")


def test_kit_without_itf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(WireError):
        read_itf()


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(WireError):
        read_itf()


# NETLIST READER

HEAD = f"* {CELL}, extracted by Magic\n.subckt {CELL} A B\n"
TAIL = f".ends {CELL}\n"


def test_netlist_reads(tmp_path):
    path = tmp_path / "good.spice"
    path.write_text(HEAD + "R1 A B 1k\nC1 A B 0.5f\nX0 A B\n+ C VSS npn13g2 nx=2\n" + TAIL)
    netlist = read_netlist(path, CELL)
    assert netlist.ports == ["A", "B"]
    resistor, capacitor, device = netlist.elements
    assert resistor.value == pytest.approx(1e3)
    assert capacitor.value == pytest.approx(5e-16)
    assert (device.nodes, device.model, device.params) == (["A", "B", "C", "VSS"], "npn13g2", ["nx=2"])


@pytest.mark.parametrize("line", ["R1 A B", "R1 A B abc", "R1 A B w=1", "C1 A B 1f 2f", "L1 A B 1n",
                                  "X0 A B npn13g2 nx=1", "X0 npn13g2"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "garbled.spice"
    path.write_text(HEAD + line + "\n" + TAIL)
    with pytest.raises(WireError, match=r":3:"):
        read_netlist(path, CELL)


def test_continuation_first_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("+ A B 1k\n" + HEAD + TAIL)
    with pytest.raises(WireError, match=r":1:"):
        read_netlist(path, CELL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WireError):
        read_netlist(tmp_path / "absent.spice", CELL)


def test_netlist_without_subckt_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt othercell A B\nR1 A B 1k\n.ends othercell\n")
    with pytest.raises(WireError):
        read_netlist(path, CELL)


def test_netlist_without_ends_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(HEAD + "R1 A B 1k\n")
    with pytest.raises(WireError):
        read_netlist(path, CELL)


# LAYOUT READER

def test_missing_gds_fails(tmp_path):
    with pytest.raises(WireError):
        Layout(tmp_path / "absent.gds", CELL)


def test_junk_gds_fails(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(WireError):
        Layout(path, CELL)


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", [("Metal1", (0, 0, 10, 1))]).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(WireError):
        Layout(path, CELL)


def test_gds_without_cell_fails(tmp_path):
    path = write_gds(tmp_path / "other.gds", [("Metal1", (0, 0, 10, 1))], name="othercell")
    with pytest.raises(WireError):
        Layout(path, CELL)


# HBT CELL
# A fake npn13G2 drawn by its recognition layers at the origin. The emitter strap runs down to the E label,
# the base strap left to B, the collector right on Metal1, through two Via1 cuts and on Metal2 to C.

STRAP = 0.4                  # um, emitter and base Metal1
BASE_CONTACT = -1.0          # um, x of the base contact centre
COLLECTOR_CONTACT = 2.2      # um, x of the collector contact centre
COLLECTOR_STRAP = 0.6        # um
COLLECTOR_CUTS = (5.26, 5.74)
E_LABEL, B_LABEL, C_LABEL = -9.9, -11.9, 13.9


def draw_hbt(path, base="full"):
    half = 0.08
    shapes = [
        ("TRANS", (-1.6, -1.6, 2.6, 1.6)),
        ("nSD.block", (-1.5, -1.5, 1.5, 1.5)),
        ("Activ.mask", (-0.5, -1.0, 0.5, 1.0)),
        ("EmWind", (-0.035, -0.45, 0.035, 0.45)),
        ("Cont", (BASE_CONTACT - half, -half, BASE_CONTACT + half, half)),
        ("Activ", (2.0, -0.3, 2.4, 0.3)),
        ("Cont", (COLLECTOR_CONTACT - half, -half, COLLECTOR_CONTACT + half, half)),
        ("Metal1", (-STRAP / 2, E_LABEL - 0.1, STRAP / 2, 0.6)),
        ("Metal1", (2.0, -COLLECTOR_STRAP / 2, 6.0, COLLECTOR_STRAP / 2)),
        ("Metal2", (5.0, -COLLECTOR_STRAP / 2, C_LABEL + 0.1, COLLECTOR_STRAP / 2)),
        *[("Via1", (x - CUT / 2, -CUT / 2, x + CUT / 2, CUT / 2)) for x in COLLECTOR_CUTS],
    ]
    base_end = {"full": BASE_CONTACT + 0.2, "half": BASE_CONTACT}.get(base)
    if base_end is not None:
        shapes.append(("Metal1", (B_LABEL - 0.1, -STRAP / 2, base_end, STRAP / 2)))
    labels = [("Metal1", "E", 0, E_LABEL), ("Metal1", "B", B_LABEL, 0), ("Metal2", "C", C_LABEL, 0)]
    return write_gds(path, shapes, labels, name="hbtcell")


def hand_terminals(tech):
    metal1, metal2 = tech.sheet["Metal1"], tech.sheet["Metal2"]
    cuts = sum(COLLECTOR_CUTS) / len(COLLECTOR_CUTS)
    return {
        "E": metal1 * (0 - E_LABEL) / STRAP,
        "B": metal1 * (BASE_CONTACT - B_LABEL) / STRAP,
        "C": (metal1 * (cuts - COLLECTOR_CONTACT) / COLLECTOR_STRAP + cut_ohms(tech) / len(COLLECTOR_CUTS)
              + metal2 * (C_LABEL - cuts) / COLLECTOR_STRAP),
    }


def capacitors(netlist):
    return [element.value for element in netlist.elements if element.model is None and element.name[0] in "cC"]


# ANNOTATION

def test_annotate_hbt_cell(tmp_path, tech):
    gds = draw_hbt(tmp_path / "hbtcell.gds")
    out = tmp_path / "hbtcell_wired.spice"
    assert main([str(gds), str(CASES / "hbtcell.spice"), "--cell", "hbtcell", "--out", str(out)]) == 0
    before = read_netlist(CASES / "hbtcell.spice", "hbtcell")
    after = read_netlist(out, "hbtcell")

    (hbt,) = [element for element in after.elements if element.model == "npn13g2"]
    terminals = dict(zip(("C", "B", "E"), hbt.nodes[:3]))
    for net, node in terminals.items():
        assert net_of(node) == net and node != net
    assert hbt.nodes[3] == "VSS"
    assert hbt.params == ["nx=1"]

    wires = {frozenset(element.nodes): element.value for element in after.elements
             if element.model is None and element.name[0] in "rR"}
    assert set(wires) == {frozenset((node, net)) for net, node in terminals.items()}
    for net, hand in hand_terminals(tech).items():
        assert wires[frozenset((terminals[net], net))] == pytest.approx(hand, rel=0.03)

    assert len(capacitors(after)) == len(capacitors(before))
    assert sum(capacitors(after)) == pytest.approx(sum(capacitors(before)))


def test_annotate_reports_terminals(tmp_path, tech):
    gds = draw_hbt(tmp_path / "hbtcell.gds")
    result = annotate(gds, CASES / "hbtcell.spice", "hbtcell", tech)
    hand = hand_terminals(tech)
    for net, report in result.nets.items():
        ((node, ohms),) = report.terminals.items()
        assert net_of(node) == net
        assert ohms == pytest.approx(hand[net], rel=0.03)


@pytest.mark.parametrize("base, netlist, reason", [
    ("full", "hbtcell_absent_net.spice", "HBT net"),
    ("none", "hbtcell.spice", "no metal net on its b terminal"),
    ("half", "hbtcell.spice", "no metal net on its b terminal"),
    ("full", "hbtcell_nx2.spice", "1 emitters in the layout and 2 in the netlist"),
    ("full", "hbtcell_garbled.spice", r":5:"),
    ("full", "hbtcell_nx_garbled.spice", r":3:"),
])
def test_annotate_refuses(tmp_path, tech, base, netlist, reason):
    gds = draw_hbt(tmp_path / "hbtcell.gds", base)
    with pytest.raises(WireError, match=reason):
        annotate(gds, CASES / netlist, "hbtcell", tech)


def test_main_fails_without_output(tmp_path, capsys):
    gds = draw_hbt(tmp_path / "hbtcell.gds")
    out = tmp_path / "hbtcell_wired.spice"
    assert main([str(gds), str(CASES / "hbtcell_nx2.spice"), "--cell", "hbtcell", "--out", str(out)]) == 1
    assert "wire_resistance:" in capsys.readouterr().err
    assert not out.exists()


def test_main_fails_without_itf(tmp_path):
    gds = draw_hbt(tmp_path / "hbtcell.gds")
    arguments = [str(gds), str(CASES / "hbtcell.spice"), "--cell", "hbtcell", "--out", str(tmp_path / "out.spice"),
                 "--itf", str(tmp_path / "absent.itf")]
    assert main(arguments) == 1


# MAGIC'S PLACES
# The HBT cell with Magic's .ext and .res.ext beside its netlist (cases/wire_resistance/places): two
# capacitors on the base strap, 2.9 and 8.9 um from the B label, one at the first collector cut, and one
# between those nets. Magic's unit there is 5 nm (scale 1000 1 0.5).

PLACES = CASES / "places"
UNIT = 0.005
ON_STRAP = {"Cw0": -9.0, "Cw1": -3.0}     # um, x of each capacitor on the base strap
N1 = 'rnode "label1x.n1" 0 1000 -1800 0 0'
N2 = 'rnode "label1x.n2" 0 2000 -600 0 0'


def case_copy(folder, spice=(), ext=(), res=()):
    """The places case in a folder, each (old, new) replaced once in its file."""
    folder.mkdir(parents=True, exist_ok=True)
    for suffix, edits in ((".spice", spice), (".ext", ext), (".res.ext", res)):
        text = (PLACES / f"hbtcell{suffix}").read_text()
        for old, new in edits:
            assert text.count(old) == 1, old
            text = text.replace(old, new)
        (folder / f"hbtcell{suffix}").write_text(text)
    return folder / "hbtcell.spice"


def strap_ohms(tech, x):
    return tech.sheet["Metal1"] * (x - B_LABEL) / STRAP


def cut_stack(tech):
    """Ohm from the C label to the first collector cut on Metal2, and on Metal1 under it."""
    metal1, metal2, cut = tech.sheet["Metal1"], tech.sheet["Metal2"], cut_ohms(tech)
    first, second = COLLECTOR_CUTS
    links = links_of(("C", "top2", metal2 * (C_LABEL - second) / COLLECTOR_STRAP),
                     ("top2", "top1", metal2 * (second - first) / COLLECTOR_STRAP),
                     ("top1", "bottom1", cut), ("top2", "bottom2", cut),
                     ("bottom1", "bottom2", tech.sheet["Metal1"] * (second - first) / COLLECTOR_STRAP))
    return effective(links, ["C"], ["top1"]), effective(links, ["C"], ["bottom1"])


def capacitor_nodes(result):
    return {element.name: element.nodes for element in result.netlist.elements if element.name.startswith("Cw")}


def test_capacitors_keep_their_places(tmp_path, tech):
    gds = draw_hbt(tmp_path / "hbtcell.gds")
    result = annotate(gds, PLACES / "hbtcell.spice", "hbtcell", tech)
    links = links_of(*result.wires)
    nodes = capacitor_nodes(result)
    assert nodes["Cw0"][0] != nodes["Cw1"][0]
    for name, x in ON_STRAP.items():
        node = nodes[name][0]
        assert net_of(node) == "B" and node != "B"
        ohms = effective(links, [node], ["B"])
        assert abs(ohms - strap_ohms(tech, x)) <= MOVE
        assert ohms == pytest.approx(strap_ohms(tech, x), rel=0.03)
    assert nodes["Cw3"] == [nodes["Cw0"][0], nodes["Cw2"][0]]
    assert all(move <= MOVE for report in result.nets.values() for move in report.moves.values())


def test_capacitors_keep_their_places_through_main(tmp_path, tech):
    gds = draw_hbt(tmp_path / "hbtcell.gds")
    out = tmp_path / "hbtcell_wired.spice"
    magic = [str(PLACES / "hbtcell.ext"), str(PLACES / "hbtcell.res.ext")]
    arguments = [str(gds), str(PLACES / "hbtcell.spice"), "--cell", "hbtcell", "--out", str(out)]
    assert main(arguments + [argument for path in magic for argument in ("--magic", path)]) == 0
    written = read_netlist(out, "hbtcell")
    assert {element.nodes[0] for element in written.elements if element.name in ON_STRAP} == \
        {"B__label1xn1", "B__label1xn2"}


# A capacitor moved along the strap, away from the label or towards it, by just under and just over the bound.
@pytest.mark.parametrize("line, x, sign", [(N1, -9.0, 1), (N2, -3.0, -1)])
@pytest.mark.parametrize("ohms", [MOVE - 0.1, MOVE + 0.1])
def test_capacitor_moved_along_the_wire(tmp_path, tech, line, x, sign, ohms):
    gds = draw_hbt(tmp_path / "hbtcell.gds")
    moved = x + sign * ohms * STRAP / tech.sheet["Metal1"]
    edited = line.replace(f" {round(x / UNIT)} 0 0", f" {round(moved / UNIT)} 0 0")
    netlist = case_copy(tmp_path / "case", res=[(line, edited)])
    if ohms < MOVE:
        result = annotate(gds, netlist, "hbtcell", tech)
        assert worst(result.nets["B"].moves)[1] == pytest.approx(ohms, abs=0.03)
    else:
        with pytest.raises(WireError, match="would move"):
            annotate(gds, netlist, "hbtcell", tech)


def test_capacitor_off_the_metal_fails(tmp_path, tech):
    gds = draw_hbt(tmp_path / "hbtcell.gds")
    netlist = case_copy(tmp_path / "case", res=[(N1, N1.replace("-1800 0 0", "-1800 200 0"))])
    with pytest.raises(WireError, match="off the metal of B"):
        annotate(gds, netlist, "hbtcell", tech)


# Magic gives no conductor at a via stack: Magic's resistance from the root picks Metal2 or Metal1.
@pytest.mark.parametrize("upper", [True, False])
def test_conductor_at_a_via_stack(tmp_path, tech, upper):
    gds = draw_hbt(tmp_path / "hbtcell.gds")
    metal2, metal1 = cut_stack(tech)
    assert metal1 - metal2 > 2 * MOVE
    wanted = metal2 if upper else metal1
    netlist = case_copy(tmp_path / "case", spice=[("Rw2 C C__label2xn1 1.267", f"Rw2 C C__label2xn1 {wanted:.4f}")])
    result = annotate(gds, netlist, "hbtcell", tech)
    ohms = effective(links_of(*result.wires), [capacitor_nodes(result)["Cw2"][0]], ["C"])
    assert ohms == pytest.approx(wanted, rel=0.05)


# A place that Magic's files do not give, or give garbled, fails; nothing lands on the root instead.
PLACE_EDITS = {
    "piece_missing": ([], [(N2 + "\n", "")], "place of B__label1xn2 cannot be read"),
    "piece_garbled": ([], [(N2, N2.replace("-600", "-6x0"))], r"hbtcell.res.ext:4:"),
    "scale_garbled": ([], [("scale 1000 1 0.5", "scale 1000 1 half")], "Magic's scale"),
    "scale_missing": ([], [("scale 1000 1 0.5\n", "")], "before Magic's scale"),
    "two_places": ([], [(N1, N1 + "\n" + N1.replace("-1800", "-1700"))], "two places"),
    "root_missing": ([('node "label2x" 5 1000 2780 0 m2', 'node "label9x" 5 1000 2780 0 m2')],
                     [('rnode "label2x" 0 0 2780 0 0\n', "")], "root of C, Magic's label2x"),
    "two_roots": ([('"label2x" 0 0\n', '"label9x" 0 0\n')], [], "several roots"),
    "device_garbled": ([('"label2x" 0 0\n', "0 0\n")], [], "names 3 nodes"),
}


@pytest.mark.parametrize("edit", sorted(PLACE_EDITS))
def test_unreadable_place_fails(tmp_path, tech, edit):
    ext, res, reason = PLACE_EDITS[edit]
    gds = draw_hbt(tmp_path / "hbtcell.gds")
    netlist = case_copy(tmp_path / "case", ext=ext, res=res)
    out = tmp_path / "out.spice"
    with pytest.raises(WireError, match=reason):
        annotate(gds, netlist, "hbtcell", tech)
    assert main([str(gds), str(netlist), "--cell", "hbtcell", "--out", str(out)]) == 1
    assert not out.exists()


# Magic's npn13G2 lies 50 nm under the drawn one; moved to just within and just past NEAR of it.
@pytest.mark.parametrize("gap", [NEAR - 0.1, NEAR + 0.1])
def test_magic_npn_near_the_drawn_one(tmp_path, tech, gap):
    gds = draw_hbt(tmp_path / "hbtcell.gds")
    y = round(-(1.6 + gap) / UNIT)
    netlist = case_copy(tmp_path / "case", ext=[("npn13g2 0 -330 1 -329", f"npn13g2 0 {y} 1 {y + 1}")])
    if gap < NEAR:
        annotate(gds, netlist, "hbtcell", tech)
    else:
        with pytest.raises(WireError, match="drawn nowhere"):
            annotate(gds, netlist, "hbtcell", tech)


def test_no_magic_files_fail(tmp_path, tech):
    gds = draw_hbt(tmp_path / "hbtcell.gds")
    netlist = tmp_path / "alone" / "hbtcell.spice"
    netlist.parent.mkdir()
    netlist.write_text((PLACES / "hbtcell.spice").read_text())
    with pytest.raises(WireError, match="no Magic extraction"):
        annotate(gds, netlist, "hbtcell", tech)
    with pytest.raises(WireError, match="no Magic extraction"):
        read_places([tmp_path / "absent.ext"])


def signoff_tree(root, written):
    """A build folder as signoff extract leaves it, its copy of the netlist given."""
    netlist = root / "build" / "extracted" / "hbtcell.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text((PLACES / "hbtcell.spice").read_text())
    folder = root / "build" / "signoff" / "tia.extract.hbtcell"
    (folder / "netlists").mkdir(parents=True)
    (folder / "netlists" / "hbtcell.spice").write_text(written)
    (folder / "cells" / "hbtcell" / "rc").mkdir(parents=True)
    for name, suffix in (("flat.ext", ".ext"), ("flat.res.ext", ".res.ext")):
        (folder / "cells" / "hbtcell" / "rc" / name).write_text((PLACES / f"hbtcell{suffix}").read_text())
    return netlist, folder / "cells" / "hbtcell" / "rc"


def test_signoff_files_of_the_same_run(tmp_path, tech):
    netlist, rc = signoff_tree(tmp_path, (PLACES / "hbtcell.spice").read_text())
    gds = draw_hbt(tmp_path / "hbtcell.gds")
    assert magic_files(gds, netlist, "hbtcell") == [rc / "flat.ext", rc / "flat.res.ext"]
    annotate(gds, netlist, "hbtcell", tech)


def test_signoff_files_of_another_run_fail(tmp_path, tech):
    netlist, _ = signoff_tree(tmp_path, (PLACES / "hbtcell.spice").read_text().replace("0.7975", "0.7976"))
    gds = draw_hbt(tmp_path / "hbtcell.gds")
    with pytest.raises(WireError, match="run signoff extract again"):
        annotate(gds, netlist, "hbtcell", tech)


# A net that Magic leaves whole has its one node at a corner of its first tile, on a device: its capacitors
# go to the nearest terminal of the net, here the collector contact, within SNAP, and not to the label.
@pytest.mark.parametrize("gap", [SNAP - 0.1, SNAP + 0.1])
def test_whole_net_goes_to_its_terminal(tmp_path, tech, gap):
    gds = draw_hbt(tmp_path / "hbtcell.gds")
    folder = tmp_path / "case"
    folder.mkdir()
    (folder / "hbtcell.spice").write_text((CASES / "hbtcell.spice").read_text())
    (folder / "hbtcell.res.ext").write_text((CASES / "hbtcell.res.ext").read_text())
    ext = (CASES / "hbtcell.ext").read_text()
    assert ext.count("2780 0 m2") == 1
    corner = round((COLLECTOR_CONTACT + 0.08 + gap) / UNIT)
    (folder / "hbtcell.ext").write_text(ext.replace("2780 0 m2", f"{corner} 0 ndif"))
    if gap > SNAP:
        with pytest.raises(WireError, match="root of C"):
            annotate(gds, folder / "hbtcell.spice", "hbtcell", tech)
        return
    result = annotate(gds, folder / "hbtcell.spice", "hbtcell", tech)
    (hbt,) = [element for element in result.netlist.elements if element.model == "npn13g2"]
    assert capacitor_nodes(result)["Cw0"][0] == hbt.nodes[0] != "C"
    assert result.nets["C"].root == hbt.nodes[0]


# NEAREST METAL
# A Metal1 strip 0.5 um wide; a bulk terminal off it goes to its edge within SNAP.

@pytest.mark.parametrize("gap", [SNAP - 0.1, SNAP + 0.1])
def test_nearest_metal_within_snap(tmp_path, gap):
    gds = write_gds(tmp_path / "strip.gds", [("Metal1", (0, 0, 20, 0.5))])
    layout = Layout(gds, CELL)
    net = layout.net_at("Metal1", db.Point(um(10), um(0.25)))
    point = db.Point(um(10), um(0.5 + gap))
    assert layout.conductors_at(net, point) == []
    near = layout.nearest_metal(net, point, SNAP / layout.dbu)
    if gap < SNAP:
        conductor, spot = near
        assert conductor == "Metal1" and layout.conductors_at(net, spot) == ["Metal1"]
        assert spot.distance(point) * layout.dbu == pytest.approx(gap, abs=0.005)
    else:
        assert near is None


# FINGERS BY PLACE
# Identical NMOS fingers, drain on the HBT net E; Magic's places of each element's terminals say which
# finger it is. Each terminal has one contact, its place sits on that contact unless a test moves it.

class Drawn:
    """The part of a Layout that pairing reads."""
    dbu = 0.001

    def where(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"


FINGER = {"E": -500, "G": 0, "S": 500}     # nm, x of each terminal's contact from the finger's centre
GATE = 1500                                # nm, y of the gate contact, 500 nm past the channel's end
HALF = 725                                 # nm, half the width of the channel and both diffusions
NETS = {"E": 1, "G": 2, "S": 3}
TIED = {"E": 1, "G": 2, "S": 1}            # a dummy's drain and source on one net
COLOUR = {("drawn", 1): 0, ("drawn", 2): 1, ("drawn", 3): 2, ("found", "E"): 0, ("found", "G"): 1, ("found", "S"): 2}


def contact(x, y):
    return db.Polygon(db.Box(x - 80, y - 80, x + 80, y + 80))


def centre(name, x, y=0):
    """The centre of a terminal's contact on the finger at (x, y)."""
    return db.Point(x + FINGER[name], y + (GATE if name == "G" else 0))


def finger(x, y=0, nets=NETS):
    terminals = [Terminal(role, "Metal1", [contact(centre(name, x, y).x, centre(name, x, y).y)], nets[name])
                 for role, name in (("sd", "E"), ("g", "G"), ("sd", "S"))]
    area = [db.Polygon(db.Box(x - HALF, y - 1000, x + HALF, y + 1000))]
    return Device("sg13_hv_nmos", (2000, 450), terminals, db.Point(x, y), area=area)


def node(name, element, nets=NETS):
    """Magic's node of an element's terminal: E__label3xt1 is X1's drain."""
    net = "E" if nets[name] == 1 else name
    return f"{net}__label{3 + 'EGS'.index(name)}xt{element[1:]}"


def fingers_netlist(names, nets=NETS, nodes=None):
    nodes = nodes or {}
    elements = [Element(name, [nodes.get((name, terminal), node(terminal, name, nets)) for terminal in "EGS"] + ["VSS"],
                        "sg13_hv_nmos", params=["w=2u", "l=0.45u"]) for name in names]
    return Netlist("fingers", ["E", "G", "S", "VSS"], elements, [])


def on_contacts(where, nets=NETS):
    """Magic's places with each element's terminals on the contacts of the finger at where[element]."""
    return {node(name, element, nets): centre(name, *spot) for element, spot in where.items() for name in "EGS"}


def pair_fingers(places, drawn=((0, 0), (10000, 0)), names=("X1", "X2"), nets=NETS, nodes=None):
    """The centre of the finger that each element is paired with."""
    netlist = fingers_netlist(names, nets, nodes)
    devices = [finger(x, y, nets) for x, y in drawn]
    paired = pair_devices(Drawn(), devices, netlist, {1: "E"}, COLOUR, places.get)
    return {netlist.elements[index].name: (device.where.x, device.where.y) for index, (device, _) in paired.items()}


@pytest.mark.parametrize("first, second", [((0, 0), (10000, 0)), ((10000, 0), (0, 0))])
def test_fingers_paired_by_place(first, second):
    assert pair_fingers(on_contacts({"X1": first, "X2": second})) == {"X1": first, "X2": second}


# Fingers 2 um apart: X1's drain place moves from its contact at x -0.5 um along the channel towards X2's
# drain at 1.5 um, so that it leads by just more, exactly, or just less than MARGIN.
@pytest.mark.parametrize("lead", [MARGIN + 0.01, MARGIN, MARGIN - 0.01])
def test_finger_place_nearer_its_own_contacts(lead):
    drawn = ((0, 0), (2000, 0))
    places = on_contacts({"X1": drawn[0], "X2": drawn[1]})
    # own gap x + 420, other gap 1420 - x
    x = round((1000 - lead * 1000) / 2)
    places["E__label3xt1"] = db.Point(x, 0)
    if lead >= MARGIN:
        assert pair_fingers(places, drawn) == {"X1": (0, 0), "X2": (2000, 0)}
    else:
        with pytest.raises(WireError, match="cannot be told"):
            pair_fingers(places, drawn)


def test_place_equidistant_between_fingers_fails():
    drawn = ((0, 0), (2000, 0))
    places = on_contacts({"X1": drawn[0], "X2": drawn[1]})
    places["E__label3xt1"] = db.Point(500, 0)
    own, other = (distance([contact(centre("E", x, 0).x, 0)], db.Point(500, 0)) for x in (0, 2000))
    assert own == other
    with pytest.raises(WireError, match="cannot be told"):
        pair_fingers(places, drawn)


# A third, far finger before or after the near one: the nearest other contacts decide either way.
@pytest.mark.parametrize("far", [(0, -10000), (0, 10000)])
@pytest.mark.parametrize("lead", [MARGIN + 0.01, MARGIN - 0.01])
def test_nearest_other_finger_decides(far, lead):
    drawn = ((0, 0), (2000, 0), far)
    places = on_contacts({"X1": drawn[0], "X2": drawn[1], "X3": far})
    places["E__label3xt1"] = db.Point(round((1000 - lead * 1000) / 2), 0)
    if lead >= MARGIN:
        assert pair_fingers(places, drawn, ("X1", "X2", "X3")) == {"X1": (0, 0), "X2": (2000, 0), "X3": far}
    else:
        with pytest.raises(WireError, match="cannot be told"):
            pair_fingers(places, drawn, ("X1", "X2", "X3"))


# One Magic node for the drains of X1 and X2, as Magic gives a dummy's tied diffusions, its place on the
# contacts of either; X3's drain, 1 um past X2's, is the only other. The nearer of the node's contacts counts.
@pytest.mark.parametrize("on", [(0, 0), (4000, 0)])
def test_shared_node_measured_from_its_nearer_contacts(on):
    drawn = ((0, 0), (4000, 0), (5000, 0))
    places = on_contacts({"X1": drawn[0], "X2": drawn[1], "X3": drawn[2]})
    shared = {("X1", "E"): "E__label3xt0", ("X2", "E"): "E__label3xt0"}
    places["E__label3xt0"] = centre("E", *on)
    # on X2's drain contacts the place is 0.84 um from X3's, 3.84 um from X1's
    assert pair_fingers(places, drawn, ("X1", "X2", "X3"), nodes=shared) == dict(zip(("X1", "X2", "X3"), drawn))


# X1's drain place moved out past the end of its diffusion, away from X2: just on, or just off the finger.
@pytest.mark.parametrize("off", [BESIDE - 0.01, BESIDE + 0.01])
def test_finger_place_beside_its_device(off):
    places = on_contacts({"X1": (0, 0), "X2": (10000, 0)})
    places["E__label3xt1"] = db.Point(-HALF - round(off * 1000), 0)
    if off <= BESIDE:
        assert pair_fingers(places) == {"X1": (0, 0), "X2": (10000, 0)}
    else:
        with pytest.raises(WireError, match=f"off the sg13_hv_nmos drawn at \\(0.000, 0.000\\), more than {BESIDE}"):
            pair_fingers(places)


def test_gate_place_on_the_channel():
    """Magic puts a one-finger PMOS's gate place at the centre of its channel, away from its gate contact."""
    places = on_contacts({"X1": (0, 0), "X2": (10000, 0)})
    places["G__label4xt1"] = db.Point(0, 0)
    assert pair_fingers(places) == {"X1": (0, 0), "X2": (10000, 0)}


def test_fingers_without_places_fail():
    with pytest.raises(WireError, match="cannot be told"):
        pair_fingers({})


# A place missing from Magic's files: the gate, the only one of its role on the finger, is told by the
# others; a dummy's source, whose drain is on the same net, is not.
def test_missing_gate_place_told_by_the_others():
    places = on_contacts({"X1": (0, 0), "X2": (10000, 0)})
    del places["G__label4xt1"]
    assert pair_fingers(places) == {"X1": (0, 0), "X2": (10000, 0)}


def test_missing_place_of_a_tied_dummy_fails():
    places = on_contacts({"X1": (0, 0), "X2": (10000, 0)}, TIED)
    assert pair_fingers(dict(places), nets=TIED) == {"X1": (0, 0), "X2": (10000, 0)}
    del places[node("S", "X1", TIED)]
    with pytest.raises(WireError, match="no place"):
        pair_fingers(places, nets=TIED)


# Two groups of fingers, 2 and 3 um wide, each pair 2 um apart: in one, X1's drain place sits 0.77 um from its
# contact and leads by 0.3 um; the other's lie on their contacts. The report takes the largest distance and
# the least lead over both groups, whichever comes first.
@pytest.mark.parametrize("moved", ["first", "second"])
def test_report_over_groups(moved):
    widths = {"first": 2000, "second": 3000}
    devices, elements, places = [], [], {}
    for group, (width, names) in enumerate(((widths["first"], ("X1", "X2")), (widths["second"], ("X3", "X4")))):
        for name, x in zip(names, (0, 2000)):
            device = finger(x, 10000 * group)
            device.size = (width, 450)
            devices.append(device)
            elements.append(Element(name, [node(terminal, name) for terminal in "EGS"] + ["VSS"], "sg13_hv_nmos",
                                    params=[f"w={width / 1000:g}u", "l=0.45u"]))
        places.update(on_contacts({name: (x, 10000 * group) for name, x in zip(names, (0, 2000))}))
    mover = "E__label3xt1" if moved == "first" else "E__label3xt3"
    places[mover] = db.Point(350, places[mover].y)
    report = {}
    pair_devices(Drawn(), devices, Netlist("fingers", ["E", "G", "S", "VSS"], elements, []), {1: "E"}, COLOUR,
                 places.get, report)
    largest, least = report["sg13_hv_nmos"]
    assert largest == pytest.approx(0.77) and least == pytest.approx(0.3)


# BUILT CORE
# signoff extract, then the stand-in, as make runs them, on build/cells/tia_core.gds.

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "build" / "cells" / "tia_core.gds"
PAD = 2.5            # Ohm, from RF's input head to the capacitor on Magic's node at the head


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    subprocess.run(["make", "-s", "build/cells/tia_core.gds"], cwd=ROOT, check=True, capture_output=True, text=True)
    folder = tmp_path_factory.mktemp("core-places")
    subprocess.run(["signoff", "extract", "signoff/tia.toml", "tia_core", "-D", "tia_core_extracted=",
                    "--to", str(folder)], cwd=ROOT, check=True, capture_output=True, text=True)
    magic = folder / "tia_core.spice"
    result = annotate(CORE, magic, "tia_core")
    places = read_places(magic_files(CORE, magic, "tia_core"))
    return read_netlist(magic, "tia_core"), result, places


def test_capacitor_at_the_rfp_input_head(core):
    # In the compact half Magic puts every node of INP at RF's input head, where Cf stacks on it.
    magic, result, places = core
    layout = Layout(CORE, "tia_core")
    devices = read_devices(layout)
    mapping, _ = match_nets(layout, devices, magic)
    heads = [terminal for device in devices if device.model in RESISTORS
             and sorted(mapping.get(terminal.net, "") for terminal in device.terminals) == ["INP", "gp"]
             for terminal in device.terminals if mapping.get(terminal.net) == "INP"]
    assert len(heads) == 1
    contacts = heads[0].polygons
    capacitors = {element.name: element for element in magic.elements if element.name.startswith("Cw")}
    on_input = {node for element in capacitors.values() for node in element.nodes if net_of(node) == "INP"}
    gaps = {node: distance(contacts, layout.point(places.spots[node.partition("__")[2]][0])) * layout.dbu
            for node in on_input if "__" in node}
    pad = min(gaps, key=gaps.get)
    assert gaps[pad] < 10, gaps
    written = capacitor_nodes(result)
    (head,) = {node for element in result.netlist.elements if element.model in RESISTORS
               and sorted(net_of(node) for node in element.nodes[:2]) == ["INP", "gp"]
               for node in element.nodes[:2] if net_of(node) == "INP"}
    links = links_of(*result.wires)
    landed = {written[name][element.nodes.index(pad)] for name, element in capacitors.items() if pad in element.nodes}
    assert landed
    for node in landed:
        assert effective(links, [node], [head]) <= PAD


def test_no_net_piles_its_capacitance_on_one_node(core):
    magic, result, _ = core
    written = capacitor_nodes(result)
    before = {element.name: element.nodes for element in magic.elements if element.name.startswith("Cw")}
    for net in result.nets:
        shares, total = defaultdict(float), 0.0
        for element in result.netlist.elements:
            if element.name in written:
                for node in element.nodes:
                    if net_of(node) == net:
                        shares[node] += element.value
                        total += element.value
        for node, farads in shares.items():
            if farads > total / 2:
                held = {before[name][position] for name, nodes in written.items()
                        for position, each in enumerate(nodes) if each == node}
                assert len(held) == 1, (net, node, farads / total, sorted(held)[:4])


# Two strips, 1 and 2 um off a point on either side: the nearer wins in both orders.
@pytest.mark.parametrize("below, above", [(1.0, 2.0), (2.0, 1.0)])
def test_nearest_metal_picks_the_nearer(tmp_path, below, above):
    gds = write_gds(tmp_path / "strips.gds", [("Metal1", (0, -below - 0.5, 20, -below)), ("Metal1", (0, above, 20, above + 0.5)),
                                             ("Metal1", (19.5, -below - 0.5, 20, above + 0.5))])
    layout = Layout(gds, CELL)
    net = layout.net_at("Metal1", db.Point(um(10), um(above + 0.25)))
    _, spot = layout.nearest_metal(net, db.Point(um(10), 0), SNAP / layout.dbu)
    assert spot.y * layout.dbu == pytest.approx(-below if below < above else above, abs=0.003)
