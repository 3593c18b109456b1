import pytest

from lvdscells import spice
from lvdscells.sweep import BIAS_CELL as CELL
from lvdscells.sweep import bias_bench, gather, simulate

TERM = spice.ROOT / "cells" / "lvds_term_100.spice"
TERM_BENCH = spice.ROOT / "benches" / "term.sp"
LOOP_UNITS = 175  # the driver's loop current in BIAS units
MIRROR = 0.03  # mirror and divider mismatch at 3 sigma
GROUND = 0.05  # 5 mV between the bias cell's VSS and the driver's
SENSE_LOAD = 100 / (100 + 40e3)  # the common-mode sense resistors across the load
SWING = (250, 450)  # tx_swing and tx_swing_external, mV


def term_ohm(corner, run_dir):
    title, body = TERM_BENCH.read_text().split("\n", 1)
    deck = f"{title}\n{spice.header(spice.CORNERS[corner])}.include {TERM}\n{body}"
    return simulate(deck, run_dir, ["rdiff_ohm"])["rdiff_ohm"]


def budget(unit_ua, load_ohm):
    """Lowest and highest swing in mV for a loop of LOOP_UNITS units into load_ohm."""
    nominal = LOOP_UNITS * unit_ua * 1e-6 * load_ohm * (1 - SENSE_LOAD) * 1e3
    return nominal * (1 - MIRROR) * (1 - GROUND), nominal * (1 + MIRROR) * (1 + GROUND)


def test_budget_by_hand():
    low, high = budget(20, 100)
    assert low == pytest.approx(350 * 0.9975 * 0.97 * 0.95, rel=1e-4)
    assert high == pytest.approx(350 * 0.9975 * 1.03 * 1.05, rel=1e-4)


def test_swing_budget_from_the_schematics(tmp_path):
    def corner_figures(folder, corner):
        unit = bias_bench(folder / "bias", f".include {CELL}", corner=corner)["bias.iref_ua"]
        return corner, unit, term_ohm(corner, folder / "term")

    rows = gather(corner_figures, [(corner,) for corner in spice.CORNERS], tmp_path, void=False).values()
    print("corner  unit uA  term ohm  into lvds_term_100 mV  into 100 ohm mV")
    lows, highs = [], []
    for corner, unit, ohm in rows:
        term = budget(unit, ohm)
        ideal = budget(unit, 100)
        print(f"{corner:8s} {unit:7.2f} {ohm:9.2f}   {term[0]:5.0f} to {term[1]:5.0f}      {ideal[0]:5.0f} to {ideal[1]:5.0f}")
        lows += [term[0], ideal[0]]
        highs += [term[1], ideal[1]]
    assert SWING[0] < min(lows) and max(highs) < SWING[1]
