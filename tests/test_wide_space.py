import klayout.db as db
import pytest

from kimtrimbias.checks import rules, wide_space
from kimtrimbias.layout.kit import DBU, box, layer


def sketch(shapes):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("sketch")
    for metal, x1, y1, x2, y2 in shapes:
        top.shapes(layer(layout, metal)).insert(box(x1, y1, x2, y2))
    return layout, top


def rules_hit(shapes):
    layout, top = sketch(shapes)
    return sorted(rule for rule, _ in wide_space.check(layout, top))


def pair(metal="Metal2", wide=0.40, narrow=0.20, space=0.235, run=3.0, offset=0.0, wide_below=True):
    """A wide and a narrow line along x, the narrow one shifted by offset along x."""
    if wide_below:
        return [(metal, 0.0, 0.0, run, wide), (metal, offset, wide + space, offset + run, wide + space + narrow)]
    return [(metal, offset, 0.0, offset + run, narrow), (metal, 0.0, narrow + space, run, narrow + space + wide)]


# SPACE
@pytest.mark.parametrize("wide_below", [True, False])
def test_space_under_the_wide_line_space_fails(wide_below):
    assert rules_hit(pair(space=0.235, wide_below=wide_below)) == ["M2.e"]


@pytest.mark.parametrize("wide_below", [True, False])
def test_space_at_the_wide_line_space_passes(wide_below):
    assert rules_hit(pair(space=0.24, wide_below=wide_below)) == []


def test_lines_side_by_side_along_y_fail_in_both_orders():
    wide_left = [("Metal3", 0.0, 0.0, 0.40, 3.0), ("Metal3", 0.635, 0.0, 0.835, 3.0)]
    wide_right = [("Metal3", 0.0, 0.0, 0.20, 3.0), ("Metal3", 0.435, 0.0, 0.835, 3.0)]
    assert rules_hit(wide_left) == ["M3.e"]
    assert rules_hit(wide_right) == ["M3.e"]


# WIDTH
def test_line_at_the_width_is_not_wide():
    assert rules_hit(pair(wide=0.39)) == []


def test_line_just_wider_than_the_width_is_wide():
    assert rules_hit(pair(wide=0.395)) == ["M2.e"]


def test_two_narrow_lines_keep_the_plain_space():
    assert rules_hit(pair(wide=0.30, narrow=0.30, space=0.215)) == []


# RUN
def test_run_of_exactly_one_um_passes():
    assert rules_hit(pair(offset=2.0)) == []


def test_run_just_over_one_um_fails():
    assert rules_hit(pair(offset=1.995)) == ["M2.e"]


def test_notch_in_one_polygon_fails():
    # a U of a wide and a narrow arm joined at the left
    shapes = [("Metal4", 0.0, 0.0, 3.0, 0.5), ("Metal4", 0.0, 0.735, 3.0, 0.935), ("Metal4", 0.0, 0.0, 0.5, 0.935)]
    assert rules_hit(shapes) == ["M4.e"]


# OTHER METALS AND RULES
def test_metal1_uses_its_own_width_and_space():
    assert rules_hit(pair("Metal1", wide=0.305, space=0.215)) == ["M1.e"]
    assert rules_hit(pair("Metal1", wide=0.30, space=0.215)) == []
    assert rules_hit(pair("Metal1", wide=0.305, space=0.22)) == []


def test_plate_wider_than_ten_um_needs_the_larger_space():
    assert rules_hit(pair("Metal5", wide=10.05, space=0.55, run=12.0)) == ["M5.f"]
    assert rules_hit(pair("Metal5", wide=10.05, space=0.60, run=12.0)) == []
    assert rules_hit(pair("Metal5", wide=10.05, space=0.55, run=12.0, offset=2.0)) == []


def test_metals_are_not_mixed():
    shapes = [("Metal2", 0.0, 0.0, 3.0, 0.40), ("Metal3", 0.0, 0.635, 3.0, 0.835)]
    assert rules_hit(shapes) == []


def test_finding_names_the_space_and_run():
    layout, top = sketch(pair(space=0.235, run=3.0))
    found = wide_space.check(layout, top)
    assert len(found) == 1
    assert found[0][0] == "M2.e"
    assert "0.235 um apart over 3.000 um" in found[0][1]


# LAYOUT CHECK
# The sketches have no guard ring or VSS label, so the layout check finds those too.
def wide_space_findings(path):
    return [str(finding) for finding in rules.check_gds(str(path)) if finding.code == "wide_space"]


def test_layout_check_reports_the_close_pair(tmp_path):
    layout, _ = sketch(pair(space=0.235))
    path = tmp_path / "close.gds"
    layout.write(str(path))
    findings = wide_space_findings(path)
    assert len(findings) == 1
    assert findings[0].startswith("sketch: M2.e: Metal2 lines 0.235 um apart")
    assert rules.main([str(path)]) == 1


def test_layout_check_passes_the_spaced_pair(tmp_path):
    layout, _ = sketch(pair(space=0.24))
    path = tmp_path / "spaced.gds"
    layout.write(str(path))
    assert wide_space_findings(path) == []
