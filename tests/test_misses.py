import pytest

from lvdscells.misses import MissesError, read_misses

CONFTEST = """
from lvdscells.misses import mark_misses


def pytest_collection_modifyitems(config, items):
    mark_misses(items, "misses.txt")
"""


def test_reads_rows(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# note\ntests/a.py::test_b  delay over its limit\n\n")
    assert read_misses(path) == {"tests/a.py::test_b": "delay over its limit"}


@pytest.mark.parametrize("line", ["tests/a.py::test_b", "tests/a.py::test_b too short"])
def test_row_without_reason_fails(tmp_path, line):
    path = tmp_path / "misses.txt"
    path.write_text(line + "\n")
    with pytest.raises(MissesError):
        read_misses(path)


def test_row_listed_twice_fails(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("tests/a.py::test_b  delay over its limit\ntests/a.py::test_b  supply over its limit\n")
    with pytest.raises(MissesError, match="twice"):
        read_misses(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(MissesError):
        read_misses(tmp_path / "none.txt")


def test_listed_miss_that_passes_fails(pytester):
    pytester.makeconftest(CONFTEST)
    pytester.makefile(".txt", misses="test_case.py::test_passes  passes today against its listing\n"
                                     "test_case.py::test_fails  fails today as it is listed\n")
    pytester.makepyfile(test_case="def test_passes():\n    pass\n\ndef test_fails():\n    assert False\n")
    result = pytester.runpytest("-p", "no:cacheprovider")
    result.assert_outcomes(failed=1, xfailed=1)
    result.stdout.fnmatch_lines(["*XPASS(strict)*passes today*"])


def test_listed_miss_that_is_no_test_fails(pytester):
    pytester.makeconftest(CONFTEST)
    pytester.makefile(".txt", misses="test_case.py::test_gone  was renamed and left on the list\n")
    pytester.makepyfile(test_case="def test_passes():\n    pass\n")
    result = pytester.runpytest("-p", "no:cacheprovider")
    assert result.ret == pytest.ExitCode.USAGE_ERROR
