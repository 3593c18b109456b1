import math
import re

import pytest

from lvdscells import spice
from lvdscells.benches.common import PATTERN, RATES_MBPS, edges, pattern_points
from lvdscells.benches.rx import (IDLE_HOLD, IDLE_WINDOW, SWEEP_COARSE, SWEEP_FINE, SWEEP_STEP, idle_points, rx_deck,
                                  sweep_grid)
from lvdscells.sweep import simulate

CELL = spice.ROOT / "cells" / "lvds_rx_1.spice"
RAMP_DECK = spice.ROOT / "tests" / "cases" / "rx_slow_ramp.sp"

LATCH_HOLD = 1.92e-3  # feedback of the latch model, in volts of input
LATCH_WIDTH = 20e-6  # its tanh width
QN_OFFSET = -0.05e-3  # QN of the latch model, half a sweep step off zero


def comparator(q_offset, qn_offset, q_tau="1p", qn_tau="1p", extra=""):
    """A receiver model: Q high above q_offset, QN high below qn_offset, each through its own RC."""
    return f"""
.subckt lvds_rx_1 INP INN Q QN BIAS VDD VSS
bq qi 0 v = v(VDD) * (0.5 + 0.5 * tanh((v(INP, INN) - ({q_offset})) / 2m))
bqn qni 0 v = v(VDD) * (0.5 + 0.5 * tanh((({qn_offset}) - v(INP, INN)) / 2m))
rq qi Q 1k
cq Q 0 {{{q_tau} / 1k}}
rqn qni QN 1k
cqn QN 0 {{{qn_tau} / 1k}}
{extra}
.ends lvds_rx_1
"""


def latch(center, supply="0"):
    """A receiver model with hysteresis: Q is a latch around center, QN a plain comparator at QN_OFFSET.

    The latch state s (0 or 1 V) flips at center + latch_fold() going up and center - latch_fold()
    going down. supply is the current from VDD to VSS, and may use v(s)."""
    return f"""
.subckt lvds_rx_1 INP INN Q QN BIAS VDD VSS
bs si 0 v = 0.5 + 0.5 * tanh((v(INP, INN) - ({center}) + {LATCH_HOLD} * (2 * v(s) - 1)) / {LATCH_WIDTH})
rs si s 1k
cs s 0 10f
bq Q 0 v = v(VDD) * v(s)
bqn QN 0 v = v(VDD) * (0.5 + 0.5 * tanh(({QN_OFFSET} - v(INP, INN)) / {LATCH_WIDTH}))
bsupply VDD VSS i = {supply}
.ends lvds_rx_1
"""


def remembering(hold):
    """A receiver model that follows the input beyond +/-5 mV, and in between shows hold, a function of its latch state s."""
    return f"""
.subckt lvds_rx_1 INP INN Q QN BIAS VDD VSS
bs si 0 v = 0.5 + 0.5 * tanh((v(INP, INN) + 2m * (2 * v(s) - 1)) / 0.2m)
rs si s 1k
cs s 0 1p
bshare share 0 v = 0.5 + 0.5 * tanh((v(INP, INN) - 5m) / 0.5m)
bbelow below 0 v = 0.5 + 0.5 * tanh((-5m - v(INP, INN)) / 0.5m)
bq Q 0 v = v(VDD) * (v(share) + (1 - v(share) - v(below)) * ({hold}))
bqn QN 0 v = v(VDD) - v(Q)
.ends lvds_rx_1
"""


def latch_fold():
    """Input from the latch centre at which its state flips, from y = tanh((u + hold y) / width)."""
    root = math.sqrt(1 - LATCH_WIDTH / LATCH_HOLD)
    return LATCH_HOLD * root - LATCH_WIDTH * math.atanh(root)


def sweep_points_between(low, high):
    """Overlap in mV that the sweep reads for a band from low to high volts of differential input."""
    count = sum(1 for k in range(-2000, 2001) if low < k * SWEEP_STEP < high)
    return count * SWEEP_STEP * 1e3


def run_bench(tmp_path, model, name="run", vcm=None):
    title, body = rx_deck().split("\n", 1)
    if vcm is not None:
        body = body.replace("\n.end\n", f"\n.param vcm={vcm}\n.end\n")
    deck = "\n".join([title, spice.header(spice.CORNERS["tt"]), ".param vdd=1.2", model, body])
    return simulate(deck, tmp_path / name)


def run_ramp(tmp_path, receiver, name="ramp"):
    """The slow transient ramp at 0.1 mV/ns: (overlap up, overlap down, peak supply) in mV, mV and uA."""
    text = RAMP_DECK.read_text()
    for key, value in {"HEADER": spice.header(spice.CORNERS["tt"]), "RECEIVER": receiver}.items():
        text = text.replace(f"@{key}@", value)
    folder = tmp_path / name
    spice.run(text, folder)
    rows = [[float(word) for word in line.split()] for line in (folder / "ramp.txt").read_text().splitlines()]
    time = [row[0] for row in rows]
    differential, q, qn, supply = ([row[index] for row in rows] for index in (1, 3, 5, 7))
    half = 0.6
    turn = 4.015e-6

    def crossing(wave, begin, end):
        found = [i for i in range(1, len(time)) if begin <= time[i] < end and (wave[i - 1] > half) != (wave[i] > half)]
        assert len(found) == 1, f"expected one crossing, found {len(found)}"
        i = found[0]
        share = (half - wave[i - 1]) / (wave[i] - wave[i - 1])
        return differential[i - 1] + share * (differential[i] - differential[i - 1])

    up = abs(crossing(q, 0, turn) - crossing(qn, 0, turn)) * 1e3
    down = abs(crossing(q, turn, time[-1] + 1) - crossing(qn, turn, time[-1] + 1)) * 1e3
    # Time-weighted mean over 20 ns (2 mV of input) from every point, so that the regeneration spike
    # of a switching event (0.15 pC in lvds_rx_1 at tt) adds under 10 uA.
    charge = [0.0]
    for i in range(1, len(time)):
        charge.append(charge[-1] + (time[i] - time[i - 1]) * (supply[i] + supply[i - 1]) / 2)
    peak, end = 0.0, 0
    for start in range(len(time)):
        while end < len(time) - 1 and time[end] < time[start] + 20e-9:
            end += 1
        if time[end] - time[start] >= 20e-9:
            peak = max(peak, -(charge[end] - charge[start]) / (time[end] - time[start]) * 1e6)
    return up, down, peak


# PATTERN, THRESHOLD, DELAY, RATE

def test_pattern_has_its_edges():
    points, segments = pattern_points(0.2)
    assert edges() == 6
    assert [s[0] for s in segments] == RATES_MBPS
    rate, start, stop, bit = segments[1]
    assert bit == pytest.approx(1.25e-9)
    assert stop - start == pytest.approx(len(PATTERN) * bit + 5e-9)


@pytest.mark.parametrize("q, qn", [(0.03, -0.02), (0.02, -0.03)])
def test_threshold_is_the_larger_side_either_way(tmp_path, q, qn):
    figures = run_bench(tmp_path, comparator(q, qn))
    assert figures["vth_mv"] == pytest.approx(30, abs=1.5)


@pytest.mark.parametrize("q_tau, qn_tau", [("577p", "361p"), ("361p", "577p")])
def test_delay_is_the_slower_output_either_way(tmp_path, q_tau, qn_tau):
    figures = run_bench(tmp_path, comparator(0.01, -0.01, q_tau, qn_tau))
    # RC half-swing at 0.693 tau gives 400 ps and 250 ps; rising outputs read up to 14 ps late here
    assert figures["tpd_ps"] == pytest.approx(400, abs=16)


def test_slow_output_limits_the_rate(tmp_path):
    # 0.8 ns RC reaches half swing after 0.55 ns: a 0.625 ns bit does, a 0.5 ns bit does not
    figures = run_bench(tmp_path, comparator(0.01, -0.01, "0.8n", "0.8n"))
    assert figures["rate_mbps"] == 1600


def test_supply_reads_the_receiver_current(tmp_path):
    figures = run_bench(tmp_path, comparator(0.01, -0.01, extra="rload VDD VSS 10k"))
    assert figures["ivdd_ua"] == pytest.approx(120, rel=0.01)  # 1.2 V into 10 kohm


@pytest.mark.parametrize("vcm", [1.0, 1.25])
def test_receiver_that_never_switches_fails(tmp_path, vcm):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, comparator(0.5, -0.5), vcm=vcm)


def test_committed_bench_is_the_generated_one(root):
    assert (root / "benches" / "rx.sp").read_text() == rx_deck()


# COMMON MODE BELOW THE SWITCHING RANGE

@pytest.mark.parametrize("vcm", [0, 0.5])
def test_low_common_mode_gives_the_idle_figures_only(tmp_path, vcm):
    figures = run_bench(tmp_path, comparator(-0.01, -0.01, extra="rload VDD VSS 10k"), vcm=vcm)
    assert figures["idle_valid"] == 1
    assert figures["idle_ivdd_ua"] == pytest.approx(120, rel=0.01)
    for name in ("vth_mv", "tpd_ps", "ivdd_ua", "rate_mbps", "overlap_mv", "ivdd_peak_ua"):
        assert name not in figures


def test_idle_inputs_never_go_below_ground():
    deck = rx_deck()
    for name in ("vinp", "vinn"):
        line = next(line for line in deck.splitlines() if line.startswith(name + " "))
        levels = re.findall(r"\{vcm([+-][\d.]+)?\}", line)
        assert len(levels) >= 4 and all(float(shift or 0) >= 0 for shift in levels)


def test_idle_windows_follow_each_approach():
    inp, inn, (plus, minus) = idle_points(100e-9)
    assert inp[-1][0] == inn[-1][0] == minus[1]
    # from +IDLE_FROM: INP falls to INN before the first window, INN rises only after it
    assert inp[2] == (pytest.approx(plus[1] - IDLE_HOLD), "{vcm}") and inn[1][0] == plus[1]
    assert plus[1] - plus[0] == pytest.approx(IDLE_WINDOW) and minus[1] - minus[0] == pytest.approx(IDLE_WINDOW)


# IDLE STATE

@pytest.mark.parametrize("q_share, qn_share, valid", [
    (0.92, 0.02, 1), (0.88, 0.02, 0), (0.98, 0.08, 1), (0.98, 0.12, 0),
])
def test_idle_state_needs_q_high_and_qn_low(tmp_path, q_share, qn_share, valid):
    # tanh offsets that leave Q and QN at these shares of VDD with equal inputs
    q_offset = -2e-3 * math.atanh(2 * q_share - 1)
    qn_offset = 2e-3 * math.atanh(2 * qn_share - 1)
    assert run_bench(tmp_path, comparator(q_offset, qn_offset))["idle_valid"] == valid


def test_complementary_idle_with_q_low_fails(tmp_path):
    # Q low and QN high is complementary, yet not the state that the fail-safe row asks for
    assert run_bench(tmp_path, comparator(0.01, 0.01))["idle_valid"] == 0


@pytest.mark.parametrize("model, failing", [
    (latch(0), "n"),  # from -200 mV the latch keeps Q low
    (remembering("v(s)"), "n"),
    (remembering("1 - v(s)"), "p"),  # from +200 mV this one leaves Q low
])
def test_idle_state_holds_both_ways_into_equal_inputs(tmp_path, model, failing):
    figures = run_bench(tmp_path, model)
    for side in "pn":
        assert (figures[f"{side}qlow"] > 1.08 and figures[f"{side}qnhigh"] < 0.12) == (side != failing)
    assert figures["idle_valid"] == 0


def test_receiver_that_never_settles_fails(tmp_path):
    # Q ends high at the last point, but dips to 0 for 0.4 ns every 3 ns while the inputs are equal
    dip = "(1 - (0.5 + 0.5 * tanh((sin(2 * pi * time / 3n) - 0.9) / 0.01)) * (0.5 + 0.5 * tanh((1m - abs(v(INP, INN))) / 0.1m)))"
    model = comparator(-0.01, -0.01).replace("bq qi 0 v = v(VDD) *", f"bq qi 0 v = v(VDD) * {dip} *")
    figures = run_bench(tmp_path, model)
    assert figures["pqlow"] < 0.1
    assert figures["idle_valid"] == 0


@pytest.mark.parametrize("load, current", [("20k", 60), ("3.9k", 307.7)])
def test_idle_supply_reads_the_receiver_current(tmp_path, load, current):
    figures = run_bench(tmp_path, comparator(-0.01, -0.01, extra=f"rload VDD VSS {load}"))
    assert figures["idle_ivdd_ua"] == pytest.approx(current, rel=0.01)  # 1.2 V into the load


@pytest.mark.parametrize("supply", ["100u + 210u * v(s)", "310u - 210u * v(s)"])
def test_idle_supply_is_the_larger_instance_either_way(tmp_path, supply):
    figures = run_bench(tmp_path, latch(0, supply))
    assert sorted([-figures["iidlep"] * 1e6, -figures["iidlen"] * 1e6]) == pytest.approx([100, 310], rel=0.01)
    assert figures["idle_ivdd_ua"] == pytest.approx(310, rel=0.01)


# SLOW SWEEP

@pytest.mark.parametrize("q_offset, qn_offset, overlap", [
    (-0.65e-3, 0.55e-3, 1.2),  # both high from -0.65 to 0.55 mV
    (0.55e-3, -0.65e-3, 1.2),  # both low over the same band
    (-0.45e-3, 0.35e-3, 0.8),
    (0.25e-3, 0.25e-3, 0),
])
def test_overlap_of_a_known_band(tmp_path, q_offset, qn_offset, overlap):
    figures = run_bench(tmp_path, comparator(q_offset, qn_offset))
    assert figures["overlap_up_mv"] == pytest.approx(overlap, abs=1e-6)
    assert figures["overlap_down_mv"] == pytest.approx(overlap, abs=1e-6)
    assert figures["overlap_mv"] == pytest.approx(overlap, abs=1e-6)


@pytest.mark.parametrize("center", [-1.0005e-3, 1.0005e-3])
def test_overlap_is_the_larger_direction_with_hysteresis(tmp_path, center):
    figures = run_bench(tmp_path, latch(center))
    up = sweep_points_between(QN_OFFSET, center + latch_fold())  # Q still low, QN already low
    down = sweep_points_between(center - latch_fold(), QN_OFFSET)  # Q still high, QN already high
    assert abs(up - down) > 1.5
    assert figures["overlap_up_mv"] == pytest.approx(up, abs=1e-6)
    assert figures["overlap_down_mv"] == pytest.approx(down, abs=1e-6)
    assert figures["overlap_mv"] == pytest.approx(max(up, down), abs=1e-6)


def test_sweep_with_outputs_that_never_cross_gives_no_overlap(tmp_path):
    # At time 0, and so in DC, Q sits high and QN low, which alone would read as no overlap at all.
    model = """
.subckt lvds_rx_1 INP INN Q QN BIAS VDD VSS
bq Q 0 v = time > 0 ? v(VDD) * (0.5 + 0.5 * tanh((v(INP, INN) - 10m) / 2m)) : v(VDD)
bqn QN 0 v = time > 0 ? v(VDD) * (0.5 + 0.5 * tanh((-10m - v(INP, INN)) / 2m)) : 0
.ends lvds_rx_1
"""
    figures = run_bench(tmp_path, model)
    assert "vth_mv" in figures and "ivdd_peak_ua" in figures
    assert "overlap_mv" not in figures


def banded(low, high):
    """A comparator at 0 whose QN also goes high from low to high volts of differential input."""
    return f"""
.subckt lvds_rx_1 INP INN Q QN BIAS VDD VSS
bq Q 0 v = v(VDD) * (0.5 + 0.5 * tanh(v(INP, INN) / 0.2m))
bqn QN 0 v = v(VDD) * (1 - (0.5 + 0.5 * tanh(v(INP, INN) / 0.2m)) * (0.5 + 0.5 * tanh(({low} - v(INP, INN)) / 0.2m) + 0.5 + 0.5 * tanh((v(INP, INN) - ({high})) / 0.2m)))
.ends lvds_rx_1
"""


@pytest.mark.parametrize("low, high, overlap", [
    (0.0951, 0.1049, 10.0),  # five coarse points at 96 to 104 mV, 2 mV each
    (0.0901, 0.0919, 0.0),  # between two coarse points, which the coarse grid cannot see
    (0.0581, 0.0639, 2.0),  # 1.9 mV of fine points up to 60 mV, then one coarse point at 62 mV
])
def test_overlap_outside_the_fine_part(tmp_path, low, high, overlap):
    fine = sweep_points_between(low, min(high, SWEEP_FINE))
    coarse = sum(1 for k in range(1, 71) if low < SWEEP_FINE + k * SWEEP_COARSE < high) * SWEEP_COARSE * 1e3
    assert max(fine, coarse) == pytest.approx(overlap, abs=1e-9)
    assert run_bench(tmp_path, banded(low, high))["overlap_mv"] == pytest.approx(overlap, abs=1e-6)


def test_sweep_grid_fits_the_amplitude():
    coarse, fine, turn = sweep_grid(0.2)
    assert (coarse, fine, turn) == (70, 1200, 1340)
    with pytest.raises(ValueError):
        sweep_grid(0.2011)


@pytest.mark.parametrize("bump, peak", [("90u", 290), ("110u", 310)])
def test_peak_supply_at_the_crossing(tmp_path, bump, peak):
    extra = f"bsupply VDD VSS i = 200u + {bump} * exp(-v(INP, INN) * v(INP, INN) / 25u)"
    figures = run_bench(tmp_path, comparator(0.01, -0.01, extra=extra))
    assert figures["ivdd_peak_ua"] == pytest.approx(peak, rel=0.005)


@pytest.mark.parametrize("supply", [
    "200u + 110u * v(s) * (0.5 + 0.5 * tanh(-v(INP, INN) / 20u))",  # only on the way down
    "200u + 110u * (1 - v(s)) * (0.5 + 0.5 * tanh(v(INP, INN) / 20u))",  # only on the way up
])
def test_peak_supply_is_the_larger_direction(tmp_path, supply):
    figures = run_bench(tmp_path, latch(0, supply))
    assert figures["ivdd_peak_ua"] == pytest.approx(310, rel=0.005)


# SECOND SIMULATION

def test_sweep_agrees_with_a_slow_ramp_on_the_schematic(tmp_path):
    figures = run_bench(tmp_path, f".include {CELL}", "bench")
    up, down, peak = run_ramp(tmp_path, f".include {CELL}")
    assert figures["overlap_up_mv"] == pytest.approx(up, abs=0.2)
    assert figures["overlap_down_mv"] == pytest.approx(down, abs=0.2)
    # the ramp reads a little higher at a switching point, which it passes through, than the last DC point before it
    assert figures["ivdd_peak_ua"] == pytest.approx(peak, rel=0.05)


@pytest.mark.parametrize("center", [-1.0005e-3, 1.0005e-3])
def test_sweep_agrees_with_a_slow_ramp_with_hysteresis(tmp_path, center):
    supply = "200u + 110u * v(s)"
    figures = run_bench(tmp_path, latch(center, supply), "bench")
    up, down, peak = run_ramp(tmp_path, latch(center, supply))
    assert abs(up - down) > 1.5
    assert figures["overlap_up_mv"] == pytest.approx(up, abs=0.2)
    assert figures["overlap_down_mv"] == pytest.approx(down, abs=0.2)
    assert figures["ivdd_peak_ua"] == pytest.approx(peak, rel=0.02)
