import pytest

from lvdscells import spice
from lvdscells.benches.common import STARTUP_STOP, TRIM_CODES, TRIM_VDD
from lvdscells.schematic import read
from lvdscells.sweep import BIAS_CELL as CELL
from lvdscells.sweep import UNIT_DIODE, bias_bench, bias_stub, linear

RPPD_SHEET = 260.0  # ohm per square, typical
RPPD_END = 35.0  # ohm um at each head
TRIM_SEGMENTS = {"TRIM2": ["XR7", "XR8", "XR9", "XR10"], "TRIM1": ["XR11", "XR12"], "TRIM0": ["XR13"]}
FIXED = ["XR5", "XR6"]


def candidates(figures):
    return [figures[f"bias.trim_iref{code}_ua"] for code in range(TRIM_CODES)]


# CODE CHOICE
@pytest.mark.parametrize("first, step, code", [
    ("16.5u", 0.04, 5),  # 19.80 uA at 5 against 20.46 at 6: the nearer is the lower code
    ("16.8u", 0.04, 5),  # 19.49 uA at 4 against 20.16 at 5: the nearer is the higher code
    ("23.5u", -0.04, 4),  # falling with the code: 20.68 uA at 3 against 19.74 at 4
    ("23.2u", -0.04, 3),  # falling: 20.42 uA at 3 against 19.49 at 4
])
def test_nearest_code_is_chosen(tmp_path, first, step, code):
    figures = bias_bench(tmp_path, bias_stub(linear(first, step)))
    assert figures["bias.trim_code"] == code
    assert figures["bias.trim_in_range"] == 1
    best = candidates(figures)[code]
    assert figures["bias.iref_ua"] == pytest.approx(best, rel=1e-3)


@pytest.mark.parametrize("first, step, code, in_range", [
    ("20.1u", 0.04, 0, 0),  # every code above 20 uA
    ("19.9u", 0.04, 0, 1),
    (f"{20.1 / 1.28:.4f}u", 0.04, 7, 1),
    (f"{19.9 / 1.28:.4f}u", 0.04, 7, 0),  # every code below 20 uA
])
def test_ends_of_the_trim_range(tmp_path, first, step, code, in_range):
    figures = bias_bench(tmp_path, bias_stub(linear(first, step)))
    assert figures["bias.trim_code"] == code
    assert figures["bias.trim_in_range"] == in_range


def test_search_at_trim_conditions_and_measure_at_the_corner(tmp_path):
    # current falls 20 % per 100 K and follows VDD
    current = f"{linear('17u', 0.05)} * (1 - 0.002 * (temper - 25))"
    figures = bias_bench(tmp_path, bias_stub(current), corner="ss")
    expected = [17.0 * (1 + 0.05 * code) for code in range(TRIM_CODES)]
    assert candidates(figures) == pytest.approx(expected, rel=2e-3)
    assert figures["bias.trim_code"] == 4
    corner = spice.CORNERS["ss"]
    scale = corner.vdd / TRIM_VDD * (1 - 0.002 * (corner.temp - 25))
    assert figures["bias.iref_ua"] == pytest.approx(expected[4] * scale, rel=2e-3)


# BROKEN CANDIDATES
def test_failed_operating_point_voids_the_run(tmp_path):
    impossible = "bloop loop VSS v = v(loop) + (abs(v(code) - 3) < 0.5)"
    broken = bias_stub(linear("17u", 0.04), diode=f"{UNIT_DIODE}\n{impossible}")
    with pytest.raises(spice.SpiceError):
        bias_bench(tmp_path, broken)


@pytest.mark.parametrize("current", [
    f"{linear('17u', 0.04)} / (v(code) - 3)",  # not a number at code 3
    f"{linear('17u', 0.04)} * (1 - 2 * (abs(v(code) - 6) < 0.5))",  # wrong sign at code 6
    f"{linear('17u', 0.04)} * (abs(v(code) - 6) > 0.5)",  # no current at code 6, as a cell that did not start
    f"{linear('17u', 0.04)} * (1 + 1e3 * (abs(v(code) - 2) < 0.5))",  # 17 mA at code 2
])
def test_implausible_candidate_voids_the_run(tmp_path, current):
    with pytest.raises(spice.SpiceError):
        bias_bench(tmp_path, bias_stub(current))


# START-UP
def test_startup_is_the_last_exit_from_the_band(tmp_path):
    # half the current until the delay; the row's load then settles in a few tens of ns
    found = {}
    for delay in (500e-9, 1010e-9):
        current = f"{linear('18u', 0.04)} * (1 - 0.5 * (time > 0) * (time < {delay:g}))"
        found[delay] = bias_bench(tmp_path / f"delay{delay * 1e9:.0f}", bias_stub(current))["bias.startup_ns"]
        assert delay * 1e9 < found[delay] < delay * 1e9 + 100
    assert found[1010e-9] - found[500e-9] == pytest.approx(510, abs=2)


@pytest.mark.parametrize("share, peak", [(1.5, 150), (0.5, 100)])
def test_startup_peak(tmp_path, share, peak):
    current = f"{linear('18u', 0.04)} * (1 + ({share} - 1) * (time > 0) * (time < 500n))"
    figures = bias_bench(tmp_path, bias_stub(current))
    assert figures["bias.startup_peak_pct"] == pytest.approx(peak, abs=1)


def test_startup_that_never_settles_voids_the_run(tmp_path):
    period = STARTUP_STOP / 4.5
    current = f"{linear('18u', 0.04)} * (1 + 0.1 * (time > 0) * (sin(2 * pi * time / {period:g}) > 0))"
    with pytest.raises(spice.SpiceError):
        bias_bench(tmp_path, bias_stub(current))


# HAND CALCULATION ON THE SCHEMATIC
def rppd_ohm(device):
    width, length = device.length_um("w"), device.length_um("l")
    return RPPD_SHEET * length / width + 2 * RPPD_END / width


def chain_ohm(code):
    devices = read(CELL, "lvds_bias_1").devices
    total = sum(rppd_ohm(devices[name]) for name in FIXED)
    for bit, (pin, names) in enumerate(sorted(TRIM_SEGMENTS.items())):
        if not code >> bit & 1:
            total += sum(rppd_ohm(devices[name]) for name in names)
    return total


def test_trim_segments_follow_the_schematic():
    devices = read(CELL, "lvds_bias_1").devices
    for pin, names in TRIM_SEGMENTS.items():
        switch = [d for d in devices.values() if d.nodes[1] == pin]
        assert len(switch) == 1
        top, bottom = switch[0].nodes[0], switch[0].nodes[2]
        assert devices[names[0]].nodes[0] == top
        assert devices[names[-1]].nodes[1] == bottom


def test_unit_current_and_step_against_hand_calculation(tmp_path):
    figures = bias_bench(tmp_path, f".include {CELL}")
    measured = candidates(figures)
    half = TRIM_VDD / 2
    hand = [half / chain_ohm(code) * 1e6 for code in range(TRIM_CODES)]
    # the kit's model adds 12 nm to the width and the mirror about 1 %
    assert measured[0] == pytest.approx(hand[0], rel=0.10)
    assert measured[7] / measured[0] == pytest.approx(hand[7] / hand[0], rel=0.05)
    step_hand = (chain_ohm(0) - chain_ohm(7)) / 7
    step_measured = (half / measured[0] - half / measured[7]) * 1e6 / 7
    assert step_measured == pytest.approx(step_hand, rel=0.15)
    assert measured == sorted(measured)
