import re
import shlex
import subprocess
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from kimtrimbias.extract import node_table
from kimtrimbias.extract import wire_resistance as wires
from kimtrimbias.extract.wire_resistance import WireError, read_netlist
from kimtrimbias.hand import budget
from kimtrimbias.hand.half import HandError
from kimtrimbias.layout.draw import CUT_SIZE

from drawn_core import STEP, across, along, arrays, devices_of_p, span

CASES = Path(__file__).resolve().parent / "cases" / "node_table"
HALVES = CASES / "halves.spice"
BUDGET = CASES / "budget.toml"
CELL = "halves"
FEMTO = 1e-15


def parallel(*ohms):
    return 1 / sum(1 / value for value in ohms)


# HAND VALUES
# From the capacitors and Rh resistors of halves.spice. Cw3 joins two pieces of XP and is left out.
# Cw21 couples XN to XP and counts in both.
HAND = {
    "P": {"x": 3 + 3 + 0.5 + 0.5 + 0.5, "y": 0.5 + 10, "gain": 4 + 0.2, "input": 0.5 + 0.2 + 2, "output": 3,
          "q2_emitter": parallel(1, 1) + 0.25, "q1_emitter": 2 + parallel(4, 4, 4),
          "rf_gain": 1 + parallel(2, 2, 4, 4), "rf_input": 0.5 + parallel(1, 1, 2)},
    "N": {"x": 8.5 + 0.5, "y": 12, "gain": 3, "input": 4, "output": 5,
          "q2_emitter": parallel(2, 2) + 0.5, "q1_emitter": 1 + parallel(2, 2, 2),
          "rf_gain": 2 + parallel(1, 1, 1, 1), "rf_input": 1 + parallel(2, 2, 2)},
}
WITH_LABEL = {"P": 0.5 + parallel(1, 1, 2, 0.5), "N": 1 + parallel(2, 2, 2, 1)}


def variant(tmp_path, old, new):
    text = HALVES.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "halves_variant.spice"
    path.write_text(text.replace(old, new))
    return path


def found(path=HALVES):
    return {(row.half, row.kind): row for row in node_table.rows(path, BUDGET, CELL, ("P", "N"))}


# FIGURES

def test_halves_by_hand():
    rows = found()
    assert {kind for _, kind in rows} == set(node_table.KINDS)
    for half, values in HAND.items():
        for kind, value in values.items():
            scale = FEMTO if kind in budget.CAPACITANCE else 1.0
            assert rows[half, kind].extracted == pytest.approx(value * scale), (half, kind)
    _, labelled = node_table.figures(read_netlist(HALVES, CELL), ("P", "N"))
    assert labelled == pytest.approx(WITH_LABEL)


@pytest.mark.parametrize("farads, met", [("1.01f", False), ("0.99f", True)])
def test_capacitance_at_the_budget(tmp_path, farads, met):
    rows = found(variant(tmp_path, "Cw4 yp xp__emitter1xn1 0.5f", f"Cw4 yp xp__emitter1xn1 {farads}"))
    row = rows["P", "x"]
    assert row.budget == pytest.approx(8 * FEMTO)
    assert row.extracted == pytest.approx((7.5 - 0.5 + float(farads[:-1])) * FEMTO)
    assert row.met is met


def test_capacitor_within_a_node_is_not_counted(tmp_path):
    rows = found(variant(tmp_path, "Cw3 xp__emitter1xn0 xp__emitter1xn1 5f", "Cw3 xp__emitter1xn0 xp__emitter1xn1 500f"))
    assert rows["P", "x"].extracted == pytest.approx(7.5 * FEMTO)


def test_only_self_coupling_fails(tmp_path):
    path = variant(tmp_path, "Cw25 OUTN VSS 5f", "Cw25 OUTN OUTN__x45_0 5f")
    with pytest.raises(WireError, match="two of its own pieces"):
        found(path)


def test_mim_device_is_not_wiring(tmp_path):
    rows = found(variant(tmp_path, "X23 gp__x23_0 INP__x23_1 cap_cmim w=2.29u l=2.29u",
                         "X23 gp__x23_0 INP__x23_1 cap_cmim w=20u l=20u"))
    assert rows["P", "gain"].extracted == pytest.approx(4.2 * FEMTO)


def test_series_chain():
    links = {"a": {"b": 1 / 2}, "b": {"a": 1 / 2, "c": 1 / 3}, "c": {"b": 1 / 3}}
    assert node_table.resistance(links, ["a"], ["c"]) == pytest.approx(5)


def test_parallel_bundle_and_shorted_groups():
    links = defaultdict(dict)
    for end, ohms in (("b1", 2), ("b2", 3), ("b3", 6)):
        links["a"][end] = links[end]["a"] = 1 / ohms
    assert node_table.resistance(links, ["a"], ["b1", "b2", "b3"]) == pytest.approx(1)
    assert node_table.resistance(links, ["a", "b1"], ["b2", "b3"]) == pytest.approx(2)


# WORST HALF

def test_worst_in_both_orders():
    table = node_table.table(node_table.rows(HALVES, BUDGET, CELL, ("P", "N")))
    lines = {line.split(" | ")[0].strip("| "): line.split(" | ") for line in table.splitlines()[2:]}
    assert lines[node_table.LABELS["x"]][4:] == ["N", "P |"]          # P 7.5 fF, N 9 fF
    assert lines[node_table.LABELS["gain"]][4:] == ["P", "all |"]     # P 4.2 fF, N 3 fF
    assert lines[node_table.LABELS["q2_emitter"]][4:] == ["N", "none |"]


@pytest.mark.parametrize("first, second, worst", [(1.0, 2.0, "N"), (2.0, 1.0, "P")])
def test_worst_picks_the_larger(first, second, worst):
    assert node_table.worst({"P": first, "N": second}) == (worst, max(first, second))
    rows = [node_table.Row("P", "rf_gain", 1.5, first, first <= 1.5),
            node_table.Row("N", "rf_gain", 1.5, second, second <= 1.5)]
    cells = node_table.table(rows).splitlines()[2].split(" | ")
    assert cells[4:] == [worst, f"{'P' if first < second else 'N'} |"]


# REFUSALS

def test_disconnected_group_fails(tmp_path):
    path = variant(tmp_path, "Rh36 xn__w0 xn__x30_b 2", "Rh36 xn__x30_b xn__island 2")
    with pytest.raises(WireError, match="not joined"):
        found(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WireError, match="no extracted netlist"):
        found(tmp_path / "absent.spice")


def test_garbled_line_fails(tmp_path):
    with pytest.raises(WireError, match="cannot read"):
        found(variant(tmp_path, "Cw9 OUTP VSS 3f", "Cw9 OUTP VSS 3f 4f"))


def test_missing_node_fails(tmp_path):
    with pytest.raises(WireError, match="outn"):
        found(variant(tmp_path, "Cw25 OUTN VSS 5f\n", ""))


def test_missing_rf_fails(tmp_path):
    with pytest.raises(WireError, match="0 devices"):
        found(variant(tmp_path, "X41 INN__x41_0 gn__x41_1 VSS rppd w=2u l=4.705u\n", ""))


def test_missing_half_fails():
    with pytest.raises(WireError, match="rp"):
        node_table.rows(HALVES, BUDGET, CELL)


def test_missing_budget_fails(tmp_path):
    with pytest.raises(HandError, match="no wiring budget"):
        node_table.rows(HALVES, tmp_path / "absent.toml", CELL, ("P", "N"))


# COMMAND

def test_command_reports_over_budget_and_fails_on_bad_input(tmp_path, capsys):
    arguments = ["--cell", CELL, "--budget", str(BUDGET), "--halves", "P,N"]
    assert node_table.main([str(HALVES), *arguments]) == 0
    printed = capsys.readouterr().out
    assert "| Q2 emitters to the VSS port | 0.50 Ohm | 0.75 | 1.50 | N | none |" in printed
    assert node_table.main([str(tmp_path / "absent.spice"), *arguments]) == 2
    assert node_table.main([str(variant(tmp_path, "Cw9 OUTP VSS 3f", "Cw9 OUTP VSS 3f 4f")), *arguments]) == 2
    assert node_table.main([str(HALVES), "--cell", CELL, "--budget", str(BUDGET)]) == 2   # no RP or RN half
    assert "node_table:" in capsys.readouterr().err


def test_section_holds_the_table():
    lines = node_table.section(HALVES, BUDGET, CELL, ("P", "N"))
    assert lines[0] == "## Wiring per node"
    assert any(f"P {WITH_LABEL['P']:.2f}, N {WITH_LABEL['N']:.2f} Ohm" in line for line in lines)
    assert node_table.table(node_table.rows(HALVES, BUDGET, CELL, ("P", "N"))) in lines


# BUILT CORE
# The annotated core as make writes it from build/cells/tia_core.gds.

ROOT = Path(__file__).resolve().parents[1]
ANNOTATED = ROOT / "build" / "annotated" / "tia_core.spice"
EXTRACTED = ROOT / "build" / "extracted" / "tia_core.spice"
EXT = ROOT / "build" / "extracted" / "tia_core.ext"
GDS = ROOT / "build" / "cells" / "tia_core.gds"


@pytest.fixture(scope="module")
def core():
    result = subprocess.run(["make", "-s", str(ANNOTATED.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    return node_table.figures(read_netlist(ANNOTATED, "tia_core"))[0]


def magic_capacitance(path):
    """aF of each of Magic's nodes: its own capacitance to the substrate and every coupling capacitor."""
    totals, scale = defaultdict(float), None
    for line in path.read_text().splitlines():
        if not line.startswith(("scale ", "node ", "cap ")):
            continue
        words = shlex.split(line)
        if words[0] == "scale":
            scale = float(words[2])
        elif words[0] == "node":
            totals[words[1]] += float(words[3]) * scale
        else:
            for name in words[1:3]:
                totals[name] += float(words[3]) * scale
    return totals


def magic_names(netlist):
    """Net -> Magic's node names, from the names of the net's pieces in Magic's own netlist."""
    names = defaultdict(set)
    for element in netlist.elements:
        for node in element.nodes:
            net, _, rest = node.partition("__")
            piece = re.fullmatch(r"(.+?)[nt]\d+", rest)
            if piece:
                names[net.lower()].add(piece[1])
    return names


def test_capacitance_against_magic(core):
    """Each node against Magic's .ext where its pieces name Magic's node, else against Magic's own
    netlist summed per net."""
    totals = magic_capacitance(EXT)
    magic = read_netlist(EXTRACTED, "tia_core")
    names = magic_names(magic)
    against_ext = 0
    for half, tag in node_table.HALVES.items():
        inp, out = budget.HALVES[tag]
        for kind, pattern in budget.CAPACITANCE.items():
            net = pattern.format(t=tag, i=inp, o=out)
            if len(names.get(net, ())) == 1:
                expected = totals[next(iter(names[net]))] * 1e-18
                against_ext += 1
            else:
                expected = sum(element.value for element in magic.elements if element.name[0] == "C"
                               and [wires.net_of(node).lower() == net for node in element.nodes].count(True) == 1)
            assert core[half][kind] == pytest.approx(expected, rel=1e-3), (half, kind)
    assert against_ext >= 16


# HAND COUNT
# Q1P emitter to RE's head and the two Q2P bases, over the X net of half P as drawn: Via1 under Q1's two
# emitter strips to its Metal2 plate, a Metal2 leg from the plate's inner end down to a band along the foot
# of the Q2 base bars, a Metal2 link from the band down to RE's head, and the Via1 arrays on RE's head and on
# each base bar. A strip between two via arrays counts from edge to edge plus a third of each array's length,
# as for current fed evenly along it. Corners and the Metal1 between contacts and cuts are left out.
# Every length is read off the GDS, so that the count follows a small redraw.

def x_net_of_p(layout):
    """The X net of half P as drawn: Q1, the Q2 units, RE's head and every piece the hand count reads, nm."""
    window, devices, q1, q2 = devices_of_p(layout, GDS)
    net = q1.terminals[2].net
    (re_head,) = [terminal for device in devices if device.model == "rppd"
                  for terminal in device.terminals if terminal.net == net]
    found = arrays(layout, net, "Via1", window)
    emitter = sorted((array for array in found if q1.body.bbox().contains(array[1].center())),
                     key=lambda array: array[1].left)
    bases = [array for array in found if any(unit.body.bbox().contains(array[1].center()) for unit in q2)]
    rest = [array for array in found if array not in emitter and array not in bases]
    metal2 = layout.shapes(net, "Metal2").merged()
    plate_y = span(metal2, along(emitter[0][1].center().x, window.bottom, window.top))
    plate_x = span(metal2, across(window.left, window.right, (plate_y[0] + plate_y[1]) // 2))
    leg = span(metal2, across(window.left, window.right, plate_y[0] - STEP))
    band = span(metal2, along(leg[1] + STEP, window.bottom, plate_y[0] - STEP))
    link = span(metal2, across(window.left, window.right, band[0] - STEP))
    bars = []
    for count, extent in bases:
        bar_y = span(metal2, along(extent.center().x, window.bottom, plate_y[0] - STEP))
        bar_x = span(metal2, across(leg[1] + STEP, window.right, bar_y[1] - STEP),
                     db.Point(extent.center().x, bar_y[1] - STEP))
        bars.append((count, extent, bar_x, bar_y))
    return {"q1": q1, "q2": q2, "re_head": re_head, "net": net, "window": window, "emitter": emitter,
            "bases": bases, "rest": rest, "plate": (plate_x[0], plate_y[0], plate_x[1], plate_y[1]), "leg": leg,
            "band": band, "link": link, "bars": sorted(bars, key=lambda bar: abs(bar[2][0] - link[1]))}


def hand_count(tech, drawn):
    per_cut = tech.via["Via1"] / CUT_SIZE["Via1"] ** 2
    sheet = tech.sheet["Metal2"]

    def strip(length, width):
        return sheet * length / width

    plate, leg, band, link = drawn["plate"], drawn["leg"], drawn["band"], drawn["link"]
    height = plate[3] - plate[1]
    strips = [per_cut / count + strip(max(0, leg[0] - extent.right) + extent.width() / 3, height)
              for count, extent in drawn["emitter"]]
    middle = (band[0] + band[1]) / 2
    shared = parallel(*strips) + strip(plate[1] - middle, leg[1] - leg[0])
    to_band = strip(link[0] - leg[1], band[1] - band[0])
    (count, extent), = drawn["rest"]
    to_re = strip(middle - extent.top + extent.height() / 3, link[1] - link[0]) + per_cut / count

    # the base bars from the far end inwards, each behind the band from the one before it
    behind, start = None, None
    for count, extent, bar_x, bar_y in reversed(drawn["bars"]):
        bar_height = bar_y[1] - bar_y[0]
        own = strip(extent.left - bar_x[0] + extent.width() / 3, bar_height) + per_cut / count
        if behind is not None:
            own = parallel(own, strip(bar_x[1] - bar_x[0], bar_height) + strip(start - bar_x[1], band[1] - band[0])
                           + behind)
        behind, start = own, bar_x[0]
    to_bases = strip(start - link[1], band[1] - band[0]) + behind
    return shared + to_band + parallel(to_re, to_bases)


@pytest.fixture(scope="module")
def drawn(core):
    return x_net_of_p(wires.Layout(GDS, "tia_core"))


def test_hand_count_still_describes_the_drawing(drawn):
    """The hand count reads this wiring of the X net only: a redraw of another shape must redo it."""
    layout = wires.Layout(GDS, "tia_core")
    net, window = drawn["net"], drawn["window"]
    assert len(drawn["q2"]) == 2
    assert [count for count, _ in drawn["emitter"]] == [8, 8]
    assert sorted(count for count, _ in drawn["bases"]) == [16, 16]
    assert [count for count, _ in drawn["rest"]] == [8]
    re_contacts = db.Region(drawn["re_head"].polygons).bbox()
    assert drawn["rest"][0][1].overlaps(re_contacts.enlarged(600))
    for cut in ("Via2", "Via3", "Via4", "TopVia1"):
        assert (layout.shapes(net, cut) & db.Region(window)).is_empty(), cut
    metal2 = layout.shapes(net, "Metal2").merged()
    assert metal2.count() == 1
    # the band runs unbroken from the leg past the far base bar
    band, leg, far = drawn["band"], drawn["leg"], drawn["bars"][-1]
    reach = span(metal2, across(leg[0], far[2][1], (band[0] + band[1]) // 2))
    assert reach == (leg[0], far[2][1])
    assert drawn["link"][0] > leg[1] and drawn["bars"][0][2][0] > drawn["link"][1]


def test_q1_emitter_of_p_against_the_hand_count(core, drawn):
    """The stand-in's square counting reads this short path above the hand count, which leaves out corners;
    a factor of 2 either way still fails."""
    hand = hand_count(wires.read_itf(), drawn)
    ratio = core["P"]["q1_emitter"] / hand
    assert 0.8 < ratio < 1.6, (core["P"]["q1_emitter"], hand)
