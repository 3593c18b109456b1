import math
import time

import pytest

from lvdscells import hazards, spice
from lvdscells.hazards import Bracket, HazardError

ROOT = spice.ROOT
CELL = ROOT / "cells" / "lvds_rx_1.spice"
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ss runs only with `pytest --rx-hazards-all`
DEFAULT_CORNERS = ["tt"]
ALL_CORNERS = ["tt", "ss"]
VCM = 1.25
INPUTS_MV = [200, 50]
BIAS_UA = [20, 16]
NODES = ["OUTP", "OUTN", "TAIL", "STEER", "MP", "MN", "GP", "GN", "RN", "RP", "Q", "QN"]
BUFFER_NODES = ["net1", "X"]
LOAD = "10f"


# UNITS

def receiver_unit(input_mv, bias_ua, q_high):
    sign = 1 if q_high else -1
    half = sign * input_mv / 2000
    netlist = "\n".join([
        f"VP{{u}} {{u}}_inp 0 {VCM + half:g}",
        f"VN{{u}} {{u}}_inn 0 {VCM - half:g}",
        f"IB{{u}} vdd {{u}}_bias {bias_ua}u",
        "XB{u} {u}_bias {u}_bias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1",
        "X{u} {u}_inp {u}_inn {u}_q {u}_qn {u}_bias vdd 0 lvds_rx_1",
        f"CQ{{u}} {{u}}_q 0 {LOAD}",
        f"CQN{{u}} {{u}}_qn 0 {LOAD}",
    ])
    ports = {"Q": "{u}_q", "QN": "{u}_qn"}
    nodes = tuple((name, ports.get(name, "x{u}." + name.lower())) for name in NODES)
    return hazards.Unit(label(input_mv, bias_ua, q_high), netlist, nodes,
                        (("Q", q_high), ("QN", not q_high)))


def label(input_mv, bias_ua, q_high):
    return f"{input_mv} mV {bias_ua} uA Q {'high' if q_high else 'low'}"


def buffer_unit(high):
    netlist = "\n".join([
        f"VA{{u}} {{u}}_a 0 {'{vdd}' if high else '0'}",
        "X{u} {u}_x {u}_a vdd 0 sg13g2_buf_1",
        f"CX{{u}} {{u}}_x 0 {LOAD}",
    ])
    nodes = (("net1", "x{u}.net1"), ("X", "{u}_x"))
    return hazards.Unit(buffer_label(high), netlist, nodes, (("X", high),))


def buffer_label(high):
    return f"sg13g2_buf_1 X {'high' if high else 'low'}"


def benches(corners):
    stdcells = spice.kit_root() / STDCELLS
    if not stdcells.is_file():
        raise HazardError(f"no standard cell netlist at {stdcells}")
    locked = spice.locked_corners()
    units = tuple(receiver_unit(input_mv, bias_ua, q_high)
                  for input_mv in INPUTS_MV for bias_ua in BIAS_UA for q_high in (True, False))
    units += (buffer_unit(True), buffer_unit(False))
    return [hazards.Bench(name, locked[name], (CELL, stdcells), units) for name in corners]


# TABLES

def conditions(corners):
    return [(corner, input_mv, bias_ua)
            for corner in corners for bias_ua in BIAS_UA for input_mv in INPUTS_MV]


def heading(corners):
    return "".join(f"{corner} {input_mv}/{bias_ua}".rjust(15)
                   for corner, input_mv, bias_ua in conditions(corners))


def reference(charges, corner):
    keys = {key: value for key, value in charges.items()
            if key[0] == corner and key[1].startswith("sg13g2_buf_1")}
    weak = hazards.weakest(keys)
    return charges[weak], weak


def receiver(charges, corner):
    return {key: value for key, value in charges.items()
            if key[0] == corner and not key[1].startswith("sg13g2_buf_1")}


def charge_table(corners, charges, found):
    lines = ["Qcrit in fC, schematic (no layout parasitics), VCM 1.25 V, columns corner input mV/BIAS uA",
             "node   state   level".ljust(22) + heading(corners)]
    for node in NODES:
        for state in (True, False):
            row, row_levels = [], ""
            for corner, input_mv, bias_ua in conditions(corners):
                key = (corner, label(input_mv, bias_ua, state), node)
                row.append(charges[key].text().rjust(15))
                row_levels += "H" if found[key] > spice.locked_corners()[corner].vdd / 2 else "L"
            levels = row_levels[0] if len(set(row_levels)) == 1 else row_levels
            lines.append(f"{node:6s} Q {'high' if state else 'low':5s} {levels}".ljust(22) + "".join(row))
    lines += ["", "ratio to the weakest sg13g2_buf_1 node of the same corner",
              "node   state".ljust(22) + heading(corners)]
    for node in NODES:
        for state in (True, False):
            row = []
            for corner, input_mv, bias_ua in conditions(corners):
                key = (corner, label(input_mv, bias_ua, state), node)
                row.append(hazards.ratio_text(charges[key], reference(charges, corner)[0]).rjust(15))
            lines.append(f"{node:6s} Q {'high' if state else 'low':5s}".ljust(22) + "".join(row))
    lines += ["", "sg13g2_buf_1, 10 fF on X"]
    for corner in corners:
        for high in (True, False):
            for node in BUFFER_NODES:
                key = (corner, buffer_label(high), node)
                level = "H" if found[key] > spice.locked_corners()[corner].vdd / 2 else "L"
                lines.append(f"{corner:3s} {node:5s} X {'high' if high else 'low':5s} {level} "
                             f"{charges[key].text():>8s} fC")
    for corner in corners:
        bracket, key = reference(charges, corner)
        lines.append(f"weakest buffer node at {corner}: {key[2]} with {key[1]}, {bracket.text()} fC")
        own = receiver(charges, corner)
        weak = hazards.weakest(own)
        lines.append(f"weakest receiver node at {corner}: {weak[2]} at {weak[1]}, {own[weak].text()} fC, "
                     f"ratio {hazards.ratio_text(own[weak], bracket)}")
    return "\n".join(lines)


def glitch_table(corners, results):
    lines = ["coupling glitch in % of VDD, 2 fF and a full-supply edge in 50 ps, "
             "* where Q or QN crossed VDD/2",
             "node   state   edge".ljust(22) + heading(corners)]
    for node in NODES:
        for state in (True, False):
            for edge in ("rise", "fall"):
                row = []
                for corner, input_mv, bias_ua in conditions(corners):
                    glitch = results[corner, label(input_mv, bias_ua, state), node, edge]
                    row.append((f"{100 * glitch.share:.1f}" + ("*" if glitch.output_moved else "")).rjust(15))
                lines.append(f"{node:6s} Q {'high' if state else 'low':5s} {edge}".ljust(22) + "".join(row))
    return "\n".join(lines)


# RECEIVER MEASUREMENTS

@pytest.fixture(scope="module")
def corners(request):
    return ALL_CORNERS if request.config.getoption("--rx-hazards-all") else DEFAULT_CORNERS


@pytest.fixture(scope="module")
def study(corners, tmp_path_factory):
    start = time.monotonic()
    folder = tmp_path_factory.mktemp("hazards")
    chosen = benches(corners)
    charges, found = hazards.critical_charges(chosen, folder / "qcrit")
    results = hazards.glitches(chosen, folder)
    text = (charge_table(corners, charges, found) + "\n\n" + glitch_table(corners, results)
            + f"\n\nrun time {time.monotonic() - start:.0f} s\n")
    (folder / "hazards.txt").write_text(text)
    print("\n" + text)
    return charges, found, results


def test_receiver_critical_charge_is_read(study, corners):
    charges, found, _ = study
    for corner, input_mv, bias_ua in conditions(corners):
        for state in (True, False):
            for node in NODES:
                key = (corner, label(input_mv, bias_ua, state), node)
                assert isinstance(charges[key], Bracket), key
                assert math.isfinite(found[key]), key


def test_buffer_reference_is_inside_the_range(study, corners):
    charges, _, _ = study
    for corner in corners:
        bracket, key = reference(charges, corner)
        assert not (bracket.below or bracket.above), (key, bracket.text())


def test_receiver_glitch_is_read(study, corners):
    _, _, results = study
    for corner, input_mv, bias_ua in conditions(corners):
        for state in (True, False):
            for node in NODES:
                for edge in ("rise", "fall"):
                    glitch = results[corner, label(input_mv, bias_ua, state), node, edge]
                    assert math.isfinite(glitch.share) and glitch.share >= 0, (corner, node, edge)


# BISECTION WITH A FAKE SIMULATOR

def threshold_simulator(thresholds, calls=None):
    def simulate(probes):
        if calls is not None:
            calls.append(len(probes))
        return [charge >= thresholds[key] for key, charge in probes]
    return simulate


@pytest.mark.parametrize("threshold", [0.13e-15, 1e-15, 7.7e-15, 42e-15, 310e-15, 980e-15])
def test_bisection_finds_a_known_threshold(threshold):
    result = hazards.bisect(threshold_simulator({"node": threshold}), ["node"])["node"]
    assert result.low < threshold <= result.high
    assert result.high / result.low < 1.0182
    assert result.value == pytest.approx(threshold, rel=0.018)


def test_bisection_runs_a_fixed_count():
    calls = []
    thresholds = {"a": 3e-15, "b": 300e-15, "c": 0.05e-15}
    hazards.bisect(threshold_simulator(thresholds, calls), list(thresholds))
    assert calls == [6] + [2] * 9


def test_bisection_below_the_range():
    result = hazards.bisect(threshold_simulator({"node": 0.099e-15}), ["node"])["node"]
    assert result.below and not result.above
    assert result.text() == "<0.1"
    with pytest.raises(HazardError):
        result.value


def test_bisection_just_inside_the_bottom():
    result = hazards.bisect(threshold_simulator({"node": 0.101e-15}), ["node"])["node"]
    assert not result.below
    assert result.value == pytest.approx(0.101e-15, rel=0.018)


def test_bisection_above_the_range():
    result = hazards.bisect(threshold_simulator({"node": 1001e-15}), ["node"])["node"]
    assert result.above and not result.below
    assert result.text() == ">1000"
    with pytest.raises(HazardError):
        result.value


def test_bisection_just_inside_the_top():
    result = hazards.bisect(threshold_simulator({"node": 999e-15}), ["node"])["node"]
    assert not result.above
    assert result.value == pytest.approx(999e-15, rel=0.018)


def test_simulator_crash_fails():
    def simulate(probes):
        raise spice.SpiceError("ngspice exited with 1")

    with pytest.raises(spice.SpiceError):
        hazards.bisect(simulate, ["node"])


@pytest.mark.parametrize("answer", [
    lambda probes: [True] * (len(probes) - 1),
    lambda probes: [None for _ in probes],
    lambda probes: [0.5 for _ in probes],
    lambda probes: ["yes" for _ in probes],
    lambda probes: 7,
])
def test_simulator_garbage_fails(answer):
    with pytest.raises(HazardError):
        hazards.bisect(answer, ["node", "other"])


def test_strike_listed_twice_fails():
    with pytest.raises(HazardError, match="twice"):
        hazards.bisect(threshold_simulator({"node": 1e-15}), ["node", "node"])


def test_weakest_in_both_orders():
    strong, weak = Bracket(10e-15, 10.1e-15), Bracket(5e-15, 5.05e-15)
    assert hazards.weakest({"a": strong, "b": weak}) == "b"
    assert hazards.weakest({"a": weak, "b": strong}) == "a"


def test_weakest_counts_the_range_ends():
    inside, below, above = Bracket(0.5e-15, 0.51e-15), Bracket(0.0, 0.1e-15), Bracket(1000e-15, math.inf)
    assert hazards.weakest({"a": inside, "b": below}) == "b"
    assert hazards.weakest({"a": below, "b": inside}) == "a"
    assert hazards.weakest({"a": above, "b": inside}) == "b"
    assert hazards.weakest({"a": inside, "b": above}) == "a"
    with pytest.raises(HazardError):
        hazards.weakest({})


def test_ratio_text_keeps_the_range_ends():
    reference = Bracket(10e-15, 10e-15)
    assert hazards.ratio_text(Bracket(20e-15, 20e-15), reference) == "2"
    assert hazards.ratio_text(Bracket(1000e-15, math.inf), reference) == ">100"
    assert hazards.ratio_text(Bracket(0.0, 0.1e-15), reference) == "<0.01"
    with pytest.raises(HazardError):
        hazards.ratio_text(reference, Bracket(0.0, 0.1e-15))


@pytest.mark.parametrize("count", [0, 1, 2, 16, 17, 56, 200])
def test_decks_are_even_and_bounded(count):
    items = list(range(count))
    parts = hazards.chunks(items)
    assert [item for part in parts for item in part] == items
    assert all(0 < len(part) <= hazards.UNITS_PER_DECK for part in parts)
    if parts:
        assert max(map(len, parts)) - min(map(len, parts)) <= 1


# UPSET AND WAVEFORM READING

def dip(width, stop=100e-12):
    # output high, below VDD/2 for exactly width, with 1 fs edges
    begin = 30e-12
    time_points = [0, begin - 1e-15, begin + 1e-15, begin + width - 1e-15, begin + width + 1e-15, stop]
    return time_points, [1.2, 1.2, 0.0, 0.0, 1.2, 1.2]


def test_upset_just_past_the_width():
    assert hazards.upset(*dip(20.5e-12), 0.6, True, 100e-12)
    assert not hazards.upset(*dip(19.5e-12), 0.6, True, 100e-12)


def test_upset_of_a_low_output():
    time_points, voltage = dip(20.5e-12)
    assert hazards.upset(time_points, [1.2 - value for value in voltage], 0.6, False, 100e-12)
    time_points, voltage = dip(19.5e-12)
    assert not hazards.upset(time_points, [1.2 - value for value in voltage], 0.6, False, 100e-12)


def test_upset_open_at_the_end():
    assert hazards.upset([0, 10e-12, 100e-12], [1.2, 0.0, 0.0], 0.6, True, 100e-12)
    with pytest.raises(HazardError, match="too late"):
        hazards.upset([0, 90e-12, 100e-12], [1.2, 1.2, 0.0], 0.6, True, 100e-12)


def test_upset_short_run_fails():
    time_points, voltage = dip(25e-12, stop=80e-12)
    with pytest.raises(HazardError, match="ended"):
        hazards.upset(time_points, voltage, 0.6, True, 100e-12)


def test_upset_time_not_increasing_fails():
    with pytest.raises(HazardError):
        hazards.upset([0, 50e-12, 50e-12, 100e-12], [1.2] * 4, 0.6, True, 100e-12)


RAW = """Title: probe
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(n)\tvoltage
Values:
 0\t0.000000000000000e+00
\t1.200000000000000e+00

 1\t1.000000000000000e-12
\t1.100000000000000e+00
"""


def test_raw_is_read(tmp_path):
    path = tmp_path / "result.raw"
    path.write_text(RAW)
    assert hazards.read_raw(path) == {"time": [0.0, 1e-12], "v(n)": [1.2, 1.1]}


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("1.100000000000000e+00", "1.1.0"),
    lambda text: text.replace("1.100000000000000e+00", "nan"),
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    lambda text: text.rsplit("\n", 2)[0],
    lambda text: text.replace("Values:", "Numbers:"),
    lambda text: "",
])
def test_garbled_raw_fails(tmp_path, garble):
    path = tmp_path / "result.raw"
    path.write_text(garble(RAW))
    with pytest.raises(HazardError):
        hazards.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(HazardError):
        hazards.read_raw(tmp_path / "absent.raw")


def test_strike_pulse_carries_its_charge():
    points = hazards.strike_points(10e-15)
    area = sum((later - earlier) * (first + second) / 2
               for (earlier, first), (later, second) in zip(points, points[1:]))
    assert area == pytest.approx(10e-15, rel=1e-9)
    peak_time = max(points, key=lambda point: point[1])[0] - hazards.EVENT
    # I(t) peaks at tr tf ln(tf / tr) / (tf - tr), 12.8 ps
    assert peak_time == pytest.approx(12.8e-12, abs=1e-12)


# HAND CALCULATIONS

HELD = 20e-15
COUPLED = 18e-15


def plain_unit(name, high, capacitance):
    rail = "vdd" if high else "0"
    netlist = f"R{{u}} {rail} {{u}}_n 1meg\nC{{u}} {{u}}_n 0 {capacitance:g}"
    return hazards.Unit(name, netlist, (("N", "{u}_n"),), (("N", high),))


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    corner = spice.locked_corners()["tt"]
    units = (plain_unit("held high", True, HELD), plain_unit("held low", False, HELD),
             plain_unit("coupled", True, COUPLED))
    bench = hazards.Bench("plain", corner, (), units)
    folder = tmp_path_factory.mktemp("plain")
    charges, _ = hazards.critical_charges([bench], folder)
    return corner, charges, hazards.glitches([bench], folder)


@pytest.mark.parametrize("name", ["held high", "held low"])
def test_plain_node_charge_matches_hand_calculation(plain, name):
    # 1 Mohm returns under 2 % of the charge within the pulse
    corner, charges, _ = plain
    assert charges["plain", name, "N"].value == pytest.approx(HELD * corner.vdd / 2, rel=0.04)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_plain_node_glitch_matches_hand_calculation(plain, edge):
    corner, _, glitches = plain
    glitch = glitches["plain", "coupled", "N", edge]
    assert glitch.share == pytest.approx(hazards.COUPLING / (hazards.COUPLING + COUPLED), rel=0.03)
    assert not glitch.output_moved


def test_unsettable_state_fails(tmp_path):
    corner = spice.locked_corners()["tt"]
    wrong = hazards.Unit("wrong", "R{u} 0 {u}_n 1meg\nC{u} {u}_n 0 20f", (("N", "{u}_n"),), (("N", True),))
    with pytest.raises(HazardError, match="cannot be set"):
        hazards.levels([hazards.Bench("plain", corner, (), (wrong,))], tmp_path)


def test_run_that_cannot_complete_fails(tmp_path):
    corner = spice.locked_corners()["tt"]
    broken = hazards.Unit("broken", "X{u} {u}_n vdd absent_cell", (("N", "{u}_n"),), (("N", True),))
    with pytest.raises(spice.SpiceError):
        hazards.levels([hazards.Bench("plain", corner, (), (broken,))], tmp_path)
