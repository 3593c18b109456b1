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
