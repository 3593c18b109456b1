import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from . import template as tpl
from .extblock import GATPOLY, POLYRES

CONT = (6, 0)
LOOP_CURRENT_MA = 4.7  # sink at ff with a pad shorted to VDDH and the trim branch full (DR-16)


class ContactError(RuntimeError):
    pass


def head_contacts(gds: Path, cell: str) -> list:
    """Contacts on each rppd head of a cell, flattened, one count per head."""
    if not Path(gds).is_file():
        raise ContactError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise ContactError(f"cannot read {gds}: {err}") from err
    if not layout.has_cell(cell):
        raise ContactError(f"{gds} has no cell {cell}")
    top = layout.cell(cell)
    flat = {name: db.Region(top.begin_shapes_rec(layout.layer(*spec)))
            for name, spec in (("cont", CONT), ("poly", GATPOLY), ("body", POLYRES))}
    bodies = flat["body"].merged()
    if bodies.is_empty():
        raise ContactError(f"{cell} has no rppd body")
    heads = flat["poly"].merged().interacting(bodies)
    counts = [flat["cont"].interacting(db.Region(head)).count() for head in heads.each()]
    if len(counts) != 2 * bodies.count():
        raise ContactError(f"{cell}: {len(counts)} heads for {bodies.count()} rppd bodies")
    return counts


def needed(current_ma: float = LOOP_CURRENT_MA, per_contact_ma: float = tpl.CONTACT_MA) -> int:
    return math.ceil(current_ma / per_contact_ma - 1e-9)


def check_heads(counts: list, current_ma: float = LOOP_CURRENT_MA) -> int:
    """Raise unless the weakest head carries the current; return its count."""
    if not counts:
        raise ContactError("no rppd head to check")
    least = min(counts)
    if least < needed(current_ma):
        raise ContactError(f"a head has {least} contacts, {needed(current_ma)} needed for {current_ma} mA "
                           f"at {tpl.CONTACT_MA} mA a contact")
    return least


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lvdscells.contacts")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        counts = head_contacts(args.gds, args.cell)
        least = check_heads(counts)
    except ContactError as err:
        print(f"FAIL {args.cell}: {err}")
        return 1
    print(f"PASS {args.cell}: contacts per head {counts}, least {least}, {needed()} needed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
