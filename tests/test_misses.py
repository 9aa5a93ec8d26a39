import pytest

from conftest import listed


def test_listed_misses_carry_their_reasons(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# header\ntests/test_a.py::test_b[x] the reason it fails\n\n")
    assert listed(path) == {"tests/test_a.py::test_b[x]": "the reason it fails"}


def test_a_miss_without_a_reason_is_refused(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("tests/test_a.py::test_b\n")
    with pytest.raises(pytest.UsageError, match="no reason"):
        listed(path)


def test_no_list_is_no_miss(tmp_path):
    assert listed(tmp_path / "absent.txt") == {}
