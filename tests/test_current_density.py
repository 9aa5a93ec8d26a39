import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kimtrimbias.layout import kit
from kimtrimbias.checks.current_density import DensityError, check, check_files, main, worst

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "current_density"
LIMIT_CASES = json.loads((CASES / "limits.json").read_text())
ERROR_CASES = json.loads((CASES / "errors.json").read_text())


# HELPERS

def write_gds(path, shapes, name="strapcell"):
    layout = kit.new_layout()
    top = layout.create_cell(name)
    for layer, *corners in shapes:
        top.shapes(kit.layer(layout, layer)).insert(kit.box(*corners))
    layout.write(str(path))
    return path


def write_straps(path, straps, name="strapcell"):
    path.write_text(json.dumps({"cell": name, "straps": straps}))
    return path


def strap(case, current, name="strap"):
    return {"name": name, **case["strap"], "current_ma": current}


def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "kimtrimbias.checks.current_density", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


# LIMITS

@pytest.mark.parametrize("case_id", sorted(LIMIT_CASES))
def test_just_over_fails(tmp_path, case_id):
    case = LIMIT_CASES[case_id]
    gds = write_gds(tmp_path / "strapcell.gds", case["shapes"])
    (result,) = check(str(gds), {"cell": "strapcell", "straps": [strap(case, case["over"])]})
    assert result.drawn == pytest.approx(case["drawn"])
    assert result.limit_ma == pytest.approx(case["limit_ma"])
    assert result.ratio > 1.0
    assert not result.passed


@pytest.mark.parametrize("case_id", sorted(LIMIT_CASES))
def test_just_under_passes(tmp_path, case_id):
    case = LIMIT_CASES[case_id]
    gds = write_gds(tmp_path / "strapcell.gds", case["shapes"])
    (result,) = check(str(gds), {"cell": "strapcell", "straps": [strap(case, case["under"])]})
    assert result.drawn == pytest.approx(case["drawn"])
    assert result.limit_ma == pytest.approx(case["limit_ma"])
    assert result.ratio < 1.0
    assert result.passed


def test_metal3_ratio_by_hand(tmp_path):
    gds = write_gds(tmp_path / "strapcell.gds", [["Metal3", 0, 0, 1.2, 8]])
    straps = [{"name": "supply", "kind": "metal", "layer": "Metal3", "cut": [[-1, 4], [2, 4]], "current_ma": 1.8}]
    (result,) = check(str(gds), {"cell": "strapcell", "straps": straps})

    # 1.2 um is wider than 0.3 um, so the limit is 2 mA/um * 1.2 um = 2.4 mA and 1.8 / 2.4 = 0.75
    assert result.drawn == pytest.approx(1.2)
    assert result.limit_ma == pytest.approx(2.4)
    assert result.ratio == pytest.approx(0.75)


def test_shapes_flattened_from_subcell(tmp_path):
    layout = kit.new_layout()
    top = layout.create_cell("strapcell")
    child = layout.create_cell("track")
    child.shapes(kit.layer(layout, "Metal2")).insert(kit.box(0, 0, 1.0, 5))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(kit.um(10), 0))))
    gds = tmp_path / "strapcell.gds"
    layout.write(str(gds))

    moved = {"name": "moved", "kind": "metal", "layer": "Metal2", "cut": [[9, 2.5], [12, 2.5]], "current_ma": 1.0}
    (result,) = check(str(gds), {"cell": "strapcell", "straps": [moved]})
    assert result.drawn == pytest.approx(1.0)

    unmoved = dict(moved, name="unmoved", cut=[[-1, 2.5], [2, 2.5]])
    with pytest.raises(DensityError, match="cut meets no Metal2"):
        check(str(gds), {"cell": "strapcell", "straps": [unmoved]})


# WORST STRAP

WORST_SHAPES = [["Metal3", 0, 0, 1.2, 8], ["Via2", 3.1, 0.1, 3.29, 0.29], ["Via2", 3.58, 0.1, 3.77, 0.29]]
TRACK = {"name": "track", "kind": "metal", "layer": "Metal3", "cut": [[-1, 4], [2, 4]], "current_ma": 1.8}
VIAS = {"name": "vias", "kind": "via", "layer": "Via2", "box": [3, 0, 4, 1], "current_ma": 0.72}


@pytest.mark.parametrize("order", [[TRACK, VIAS], [VIAS, TRACK]], ids=["track_first", "vias_first"])
def test_worst_picks_higher_ratio(tmp_path, order):
    gds = write_gds(tmp_path / "strapcell.gds", WORST_SHAPES)
    results = check(str(gds), {"cell": "strapcell", "straps": order})
    ratios = {result.name: result.ratio for result in results}
    assert ratios == pytest.approx({"track": 0.75, "vias": 0.9})
    assert worst(results).name == "vias"


def test_worst_of_nothing_fails():
    with pytest.raises(DensityError, match="no results"):
        worst([])


@pytest.mark.parametrize("order", [[TRACK, VIAS], [VIAS, TRACK]], ids=["track_first", "vias_first"])
def test_command_line_worst_per_cell(tmp_path, capsys, order):
    gds = write_gds(tmp_path / "strapcell.gds", WORST_SHAPES)
    straps = write_straps(tmp_path / "strapcell.straps.json", order)
    other_gds = write_gds(tmp_path / "other.gds", WORST_SHAPES, name="other")
    other_straps = write_straps(tmp_path / "other.straps.json", [TRACK], name="other")

    assert main([str(gds), str(straps), str(other_gds), str(other_straps)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 + 3 + 2
    assert "worst strapcell vias ratio 0.9000 ok" in lines
    assert "worst other track ratio 0.7500 ok" in lines


# BAD INPUT

@pytest.mark.parametrize("case_id", sorted(ERROR_CASES))
def test_bad_strap_fails(tmp_path, case_id):
    case = ERROR_CASES[case_id]
    gds = write_gds(tmp_path / "strapcell.gds", case["shapes"])
    with pytest.raises(DensityError) as error:
        check(str(gds), {"cell": "strapcell", "straps": [{"name": "strap", **case["strap"]}]})
    assert case["message"] in str(error.value)
    assert "strapcell strap strap" in str(error.value)


def test_current_nan_fails(tmp_path):
    gds = write_gds(tmp_path / "strapcell.gds", [["Metal1", 0, 0, 0.5, 5]])
    straps = tmp_path / "strapcell.straps.json"
    straps.write_text('{"cell": "strapcell", "straps": [{"name": "strap", "kind": "metal", "layer": "Metal1",'
                      ' "cut": [[-1, 2.5], [1.5, 2.5]], "current_ma": NaN}]}')
    with pytest.raises(DensityError, match="current_ma must be a positive number of mA, got nan"):
        check_files(str(gds), str(straps))


def test_missing_gds_fails(tmp_path):
    straps = write_straps(tmp_path / "strapcell.straps.json", [strap(LIMIT_CASES["metal1_wide"], 0.1)])
    with pytest.raises(DensityError, match="GDS file not found: .*strapcell.gds"):
        check_files(str(tmp_path / "strapcell.gds"), str(straps))


def test_missing_straps_file_fails(tmp_path):
    gds = write_gds(tmp_path / "strapcell.gds", [["Metal1", 0, 0, 0.5, 5]])
    with pytest.raises(DensityError, match="straps file not found: .*strapcell.straps.json"):
        check_files(str(gds), str(tmp_path / "strapcell.straps.json"))


def test_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "strapcell.gds"
    gds.write_text("not a layout\n")
    straps = write_straps(tmp_path / "strapcell.straps.json", [strap(LIMIT_CASES["metal1_wide"], 0.1)])
    with pytest.raises(DensityError, match="cannot read GDS file"):
        check_files(str(gds), str(straps))


def test_top_cell_missing_fails(tmp_path):
    gds = write_gds(tmp_path / "strapcell.gds", [["Metal1", 0, 0, 0.5, 5]], name="other")
    straps = write_straps(tmp_path / "strapcell.straps.json", [strap(LIMIT_CASES["metal1_wide"], 0.1)])
    with pytest.raises(DensityError, match="top cell 'strapcell' not in"):
        check_files(str(gds), str(straps))


def test_malformed_json_fails(tmp_path):
    gds = write_gds(tmp_path / "strapcell.gds", [["Metal1", 0, 0, 0.5, 5]])
    straps = tmp_path / "strapcell.straps.json"
    straps.write_text('{"cell": "strapcell", "straps": [')
    with pytest.raises(DensityError, match="is not valid JSON"):
        check_files(str(gds), str(straps))


@pytest.mark.parametrize("straps, message", [
    ([], "straps must be an object"),
    ({"straps": []}, "no 'cell' name"),
    ({"cell": "strapcell"}, "'straps' must be a list"),
    ({"cell": "strapcell", "straps": []}, "no straps to check"),
    ({"cell": "strapcell", "straps": [{"kind": "metal"}]}, "strap 0 has no name"),
])
def test_bad_straps_structure_fails(tmp_path, straps, message):
    gds = write_gds(tmp_path / "strapcell.gds", [["Metal1", 0, 0, 0.5, 5]])
    with pytest.raises(DensityError, match=message):
        check(str(gds), straps)


def test_duplicate_strap_name_fails(tmp_path):
    gds = write_gds(tmp_path / "strapcell.gds", [["Metal1", 0, 0, 0.5, 5]])
    twice = [strap(LIMIT_CASES["metal1_wide"], 0.1)] * 2
    with pytest.raises(DensityError, match="strapcell strap strap: name used twice"):
        check(str(gds), {"cell": "strapcell", "straps": twice})


# COMMAND LINE

def test_command_line_over_limit_exits_one(tmp_path):
    case = LIMIT_CASES["via1_array"]
    gds = write_gds(tmp_path / "strapcell.gds", case["shapes"])
    straps = write_straps(tmp_path / "strapcell.straps.json", [strap(case, case["over"], name="via_array")])
    completed = run(gds, straps)
    assert completed.returncode == 1, completed.stderr
    assert "via_array" in completed.stdout
    assert "worst strapcell via_array ratio 1.0063 OVER" in completed.stdout


def test_command_line_all_pass_exits_zero(tmp_path):
    case = LIMIT_CASES["via1_array"]
    gds = write_gds(tmp_path / "strapcell.gds", case["shapes"])
    straps = write_straps(tmp_path / "strapcell.straps.json", [strap(case, case["under"], name="via_array")])
    completed = run(gds, straps)
    assert completed.returncode == 0, completed.stderr
    assert "worst strapcell via_array ratio 0.9938 ok" in completed.stdout


def test_command_line_missing_gds_exits_two(tmp_path):
    straps = write_straps(tmp_path / "strapcell.straps.json", [strap(LIMIT_CASES["metal1_wide"], 0.1)])
    completed = run(tmp_path / "strapcell.gds", straps)
    assert completed.returncode == 2
    assert "current_density: error: GDS file not found" in completed.stderr


def test_command_line_error_in_one_pair_exits_two(tmp_path):
    case = LIMIT_CASES["metal1_wide"]
    gds = write_gds(tmp_path / "strapcell.gds", case["shapes"])
    straps = write_straps(tmp_path / "strapcell.straps.json", [strap(case, case["under"])])
    completed = run(gds, straps, tmp_path / "other.gds", straps)
    assert completed.returncode == 2
    assert "worst strapcell strap ratio 0.9800 ok" in completed.stdout
    assert "GDS file not found" in completed.stderr


def test_command_line_unpaired_file_fails(tmp_path):
    gds = write_gds(tmp_path / "strapcell.gds", [["Metal1", 0, 0, 0.5, 5]])
    completed = run(gds)
    assert completed.returncode != 0
    assert "pairs of CELL.gds and CELL.straps.json" in completed.stderr
