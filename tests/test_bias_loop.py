import math
import re

import pytest

from lvdscells import spice
from lvdscells.benches.bias import ROW_UNITS
from lvdscells.benches.common import unit
from lvdscells.schematic import read
from lvdscells.sweep import BIAS_CELL as CELL
from lvdscells.sweep import bias_bench, gather, simulate

CASES = spice.ROOT / "tests" / "cases" / "bias_candidates"
PHASE_MARGIN_MIN = 60


def broken_loop(schematic: str) -> str:
    """The cell with the OTA's SENSE input opened for AC and driven through INJ."""
    opened, count = re.subn(r"^(XM2 \S+) SENSE ", r"\1 LOOPIN ", schematic, flags=re.M)
    if count != 1:
        raise ValueError("the schematic has no XM2 with its gate on SENSE")
    opened = opened.replace("BIAS VDD VSS\n", "BIAS VDD VSS INJ\n", 1)
    return opened.replace(".ends", "lbreak SENSE LOOPIN 1e9\ncinject LOOPIN INJ 1e9\n.ends", 1)


LOAD = unit("row", "vdd", count=ROW_UNITS) + "\n"
TRIM = "vdd 0 0"  # code 4


def phase_margin(schematic: str, corner: str, run_dir) -> float:
    """Phase margin of the reference loop, broken at the OTA's SENSE input."""
    deck = f"""* bias loop gain
{spice.header(spice.CORNERS[corner])}{broken_loop(schematic)}
vvdd vdd 0 {{vdd}}
xdut {TRIM} bias vdd 0 inj lvds_bias_1
vinject inj 0 dc 0 ac 1
{LOAD}
.control
ac dec 40 1e3 1e10
let gain = -v(xdut.sense) / v(xdut.loopin)
let gain_db = db(gain)
let phase = 180 * cph(gain) / pi
let dc_phase = phase[0]
print dc_phase
meas ac unity when gain_db=0
meas ac phase_unity find phase when gain_db=0
.endc
.end
"""
    found = simulate(deck, run_dir, ["dc_phase", "phase_unity"])
    if abs(found["dc_phase"]) > 5:
        raise spice.SpiceError(f"loop gain starts at {found['dc_phase']:g} degrees, not 0: the loop is not negative")
    return 180 + found["phase_unity"]


def ringing(schematic: str, corner: str, run_dir) -> float:
    """Closed loop: undershoot of SENSE over its peak after a 1 uA step into SENSE, which first lifts it."""
    deck = f"""* bias loop step
{spice.header(spice.CORNERS[corner])}{schematic}
vvdd vdd 0 {{vdd}}
xdut {TRIM} bias vdd 0 lvds_bias_1
istep 0 xdut.sense pulse(0 1u 100n 0.1n 0.1n 1u 2u)
{LOAD}
.control
tran 0.05n 400n 0 0.05n
meas tran rest find v(xdut.sense) at=99n
meas tran peak max v(xdut.sense) from=100n to=400n
meas tran low min v(xdut.sense) from=100n to=400n
let ratio = (rest - low) / (peak - rest)
print ratio
.endc
.end
"""
    return max(simulate(deck, run_dir, ["ratio"])["ratio"], 0.0)


def damping_of(margin: float) -> float:
    """Damping of the closed loop of a two-pole loop gain with this phase margin in degrees."""
    low, high = 0.0, 2.0
    for _ in range(60):
        damping = (low + high) / 2
        found = math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))
        low, high = (damping, high) if found < margin else (low, damping)
    return (low + high) / 2


def ringing_of(margin: float) -> float:
    """Undershoot over peak of that closed loop, exp(-pi z / sqrt(1 - z^2))."""
    damping = min(damping_of(margin), 0.999)
    return math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def test_second_order_relations_by_hand():
    assert damping_of(76.3) == pytest.approx(1.0, abs=0.01)
    assert damping_of(51.8) == pytest.approx(0.5, abs=0.01)
    assert ringing_of(51.8) == pytest.approx(0.163, abs=0.002)
    assert ringing_of(30) > ringing_of(60)


def test_loop_margin_at_every_corner(tmp_path):
    schematic = CELL.read_text()
    found = gather(lambda folder, corner: phase_margin(schematic, corner, folder),
                   [(corner,) for corner in spice.CORNERS], tmp_path, void=False)
    margins = {corner: margin for (corner,), margin in found.items()}
    print("phase margin, degrees: " + ", ".join(f"{corner} {margin:.1f}" for corner, margin in margins.items()))
    low = {corner: round(margin, 1) for corner, margin in margins.items() if margin < PHASE_MARGIN_MIN}
    assert not low, f"phase margin under {PHASE_MARGIN_MIN} degrees: {low}"


def test_small_compensation_capacitor_was_dropped_for_its_margin(tmp_path):
    candidate = (CASES / "small_pg_cap.spice").read_text()
    assert phase_margin(candidate, "ff", tmp_path) < PHASE_MARGIN_MIN


def test_loop_margin_against_the_step_response(tmp_path):
    # A disturbance step rings more than the two-pole estimate, but within 2.5 times of it near 50
    # degrees. Near 75 degrees both are small, and the design's ringing is only held under 5 %.
    candidate = (CASES / "small_pg_cap.spice").read_text()
    margin = phase_margin(candidate, "ff", tmp_path / "margin")
    measured = ringing(candidate, "ff", tmp_path / "step")
    assert 0.5 < measured / ringing_of(margin) < 2.5
    assert ringing(CELL.read_text(), "ff", tmp_path / "design") < 0.05


def test_broken_loop_needs_the_sense_gate():
    with pytest.raises(ValueError):
        broken_loop(CELL.read_text().replace("XM2 LOAD SENSE", "XM2 LOAD HALF"))


def test_one_unit_tail_was_dropped_for_its_latched_state(tmp_path):
    """With a 20 uA tail the cell settles at a second operating point far above 24 uA, where the code does nothing."""
    figures = bias_bench(tmp_path, (CASES / "unit_tail.spice").read_text())
    assert figures["bias.iref_ua"] > 50
    assert figures["bias.trim_in_range"] == 0


def test_strong_start_up_pull_down_was_dropped_for_its_overshoot(tmp_path):
    """A start-up pull-down of 1/0.13 um lets the unit current overshoot by more than half at start-up."""
    figures = bias_bench(tmp_path, (CASES / "strong_kick.spice").read_text(), corner="sf_cold")
    assert figures["bias.startup_peak_pct"] > 150


def forced_high(schematic: str, corner: str, run_dir) -> tuple:
    """Unit current before and 2.6 us after PG is held at VSS and 200 uA pushed into BIAS for 200 ns."""
    deck = f"""* bias forced into its high state
{spice.header(spice.CORNERS[corner])}{schematic}
vvdd vdd 0 {{vdd}}
xdut {TRIM} bias vdd 0 lvds_bias_1
ecopy copy 0 bias 0 1
{unit("copy", "copy")}
{LOAD}
gpull xdut.pg 0 cur='v(hold) * 1e-2 * v(xdut.pg)'
vhold hold 0 pwl(0 0 100n 0 101n 1 300n 1 301n 0)
ipush 0 bias pwl(0 0 100n 0 101n 200u 300n 200u 301n 0)
.control
tran 0.5n 3u
let unit = -1e6 * i(ecopy)
meas tran before find unit at=99n
meas tran during find unit at=299n
meas tran after find unit at=2.9u
.endc
.end
"""
    found = simulate(deck, run_dir, ["before", "during", "after"])
    return found["before"], found["during"], found["after"]


def test_cell_returns_from_a_forced_high_state(tmp_path):
    schematic = CELL.read_text()
    found = gather(lambda folder, corner: forced_high(schematic, corner, folder),
                   [(corner,) for corner in spice.CORNERS], tmp_path, void=False)
    runs = {corner: levels for (corner,), levels in found.items()}
    for corner, (before, during, after) in runs.items():
        assert during > 5 * before, corner
        assert after == pytest.approx(before, rel=1e-3), corner


def test_forced_high_state_holds_the_dropped_tail(tmp_path):
    before, during, after = forced_high((CASES / "unit_tail.spice").read_text(), "tt", tmp_path)
    assert after > 50


# BIAS FILTER CAPACITOR
TOX = 2.2404e-9  # toxo of the kit's lv nMOS
LOWEST_BIAS = 0.36  # under the lowest BIAS level of the bias bench, 0.38 V at ff


def gate_capacitance(device, corner: str, gate_volts: float, run_dir) -> float:
    deck = f"""* gate capacitance of {device.name}
{spice.header(spice.CORNERS[corner])}
vgate gate 0 dc {gate_volts} ac 1
xcap 0 gate 0 0 sg13_lv_nmos w={device.params['w']} l={device.params['l']} ng={device.params['ng']} m=1
.control
ac lin 1 1e6 1e6
let farad = -imag(i(vgate)) / (2 * pi * 1e6)
print farad
.endc
.end
"""
    return simulate(deck, run_dir, ["farad"])["farad"]


def test_bias_capacitor_is_at_least_one_picofarad(tmp_path):
    device = read(CELL, "lvds_bias_1").devices["XM9"]
    assert device.nodes[1] == "BIAS"
    oxide = 3.9 * 8.854e-12 / TOX * device.length_um("w") * device.length_um("l") * 1e-12
    strong = gate_capacitance(device, "tt", 1.2, tmp_path / "strong")
    assert strong == pytest.approx(oxide, rel=0.25)
    low = {corner: gate_capacitance(device, corner, LOWEST_BIAS, tmp_path / corner) for corner in spice.CORNERS}
    print(f"XM9: {strong * 1e12:.2f} pF at 1.2 V against {oxide * 1e12:.2f} pF of oxide; at {LOWEST_BIAS} V "
          + ", ".join(f"{corner} {farad * 1e12:.2f}" for corner, farad in low.items()))
    assert all(farad > 1e-12 for farad in low.values()), low
