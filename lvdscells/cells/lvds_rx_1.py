from pathlib import Path

from ..analog import Rows, build
from ..magic import CellLayout

NAME = "lvds_rx_1"

# preamplifier, steering pair and the gate drive in signal order; the pMOS mirrors sit above the steering pair
ROWS = Rows(
    nmos=["XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XM21", "XM22", "XM23", "XM24", "XM8", "XM9"],
    pmos=["XM7", "XM16", "XM17", "XM18", "XM19", "XM20", "XM10", "XM11"],
    anchor="XM4",
)


def layout(root: Path, run_dir: Path) -> CellLayout:
    return build(root, run_dir, NAME, ROWS)
