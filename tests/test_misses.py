import pytest

from conftest import read_misses


def test_reads_rows(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# note\ntests/a.py::test_b  delay over its limit\n\n")
    assert read_misses(path) == {"tests/a.py::test_b": "delay over its limit"}


@pytest.mark.parametrize("line", ["tests/a.py::test_b", "tests/a.py::test_b too short"])
def test_row_without_reason_fails(tmp_path, line):
    path = tmp_path / "misses.txt"
    path.write_text(line + "\n")
    with pytest.raises(pytest.UsageError):
        read_misses(path)


def test_missing_list_is_empty(tmp_path):
    assert read_misses(tmp_path / "none.txt") == {}
