from pathlib import Path

import pytest

MISSES = Path(__file__).with_name("misses.txt")


def listed(path=MISSES):
    """Test ids of tests/misses.txt with their reasons: cases that fail and stay in."""
    found = {}
    for line in path.read_text().splitlines() if path.is_file() else []:
        if line.strip() and not line.startswith("#"):
            node, _, reason = line.strip().partition(" ")
            if not reason.strip():
                raise pytest.UsageError(f"{path.name}: {node} has no reason")
            found[node] = reason.strip()
    return found


def pytest_collection_modifyitems(config, items):
    misses = listed()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[item.nodeid]}", strict=False))
