import re

import pytest

from lvdscells import spice
from lvdscells.benchgen import PATTERN, RATES_MBPS, edges, pattern_points, rx_deck

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def comparator(q_offset, qn_offset, q_tau="1p", qn_tau="1p"):
    """A receiver model: Q high above q_offset, QN high below qn_offset, each through its own RC."""
    return f"""
.subckt lvds_rx_1 INP INN Q QN BIAS VDD VSS
bq qi 0 v = v(VDD) * (0.5 + 0.5 * tanh((v(INP, INN) - ({q_offset})) / 2m))
bqn qni 0 v = v(VDD) * (0.5 + 0.5 * tanh((({qn_offset}) - v(INP, INN)) / 2m))
rq qi Q 1k
cq Q 0 {{{q_tau} / 1k}}
rqn qni QN 1k
cqn QN 0 {{{qn_tau} / 1k}}
.ends lvds_rx_1
"""


def run_bench(tmp_path, model, name="run"):
    title, body = rx_deck().split("\n", 1)
    deck = "\n".join([title, spice.header(spice.CORNERS["tt"]), ".param vdd=1.2", model, body])
    folder = tmp_path / name
    spice.run(deck, folder)
    return {key: float(value) for key, value in FIGURE.findall((folder / "ngspice.log").read_text())}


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
    model = comparator(0.01, -0.01).replace(".ends", "rload VDD VSS 10k\n.ends")
    figures = run_bench(tmp_path, model)
    assert figures["ivdd_ua"] == pytest.approx(120, rel=0.01)  # 1.2 V into 10 kohm


def test_receiver_that_never_switches_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, comparator(0.5, -0.5))


def test_committed_bench_is_the_generated_one(root):
    assert (root / "benches" / "rx.sp").read_text() == rx_deck()


@pytest.mark.parametrize("qn_offset, valid", [(0.01, 1), (-0.01, 0)])
def test_idle_state_read_from_equal_inputs(tmp_path, qn_offset, valid):
    # at equal inputs Q is low; QN is high only when its offset lies above zero
    figures = run_bench(tmp_path, comparator(0.01, qn_offset))
    assert figures["idle_valid"] == valid


def test_idle_supply_reads_the_receiver_current(tmp_path):
    model = comparator(0.01, -0.01).replace(".ends", "rload VDD VSS 20k\n.ends")
    assert run_bench(tmp_path, model)["idle_ivdd_ua"] == pytest.approx(60, rel=0.01)  # 1.2 V into 20 kohm
