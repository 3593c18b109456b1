import pytest

from lvdscells import spice
from lvdscells.imports import ImportsError, cross_test_imports, cycles, graph

ROOT = spice.ROOT
CYCLE = ROOT / "tests" / "cases" / "import_cycle"


def test_package_has_no_import_circle():
    edges = graph(ROOT, "lvdscells")
    assert "lvdscells.benches.tx" in edges["lvdscells.sweep"]
    assert cycles(edges) == []


def test_no_test_module_imports_another():
    assert cross_test_imports(ROOT / "tests") == []


def test_planted_circle_is_found():
    edges = graph(CYCLE, "loop")
    assert edges["loop.first"] == {"loop.second"} and edges["loop.second"] == {"loop.first"}
    assert cycles(edges) == [["loop.first", "loop.second"]]


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"c"}, "c": set()}, []),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, [["a", "b", "c"]]),
    ({"c": {"b"}, "b": {"a"}, "a": {"c"}}, [["a", "b", "c"]]),
    ({"a": {"b"}, "b": {"a"}, "c": {"d"}, "d": {"c"}}, [["a", "b"], ["c", "d"]]),
])
def test_circles_in_either_order(edges, expected):
    assert cycles(edges) == expected


def test_test_module_that_imports_another_is_found(tmp_path):
    (tmp_path / "conftest.py").write_text("import pytest\n")
    (tmp_path / "test_first.py").write_text("from test_second import CASES\n")
    (tmp_path / "test_second.py").write_text("def cases():\n    import conftest\n")
    assert cross_test_imports(tmp_path) == [("test_first", "test_second"), ("test_second", "conftest")]


def test_missing_package_fails(tmp_path):
    with pytest.raises(ImportsError, match="no package"):
        graph(tmp_path, "loop")


def test_garbled_module_fails(tmp_path):
    (tmp_path / "loop").mkdir()
    (tmp_path / "loop" / "__init__.py").write_text("")
    (tmp_path / "loop" / "first.py").write_text("from . import (second\n")
    with pytest.raises(ImportsError, match="does not parse"):
        graph(tmp_path, "loop")


def test_folder_without_tests_fails(tmp_path):
    with pytest.raises(ImportsError, match="no test module"):
        cross_test_imports(tmp_path)
