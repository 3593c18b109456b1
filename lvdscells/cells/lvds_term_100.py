from pathlib import Path

from .. import template as tpl
from ..magic import CellLayout, Rect, generate_devices, rppd
from ..rows import frame
from ..schematic import read

NAME = "lvds_term_100"
SITES = 30
PIN_HEIGHT = 1200  # Metal2 pins of the pad nets, 5.36 um wide
RESISTOR_Y = 4000
PITCH = 7200


def layout(root: Path, run_dir: Path) -> CellLayout:
    schematic = read(root / "cells" / f"{NAME}.spice", NAME)
    halves = [schematic.device("XR1"), schematic.device("XR2")]
    cells = [rppd(d.length_um("w"), d.length_um("l")) for d in halves]
    generate_devices(cells, run_dir)

    cell = CellLayout(NAME, tpl.cell_width(SITES))
    frame(cell)

    # RESISTOR HALVES
    centre = cell.width // 2
    left = cell.place("R1", cells[0], centre - PITCH // 2, RESISTOR_Y)
    right = cell.place("R2", cells[1], centre + PITCH // 2, RESISTOR_Y)
    heads = [sorted(r.shapes("metal2"), key=lambda s: s.y1) for r in (left, right)]
    for r in heads:
        if len(r) != 2:
            raise RuntimeError(f"{NAME}: expected two Metal2 heads on each rppd, found {len(r)}")

    # PAD PINS ON THE LOWER HEADS
    for name, head in (("P", heads[0][0]), ("N", heads[1][0])):
        pin = Rect(head.x1, head.y2 - PIN_HEIGHT, head.x2, head.y2)
        cell.rect("metal2", pin)
        cell.port(name, "metal2", pin)

    # CENTRE TAP ACROSS THE UPPER HEADS
    first, second = heads[0][1], heads[1][1]
    tap = Rect(first.x1, first.y1, second.x2, first.y1 + PIN_HEIGHT)
    cell.rect("metal2", tap)
    cell.port("CT", "metal2", tap)
    return cell
