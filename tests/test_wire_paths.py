from pathlib import Path

import pytest

from kimtrimbias.extract.wire_paths import half_paths, main
from kimtrimbias.extract.wire_resistance import WireError, read_netlist

CASES = Path(__file__).resolve().parent / "cases" / "wire_resistance"
HALF = CASES / "half_p.spice"
CELL = "halfcell"

# HAND VALUES
# From the Rh resistors of half_p.spice. The two 4 Ohm resistors to the Q3 collector are in parallel.
HAND = {
    "Q2 emitters to the VSS label": 2 * 3 / (2 + 3),
    "Q2 unit 0 emitter to the VSS label": 2.0,
    "Q2 unit 1 emitter to the VSS label": 3.0,
    "Q1 emitter to the RE head": 1 + 0.5,
    "Q1 emitter to the Q2 bases": 1 + 4 / 2,
    "RF head to the Q1 base": 0.25 + 1,
    "RF head to the Q3 collectors": 0.5 + 4 / 2,
    "RF head to the Q4 base": 0.5 + 6,
}


def variant(tmp_path, old, new):
    text = HALF.read_text()
    assert text.count(old) == 1
    path = tmp_path / "half_variant.spice"
    path.write_text(text.replace(old, new))
    return read_netlist(path, CELL)


# PATHS

def test_half_paths_by_hand():
    paths = half_paths(read_netlist(HALF, CELL), "P")
    assert set(paths) == set(HAND)
    for name, ohms in HAND.items():
        assert paths[name] == pytest.approx(ohms), name


def test_longer_wire_is_seen(tmp_path):
    netlist = variant(tmp_path, "Rh12 gp__w0 gp__xq4_b 6\n", "Rh12 gp__w0 gp__xq4_b 12\n")
    assert half_paths(netlist, "P")["RF head to the Q4 base"] == pytest.approx(0.5 + 12)


# REFUSALS

def test_missing_q1_fails(tmp_path):
    netlist = variant(tmp_path, "XQ1 VCC INP__xq1_b xp__xq1_e VSS npn13g2 nx=1\n", "")
    with pytest.raises(WireError, match="0 HBTs"):
        half_paths(netlist, "P")


def test_second_q1_fails(tmp_path):
    line = "XQ1 VCC INP__xq1_b xp__xq1_e VSS npn13g2 nx=1\n"
    netlist = variant(tmp_path, line, line + line.replace("XQ1 ", "XQ1b ").replace("_xq1_", "_xq1b_"))
    with pytest.raises(WireError, match="2 HBTs"):
        half_paths(netlist, "P")


def test_two_resistors_between_same_nets_fail(tmp_path):
    line = "XRE xp__xre_0 VSS__xre_1 VSS rppd w=1e-06 l=4e-06\n"
    netlist = variant(tmp_path, line, line + line.replace("XRE ", "XRE2 ").replace("_xre_", "_xre2_"))
    with pytest.raises(WireError, match="2 resistors join xp and VSS"):
        half_paths(netlist, "P")


def test_unwired_q2_emitter_fails(tmp_path):
    netlist = variant(tmp_path, "Rh1 VSS VSS__xq2_1_e 3\n", "")
    with pytest.raises(WireError):
        half_paths(netlist, "P")


def test_open_q2_base_fails(tmp_path):
    netlist = variant(tmp_path, "Rh5 xp__w0 xp__xq2_1_b 4\n", "Rh5 xp__w9 xp__xq2_1_b 4\n")
    with pytest.raises(WireError):
        half_paths(netlist, "P")


def test_unknown_half_fails():
    with pytest.raises(WireError):
        half_paths(read_netlist(HALF, CELL), "Q")


def test_main_fails_on_missing_netlist(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice"), "--cell", CELL]) == 1
    assert "wire_paths:" in capsys.readouterr().err
