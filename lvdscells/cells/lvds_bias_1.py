from pathlib import Path

from ..analog import Rows, build
from ..magic import CellLayout
from ..resistors import Line, Stack

NAME = "lvds_bias_1"

# The divider halves fill the four lower rows of the stack and the reference pair the two above.
# The trim segments stand beside the stack, and their switches lead the nMOS row.
ROWS = Rows(
    nmos=["XM12", "XM11", "XM10", "XM1", "XM2", "XM3", "XM8", "XM14", "XM15", "XM9"],
    pmos=["XM16", "XM6", "XM7", "XM4", "XM5", "XM13"],
    anchor="XR7",
    resistors=[
        Stack(["XR4", "XR3", "XR2", "XR1", "XR5", "XR6"]),
        Line(["XR7", "XR8", "XR9", "XR10", "XR11", "XR12", "XR13"]),
    ],
)


def layout(root: Path, run_dir: Path) -> CellLayout:
    return build(root, run_dir, NAME, ROWS, bias="output")
