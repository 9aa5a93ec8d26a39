import re
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from kimtrimbias.layout.kit import LABEL_PURPOSE, box, new_layout, um
from kimtrimbias.layout.wire_resistance import (LAYERS, Layout, WireError, annotate, effective, extract_network,
                                                itf_path, main, net_of, read_itf, read_netlist, reduce, to_ground,
                                                worst)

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
