import tomllib

import pytest

from lvdscells import spice
from lvdscells.sweep import BIAS_CELL as CELL
from lvdscells.sweep import bias_bench

with open(spice.LIMITS, "rb") as handle:
    LIMITS = {row["name"]: row for row in tomllib.load(handle)["spec"]}
with open(spice.ROOT / "signoff" / "lvds.toml", "rb") as handle:
    LIMITS.update({row["name"]: row for row in tomllib.load(handle)["spec"]})
ROWS = ["bias_current", "bias_supply", "bias_startup", "bias_trim_range"]


def held(row, corner):
    return corner in LIMITS[row].get("corners", spice.CORNERS)


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_bias_rows_on_the_schematic(tmp_path, corner):
    figures = bias_bench(tmp_path, f".include {CELL}", corner=corner)
    misses = []
    for row in ROWS:
        if not held(row, corner):
            continue
        limits = LIMITS[row]
        value = figures[limits["figure"]]
        if value < limits.get("min", -float("inf")) or value > limits.get("max", float("inf")):
            misses.append(f"{row}: {limits['figure']} = {value:g}")
    assert not misses, "; ".join(misses)


def test_rows_read_from_the_lock():
    assert LIMITS["bias_current"]["min"] == 16 and LIMITS["bias_current"]["max"] == 24
    assert held("bias_supply", "ff") and not held("bias_supply", "sf")
