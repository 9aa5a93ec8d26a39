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
# Q1P emitter to the RE head and the two Q2P bases, read off the drawn X net of half P. Q1's via stack
# rises to a Metal4 pad, a Metal5 strap runs left to a Metal4 trunk, which runs down to a Metal3 strap
# to RE and up to a Metal3 strap past both Q2 units. A strap between two via arrays counts from edge to
# edge plus a third of each array's length. In um: width, gap, the two arrays' lengths along it.
VIA_ARRAYS = {   # layer: cut count of each array of the X net of half P
    "Via1": [4, 8, 8, 8, 8], "Via2": [8, 16, 16, 24], "Via3": [4, 4, 24], "Via4": [4, 16],
}
STRAPS = {       # layer: boxes of the X net of half P, nm
    "Metal3": [(-33850, -192125, -720, -191125), (-33850, -149805, 15625, -148805), (-6425, -167770, -2725, -166215)],
    "Metal4": [(-33850, -192125, -32850, -148805), (-6425, -174515, -2725, -166215)],
    "Metal5": [(-33850, -174515, -2725, -173515)],
}
Q1P = db.Point(-4575, -166760)


def hand_count(tech):
    cut = tech.via["Via1"] / 0.19 ** 2

    def strip(layer, width, gap, near, far):
        return tech.sheet[layer] * (gap + (near + far) / 3) / width

    shared = (cut / 16 + cut / 24 + cut / 24 + strip("Metal4", 3.7, 6.115, 1.15, 0.67) + cut / 16
              + strip("Metal5", 1.0, 26.665, 3.55, 0.67) + cut / 4)
    to_re = (strip("Metal4", 1.0, 16.94, 0.67, 0.67) + cut / 4 + strip("Metal3", 1.0, 30.5, 0.67, 1.63) + cut / 8
             + strip("Metal2", 1.96, 2.1, 0.67, 0.19) + cut / 4)
    unit = cut / 16 + strip("Metal2", 3.8, 3.86, 0.67, 0.19) + cut / 8
    to_q2 = (strip("Metal4", 1.0, 24.04, 0.67, 0.67) + cut / 4 + strip("Metal3", 1.0, 17.515, 0.67, 3.55)
             + parallel(unit, strip("Metal3", 1.0, 23.9, 3.55, 3.55) + unit))
    return shared + parallel(to_re, to_q2)


def test_hand_count_still_describes_the_drawing(core):
    """The hand count holds for this drawing only: a redraw must redo it."""
    layout = wires.Layout(GDS, "tia_core")
    net = layout.net_at("Metal5", db.Point(-20000, -174000))
    q1 = next(device for device in wires.read_devices(layout) if device.model == wires.BIPOLAR and device.where == Q1P)
    assert q1.terminals[2].net == net
    for layer, counts in VIA_ARRAYS.items():
        cuts = layout.shapes(net, layer)
        arrays = [sum(1 for shape in cuts.each() if group.bbox().contains(shape.bbox().center()))
                  for group in cuts.sized(300).merged().each()]
        assert sorted(arrays) == counts, layer
    for layer, boxes in STRAPS.items():
        drawn = sorted((box.left, box.bottom, box.right, box.top)
                       for box in (shape.bbox() for shape in layout.shapes(net, layer).merged().each()))
        assert drawn == sorted(boxes), layer


def test_q1_emitter_of_p_against_the_hand_count(core):
    hand = hand_count(wires.read_itf())
    assert 10.5 < hand < 11.5
    assert core["P"]["q1_emitter"] / hand == pytest.approx(1, abs=0.05)
