import re

import pytest

from lvdscells import spice
from lvdscells.schematic import read

SHEET_OHM = {"typ": 260.0, "wcs": 286.0}  # cornerRES.lib, rsh_rppd
END_OHM_UM = 35.0  # per head
WIDTH_BIAS_UM = 0.006  # rppd weff = w + 6 nm


def hand_resistance(root, sheet):
    total = 0.0
    for half in read(root / "cells" / "lvds_term_100.spice", "lvds_term_100").by_model("rppd"):
        w, l = half.length_um("w"), half.length_um("l")
        total += sheet * l / (w + WIDTH_BIAS_UM) + 2 * END_OHM_UM / w
    return total


def printed_resistance(root, tmp_path, corner):
    bench = (root / "benches" / "term.sp").read_text()
    title, body = bench.split("\n", 1)
    deck = "\n".join([title, spice.header(corner), f".include {root / 'cells' / 'lvds_term_100.spice'}", body])
    run_dir = tmp_path / corner.name
    spice.run(deck, run_dir)
    text = (run_dir / "ngspice.log").read_text()
    found = re.findall(r"^rdiff_ohm\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        pytest.fail(f"term bench printed rdiff_ohm {len(found)} times")
    return float(found[0])


def test_hand_value_is_about_100_ohm(root):
    assert hand_resistance(root, SHEET_OHM["typ"]) == pytest.approx(100.0, abs=1.0)


def test_printed_resistance_matches_hand_value_at_tt(root, tmp_path):
    corner = spice.CORNERS["tt"]
    assert printed_resistance(root, tmp_path, corner) == pytest.approx(hand_resistance(root, SHEET_OHM["typ"]), rel=0.01)


def test_printed_resistance_near_hand_value_at_ss(root, tmp_path):
    # 125 C adds about 2 % to the body and takes about 9 % off the heads
    corner = spice.CORNERS["ss"]
    assert printed_resistance(root, tmp_path, corner) == pytest.approx(hand_resistance(root, SHEET_OHM["wcs"]), rel=0.03)
