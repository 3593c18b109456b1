import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def built_cells(tmp_path_factory):
    """Build both cells once into a private folder."""
    for tool in ("magic",):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    from lvdscells.build import build_cell, write_site

    build = tmp_path_factory.mktemp("build")
    write_site(build)
    for name in ("lvds_term_100", "lvds_rx_1"):
        build_cell(name, ROOT, build)
    return build


# LISTED MISSES
MISSES = ROOT / "tests" / "misses.txt"


def read_misses(path=MISSES):
    """{test id: reason} of the cases that fail today and stay in as listed misses."""
    misses = {}
    if not path.is_file():
        return misses
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2 or len(words[1].split()) < 3:
            raise pytest.UsageError(f"{path.name}:{number}: a miss needs its test id and a reason")
        misses[words[0]] = words[1].strip()
    return misses


def pytest_collection_modifyitems(config, items):
    misses = read_misses()
    known = {item.nodeid for item in items}
    files = {nodeid.split("::")[0] for nodeid in known}
    for nodeid, reason in misses.items():
        if nodeid.split("::")[0] in files and nodeid not in known:
            raise pytest.UsageError(f"misses.txt lists {nodeid}, which is no test")
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[item.nodeid], strict=False))


# OPTIONS
def pytest_addoption(parser):
    parser.addoption("--rx-hazards-all", action="store_true",
                     help="run the receiver hazard study at ss as well as tt")
