import math
import re

import pytest

from lvdscells import spice
from lvdscells.benches import tx as txbench
from lvdscells.schematic import number
from lvdscells.sweep import Void, bias_stub, gather, linear

CELL = spice.ROOT / "tests" / "cases" / "tx_bench" / "lvds_tx_1.spice"

BIAS = bias_stub(linear("17u", 0.04))
TERMINATION = """
.subckt lvds_term_100 P N CT BIAS VDD VSS
r1 P CT 50
r2 CT N 50
.ends lvds_term_100
"""
SPARE = """
.subckt tx_spare NET VSS
r1 NET VSS 1meg
.ends tx_spare
"""

SWITCH_OHM = 1 / txbench.ON
VDD = spice.CORNERS["tt"].vdd
VDDH = spice.CORNERS["tt"].params["vddh"]
SOURCE_OHM = 2.0
LEAKS = ((5e-6, 1.2), (3e-6, 0.9))  # peak current and pad voltage of PADP and PADN with VDDH down
LEAK_WIDTH = 0.3
STATE_CAP = 1e-12
READY_TIME = 50e-9
VDD_READY = 0.3  # the stub's own power-good levels, a quarter and three quarters up each ramp
VDDH_READY = 2.475
LOOP_FREQUENCY = 5e6
LOOP_CAP = 100e-12  # on the common-mode node, the stub's own part and the bench's CT and pads together

TX_COUNTS = {"vod_mv": 2, "vos_mv": 2, "dvod_mv": 1, "dvos_mv": 1, "vod_ext_mv": 2, "ivddh_ma": 2,
             "ishort_ma": 10, "ioff_ua": 2, "lv_vmax_mv": 5, "tpd_ps": 2, "rate_mbps": 1}
LOOP_COUNTS = {"cm_overshoot_pct": 2, "cm_excursion_mv": 2, "startup_ns": 2}
ANALYSES = {"op", "dc", "ac", "tran", "noise", "tf", "sens", "pz", "disto", "run"}  # ngspice commands


# STUB DRIVER
# The cell file holds the lv devices, so that lv_pairs() reads their nets, and one instance of
# tx_core for the behaviour. The schematic reader takes x instances only.

def above(pad):
    return f"(0.5 + 0.5 * tanh((v({pad}) - 3) / 50m))"


def below(pad):
    return f"(0.5 + 0.5 * tanh((0.5 - v({pad})) / 50m))"


# Stress level that names the stress case: a pad at VDDH or at VSS adds its own step.
CASE_STEPS = {"padp_vddh": 0.1, "padn_vddh": 0.2, "padp_vss": 0.3, "padn_vss": 0.4, "open": 0}
CASE_LEVEL = (f"0.1 * {above('PADP')} + 0.2 * {above('PADN')} + 0.3 * {below('PADP')}"
              f" + 0.4 * {below('PADN')}")


def loop_parts(zeta):
    """Stub capacitance, inductance and resistance of a parallel RLC common-mode node with damping zeta."""
    omega = 2 * math.pi * LOOP_FREQUENCY
    outside = number(txbench.CT_CAP) + 2 * number(txbench.PAD_CAP)
    return LOOP_CAP - outside, 1 / (omega ** 2 * LOOP_CAP), 1 / (2 * zeta * omega * LOOP_CAP)


def follower(node, rise, fall):
    """Current that charges STATE_CAP towards the target with time constant rise while the target is
    high and fall while it is low, so the node moves as a plain RC between edges of D."""
    return (f"v(target, {node}) * ({STATE_CAP / rise:g} * (0.5 + 0.5 * v(target))"
            f" + {STATE_CAP / fall:g} * (0.5 - 0.5 * v(target)))")


def linear_in_state(mean, offset):
    """mean + offset * v(s) as a B-source expression."""
    return f"{mean:g} {'-' if offset < 0 else '+'} {abs(offset):g} * v(s)"


def driver(high=(0.72, 1.25), low=(0.72, 1.25), source_ohm=SOURCE_OHM, rise=300e-12, fall=300e-12, memory=None,
           supply=(3e-3, 3e-3), stress=("1.1", "0.9"), loop=None, wobble=(0, 1e-6)):
    """Behaviour of a driver: ideal pad sources behind source_ohm.

    high and low are (swing, common mode) of the sources in each state of D, the swing of the low
    state taken as a magnitude. The state follows D through an RC of rise or fall. memory is
    (share, rise, fall): that share of the swing follows D through its own, slower RC. supply is the
    VDDH current in each state, stress the voltages on LV1 and LV2, loop the damping of a common-mode
    node and wobble (depth, period) a lasting modulation of the swing."""
    swing_mean, swing_offset = (high[0] + low[0]) / 2, (high[0] - low[0]) / 2
    common_mean, common_offset = (high[1] + low[1]) / 2, (high[1] - low[1]) / 2
    share, memory_rise, memory_fall = memory or (0, rise, fall)
    lines = [
        ".subckt tx_core D PADP PADN BIAS VDDH VDD VSS LV1 LV2",
        "* STATE",
        "bstate target VSS v = tanh((v(D) - v(VDD) / 2) / 10m)",
        f"bedge target s i = {follower('s', rise, fall)}",
        f"cstate s VSS {STATE_CAP:g}",
        f"bmemory target m i = {follower('m', memory_rise, memory_fall)}",
        f"cmemory m VSS {STATE_CAP:g}",
        "",
        "* POWER",
        f"bgood good VSS v = (0.5 + 0.5 * tanh((v(VDD) - {VDD_READY:g}) / 10m))"
        f" * (0.5 + 0.5 * tanh((v(VDDH) - {VDDH_READY:g}) / 10m))",
        f"rready good ready {READY_TIME / STATE_CAP:g}",
        f"cready ready VSS {STATE_CAP:g}",
        "bon on VSS v = 0.5 + 0.5 * tanh((v(VDDH) - 1.65) / 50m)",
        f"bsupply VDDH VSS i = {linear_in_state((supply[0] + supply[1]) / 2, (supply[0] - supply[1]) / 2)}",
        "",
        "* LEVELS",
        f"bcommon common VSS v = v(ready) * ({linear_in_state(common_mean, common_offset)})",
        f"bswing swing VSS v = v(ready) * ({swing_offset:g} + {swing_mean:g} * ({1 - share:g} * v(s) + {share:g} * v(m)))"
        f" * (1 + {wobble[0]:g} * sin(2 * pi * time / {wobble[1]:g}))",
    ]
    if loop is None:
        lines.append("bcm cm VSS v = v(common)")
    else:
        # The coil is a gyrator: the 1 F capacitor holds its current in volts.
        cap, coil, ohm = loop_parts(loop)
        lines += [
            f"ccm cm common {cap:g}",
            f"rcm cm common {ohm:g}",
            "bcoil cm common i = v(coil)",
            f"bflux VSS coil i = v(cm, common) / {coil:g}",
            "ccoil coil VSS 1",
            f"bsense VSS cm i = (v(PADP) - v(p) + v(PADN) - v(n)) * v(on) / {source_ohm:g}",
        ]
    lines += [
        "bp p VSS v = v(cm) + v(swing) / 2",
        "bn n VSS v = v(cm) - v(swing) / 2",
    ]
    for pad, source, (peak, centre) in (("PADP", "p", LEAKS[0]), ("PADN", "n", LEAKS[1])):
        leak = f"{peak:g} * exp(-(v({pad}) - {centre:g}) * (v({pad}) - {centre:g}) / {LEAK_WIDTH ** 2:g}) * (1 - v(on))"
        lines.append(f"b{pad.lower()} {pad} VSS i = (v({pad}) - v({source})) * v(on) / {source_ohm:g} + {leak}")
    # Each LV net is fed through 1 kohm. With the lv device straight on a B-source, the transient
    # stopped with the timestep too small on that source's branch current.
    lines += [
        "",
        "* LV DEVICE NETS",
        f"blv1 lv1_source VSS v = {stress[0]}",
        "rlv1 lv1_source LV1 1k",
        f"blv2 lv2_source VSS v = {stress[1]}",
        "rlv2 lv2_source LV2 1k",
        ".ends tx_core",
    ]
    return "\n" + "\n".join(lines) + "\n"


# RUNS

def figure_lists(text, expected=()):
    """Every value printed under each name, in order; a garbled value or a missing name fails."""
    figures = spice.printed_figures(text, "run", expected)
    return {name.removeprefix("run."): values for name, values in figures.items()}


def stub_cell(deck):
    """The stub cell as the deck gets it, with every net that the deck names inside a driver.

    The decks give .nodeset guesses for internal nets of the real driver, and ngspice stops on a
    .nodeset of a net that does not exist, so each such net is placed here on 1 Mohm to VSS."""
    named = sorted(set(re.findall(r"v\(x\w+\.(\w+)\)", deck.lower())) - {"lv1", "lv2"})
    spares = "".join(f"XSPARE_{net} {net} VSS tx_spare\n" for net in named)
    return CELL.read_text().replace(".ends lvds_tx_1", spares + ".ends lvds_tx_1")


def bench(folder, stub, deck, expected):
    """Every figure of one run of the deck on the stub driver."""
    title, body = deck.split("\n", 1)
    text = "".join([f"{title}\n", spice.header(spice.CORNERS["tt"]), BIAS, TERMINATION, SPARE, stub,
                    stub_cell(body), body])
    spice.run(text, folder)
    return figure_lists((folder / "ngspice.log").read_text(), expected)


def tx(stub, external_load=txbench.EXTERNAL_LOAD, deck=None):
    return stub, deck or txbench.tx_deck(cell=CELL, external_load=external_load), TX_COUNTS


def loop(stub, deck=None):
    return stub, deck or txbench.tx_loop_deck(), LOOP_COUNTS


# HAND FIGURES

def sources(levels, state):
    """PADP and PADN source voltages of one state."""
    swing, common = levels
    sign = 1 if state == "h" else -1
    return common + sign * swing / 2, common - sign * swing / 2


def divided(swing, load):
    return swing * load / (load + 2 * SOURCE_OHM)


def short_currents(levels, state):
    padp, padn = sources(levels, state)
    return {
        "padp_vss": padp / (SOURCE_OHM + SWITCH_OHM),
        "padn_vss": padn / (SOURCE_OHM + SWITCH_OHM),
        "padp_vddh": (VDDH - padp) / (SOURCE_OHM + SWITCH_OHM),
        "padn_vddh": (VDDH - padn) / (SOURCE_OHM + SWITCH_OHM),
        "pads": abs(padp - padn) / (2 * SOURCE_OHM + SWITCH_OHM),
    }


def open_switch_current(pad, volts):
    """Most current that the open switches on a held pad can add, each OFF times at most the pad voltage."""
    net = {"padp": "rp", "padn": "rn"}[pad]
    closed = txbench.cases()[txbench.index_of(f"hold_{pad}")][2]
    touching = [name for name, nets in txbench.SWITCHES.items() if {net, "hold"} & set(nets)]
    return sum(name not in closed for name in touching) * txbench.OFF * volts


def cut_short(deck):
    """The deck with its transient stopping halfway, as ngspice does when it gives up on a timestep."""
    line = next(line for line in deck.splitlines() if line.startswith("tran "))
    _, step, stop = line.split()
    return deck.replace(line, f"tran {step} {number(stop) / 2:.6g}")


def crossing_ps(rising, high, low, time_constant):
    """Time from D to the zero crossing of the swing, for a state that moves through one RC."""
    zero = -(high - low) / (high + low)  # state at which the source swing is 0
    start = -1 if rising else 1
    end = -start
    return 1e12 * time_constant * math.log((end - start) / (end - zero))


def memory_time(rate, ratio, share, fast):
    """Memory time constant that leaves an isolated bit at ratio of the settled swing."""
    bit = 1e-6 / rate
    remaining = (1 - ratio - 2 * (1 - share) * math.exp(-bit / fast)) / (2 * share)
    return -bit / math.log(remaining)


# LEVELS, SUPPLY, SHORTS, COLD SPARE, STRESS, DELAY
# Two drivers with the states the other way round: in the first the high state has the larger swing
# and common mode, the rising edge the slower RC and LV1 the higher stress; in the second all of these
# are swapped.
ORDERS = {
    "high_larger": dict(high=(0.75, 1.27), low=(0.69, 1.22), rise=400e-12, fall=250e-12, supply=(3.5e-3, 2.5e-3),
                        stress=(f"1.1 + {CASE_LEVEL}", "0.9")),
    "low_larger": dict(high=(0.69, 1.22), low=(0.75, 1.27), rise=250e-12, fall=400e-12, supply=(2.5e-3, 3.5e-3),
                       stress=("0.9", f"1.1 + {CASE_LEVEL}")),
}
LOADS = {"high_larger": 150, "low_larger": txbench.EXTERNAL_LOAD}

# RATE
# A share of 0.3 of the swing follows D through a slow RC and the rest in 100 ps. An isolated bit then
# peaks on a slow slope, which the read-out channel lowers by about 2 %, and the slow part has settled
# by the end of the first run of ones. Each case places the isolated bit of one edge 5 % above or below
# the criterion at 800 Mb/s, so 400 Mb/s passes and 1200 Mb/s fails either way. The rising edge is held
# to 80 % of a 400 mV swing and the falling edge to the 247 mV floor under a 280 mV swing, where 80 %
# would be 224 mV.
RATE_SHARE = 0.3
RATE_FAST = 100e-12
RATE_AT = 800
RATE_SWINGS = {"share": 0.8, "floor": 0.56}  # at the sources, half of it at the far end
RATE_CASES = {
    ("rise", "share", 1.05): 800, ("rise", "share", 0.95): 400,
    ("fall", "floor", 1.05): 800, ("fall", "floor", 0.95): 400,
}


def criterion_share(rule):
    if rule == "share":
        return txbench.RATE_SWING_SHARE
    return txbench.RATE_SWING_FLOOR / (RATE_SWINGS[rule] / 2)


def rate_stub(edge, rule, margin):
    swing = RATE_SWINGS[rule]
    slow = memory_time(RATE_AT, margin * criterion_share(rule), RATE_SHARE, RATE_FAST)
    memory = (RATE_SHARE, slow, RATE_FAST) if edge == "rise" else (RATE_SHARE, RATE_FAST, slow)
    return driver(high=(swing, 1.25), low=(swing, 1.25), source_ohm=50, rise=RATE_FAST, fall=RATE_FAST,
                  memory=memory)


def rate_name(edge, rule, margin):
    return f"rate_{edge}_{rule}_{margin:g}"


# COMMON-MODE LOOP AND START-UP
ZETAS = [0.2, 0.45]
GARBLED = {
    "missing": ("print startup_ns", "echo"),
    "garbled": ("print startup_vod_mv", "echo startup_vod_mv = unsettled"),
}


def jobs():
    """Every run of the file by name, as (stub, deck, expected figures)."""
    found = {name: tx(driver(**settings), LOADS[name]) for name, settings in ORDERS.items()}
    found["never_crosses"] = tx(driver(high=(0.4, 1.25), low=(-0.2, 1.25)))  # the low state drives +0.2 V too
    found["cut_short"] = tx(driver(), deck=cut_short(txbench.tx_deck(cell=CELL)))
    for case in RATE_CASES:
        found[rate_name(*case)] = tx(rate_stub(*case))
    for zeta in ZETAS:
        found[f"zeta{zeta:g}"] = loop(driver(loop=zeta))
    # A critically damped loop, so that the charging pads leave the common mode in the band.
    found["startup"] = loop(driver(loop=1))
    found["never_settles"] = loop(driver(loop=1, wobble=(0.2, 130e-9)))
    found["in_step"] = loop(driver(loop=1, wobble=(0.2, 50e-9)))
    deck = txbench.tx_loop_deck()
    for name, (line, replacement) in GARBLED.items():
        found[name] = loop(driver(loop=1), deck.replace(line, replacement))
    return found


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("tx_bench")


@pytest.fixture(scope="module")
def runs(run_folder):
    """Figures of every run, or the Void of the error that ended it, by name."""
    found = jobs()
    outcome = gather(lambda folder, name: bench(folder, *found[name]), [(name,) for name in found], run_folder)
    return {name: figures for (name,), figures in outcome.items()}


def figures_of(runs, name):
    outcome = runs[name]
    if isinstance(outcome, Void):
        raise outcome.error
    return outcome


# FIGURE READER

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
vod_mv = 3.500000e+02
peak400             =  3.799280e-01 at=  1.826000e-08
up_peak_at          =  2.221220e-07 with=  1.250111e+00
vod_mv = 3.400000e+02
No. of Data Rows : 3011
"""


def test_reader_keeps_every_value_in_order():
    values = figure_lists(LOG, ["vod_mv", "peak400"])
    assert values["vod_mv"] == [350, 340]
    assert values["peak400"] == [pytest.approx(0.379928)]
    assert values["up_peak_at"] == [pytest.approx(2.22122e-7)]
    assert set(values) == {"vod_mv", "peak400", "up_peak_at"}


def test_reader_fails_on_a_missing_figure():
    with pytest.raises(spice.SpiceError, match="tpd_ps"):
        figure_lists(LOG, ["vod_mv", "tpd_ps"])


@pytest.mark.parametrize("line", ["vod_mv = 3.5e+02.1", "vod_mv = ", "vod_mv = 350 mV", "vod_mv = nan"])
def test_reader_fails_on_a_garbled_figure(line):
    with pytest.raises(spice.SpiceError):
        figure_lists(LOG + line + "\n")


@pytest.mark.parametrize("name, message", [("missing", "missing"), ("garbled", "cannot parse")])
def test_missing_or_garbled_figure_voids_the_run(runs, name, message):
    line, _ = GARBLED[name]
    assert line in txbench.tx_loop_deck()
    with pytest.raises(spice.SpiceError, match=message):
        figures_of(runs, name)


# DECK

def test_lv_pairs_of_the_stub_cell():
    assert txbench.lv_pairs(CELL) == [("LV1", "VSS"), ("LV2", "VSS")]


def test_transients_with_the_line_start_from_a_fresh_circuit():
    # ngspice 45 reads freed memory in a transient that follows another analysis of a session with a T
    # element, as valgrind shows on a deck of one line and two transients. Stub runs of the tx deck
    # crashed from it with a segmentation fault or a failed malloc assertion. A single transient after
    # the last reset, with no analysis after it, or a line model other than T, avoids it.
    netlist, control = txbench.tx_deck(cell=CELL).split("\n.control\n")
    lossless = any(line.startswith("t") and "z0=" in line for line in netlist.splitlines())
    commands = [line.split()[0] for line in control.splitlines() if line.strip()]
    last_reset = len(commands) - 1 - commands[::-1].index("reset")
    analyses = [command for command in commands[last_reset + 1:] if command in ANALYSES]
    assert not lossless or analyses == ["tran"]


# LEVELS, SUPPLY, SHORTS, COLD SPARE, STRESS, DELAY

@pytest.mark.parametrize("order", list(ORDERS))
def test_every_figure_is_printed_once_a_case(runs, order):
    figures = figures_of(runs, order)
    for name, count in TX_COUNTS.items():
        assert len(figures[name]) == count, name


@pytest.mark.parametrize("order", list(ORDERS))
def test_levels_of_each_state(runs, order):
    figures = figures_of(runs, order)
    high, low = ORDERS[order]["high"], ORDERS[order]["low"]
    load = 2 * 50 + 2 * SWITCH_OHM  # termination and the channel switches
    vod = [1000 * divided(swing, load) for swing, _ in (high, low)]
    assert figures["vod_mv"] == pytest.approx(vod, rel=1e-4)
    assert figures["vod_h_mv"] == pytest.approx([vod[0]], rel=1e-4)
    assert figures["vod_l_mv"] == pytest.approx([-vod[1]], rel=1e-4)
    assert figures["vos_mv"] == pytest.approx([1000 * high[1], 1000 * low[1]], rel=1e-4)
    assert figures["dvod_mv"] == pytest.approx([abs(vod[0] - vod[1])], rel=1e-3)
    assert figures["dvos_mv"] == pytest.approx([1000 * abs(high[1] - low[1])], rel=1e-3)


@pytest.mark.parametrize("order", list(ORDERS))
def test_levels_into_the_external_load(runs, order):
    figures = figures_of(runs, order)
    vod = [1000 * divided(ORDERS[order][state][0], LOADS[order]) for state in ("high", "low")]
    assert figures["vod_ext_mv"] == pytest.approx(vod, rel=1e-4)
    assert figures["vod_ext_h_mv"] == pytest.approx([vod[0]], rel=1e-4)


@pytest.mark.parametrize("order", list(ORDERS))
def test_supply_of_each_state(runs, order):
    figures = figures_of(runs, order)
    assert figures["ivddh_ma"] == pytest.approx([1000 * current for current in ORDERS[order]["supply"]], rel=1e-4)


@pytest.mark.parametrize("order", list(ORDERS))
def test_every_short_and_its_state(runs, order):
    figures = figures_of(runs, order)
    expected = []
    for state, levels in (("h", ORDERS[order]["high"]), ("l", ORDERS[order]["low"])):
        for case, current in short_currents(levels, state).items():
            assert figures[f"ishort_{state}_{case}_ma"] == pytest.approx([1000 * current], rel=1e-4), (state, case)
            expected.append(1000 * current)
    assert len(set(round(value) for value in expected)) == len(expected)
    assert figures["ishort_ma"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("order", list(ORDERS))
def test_cold_spare_takes_the_peak_inside_the_hold_range(runs, order):
    # The open switches on the held pad add up to a few nA, which the upper bound allows.
    figures = figures_of(runs, order)
    for pad, (peak, centre) in zip(("padp", "padn"), LEAKS):
        ends = [math.exp(-((end - centre) / LEAK_WIDTH) ** 2) for end in (0, txbench.PAD_HOLD_MAX)]
        assert max(ends) < 1e-3
        lowest = 1e6 * peak * (1 - 1e-3)
        highest = 1e6 * (peak * (1 + 1e-3) + open_switch_current(pad, centre))
        assert lowest <= figures[f"ioff_{pad}_ua"][0] <= highest, pad
    assert figures["ioff_ua"] == [figures["ioff_padp_ua"][0], figures["ioff_padn_ua"][0]]


@pytest.mark.parametrize("order", list(ORDERS))
def test_stress_is_the_largest_lv_pair_of_each_case(runs, order):
    figures = figures_of(runs, order)
    assert list(CASE_STEPS) == list(txbench.STRESS)
    expected = [1000 * (1.1 + step) for step in CASE_STEPS.values()]
    for case, value in zip(CASE_STEPS, expected):
        assert figures[f"lv_{case}_mv"] == pytest.approx([value], abs=0.1), case
    assert figures["lv_vmax_mv"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("order", list(ORDERS))
def test_delay_on_both_edges(runs, order):
    figures = figures_of(runs, order)
    settings = ORDERS[order]
    high, low = settings["high"][0], settings["low"][0]
    rise = crossing_ps(True, high, low, settings["rise"])
    fall = crossing_ps(False, high, low, settings["fall"])
    assert abs(rise - fall) > 50
    # the pads lag the sources by about the source resistance times the 2 pF pad
    assert figures["tpd_ps"] == pytest.approx([rise, fall], abs=10)


def test_output_that_never_crosses_zero_voids_the_run(runs):
    with pytest.raises(spice.SpiceError, match="prise"):
        figures_of(runs, "never_crosses")


def test_transient_that_stops_early_voids_the_run(runs, run_folder):
    with pytest.raises(spice.SpiceError):
        figures_of(runs, "cut_short")
    assert "the transient stopped before its end" in (run_folder / "cut_short" / "ngspice.log").read_text()


# RATE

@pytest.mark.parametrize("edge, rule, margin", list(RATE_CASES))
def test_rate_against_the_criterion(runs, edge, rule, margin):
    figures = figures_of(runs, rate_name(edge, rule, margin))
    swing = RATE_SWINGS[rule] / 2
    assert figures["swing_mv"] == pytest.approx([1000 * swing], rel=1e-3)
    if rule == "floor":
        # the floor rules, and the bit that fails it still clears 80 % of the swing
        assert txbench.RATE_SWING_SHARE * swing < txbench.RATE_SWING_FLOOR
        assert margin * criterion_share(rule) > txbench.RATE_SWING_SHARE
    assert figures["rate_mbps"] == [RATE_CASES[edge, rule, margin]]


# COMMON-MODE LOOP AND START-UP

@pytest.mark.parametrize("zeta", ZETAS)
def test_common_mode_step(runs, zeta):
    # A current step into a parallel RLC gives a damped sine, whose next extremum after the peak is
    # smaller by the textbook step overshoot of the same zeta.
    figures = figures_of(runs, f"zeta{zeta:g}")
    overshoot = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    excursion = 1000 * txbench.CM_STEP / (LOOP_CAP * 2 * math.pi * LOOP_FREQUENCY) * math.exp(
        -zeta * math.acos(zeta) / math.sqrt(1 - zeta ** 2))
    assert figures["cm_overshoot_pct"] == pytest.approx([overshoot, overshoot], rel=0.05)
    assert figures["cm_excursion_mv"] == pytest.approx([excursion, excursion], rel=0.05)


def test_startup_from_the_later_supply(runs):
    # VDD is the later supply in order 1 and VDDH in order 2, and the common mode sets the band
    figures = figures_of(runs, "startup")
    ramp = txbench.SUPPLY_RAMP
    later = [ramp * VDD_READY / VDD, ramp * VDDH_READY / VDDH]
    settle = READY_TIME * math.log(1.25 / txbench.STARTUP_VOS_BAND)
    assert figures["startup_ns"] == pytest.approx([1e9 * (start + settle) for start in later], abs=3)
    assert figures["startup_vod_mv"] == pytest.approx([1000 * divided(0.72, 100)] * 2, rel=1e-3)


def test_startup_that_never_settles_voids_the_run(runs, run_folder):
    with pytest.raises(spice.SpiceError):
        figures_of(runs, "never_settles")
    assert "order 1 has not settled" in (run_folder / "never_settles" / "ngspice.log").read_text()


def test_startup_oscillation_in_step_with_the_check_reads_late(runs):
    # A 50 ns wobble is alike at the check, 100 ns before the end, and at the end, so the run is not
    # voided. Its last exit from the band then lies within one period of the end.
    figures = figures_of(runs, "in_step")
    late = 1e9 * (txbench.STARTUP_STOP - txbench.SECOND_RAMP)
    assert figures["startup_ns"] == [pytest.approx(late, abs=50)] * 2
