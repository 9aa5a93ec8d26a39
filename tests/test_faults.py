import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff" / "tia.toml").read_text()).get("fault", [])


def test_faults_are_listed():
    assert {fault["name"] for fault in FAULTS} >= {"re_shorted", "dummy_dropped_res_array"}


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_applies_to_this_tree(fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("Deliberate test bug")
    # Without fuzz, so that a stale patch cannot land on lines that merely look like its context.
    result = subprocess.run(["patch", "--dry-run", "--fuzz=0", "-p1", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_stale_patch_is_refused(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/kimtrimbias/generate/core_layout.py\n+++ b/kimtrimbias/generate/core_layout.py\n"
                     "@@ -1,1 +1,1 @@\n-no such line in the file\n+a planted line\n")
    result = subprocess.run(["patch", "--dry-run", "--fuzz=0", "-p1", "-i", str(stale)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
