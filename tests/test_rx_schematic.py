import re

import pytest

from lvdscells import spice
from lvdscells.benches import common, rx
from lvdscells.sweep import Void, gather

ROOT = spice.ROOT
CELL = ROOT / "cells" / "lvds_rx_1.spice"
SWITCHING_TEMPLATE = ROOT / "tests" / "cases" / "rx_schematic_sweep.sp"
SLOW_TEMPLATE = ROOT / "tests" / "cases" / "rx_schematic_slow.sp"
IDLE_TEMPLATE = ROOT / "tests" / "cases" / "rx_schematic_idle.sp"

CORNERS = list(spice.CORNERS)
DATASHEET_CORNERS = ["tt", "ss"]
SUPPLY_CORNERS = ["tt", "ss", "ff"]
COMMON_MODES = [1.0, 1.25, 1.5]
IDLE_COMMON_MODES = [0.0, 0.5, 1.0, 1.25, 1.5]

AMPLITUDE = 0.2  # differential input of the static, delay, rate and slow-sweep points
SPAN = 0.1  # threshold ramp, so 100 mV is the figure of a point that never switches
RAMP = 100e-9
EDGE = 100e-12
PATTERN = common.PATTERN
STOP = 215e-9
SWEEP_STEP = 1e-4  # slow sweep of the differential input

VTH_MAX_MV = 50
IVDD_MAX_UA = 300
TPD_MAX_PS = 600
RATE_MIN_MBPS = 800
RATIO_MARGIN_MIN_MV = 100
OVERLAP_MAX_MV = 1
SWING_SHARE = 0.05  # outputs within 5 % of a rail
IREF = 20e-6
IREF_HIGH = 24e-6  # top of the bias_current row
IREF_LOW = 16e-6  # bottom of the bias_current row

IDLE_FROM = 0.2  # INP or INN starts this far above the other and falls to it
IDLE_EDGE = (5e-9, 6e-9)
IDLE_STOP = 100e-9
IDLE_WINDOW = 20e-9  # idle outputs and supply are taken over the end of the transient
APPROACHES = {"plus": ("v(pq)", "v(pqn)", "VDDP"), "minus": ("v(nq)", "v(nqn)", "VDDN")}

SWITCHING_OUTPUTS = {"XS": ("sq", "sqn"), "XR": ("rq", "rqn"), "XT": ("tq", "tqn"), "XL": ("lq", "lqn")}
SLOW_OUTPUTS = {"XC": ("cq", "cqn")}
IDLE_OUTPUTS = {"XP": ("pq", "pqn"), "XN": ("nq", "nqn")}

# Wiring capacitance of the extracted cell in fF. Every capacitor on a piece of the net (net,
# net__...) is summed, coupling counted as if grounded. Values are from signoff's rc extraction of
# the 74.4 um layout.
LAYOUT_WIRING_FF = {
    "OUTP": 11.2,
    "OUTN": 10.8,
    "TAIL": 16.1,
    "STEER": 4.3,
    "MP": 7.0,
    "MN": 6.6,
    "GP": 2.9,
    "GN": 2.6,
    "RN": 5.0,
    "RP": 5.2,
    "Q": 1.9,
    "QN": 1.9,
}

SWITCHING_FIGURES = [
    "rx.gain", "rx.drive_high_v", "rx.drive_low_v",
    "rx.ivdd_ua", "rx.ivdd_bias_high_ua", "rx.out_high_mv", "rx.out_low_mv",
    "rx_hazards.ratio_margin_mv", "rx.restore_ua", "rx.pull_on_ua", "rx.pull_off_ua",
    "rx.restore_over_on", "rx.off_over_restore",
    "rx.vth_up_mv", "rx.vth_down_mv", "rx.vth_mv", "rx.tpd_ps", "rx.tpd_bias_low_ps", "rx.rate_mbps",
]
SLOW_FIGURES = [
    "rx.overlap_up_mv", "rx.overlap_down_mv", "rx.overlap_mv", "rx.sweep_wrong_ends", "rx.ivdd_peak_ua",
]
IDLE_FIGURES = [
    "rx.idle_q_plus_mv", "rx.idle_qn_plus_mv", "rx.idle_q_minus_mv", "rx.idle_qn_minus_mv",
    "rx.idle_ivdd_ua",
]


# STIMULUS

def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def ramp_points():
    start = 5e-9
    up_stop = start + RAMP
    down_start = up_stop + 5e-9
    down_stop = down_start + RAMP
    points = [(0, -SPAN), (start, -SPAN), (up_stop, SPAN),
              (down_start, SPAN), (down_stop, -SPAN), (STOP, -SPAN)]
    windows = {"UP_START": start, "UP_STOP": down_start,
               "DOWN_START": down_start, "DOWN_STOP": STOP}
    return points, windows


def pattern_points():
    points, segments = common.pattern_points(AMPLITUDE, EDGE)
    return points + [(STOP, -AMPLITUDE)], segments


def differential(points, vcm, sign):
    return pwl([(time, vcm + sign * value / 2) for time, value in points])


def idle_fall(vcm):
    fall, settle = IDLE_EDGE
    high = vcm + IDLE_FROM
    return pwl([(0, high), (fall, high), (settle, vcm), (IDLE_STOP, vcm)])


# MEASUREMENTS

def greater(a, b):
    return f"({a} + {b} + abs({a} - {b})) / 2"


def delay_lines(segments, figure="rx.tpd_ps"):
    rate, start, stop, bit = segments[0]
    rise = start + PATTERN.index("1") * bit + EDGE / 2
    fall = rise + bit
    after = start + PATTERN.index("1", PATTERN.index("1") + 1) * bit
    lines = []
    for name, state, level, begin, end in [
        ("dqrise", "qstate", 1, rise, fall), ("dqnfall", "qnstate", 0, rise, fall),
        ("dqfall", "qstate", 0, fall, after), ("dqnrise", "qnstate", 1, fall, after),
    ]:
        hit = f"(time ge {begin:.6g}) * (time lt {end:.6g}) * ({state} eq {level})"
        lines.append(f"let {name} = vecmin({hit} * time + (1 - {hit})) - {begin:.6g}")
    lines.append("let tpd = 1e12 * vecmax(dqrise)")
    for name in ("dqnfall", "dqfall", "dqnrise"):
        lines.append(f"let tpd = (tpd + 1e12 * {name} + abs(tpd - 1e12 * {name})) / 2")
    lines.append(f'echo "{figure} = $&tpd"')
    return "\n".join(lines)


def overlap_lines(q, qn, vid, travel, source, half, turn, step=SWEEP_STEP, amplitude=AMPLITUDE):
    """The rx bench's slow-sweep measures on a uniform sweep, printed as rx figures with the count of
    points near either end where an output is wrong."""
    return "\n".join([
        *rx.overlap_lines(q, qn, vid, travel, source, f"{half:g}", turn, travel_step=step,
                                amplitude=amplitude, fine_span=None),
        "let wrongends = mean(wrong) * length(wrong)",
        'echo "rx.overlap_up_mv = $&overlap_up_mv"',
        'echo "rx.overlap_down_mv = $&overlap_down_mv"',
        'echo "rx.overlap_mv = $&overlap_mv"',
        'echo "rx.sweep_wrong_ends = $&wrongends"',
        'echo "rx.ivdd_peak_ua = $&ivdd_peak_ua"',
    ])


def idle_lines(start, vdd, approaches=APPROACHES):
    """Least Q and greatest QN of each approach over the settled window, and the larger idle supply."""
    lines = [f"let settled = time ge {start:.6g}"]
    supplies = []
    for name, (q, qn, source) in approaches.items():
        lines += [
            f"let q{name} = 1000 * vecmin(settled * {q} + (1 - settled) * {vdd:g})",
            f"let qn{name} = 1000 * vecmax(settled * {qn})",
            f"let i{name} = -1e6 * mean(settled * i({source})) / mean(settled)",
            f'echo "rx.idle_q_{name}_mv = $&q{name}"',
            f'echo "rx.idle_qn_{name}_mv = $&qn{name}"',
        ]
        supplies.append(f"i{name}")
    lines.append(f"let idle = {supplies[0]}")
    for supply in supplies[1:]:
        lines.append(f"let idle = {greater('idle', supply)}")
    lines.append('echo "rx.idle_ivdd_ua = $&idle"')
    return "\n".join(lines)


# REPLICA

def instances(text):
    """Instance lines with their continuation lines joined, split into words."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    rows = []
    for line in lines:
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 6:
            rows.append(words)
    return rows


def replica(text=None):
    """Pull-down against a fully-on restore pMOS, and the output inverter shorted on itself.

    The pull-down gate is driven to the level that GP or GN takes in the cell at the static point.
    """
    rows = instances(CELL.read_text() if text is None else text)

    def find(model, **nodes):
        position = {"drain": 1, "gate": 2}
        for words in rows:
            if words[5] == model and all(words[position[key]] == value for key, value in nodes.items()):
                return " ".join(words[6:])
        raise LookupError(f"no {model} with {nodes} in {CELL}")

    pull = find("sg13_lv_nmos", drain="RN", gate="GP")
    restore = find("sg13_lv_pmos", drain="RN", gate="RP")
    inverter_n = find("sg13_lv_nmos", drain="Q", gate="RN")
    inverter_p = find("sg13_lv_pmos", drain="Q", gate="RN")
    return "\n".join([
        f"XCPULL contest drive 0 0 sg13_lv_nmos {pull}",
        f"XCRESTORE contest 0 vdd vdd sg13_lv_pmos {restore}",
        f"XIPULL invmid invmid 0 0 sg13_lv_nmos {inverter_n}",
        f"XIRESTORE invmid invmid vdd vdd sg13_lv_pmos {inverter_p}",
        f"XAPULL pulld drive 0 0 sg13_lv_nmos {pull}",
        f"XARESTORE 0 0 restores vdd sg13_lv_pmos {restore}",
    ])


# LAYOUT WIRING

def wiring(outputs):
    # Internal nets are reached by their flattened names (xs.gp), which ngspice 45 accepts on a
    # top-level element. Q and QN are ports, so their wiring goes on the instance's own load node.
    lines = []
    for instance, (q, qn) in outputs.items():
        ports = {"Q": q, "QN": qn}
        for net, value in LAYOUT_WIRING_FF.items():
            node = ports.get(net, f"{instance.lower()}.{net.lower()}")
            lines.append(f"CW{instance[1:]}{net} {node} 0 {value:g}f")
    return "\n".join(lines)


# DECKS

def fill(template, values):
    text = template.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ValueError(f"unfilled placeholders in {template.name}: {left}")
    return text


def switching_deck(corner, vcm):
    ramp, windows = ramp_points()
    pattern, segments = pattern_points()
    return fill(SWITCHING_TEMPLATE, {
        "HEADER": spice.header(corner).rstrip(),
        "CELL": str(CELL),
        "VCM": f"{vcm:g}",
        "VDD": f"{corner.vdd:g}",
        "IREF": f"{IREF:g}",
        "IREF_HIGH": f"{IREF_HIGH:g}",
        "IREF_LOW": f"{IREF_LOW:g}",
        "SPAN": f"{SPAN:g}",
        "RAMP_P": differential(ramp, vcm, 1),
        "RAMP_N": differential(ramp, vcm, -1),
        "PATTERN_P": differential(pattern, vcm, 1),
        "PATTERN_N": differential(pattern, vcm, -1),
        "REPLICA": replica(),
        "WIRING": wiring(SWITCHING_OUTPUTS),
        "GAIN_HIGH": f"{vcm + 0.005:g}",
        "GAIN_LOW": f"{vcm - 0.005:g}",
        "GAIN_STEP": "0.02",
        "STATIC_HIGH": f"{vcm + AMPLITUDE / 2:g}",
        "STATIC_LOW": f"{vcm - AMPLITUDE / 2:g}",
        "STEP": "2p",
        "STOP": f"{STOP:g}",
        "MAXSTEP": "20p",
        "DELAY": delay_lines(segments),
        "DELAY_LOW": delay_lines(segments, "rx.tpd_bias_low_ps"),
        "RATE": "\n".join(rx.rate_lines(segments, "v(tq)", "v(tqn)", "half")),
        **{key: f"{value:.6g}" for key, value in windows.items()},
    })


def slow_deck(corner, vcm):
    turn = 2 * AMPLITUDE
    return fill(SLOW_TEMPLATE, {
        "HEADER": spice.header(corner).rstrip(),
        "CELL": str(CELL),
        "VCM": f"{vcm:g}",
        "IREF": f"{IREF:g}",
        "AMPLITUDE": f"{AMPLITUDE:g}",
        "TURN": f"{turn:g}",
        "TRAVEL_STOP": f"{2 * turn:g}",
        "SWEEP_STEP": f"{SWEEP_STEP:g}",
        "WIRING": wiring(SLOW_OUTPUTS),
        "OVERLAP": overlap_lines("v(cq)", "v(cqn)", "v(cinp) - v(cinn)", "v(travel)", "VDDC",
                                 corner.vdd / 2, turn),
    })


def idle_deck(corner, vcm):
    return fill(IDLE_TEMPLATE, {
        "HEADER": spice.header(corner).rstrip(),
        "CELL": str(CELL),
        "VCM": f"{vcm:g}",
        "IREF": f"{IREF:g}",
        "IDLE_FALL": idle_fall(vcm),
        "WIRING": wiring(IDLE_OUTPUTS),
        "STEP": "2p",
        "STOP": f"{IDLE_STOP:g}",
        "MAXSTEP": "20p",
        "IDLE": idle_lines(IDLE_STOP - IDLE_WINDOW, corner.vdd),
    })


# SWEEP

PARTS = {
    "switching": (switching_deck, SWITCHING_FIGURES),
    "slow": (slow_deck, SLOW_FIGURES),
    "idle": (idle_deck, IDLE_FIGURES),
}


def runs():
    """(corner, vcm, part) of every ngspice run, longest first. Below 1.0 V only the idle rows apply."""
    items = []
    for part in PARTS:
        for corner in CORNERS:
            for vcm in IDLE_COMMON_MODES if part == "idle" else COMMON_MODES:
                items.append((corner, vcm, part))
    return items


def run(folder, corner_name, vcm, part):
    deck, figures = PARTS[part]
    return spice.run(deck(spice.CORNERS[corner_name], vcm), folder, expected=figures)


def sweep(folder):
    """Figures of each corner and common mode. A void run leaves its figures to raise its error, so
    it fails only the tests that read them."""
    results = {}
    for (corner, vcm, _), figures in gather(run, runs(), folder).items():
        merged = results.get((corner, vcm), {})
        if isinstance(figures, Void) and not isinstance(merged, Void):
            merged = Void(figures.error)
            merged.update(results.get((corner, vcm), {}))
        merged.update(figures)
        results[corner, vcm] = merged
    return results


# TABLES

COLUMNS = [
    ("gain", "rx.gain", 5, ".2f"), ("vth+", "rx.vth_up_mv", 5, ".1f"), ("vth-", "rx.vth_down_mv", 5, ".1f"),
    ("tpd", "rx.tpd_ps", 4, ".0f"), ("tpd16", "rx.tpd_bias_low_ps", 5, ".0f"), ("rate", "rx.rate_mbps", 5, ".0f"),
    ("margin", "rx_hazards.ratio_margin_mv", 6, ".0f"), ("ivdd", "rx.ivdd_ua", 4, ".0f"),
    ("ivdd24", "rx.ivdd_bias_high_ua", 6, ".0f"), ("high", "rx.out_high_mv", 5, ".0f"),
    ("low", "rx.out_low_mv", 4, ".0f"), ("ovl+", "rx.overlap_up_mv", 4, ".1f"), ("ovl-", "rx.overlap_down_mv", 4, ".1f"),
    ("wrong", "rx.sweep_wrong_ends", 5, ".0f"), ("peak", "rx.ivdd_peak_ua", 4, ".0f"),
    ("q+", "rx.idle_q_plus_mv", 5, ".0f"), ("qn+", "rx.idle_qn_plus_mv", 4, ".0f"),
    ("q-", "rx.idle_q_minus_mv", 5, ".0f"), ("qn-", "rx.idle_qn_minus_mv", 4, ".0f"),
    ("idle", "rx.idle_ivdd_ua", 4, ".0f"),
]
CURRENT_COLUMNS = [
    ("drive+", "rx.drive_high_v", 6, ".3f"), ("drive-", "rx.drive_low_v", 6, ".3f"),
    ("restore", "rx.restore_ua", 7, ".1f"), ("on", "rx.pull_on_ua", 5, ".0f"), ("off", "rx.pull_off_ua", 8, ".2e"),
    ("restore/on", "rx.restore_over_on", 10, ".3f"), ("off/restore", "rx.off_over_restore", 11, ".2e"),
]


def table(results, columns=COLUMNS):
    lines = ["corner    VCM  " + " ".join(f"{title:>{width}s}" for title, _, width, _ in columns)]
    for corner, vcm in sorted(results, key=lambda key: (CORNERS.index(key[0]), key[1])):
        figures = results[corner, vcm]
        if not any(figure in figures for _, figure, _, _ in columns):
            continue
        cells = [format(figures[figure], f">{width}{spec}") if figure in figures else f"{'-':>{width}s}"
                 for _, figure, width, spec in columns]
        lines.append(f"{corner:8s} {vcm:4.2f}  " + " ".join(cells))
    return "\n".join(lines)


# CHECKS

def idle_failures(figures, vdd, with_supply):
    """Outputs of either approach off their rails, and the idle supply where the row holds it."""
    failures = []
    for approach in APPROACHES:
        q = figures[f"rx.idle_q_{approach}_mv"]
        qn = figures[f"rx.idle_qn_{approach}_mv"]
        if q < (1 - SWING_SHARE) * vdd * 1000:
            failures.append(f"Q {q:.0f} mV from {approach}")
        if qn > SWING_SHARE * vdd * 1000:
            failures.append(f"QN {qn:.0f} mV from {approach}")
    if with_supply and figures["rx.idle_ivdd_ua"] > IVDD_MAX_UA:
        failures.append(f"supply {figures['rx.idle_ivdd_ua']:.0f} uA")
    return failures


def complementary_failures(figures):
    failures = []
    if figures["rx.sweep_wrong_ends"] != 0:
        failures.append(f"{figures['rx.sweep_wrong_ends']:.0f} points near the ends with an output wrong")
    if figures["rx.overlap_mv"] > OVERLAP_MAX_MV:
        failures.append(f"overlap {figures['rx.overlap_mv']:.1f} mV")
    return failures


# TESTS

@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rx_sweep")
    outcome = sweep(folder)
    (folder / "sweep.txt").write_text(table(outcome) + "\n")
    (folder / "currents.txt").write_text(table(outcome, CURRENT_COLUMNS) + "\n")
    print("\n" + table(outcome))
    for key, figures in outcome.items():
        if isinstance(figures, Void):
            print(f"void run at {key}: {figures.error}")
    return outcome


@pytest.mark.parametrize("corner", CORNERS)
def test_threshold(results, corner):
    worst = {vcm: results[corner, vcm]["rx.vth_mv"] for vcm in COMMON_MODES}
    assert max(worst.values()) <= VTH_MAX_MV, worst


@pytest.mark.parametrize("corner", CORNERS)
def test_full_swing(results, corner):
    supply = spice.CORNERS[corner].vdd * 1000
    for vcm in COMMON_MODES:
        figures = results[corner, vcm]
        assert figures["rx.out_high_mv"] >= (1 - SWING_SHARE) * supply, (vcm, figures["rx.out_high_mv"])
        assert figures["rx.out_low_mv"] <= SWING_SHARE * supply, (vcm, figures["rx.out_low_mv"])


@pytest.mark.parametrize("corner", CORNERS)
def test_ratio_margin(results, corner):
    margins = {vcm: results[corner, vcm]["rx_hazards.ratio_margin_mv"] for vcm in COMMON_MODES}
    assert min(margins.values()) >= RATIO_MARGIN_MIN_MV, margins


@pytest.mark.parametrize("corner", CORNERS)
def test_idle_state(results, corner):
    vdd = spice.CORNERS[corner].vdd
    failures = {vcm: idle_failures(results[corner, vcm], vdd, corner in SUPPLY_CORNERS)
                for vcm in IDLE_COMMON_MODES}
    assert not any(failures.values()), failures


@pytest.mark.parametrize("corner", CORNERS)
def test_complementary(results, corner):
    failures = {vcm: complementary_failures(results[corner, vcm]) for vcm in COMMON_MODES}
    assert not any(failures.values()), failures


@pytest.mark.parametrize("corner", SUPPLY_CORNERS)
def test_supply_any_input(results, corner):
    peaks = {vcm: results[corner, vcm]["rx.ivdd_peak_ua"] for vcm in COMMON_MODES}
    assert max(peaks.values()) <= IVDD_MAX_UA, peaks


@pytest.mark.parametrize("corner", SUPPLY_CORNERS)
def test_supply(results, corner):
    for vcm in COMMON_MODES:
        figures = results[corner, vcm]
        assert figures["rx.ivdd_ua"] <= IVDD_MAX_UA, (vcm, figures["rx.ivdd_ua"])
        assert figures["rx.ivdd_bias_high_ua"] <= IVDD_MAX_UA, (vcm, figures["rx.ivdd_bias_high_ua"])


@pytest.mark.parametrize("corner", DATASHEET_CORNERS)
def test_low_bias_delay(results, corner):
    for vcm in COMMON_MODES:
        figures = results[corner, vcm]
        assert figures["rx.tpd_bias_low_ps"] <= TPD_MAX_PS, (vcm, figures["rx.tpd_bias_low_ps"])


@pytest.mark.parametrize("corner", DATASHEET_CORNERS)
def test_datasheet(results, corner):
    for vcm in COMMON_MODES:
        figures = results[corner, vcm]
        assert figures["rx.tpd_ps"] <= TPD_MAX_PS, (vcm, figures["rx.tpd_ps"])
        assert figures["rx.rate_mbps"] >= RATE_MIN_MBPS, (vcm, figures["rx.rate_mbps"])


if __name__ == "__main__":
    print(table(sweep()))


# SECOND OPINIONS ON THE SWEEP'S OWN FIGURES

KIT_NMOS_UA_PER_UM = 401  # kit notes, lv nMOS W 1 L 0.13 at Vgs = Vds = 1.2 V, tt
KIT_PMOS_UA_PER_UM = 211  # kit notes, lv pMOS W 1 L 0.13 at Vsg = Vsd = 1.2 V, tt


def width_um(drain, gate, model, text=None):
    for words in instances(CELL.read_text() if text is None else text):
        if words[5] == model and words[1] == drain and words[2] == gate:
            params = dict(word.split("=") for word in words[6:] if "=" in word)
            return float(params["w"].rstrip("u")) * int(params.get("m", 1))
    raise LookupError(f"no {model} from {drain} with gate {gate}")


def test_restore_and_pull_down_currents_match_the_kit_figures(results):
    figures = results["tt", 1.25]
    restore = width_um("RN", "RP", "sg13_lv_pmos") * KIT_PMOS_UA_PER_UM
    pull = width_um("RN", "GP", "sg13_lv_nmos") * KIT_NMOS_UA_PER_UM
    assert figures["rx.restore_ua"] == pytest.approx(restore, rel=0.10)
    # the kit figure is for W 1 um, and the 3.5 um pull-down gives some 10 % more per um
    assert figures["rx.pull_on_ua"] == pytest.approx(pull, rel=0.15)
    assert figures["rx.restore_over_on"] == pytest.approx(restore / pull, rel=0.20)


def test_gain_matches_a_small_signal_run(results, tmp_path):
    corner = spice.CORNERS["tt"]
    deck = "\n".join([
        "lvds_rx_1 preamplifier gain by ac analysis",
        spice.header(corner),
        f".include {CELL}",
        f"VDD vdd 0 {corner.vdd:g}",
        f"IREF vdd bias {IREF:g}",
        "XBIAS bias bias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1",
        "VP inp 0 dc 1.25 ac 0.5",
        "VN inn 0 dc 1.25 ac 0.5 180",
        "XS inp inn q qn bias vdd 0 lvds_rx_1",
        ".control",
        "ac lin 1 1k 1k",
        "let gain = mag(v(xs.outp) - v(xs.outn))",
        'echo "rx.ac_gain = $&gain"',
        ".endc",
        ".end",
    ])
    ac_gain = spice.run(deck, tmp_path / "gain", expected=["rx.ac_gain"])["rx.ac_gain"]
    assert results["tt", 1.25]["rx.gain"] == pytest.approx(ac_gain, rel=0.03)


# CHECKS AND MEASUREMENTS ON MADE-UP INPUTS

def test_replica_takes_the_cell_sizes():
    assert width_um("RN", "GP", "sg13_lv_nmos") == 3.5
    assert width_um("RN", "RP", "sg13_lv_pmos") == 1.5
    assert width_um("OUTN", "INP", "sg13_hv_nmos") == 40  # sizes on a continuation line
    lines = replica().splitlines()
    assert "XCPULL contest drive 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1" in lines
    assert "XCRESTORE contest 0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1" in lines
    assert "XIPULL invmid invmid 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1" in lines
    assert "XIRESTORE invmid invmid vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1" in lines


def test_replica_without_the_restore_fails():
    text = "\n".join(line for line in CELL.read_text().splitlines() if not line.startswith("XM10 "))
    with pytest.raises(LookupError, match="drain.*RN"):
        replica(text)
    with pytest.raises(LookupError):
        width_um("RN", "RP", "sg13_lv_pmos", text)


def idle_figures(**changes):
    figures = {
        "rx.idle_q_plus_mv": 1140, "rx.idle_qn_plus_mv": 60,
        "rx.idle_q_minus_mv": 1140, "rx.idle_qn_minus_mv": 60, "rx.idle_ivdd_ua": 300,
    }
    figures.update({f"rx.idle_{key}": value for key, value in changes.items()})
    return figures


def test_idle_check_at_its_limits():
    assert idle_failures(idle_figures(), 1.2, True) == []
    assert idle_failures(idle_figures(ivdd_ua=301), 1.2, False) == []
    for change in ["q_plus_mv", "q_minus_mv"]:
        assert idle_failures(idle_figures(**{change: 1139}), 1.2, False), change
    for change in ["qn_plus_mv", "qn_minus_mv"]:
        assert idle_failures(idle_figures(**{change: 61}), 1.2, False), change
    assert idle_failures(idle_figures(ivdd_ua=301), 1.2, True) == ["supply 301 uA"]


def test_idle_check_without_a_figure_fails():
    figures = idle_figures()
    del figures["rx.idle_qn_minus_mv"]
    with pytest.raises(KeyError):
        idle_failures(figures, 1.2, False)


def test_complementary_check_at_its_limit():
    figures = {"rx.overlap_mv": 1.0, "rx.sweep_wrong_ends": 0}
    assert complementary_failures(figures) == []
    assert complementary_failures({**figures, "rx.overlap_mv": 1.1}) == ["overlap 1.1 mV"]
    assert complementary_failures({**figures, "rx.sweep_wrong_ends": 1})
    with pytest.raises(KeyError):
        complementary_failures({"rx.overlap_mv": 0.0})


def probe(tmp_path, name, body, expected):
    deck = "\n".join([f"{name} probe", "VREF ref 0 1", "RREF ref 0 1k", *body, ".end"])
    return spice.run(deck, tmp_path / name, expected=expected)


def test_widest_run(tmp_path):
    cases = {
        "short.long": ("(position ge 3) * (position lt 6) + (position ge 10) * (position lt 21)", 1.1),
        "long.short": ("(position ge 3) * (position lt 14) + (position ge 20) * (position lt 23)", 1.1),
        "leading.run": ("(position lt 10) + (position ge 20) * (position lt 24)", 1.0),
        "trailing.run": ("(position ge 2) * (position lt 5) + (position ge 28)", 1.2),
        "no.run": ("position lt 0", 0.0),
        "all.run": ("position ge 0", 4.0),
    }
    body = [".control", "op", "let position = vector(40)"]
    for figure, (flags, _) in cases.items():
        body += [*rx.widest_run_lines(flags, "width", 0.1), f'echo "{figure} = $&width"']
    figures = probe(tmp_path, "widest", body + [".endc"], list(cases))
    assert figures == pytest.approx({figure: width for figure, (_, width) in cases.items()})


def sweep_probe(tmp_path, name, q_up, qn_up, q_down, qn_down):
    """Made-up receiver whose Q and QN switch at the given differential inputs, in V, each way."""
    def output(up, down):
        return f"1.2 * (upward * u(v(vid) - ({up:g})) + (1 - upward) * u(v(vid) - ({down:g})))"
    body = [
        "VTRAVEL travel 0 0",
        "BVID vid 0 v = 0.2 - abs(v(travel) - 0.4)",
        "BQ q 0 v = " + output(q_up, q_down).replace("upward", "u(0.40005 - v(travel))"),
        "BQN qn 0 v = 1.2 - " + output(qn_up, qn_down).replace("upward", "u(0.40005 - v(travel))"),
        "VSUPPLY supply 0 1.2",
        "BLOAD supply 0 i = 100u + 50u * u(v(vid) - 0.1)",
        ".control",
        "dc VTRAVEL 0 0.8 1e-4",
        overlap_lines("v(q)", "v(qn)", "v(vid)", "v(travel)", "VSUPPLY", 0.6, 0.4),
        ".endc",
    ]
    return probe(tmp_path, name, body, SLOW_FIGURES)


def test_overlap_takes_the_wider_direction(tmp_path):
    # Both low over 11 points going up, both high over 5 points coming down, then the other way.
    up_wide = sweep_probe(tmp_path, "up", 0.00005, -0.00105, -0.00045, 0.00005)
    down_wide = sweep_probe(tmp_path, "down", -0.00045, 0.00005, 0.00005, -0.00105)
    assert (up_wide["rx.overlap_up_mv"], up_wide["rx.overlap_down_mv"]) == pytest.approx((1.1, 0.5))
    assert (down_wide["rx.overlap_up_mv"], down_wide["rx.overlap_down_mv"]) == pytest.approx((0.5, 1.1))
    for figures in (up_wide, down_wide):
        assert figures["rx.overlap_mv"] == pytest.approx(1.1)
        assert figures["rx.sweep_wrong_ends"] == 0
        assert figures["rx.ivdd_peak_ua"] == pytest.approx(150)


def test_overlap_of_a_receiver_that_never_switches(tmp_path):
    figures = sweep_probe(tmp_path, "stuck", 1, 1, 1, 1)
    assert figures["rx.overlap_mv"] == 0
    assert figures["rx.sweep_wrong_ends"] > 0
    assert complementary_failures(figures)


def test_overlap_without_an_output_fails(tmp_path):
    body = ["VTRAVEL travel 0 0", "VSUPPLY supply 0 1.2", "RLOAD supply 0 10k", ".control", "dc VTRAVEL 0 0.8 0.01",
            overlap_lines("v(absent)", "v(travel)", "v(travel)", "v(travel)", "VSUPPLY", 0.6, 0.4), ".endc"]
    with pytest.raises(spice.SpiceError):
        probe(tmp_path, "absent", body, SLOW_FIGURES)


def idle_probe(tmp_path, name, plus_ua, minus_ua):
    body = [
        "VDDP vddp 0 1.2",
        f"IPLUS vddp 0 pwl(0 900u 70n 900u 71n {plus_ua}u)",
        "VDDN vddn 0 1.2",
        f"IMINUS vddn 0 {minus_ua}u",
        "VPQ pq 0 pwl(0 1.2 30n 1.2 31n 0.3 32n 1.2)",
        "VPQN pqn 0 pwl(0 0 30n 0 31n 0.9 32n 0)",
        "VNQ nq 0 pwl(0 1.2 90n 1.2 91n 1.0 92n 1.2)",
        "VNQN nqn 0 pwl(0 0 90n 0 91n 0.1 92n 0)",
        ".control",
        "tran 50p 100n",
        "linearize v(pq) v(pqn) v(nq) v(nqn) i(VDDP) i(VDDN)",
        idle_lines(80e-9, 1.2),
        ".endc",
    ]
    return probe(tmp_path, name, body, IDLE_FIGURES)


def test_idle_takes_the_settled_window_and_the_larger_supply(tmp_path):
    for name, plus_ua, minus_ua in [("plus", 150, 120), ("minus", 120, 150)]:
        figures = idle_probe(tmp_path, name, plus_ua, minus_ua)
        assert figures["rx.idle_q_plus_mv"] == pytest.approx(1200)
        assert figures["rx.idle_qn_plus_mv"] == pytest.approx(0, abs=1e-6)
        assert figures["rx.idle_q_minus_mv"] == pytest.approx(1000)
        assert figures["rx.idle_qn_minus_mv"] == pytest.approx(100)
        assert figures["rx.idle_ivdd_ua"] == pytest.approx(150)


def test_idle_without_an_output_fails(tmp_path):
    approaches = {**APPROACHES, "minus": ("v(absent)", "v(nqn)", "VDDN")}
    body = ["VDDP vddp 0 1.2", "VDDN vddn 0 1.2", "VPQ pq 0 1.2", "VPQN pqn 0 0", "VNQN nqn 0 0",
            ".control", "tran 50p 100n", idle_lines(80e-9, 1.2, approaches), ".endc"]
    with pytest.raises(spice.SpiceError):
        probe(tmp_path, "absent", body, IDLE_FIGURES)
