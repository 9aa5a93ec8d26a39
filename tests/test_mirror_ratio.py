import math
import re
import subprocess
from pathlib import Path

import pytest

from kimtrimbias import ngspice
from kimtrimbias.hand import mirror
from kimtrimbias.hand.mirror import MirrorError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/tia.toml"
CELLS = ["hv_mirror_nmos", "hv_mirror_pmos"]
STATED = {"YA": 4.0, "YB": 4.0, "YC": 1.0}
GATE = {"hv_mirror_nmos": "VBN", "hv_mirror_pmos": "VBP"}
DEVICE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) ")


# HELPERS

def net(piece):
    return re.sub(r"__.*$", "", piece)


def fingers(text):
    """Fingers per drain net. Extraction may swap drain and source, so the end that is not the source counts."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        match = DEVICE.match(line)
        if not match:
            raise AssertionError(f"unparsed device line: {line}")
        ends = {net(match.group(1)), net(match.group(3))}
        key = "dummy" if len(ends) == 1 else "/".join(sorted(ends - {"VSS", "VCC"}))
        found[key] = found.get(key, 0) + 1
    return found


def drop_fingers(text, leg, count):
    """The netlist without the first count fingers whose drain or source is on the leg."""
    kept, dropped = [], 0
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match and dropped < count and leg in (net(match.group(1)), net(match.group(3))):
            dropped += 1
            continue
        kept.append(line)
    assert dropped == count
    return "\n".join(kept) + "\n"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    assert (ROOT / CONFIG).is_file(), f"no signoff configuration at {CONFIG}"
    built = subprocess.run(["make", "-s", *[f"build/cells/{cell}.gds" for cell in CELLS]], cwd=ROOT,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout[-3000:] + built.stderr[-3000:]
    folder = tmp_path_factory.mktemp("extracted")
    result = subprocess.run(["signoff", "extract", CONFIG, *CELLS, "-j", "1", "--to", str(folder),
                             "--out", str(folder / "log")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    for cell in CELLS:
        assert (folder / f"{cell}.spice").is_file(), f"signoff extract wrote no {cell}.spice"
    return folder


@pytest.fixture(scope="module")
def ratios(extracted, tmp_path_factory):
    return {cell: mirror.measure(extracted / f"{cell}.spice", cell, folder=tmp_path_factory.mktemp(cell))
            for cell in CELLS}


# EXTRACTED MIRRORS

def test_stated_ratios():
    for cell in CELLS:
        assert mirror.stated(cell) == STATED


@pytest.mark.parametrize("cell", CELLS)
def test_extraction_splits_each_unit_in_two_fingers(extracted, cell):
    found = fingers((extracted / f"{cell}.spice").read_text())
    assert found == {"YA": 8, "YB": 8, "YC": 2, GATE[cell]: 2, "dummy": 8}


@pytest.mark.parametrize("cell", CELLS)
def test_leg_ratios_within_two_percent(ratios, cell):
    assert set(ratios[cell]) == set(STATED)
    assert mirror.misses(ratios[cell], STATED) == []
    for leg, ratio in STATED.items():
        assert ratios[cell][leg] == pytest.approx(ratio, rel=0.02)


@pytest.mark.parametrize("cell", CELLS)
def test_doubled_leg_in_the_table_fails(ratios, cell):
    doubled = dict(STATED, YC=2 * STATED["YC"])
    failed = mirror.misses(ratios[cell], doubled)
    assert len(failed) == 1 and failed[0].startswith("leg YC")


def test_halved_leg_in_the_netlist_fails(extracted, tmp_path):
    cell = "hv_mirror_nmos"
    halved = tmp_path / f"{cell}.spice"
    halved.write_text(drop_fingers((extracted / f"{cell}.spice").read_text(), "YA", 4))
    measured = mirror.measure(halved, cell, folder=tmp_path / "run")
    assert measured["YA"] == pytest.approx(2.0, rel=0.05)
    failed = mirror.misses(measured, STATED)
    assert len(failed) == 1 and failed[0].startswith("leg YA")


# COMPARISON

@pytest.mark.parametrize("factor, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_two_percent_edge(factor, passes):
    measured = dict(STATED, YA=STATED["YA"] * factor)
    assert (mirror.misses(measured, STATED) == []) is passes


def test_worst_leg_in_both_orders():
    for first, second in ((1.01, 0.97), (0.97, 1.01)):
        measured = {"YA": 4 * first, "YB": 4 * second, "YC": 1.0}
        leg, error = mirror.worst(measured, STATED)
        assert leg == ("YA" if first == 0.97 else "YB")
        assert error == pytest.approx(-0.03)


@pytest.mark.parametrize("measured", [
    {"YA": 4.0, "YB": 4.0},
    {"YA": 4.0, "YB": 4.0, "YC": math.nan},
    {"YA": 4.0, "YB": "4.0", "YC": 1.0},
    {"YA": 4.0, "YB": 4.0, "YC": None},
])
def test_missing_or_garbled_ratio_fails(measured):
    with pytest.raises(MirrorError, match="no usable ratio"):
        mirror.misses(measured, STATED)


def test_empty_table_fails():
    with pytest.raises(MirrorError, match="no stated ratios"):
        mirror.misses(STATED, {})


# BENCH INPUTS

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MirrorError, match="no extracted netlist"):
        mirror.measure(tmp_path / "hv_mirror_nmos.spice", "hv_mirror_nmos")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "hv_mirror_nmos.spice"
    path.write_text(".subckt other YA YB YC VBN VSS\n.ends other\n")
    with pytest.raises(MirrorError, match="no .subckt hv_mirror_nmos"):
        mirror.measure(path, "hv_mirror_nmos")


def test_wrong_ports_fail(tmp_path):
    path = tmp_path / "hv_mirror_nmos.spice"
    path.write_text(".subckt hv_mirror_nmos YA YB VBN VSS VDD\n.ends hv_mirror_nmos\n")
    with pytest.raises(MirrorError, match=r"unknown \['VDD'\], missing \['YC'\]"):
        mirror.measure(path, "hv_mirror_nmos")


def test_garbled_device_line_fails(tmp_path):
    path = tmp_path / "hv_mirror_nmos.spice"
    path.write_text(".subckt hv_mirror_nmos YA YB YC VBN VSS\n"
                    "X0 YA VBN VSS VSS sg13_hv_nmos w=5u l=\n.ends hv_mirror_nmos\n")
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        mirror.measure(path, "hv_mirror_nmos", folder=tmp_path / "run")


def test_bench_without_a_printed_ratio_fails(tmp_path, monkeypatch):
    path = tmp_path / "hv_mirror_nmos.spice"
    path.write_text(".subckt hv_mirror_nmos YA YB YC VBN VSS\n.ends hv_mirror_nmos\n")
    monkeypatch.setattr(ngspice, "run", lambda deck, folder=None: {"ratio_ya": 4.0, "ratio_yb": 4.0})
    with pytest.raises(MirrorError, match="printed no ratio_yc"):
        mirror.measure(path, "hv_mirror_nmos")
