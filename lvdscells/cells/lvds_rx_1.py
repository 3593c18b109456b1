from pathlib import Path

from ..analog import build
from ..magic import CellLayout

NAME = "lvds_rx_1"
ORDER = ["XM1", "XM2", "XM3"]  # input pair and tail first, next to the loads


def layout(root: Path, run_dir: Path) -> CellLayout:
    return build(root, run_dir, NAME, ORDER)
