import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lvdscells import benchgen, spice

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "lvds_rx_1.spice"
TEMPLATE = ROOT / "tests" / "cases" / "rx_schematic_sweep.sp"
RUNS = ROOT / "build" / "helpers" / "rx3"

CORNERS = ["tt", "ss", "sf", "fs", "ss_cold", "sf_cold"]
DATASHEET_CORNERS = ["tt", "ss"]
COMMON_MODES = [1.0, 1.25, 1.5]
WORKERS = max(1, min(6, (os.cpu_count() or 2) - 2))  # one ngspice a worker, two cores left over

AMPLITUDE = 0.2  # differential input of the static, delay and rate points
SPAN = 0.1  # threshold ramp, so 100 mV is the figure of a point that never switches
RAMP = 100e-9
EDGE = 100e-12
PATTERN = benchgen.PATTERN
RATES = benchgen.RATES_MBPS
GAP = benchgen.GAP
STOP = 215e-9

VTH_MAX_MV = 50
IVDD_MAX_UA = 300
TPD_MAX_PS = 600
RATE_MIN_MBPS = 800
RATIO_MARGIN_MIN_MV = 100
SWING_SHARE = 0.05  # outputs within 5 % of a rail
IREF = 20e-6
IREF_HIGH = 24e-6  # top of the bias_current row
IREF_LOW = 16e-6  # bottom of the bias_current row
IDLE_EDGE = (5e-9, 6e-9)  # input falls from +200 mV to equal levels
IDLE_WINDOW = 20e-9  # idle supply is averaged over the end of the transient
OUTPUTS = {
    "XS": ("sq", "sqn"), "XR": ("rq", "rqn"), "XT": ("tq", "tqn"),
    "XL": ("lq", "lqn"), "XI": ("iq", "iqn"),
}  # Q and QN of each instance

# Wiring capacitance of the extracted row cell, summed per net in fF, coupling counted as if
# grounded. Values are from signoff's extraction of the 62.4 um layout with Metal3 tracks at 0.9 um.
LAYOUT_WIRING_FF = {
    "OUTP": 7.9,
    "OUTN": 7.5,
    "TAIL": 11.3,
    "STEER": 3.4,
    "MP": 4.3,
    "MN": 4.2,
    "GP": 4.1,
    "GN": 4.2,
    "SP": 4.2,
    "SN": 3.9,
    "RN": 4.7,
    "RP": 5.4,
    "Q": 1.6,
    "QN": 1.6,
}

FIGURES = [
    "rx.gain", "rx.drive_mid_v", "rx.drive_high_v", "rx.drive_low_v",
    "rx.ivdd_ua", "rx.ivdd_bias_high_ua", "rx.out_high_mv", "rx.out_low_mv",
    "rx_hazards.ratio_margin_mv", "rx.restore_ua", "rx.pull_on_ua", "rx.pull_off_ua",
    "rx.restore_over_on", "rx.off_over_restore",
    "rx.vth_up_mv", "rx.vth_down_mv", "rx.vth_mv", "rx.tpd_ps", "rx.tpd_bias_low_ps", "rx.rate_mbps",
    "rx.idle_ivdd_ua", "rx.idle_q_mv", "rx.idle_qn_mv",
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
    points, segments = benchgen.pattern_points(AMPLITUDE, EDGE)
    return points + [(STOP, -AMPLITUDE)], segments


def differential(points, vcm, sign):
    return pwl([(time, vcm + sign * value / 2) for time, value in points])


def idle_points(vcm, sign):
    fall, settle = IDLE_EDGE
    high = vcm + sign * AMPLITUDE / 2
    return pwl([(0, high), (fall, high), (settle, vcm), (STOP, vcm)])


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


# REPLICA

def instances(text):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 6:
            rows.append(words)
    return rows


def replica():
    """Pull-down against a fully-on restore pMOS, and the output inverter shorted on itself.

    The pull-down gate is driven to the level that GP or GN takes in the cell at the static point.
    """
    rows = instances(CELL.read_text())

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

def wiring():
    # Internal nets are reached by their flattened names (xs.gp), which ngspice 45 accepts on a
    # top-level element. Q and QN are ports, so their wiring goes on the instance's own load node.
    lines = []
    for instance, (q, qn) in OUTPUTS.items():
        ports = {"Q": q, "QN": qn}
        for net, value in LAYOUT_WIRING_FF.items():
            node = ports.get(net, f"{instance.lower()}.{net.lower()}")
            lines.append(f"CW{instance[1:]}{net} {node} 0 {value:g}f")
    return "\n".join(lines)


# DECK

def deck(corner, vcm):
    ramp, windows = ramp_points()
    pattern, segments = pattern_points()
    step = 2e-12
    values = {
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
        "IDLE_P": idle_points(vcm, 1),
        "IDLE_N": idle_points(vcm, -1),
        "IDLE_START": f"{STOP - IDLE_WINDOW:g}",
        "REPLICA": replica(),
        "WIRING": wiring(),
        "GAIN_HIGH": f"{vcm + 0.005:g}",
        "GAIN_LOW": f"{vcm - 0.005:g}",
        "GAIN_STEP": "0.02",
        "STATIC_HIGH": f"{vcm + AMPLITUDE / 2:g}",
        "STATIC_LOW": f"{vcm - AMPLITUDE / 2:g}",
        "STEP": f"{step:g}",
        "STOP": f"{STOP:g}",
        "MAXSTEP": "20p",
        "DELAY": delay_lines(segments),
        "DELAY_LOW": delay_lines(segments, "rx.tpd_bias_low_ps"),
        "RATE": "\n".join(benchgen.rate_lines(segments, "v(tq)", "v(tqn)", "half")),
        **{key: f"{value:.6g}" for key, value in windows.items()},
    }
    text = TEMPLATE.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ValueError(f"unfilled placeholders in the sweep deck: {left}")
    return text


def point(corner_name, vcm):
    corner = spice.ALL_CORNERS[corner_name]
    folder = RUNS / f"{corner_name}_vcm{vcm:g}"
    return spice.run(deck(corner, vcm), folder, expected=FIGURES)


def sweep():
    points = [(corner, vcm) for corner in CORNERS for vcm in COMMON_MODES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda item: point(*item), points))
    return dict(zip(points, results))


def table(results):
    lines = ["corner   VCM   gain  vth+  vth-  tpd  tpd16  rate  margin  ivdd  ivdd24  high   low  idle  idleq  idleqn"]
    for (corner, vcm), figures in results.items():
        lines.append(
            f"{corner:8s} {vcm:4.2f} {figures['rx.gain']:5.2f} {figures['rx.vth_up_mv']:5.1f} "
            f"{figures['rx.vth_down_mv']:5.1f} {figures['rx.tpd_ps']:4.0f} {figures['rx.tpd_bias_low_ps']:6.0f} "
            f"{figures['rx.rate_mbps']:5.0f} "
            f"{figures['rx_hazards.ratio_margin_mv']:6.0f} {figures['rx.ivdd_ua']:5.0f} "
            f"{figures['rx.ivdd_bias_high_ua']:7.0f} "
            f"{figures['rx.out_high_mv']:5.0f} {figures['rx.out_low_mv']:5.0f} "
            f"{figures['rx.idle_ivdd_ua']:5.0f} {figures['rx.idle_q_mv']:6.0f} {figures['rx.idle_qn_mv']:7.0f}"
        )
    return "\n".join(lines)


def currents(results):
    lines = ["corner   VCM   drive+  drive-  restore  on     off     restore/on  off/restore"]
    for (corner, vcm), figures in results.items():
        lines.append(
            f"{corner:8s} {vcm:4.2f} {figures['rx.drive_high_v']:6.3f} {figures['rx.drive_low_v']:7.3f} "
            f"{figures['rx.restore_ua']:8.1f} {figures['rx.pull_on_ua']:6.0f} {figures['rx.pull_off_ua']:7.3f} "
            f"{figures['rx.restore_over_on']:11.3f} {figures['rx.off_over_restore']:12.2e}"
        )
    return "\n".join(lines)


# TESTS

@pytest.fixture(scope="module")
def results():
    outcome = sweep()
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "sweep.txt").write_text(table(outcome) + "\n")
    (RUNS / "currents.txt").write_text(currents(outcome) + "\n")
    print("\n" + table(outcome))
    return outcome


@pytest.mark.parametrize("corner", CORNERS)
def test_threshold(results, corner):
    worst = {vcm: results[corner, vcm]["rx.vth_mv"] for vcm in COMMON_MODES}
    assert max(worst.values()) <= VTH_MAX_MV, worst


@pytest.mark.parametrize("corner", CORNERS)
def test_full_swing(results, corner):
    supply = spice.ALL_CORNERS[corner].vdd * 1000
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
    supply = spice.ALL_CORNERS[corner].vdd * 1000
    for vcm in COMMON_MODES:
        figures = results[corner, vcm]
        assert figures["rx.idle_q_mv"] >= (1 - SWING_SHARE) * supply, (vcm, figures["rx.idle_q_mv"])
        assert figures["rx.idle_qn_mv"] <= SWING_SHARE * supply, (vcm, figures["rx.idle_qn_mv"])
        if corner in DATASHEET_CORNERS:
            assert figures["rx.idle_ivdd_ua"] <= IVDD_MAX_UA, (vcm, figures["rx.idle_ivdd_ua"])


@pytest.mark.parametrize("corner", DATASHEET_CORNERS)
def test_low_bias_delay(results, corner):
    for vcm in COMMON_MODES:
        figures = results[corner, vcm]
        assert figures["rx.tpd_bias_low_ps"] <= TPD_MAX_PS, (vcm, figures["rx.tpd_bias_low_ps"])


@pytest.mark.parametrize("corner", DATASHEET_CORNERS)
def test_datasheet(results, corner):
    for vcm in COMMON_MODES:
        figures = results[corner, vcm]
        assert figures["rx.ivdd_ua"] <= IVDD_MAX_UA, (vcm, figures["rx.ivdd_ua"])
        assert figures["rx.ivdd_bias_high_ua"] <= IVDD_MAX_UA, (vcm, figures["rx.ivdd_bias_high_ua"])
        assert figures["rx.tpd_ps"] <= TPD_MAX_PS, (vcm, figures["rx.tpd_ps"])
        assert figures["rx.rate_mbps"] >= RATE_MIN_MBPS, (vcm, figures["rx.rate_mbps"])


if __name__ == "__main__":
    print(table(sweep()))


# SECOND OPINIONS ON THE SWEEP'S OWN FIGURES

KIT_NMOS_UA_PER_UM = 401  # kit notes, lv nMOS W 1 L 0.13 at Vgs = Vds = 1.2 V, tt
KIT_PMOS_UA_PER_UM = 211  # kit notes, lv pMOS W 1 L 0.13 at Vsg = Vsd = 1.2 V, tt


def width_um(drain, gate, model):
    for words in instances(CELL.read_text()):
        if words[5] == model and words[1] == drain and words[2] == gate:
            params = dict(word.split("=") for word in words[6:] if "=" in word)
            return float(params["w"].rstrip("u")) * int(params.get("m", 1))
    raise LookupError(f"no {model} from {drain} with gate {gate}")


def test_restore_and_pull_down_currents_match_the_kit_figures(results):
    figures = results["tt", 1.25]
    restore = width_um("RN", "RP", "sg13_lv_pmos") * KIT_PMOS_UA_PER_UM
    pull = width_um("RN", "GP", "sg13_lv_nmos") * KIT_NMOS_UA_PER_UM
    assert figures["rx.restore_ua"] == pytest.approx(restore, rel=0.10)
    # the drive level sits a few tens of mV under VDD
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
