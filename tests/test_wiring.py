import pytest

from kimtrimbias.hand import wiring
from kimtrimbias.hand.half import HandError

TEXT = ".subckt tia_core INP GP VSS\nXRFP GP INP VSS rppd w=2u l=4.705u\n.ends tia_core\n"


def test_capacitors_go_inside_the_subcircuit():
    text = wiring.with_wiring(TEXT, {"GP": 32.0})
    body = text.split(".ends tia_core")[0]
    assert "cwiregp GP VSS 32f" in body
    assert wiring.with_wiring(TEXT, {}) == TEXT


def test_missing_end_fails():
    with pytest.raises(HandError, match=".ends"):
        wiring.with_wiring(TEXT.replace(".ends tia_core", ""), {"GP": 1.0})


def test_every_case_names_nodes_of_the_schematic():
    text = wiring.SCHEMATIC.read_text()
    for nodes in wiring.CASES.values():
        for node in nodes:
            assert f" {node} " in text or f" {node}\n" in text, node
