import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MAKEFILE = (ROOT / "Makefile").read_text()


def cells():
    match = re.search(r"^CELLS := (.+)$", MAKEFILE, re.MULTILINE)
    assert match, "the Makefile lists no CELLS"
    return match.group(1).split()


def test_make_checks_passes_with_one_worst_line_per_cell():
    result = subprocess.run(["make", "-s", "checks", "PYTHON=python3"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    worst = re.findall(r"^worst (\S+) ", result.stdout, re.MULTILINE)
    assert sorted(worst) == sorted(cells())
    for cell in cells():
        assert re.search(rf"^{cell}: OK", result.stdout, re.MULTILINE), cell


def test_check_without_its_straps_file_fails():
    gds = ROOT / "build" / "cells" / "npn_pair.gds"
    result = subprocess.run(["python3", "-m", "kimtrimbias.checks.current_density", str(gds)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
