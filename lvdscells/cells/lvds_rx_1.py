from pathlib import Path

from ..analog import Rows, build
from ..magic import CellLayout

NAME = "lvds_rx_1"

# preamplifier with its fail-safe pair, steering stage and gate drive in signal order; the
# regenerative loads sit above the steering pair
ROWS = Rows(
    nmos=["XM1", "XM2", "XM3", "XM28", "XM29", "XM25", "XM4", "XM5", "XM6", "XM23", "XM24", "XM8", "XM9"],
    pmos=["XM7", "XM16", "XM26", "XM27", "XM17", "XM18", "XM10", "XM11"],
    anchor="XM4",
)


def layout(root: Path, run_dir: Path) -> CellLayout:
    return build(root, run_dir, NAME, ROWS)
