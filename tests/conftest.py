import fcntl
import os
import shutil
from pathlib import Path

import pytest

from lvdscells.misses import mark_misses

ROOT = Path(__file__).resolve().parent.parent
MISSES = ROOT / "tests" / "misses.txt"

pytest_plugins = ["pytester"]


def pytest_addoption(parser):
    parser.addoption("--rx-hazards-all", action="store_true",
                     help="run the receiver hazard study at ss as well as tt")


# MODULE ORDER
# pytest-xdist hands out whole modules in collection order, so the modules that hold the longest
# ngspice runs go first and the short ones fill the cores at the end.
LONG_FIRST = [
    "test_tx_schematic.py", "test_rx_hazards_schematic.py", "test_tx_candidates.py", "test_rx_schematic.py",
    "test_tx_loop.py", "test_tx_bench.py", "test_tx_ratio.py", "test_rx_candidates.py", "test_rx_bench.py",
    "test_bias_loop.py", "test_bias_bench.py",
]


def rank(item):
    name = item.path.name
    return LONG_FIRST.index(name) if name in LONG_FIRST else len(LONG_FIRST)


def pytest_collection_modifyitems(config, items):
    mark_misses(items, MISSES)
    items.sort(key=rank)


# SHARED FOLDERS

@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def session_folder(tmp_path_factory):
    """A folder that every worker of the session shares: pytest-xdist puts each worker's own
    basetemp inside the session's."""
    base = tmp_path_factory.getbasetemp()
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


@pytest.fixture(scope="session")
def built_cells(session_folder):
    """The termination and the receiver, built once a session under a file lock."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    from lvdscells.build import build_cell, write_site

    build = session_folder / "built_cells"
    done = build / "done"
    with open(session_folder / "built_cells.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not done.is_file():
            shutil.rmtree(build, ignore_errors=True)
            build.mkdir()
            write_site(build)
            for name in ("lvds_term_100", "lvds_rx_1"):
                build_cell(name, ROOT, build)
            done.write_text("")
    return build
