import math
import re
import subprocess
from pathlib import Path

import pytest

from kimtrimbias import ngspice
from kimtrimbias.hand import core, mirror
from kimtrimbias.hand.mirror import MirrorError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/tia.toml"
CELLS = ["hv_mirror_nmos", "hv_mirror_pmos"]
STATED = {"hv_mirror_nmos": {"YA": 6.0}, "hv_mirror_pmos": {"YA": 14.0}}
GATE = {"hv_mirror_nmos": "VBN", "hv_mirror_pmos": "VBP"}
DUMMIES = {"hv_mirror_nmos": 2, "hv_mirror_pmos": 6}
DEVICE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) ")
WRITTEN = re.compile(r"^XM(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) (.*)$")
CORE_UNITS = {"hv_mirror_nmos": ("sg13_hv_nmos", core.SINK, "sink_units"),
              "hv_mirror_pmos": ("sg13_hv_pmos", core.INJECT, "inject_units")}
FINGERS = {cell: int(re.search(r"ng=(\d+)", unit).group(1)) for cell, (_, unit, _) in CORE_UNITS.items()}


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
def built():
    result = subprocess.run(["make", "-s", *[f"build/cells/{cell}.gds" for cell in CELLS]], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return ROOT / "build" / "cells"


@pytest.fixture(scope="module")
def extracted(built, tmp_path_factory):
    assert (ROOT / CONFIG).is_file(), f"no signoff configuration at {CONFIG}"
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
        assert mirror.stated(cell) == STATED[cell]


@pytest.mark.parametrize("cell", CELLS)
def test_library_mirror_draws_the_core_unit(built, cell):
    model, unit, count = CORE_UNITS[cell]
    found = []
    for line in (built / f"{cell}.spice").read_text().splitlines():
        match = WRITTEN.match(line)
        if match:
            found.append(match.groups())
        elif line.startswith("X"):
            raise AssertionError(f"unparsed device line: {line}")
    assert found, f"no devices in build/cells/{cell}.spice"
    assert {(name, sizes) for *_, name, sizes in found} == {(model, unit)}
    drains = [drain for tag, drain, gate, *_ in found if gate == GATE[cell]]
    assert drains.count("YA") == core.SIZES[count] and drains.count(GATE[cell]) == 1


@pytest.mark.parametrize("cell", CELLS)
def test_extraction_splits_each_unit_in_its_fingers(extracted, cell):
    found = fingers((extracted / f"{cell}.spice").read_text())
    each = FINGERS[cell]
    assert found == {"YA": each * STATED[cell]["YA"], GATE[cell]: each, "dummy": each * DUMMIES[cell]}


@pytest.mark.parametrize("cell", CELLS)
def test_leg_ratios_within_two_percent(ratios, cell):
    assert set(ratios[cell]) == set(STATED[cell])
    assert mirror.misses(ratios[cell], STATED[cell]) == []
    for leg, ratio in STATED[cell].items():
        assert ratios[cell][leg] == pytest.approx(ratio, rel=0.02)


@pytest.mark.parametrize("cell", CELLS)
def test_doubled_leg_in_the_table_fails(ratios, cell):
    doubled = {"YA": 2 * STATED[cell]["YA"]}
    failed = mirror.misses(ratios[cell], doubled)
    assert len(failed) == 1 and failed[0].startswith("leg YA")


@pytest.mark.parametrize("cell", CELLS)
def test_halved_leg_in_the_netlist_fails(extracted, tmp_path, cell):
    stated = STATED[cell]["YA"]
    halved = tmp_path / f"{cell}.spice"
    halved.write_text(drop_fingers((extracted / f"{cell}.spice").read_text(), "YA",
                                   int(stated) * FINGERS[cell] // 2))
    measured = mirror.measure(halved, cell, folder=tmp_path / "run")
    assert measured["YA"] == pytest.approx(stated / 2, rel=0.05)
    failed = mirror.misses(measured, STATED[cell])
    assert len(failed) == 1 and failed[0].startswith("leg YA")


@pytest.mark.parametrize("cell", CELLS)
def test_one_unit_short_fails(extracted, tmp_path, cell):
    stated = STATED[cell]["YA"]
    short = tmp_path / f"{cell}.spice"
    short.write_text(drop_fingers((extracted / f"{cell}.spice").read_text(), "YA", FINGERS[cell]))
    measured = mirror.measure(short, cell, folder=tmp_path / "run")
    assert measured["YA"] == pytest.approx(stated - 1, rel=0.03)
    assert len(mirror.misses(measured, STATED[cell])) == 1


# COMPARISON
# Two legs in one table, for the choice of the worst.
TWO_LEGS = {"YA": 4.0, "YB": 4.0}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("factor, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_two_percent_edge(cell, factor, passes):
    stated = STATED[cell]
    measured = {"YA": stated["YA"] * factor}
    assert (mirror.misses(measured, stated) == []) is passes


def test_worst_leg_in_both_orders():
    for first, second in ((1.01, 0.97), (0.97, 1.01)):
        measured = {"YA": 4 * first, "YB": 4 * second}
        leg, error = mirror.worst(measured, TWO_LEGS)
        assert leg == ("YA" if first == 0.97 else "YB")
        assert error == pytest.approx(-0.03)


@pytest.mark.parametrize("measured", [
    {},
    {"YB": 6.0},
    {"YA": math.nan},
    {"YA": math.inf},
    {"YA": "6.0"},
    {"YA": None},
    {"YA": True},
])
def test_missing_or_garbled_ratio_fails(measured):
    with pytest.raises(MirrorError, match="no usable ratio"):
        mirror.misses(measured, STATED["hv_mirror_nmos"])


def test_empty_table_fails():
    with pytest.raises(MirrorError, match="no stated ratios"):
        mirror.misses(STATED["hv_mirror_nmos"], {})


# BENCH INPUTS

@pytest.mark.parametrize("cell, ports, level", [("hv_mirror_nmos", "YA VBN VSS", "dc 0.93"),
                                               ("hv_mirror_pmos", "YA VBP VCC", "dc {vdd-1.53}")])
def test_leg_sits_at_the_core_level(tmp_path, cell, ports, level):
    path = tmp_path / f"{cell}.spice"
    path.write_text(f".subckt {cell} {ports}\n.ends {cell}\n")
    assert f"vya ya 0 {level}\n" in mirror.deck(path, cell, ngspice.corner("tt"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MirrorError, match="no extracted netlist"):
        mirror.measure(tmp_path / "hv_mirror_nmos.spice", "hv_mirror_nmos")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "hv_mirror_nmos.spice"
    path.write_text(".subckt other YA VBN VSS\n.ends other\n")
    with pytest.raises(MirrorError, match="no .subckt hv_mirror_nmos"):
        mirror.measure(path, "hv_mirror_nmos")


def test_wrong_ports_fail(tmp_path):
    path = tmp_path / "hv_mirror_nmos.spice"
    path.write_text(".subckt hv_mirror_nmos YB VBN VSS VDD\n.ends hv_mirror_nmos\n")
    with pytest.raises(MirrorError, match=r"unknown \['YB', 'VDD'\], missing \['YA'\]"):
        mirror.measure(path, "hv_mirror_nmos")


def test_garbled_device_line_fails(tmp_path):
    path = tmp_path / "hv_mirror_nmos.spice"
    path.write_text(".subckt hv_mirror_nmos YA VBN VSS\n"
                    "X0 YA VBN VSS VSS sg13_hv_nmos w=4u l=\n.ends hv_mirror_nmos\n")
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        mirror.measure(path, "hv_mirror_nmos", folder=tmp_path / "run")


def test_bench_without_a_printed_ratio_fails(tmp_path, monkeypatch):
    path = tmp_path / "hv_mirror_nmos.spice"
    path.write_text(".subckt hv_mirror_nmos YA VBN VSS\n.ends hv_mirror_nmos\n")
    monkeypatch.setattr(ngspice, "run", lambda deck, folder=None: {"ratio_yb": 6.0})
    with pytest.raises(MirrorError, match="printed no ratio_ya"):
        mirror.measure(path, "hv_mirror_nmos")
