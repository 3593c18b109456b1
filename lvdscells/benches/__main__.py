import argparse
import sys
from pathlib import Path

from .bias import bias_deck
from .rx import rx_deck
from .tx import tx_deck, tx_loop_deck

DECKS = {"rx.sp": rx_deck, "bias.sp": bias_deck, "tx.sp": tx_deck, "tx_loop.sp": tx_loop_deck}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lvdscells.benches")
    parser.add_argument("--out", type=Path, default=Path("benches"))
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for name, deck in DECKS.items():
        (args.out / name).write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
