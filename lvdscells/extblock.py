from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18  # Rppd.d


class ExtBlockError(RuntimeError):
    pass


def add_extblock(gds: Path) -> int:
    """Draw EXTBlock over every rppd that Magic wrote without it, as the kit's PCell does; return the body count."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise ExtBlockError(f"cannot read {gds}: {err}") from err
    if layout.top_cells() == []:
        raise ExtBlockError(f"{gds} holds no cell")
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    salblock = layout.layer(*SALBLOCK)
    marker = layout.layer(*EXTBLOCK)
    grow = round(ENCLOSURE_UM / layout.dbu)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        blocked = db.Region(cell.shapes(salblock)).interacting(bodies)
        cover = ((heads + bodies).sized(grow) + blocked).merged().extents()
        cell.shapes(marker).insert(cover.merged() - db.Region(cell.shapes(marker)))
        count += bodies.count()
    layout.write(str(gds))
    return count
