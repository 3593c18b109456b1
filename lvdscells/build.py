import argparse
import importlib
import shutil
import sys
from pathlib import Path

from . import template as tpl
from .extblock import add_extblock
from .magic import MagicError, build

CELLS = ["lvds_term_100", "lvds_rx_1"]


def build_cell(name: str, root: Path, build_dir: Path) -> Path:
    module = importlib.import_module(f"lvdscells.cells.{name}")
    run_dir = build_dir / "magic" / name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    layout = module.layout(root, run_dir)
    gds = build(layout, build_dir, run_dir)
    add_extblock(gds)
    return gds


def write_site(build_dir: Path) -> Path:
    path = build_dir / "lef" / f"{tpl.SITE_NAME}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(tpl.site_lef())
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lvdscells.build")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--root", type=Path, default=Path.cwd())
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    write_site(args.build)
    for name in args.cells:
        if name not in CELLS:
            print(f"unknown cell {name}", file=sys.stderr)
            return 2
        try:
            gds = build_cell(name, args.root, args.build)
        except MagicError as err:
            print(f"{name}: {err}", file=sys.stderr)
            return 1
        print(f"{name}: {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
