import math
from itertools import combinations
from pathlib import Path

from ..schematic import read
from .common import (EDGE, PATTERN, SEGMENT_GAP, STARTUP_STOP, TRACK_CAP, pattern_points, title, trim_params,
                     trim_search_lines, unit)

ROOT = Path(__file__).resolve().parents[2]
CELL = ROOT / "cells" / "lvds_tx_1.spice"

PORTS = ["D", "PADP", "PADN", "BIAS", "VDDH", "VDD", "VSS"]
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

PAD_CAP = "0.5p"  # level rows
CHANNEL_PAD_CAP = "2p"  # pad and protection of the read-out channel
PACKAGE = "1n"
LINE_DELAY = "1n"
LINE_Z0 = 50  # each wire of the 100 ohm differential line
FAR_CAP = "2p"
EXTERNAL_LOAD = 100

RATE_SWING_SHARE = 0.8  # isolated bits against the static swing
RATE_SWING_FLOOR = 0.247  # and never under the standard's 247 mV
RATE_WINDOW = 2.5e-9  # after an isolated bit, for the far end to show it
SETTLED_SAMPLE = 1e-9  # after the last bit of a run, still ahead of the next edge at the far end
STEP = "20p"

PAD_HOLD_MAX = 2.4  # unpowered pads, cold spare
PAD_HOLD_STEP = 0.05

CT_CAP = "20p"  # largest capacitance on the termination's CT pin that the datasheet states
CM_STEP = 20e-6  # common-mode current step into CT
CM_STEP_ON = 0.2e-6
CM_STEP_OFF = 1.7e-6
LOOP_STOP = 3.2e-6
SUPPLY_RAMP = 100e-9
SECOND_RAMP = 1e-6  # start of the later supply's ramp
STARTUP_VOD_BAND = 0.05  # of the final swing
STARTUP_VOS_BAND = 0.025  # volt

# NETLIST PIECES

CONVERGENCE = [
    "* The level shifters and the common-mode loop hold nodes whose only DC path is leakage, where",
    "* the operating point failed at ff and sf_cold. A 1 Tohm shunt on every node lets it converge",
    "* and moves no figure by more than picoamperes.",
    ".options rshunt=1e12",
]

def nodeset(name: str, low: bool = False, more=None) -> str:
    """Starting guesses for the common-mode loop of instance x<name>, with low for the logic in its
    state with D low, and with more {net: value} for nets of a changed copy of the cell. Without them gmin and source stepping failed at ss_cold and sf_cold, and ngspice's
    transient fallback stopped in a state with the common mode near 0.9 V."""
    guesses = {"cms": "0.379*vddh", "a": "vddh-1.1", "am": "vddh-1.1", "top": "0.379*vddh+0.35",
               "bot": "0.379*vddh-0.3", "pt": "vddh-1.1", "pg": "vddh-1.2", "pr": "vddh-1.2",
               "casg": "1.35", "vcp": "1.35", "nref": "0.42", "trg": "0.45"}
    if low:
        guesses.update({"db": "vdd", "dd": "0", "l1a": "vddh", "l1b": "0", "l2a": "0", "l2b": "vddh",
                        "h1": "0", "h2": "vddh", "j1": "vddh", "j4": "vddh", "j2": "0", "j3": "0",
                        "g1": "0", "g4": "0", "g2": "vddh", "g3": "vddh"})
    guesses.update(more or {})
    return ".nodeset " + " ".join(f"v(x{name}.{net})={{{value}}}" for net, value in guesses.items())


def instance(name: str, nets: dict) -> str:
    return f"x{name} " + " ".join(nets[port] for port in PORTS) + " lvds_tx_1"


# The driver has a VDD source of its own, so that the trim search can run with the driver switched off.
# Its operating point has no bearing on the bias cell's, and with it powered the search's operating
# points at 1.2 V and 25 C needed ngspice's transient fallback.
QUIET = ["alter vvddh dc=0", "alter vdrv dc=0"]


def supplies_and_bias() -> list:
    return [
        "* SUPPLIES, BIAS CELL AND ITS TRIM",
        "vvdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "vvddh vddh 0 {vddh}",
        "etrim0 trim0 0 vdd 0 {bit0}",
        "etrim1 trim1 0 vdd 0 {bit1}",
        "etrim2 trim2 0 vdd 0 {bit2}",
        "xbias trim0 trim1 trim2 bias vdd 0 lvds_bias_1",
        "ecopy copy 0 bias 0 1",
        unit("copy", "copy"),
        f"ctrack bias 0 {TRACK_CAP}",
    ]


def powered(name: str, d: str, padp: str, padn: str, vddh: str = "vddh") -> str:
    return instance(name, {"D": d, "PADP": padp, "PADN": padn, "BIAS": "bias", "VDDH": vddh,
                           "VDD": "vdrv", "VSS": "0"})


def termination(name: str, p: str, n: str, ct: str, vdd: str = "vdd") -> str:
    return f"xt{name} {p} {n} {ct} bias {vdd} 0 lvds_term_100"


def lv_pairs(cell=CELL) -> list:
    """Net pairs across the terminals of every lv device of the driver, each pair once."""
    subckt = read(cell, "lvds_tx_1")
    pairs = []
    for device in subckt.devices.values():
        if device.model not in LV_MODELS:
            continue
        for a, b in combinations(device.nodes[:4], 2):
            pair = tuple(sorted((a, b)))
            if a != b and pair not in pairs:
                pairs.append(pair)
    if not pairs:
        raise ValueError(f"no lv device in {cell}")
    return pairs


def probe(prefix: str, net: str, nets: dict) -> str:
    outside = nets.get(net)
    if outside is not None:
        return "0" if outside == "0" else f"v({outside})"
    return f"v(x{prefix}.{net.lower()})"


# DATASHEET BENCH
# One driver with its loads behind switches that a case index selects. The static cases are one DC
# sweep of the index, so each starts from the solution of the one before. Separate operating points
# after alters failed at ss_cold and sf_cold, and ngspice's transient fallback then stopped in wrong
# states (a shorted pad carrying 0.05 mA). A transient starts from the first case and runs the rate
# pattern, then each stress case while D toggles.
ON = 100  # siemens
OFF = 1e-9
SWITCHES = {
    "sp": ("rp", "rpk"),  # channel, pad side of the package
    "sn": ("rn", "rnk"),
    "ext": ("rp", "rn"),  # ideal load
    "pv": ("rp", "0"),  # shorts
    "nv": ("rn", "0"),
    "ph": ("rp", "vddh"),
    "nh": ("rn", "vddh"),
    "pn": ("rp", "rn"),
    "hp": ("hold", "rp"),  # unpowered pads
    "hn": ("hold", "rn"),
}
CHANNEL = ["sp", "sn"]
SHORTS = {"padp_vss": "pv", "padn_vss": "nv", "padp_vddh": "ph", "padn_vddh": "nh", "pads": "pn"}
STRESS = {"padp_vddh": ["ph", *CHANNEL], "padn_vddh": ["nh", *CHANNEL], "padp_vss": ["pv", *CHANNEL],
          "padn_vss": ["nv", *CHANNEL], "open": []}
STRESS_WINDOW = 40e-9
STRESS_TOGGLE = 5e-9  # D toggles every 5 ns in the stress windows
MOVE = 5e-9  # the case index moves between cases in the transient over this time


def cases():
    """(name, D high, closed switches) of every case, static ones first, in the order of their index."""
    table = [("low", False, CHANNEL), ("high", True, CHANNEL), ("ext_high", True, ["ext"]),
             ("ext_low", False, ["ext"])]
    for state, high in (("h", True), ("l", False)):
        table += [(f"{state}_{case}", high, [switch]) for case, switch in SHORTS.items()]
    table += [("hold_padp", False, ["hp"]), ("hold_padn", False, ["hn"]), ("pattern", None, CHANNEL)]
    table += [(f"stress_{case}", None, closed) for case, closed in STRESS.items()]
    return table


def index_of(name):
    return [case[0] for case in cases()].index(name)


def table_function(values) -> str:
    """pwl of v(case) through each index's value, linear between neighbouring indices."""
    points = []
    for index, value in enumerate(values):
        points += [f"{index:g}", f"{value:g}"]
    return f"pwl(v(case), {', '.join(points)})"


def switch_lines(external_load=EXTERNAL_LOAD) -> list:
    """Conductances between their nets, interpolated on a log scale while the index moves, so that a
    switch closes over the whole move. A linear step stopped a transient with a timestep too small."""
    lines = []
    for name, (a, b) in SWITCHES.items():
        on = 1 / external_load if name == "ext" else ON
        values = [math.log10(on if name in closed else OFF) for _, _, closed in cases()]
        lines.append(f"bs{name} {a} {b} i = v({a}, {b}) * pow(10, {table_function(values)})")
    return lines


def d_line() -> str:
    """D from the table in the static cases and from the pattern in the transient ones."""
    first_pattern = index_of("pattern")
    levels = [1 if high else 0 for _, high, _ in cases()[:first_pattern]]
    return f"bd d 0 v = v(case) > {first_pattern - 0.5:g} ? v(dpat) : {{vdd}} * {table_function(levels)}"


def stress_windows(segments):
    start = segments[-1][2]
    return {case: (start + number * STRESS_WINDOW, start + (number + 1) * STRESS_WINDOW)
            for number, case in enumerate(STRESS)}


def transient_sources(segments):
    """The pattern with toggles through the stress windows, and the case index over time."""
    points, _ = pattern_points(0.5)
    windows = stress_windows(segments)
    last = points[-1][0]
    level = points[-1][1]
    end = max(stop for _, stop in windows.values())
    time = last + STRESS_TOGGLE
    while time < end:
        points += [(time, level), (time + EDGE, -level)]
        level = -level
        time += STRESS_TOGGLE
    wave = " ".join(f"{moment:.6g} {{vdd*{value + 0.5:g}}}" for moment, value in points)
    pattern = index_of("pattern")
    case_points = [(0, pattern)]
    for number, (case, (begin, stop)) in enumerate(windows.items()):
        previous = case_points[-1][1]
        case_points += [(begin, previous), (begin + MOVE, index_of(f"stress_{case}"))]
    case_wave = " ".join(f"{moment:.6g} {value}" for moment, value in case_points)
    return [f"vdpat dpat 0 pwl({wave})", f"vcase case 0 dc 0 pwl({case_wave})"], end


def tx_deck(cell=CELL, external_load=EXTERNAL_LOAD, until=None) -> str:
    """The datasheet bench. until="levels" stops after the levels into lvds_term_100 (mismatch samples),
    until="external" after those into the ideal load, until="shorts" after the short circuits."""
    _, segments = pattern_points(0.5)
    sources, stop = transient_sources(segments)
    outside = {"D": "d", "PADP": "rp", "PADN": "rn", "BIAS": "bias", "VDDH": "vddh", "VDD": "vdrv", "VSS": "0"}
    last_static = {"levels": "high", "external": "ext_low", "shorts": f"l_{list(SHORTS)[-1]}"}.get(until, "l_pads")
    lines = [
        title("lvds_tx_1 datasheet bench"),
        *trim_params(),
        *CONVERGENCE,
        "",
        *supplies_and_bias(),
        "",
        "* DRIVER; THE CASE INDEX SETS D AND THE SWITCHES",
        *sources,
        d_line(),
        "vhalf half 0 {vdd/2}",
        "edm dm 0 d half 1",
        "vivddh vddh vddh_dut 0",
        instance("dut", {**outside, "VDDH": "vddh_dut"}),
        nodeset("dut", low=True),
        "",
        "* READ-OUT CHANNEL: PAD AND PACKAGE, 1 NS LINE, lvds_term_100 AT THE FAR END",
        f"crp rp 0 {CHANNEL_PAD_CAP}",
        f"crn rn 0 {CHANNEL_PAD_CAP}",
        f"lrp rpk rpl {PACKAGE}",
        f"lrn rnk rnl {PACKAGE}",
        f"trp rpl 0 fp 0 z0={LINE_Z0} td={LINE_DELAY}",
        f"trn rnl 0 fn 0 z0={LINE_Z0} td={LINE_DELAY}",
        termination("r", "fp", "fn", "fct"),
        f"cfp fp 0 {FAR_CAP}",
        f"cfn fn 0 {FAR_CAP}",
        "",
        "* LOAD, SHORT AND HOLD SWITCHES",
        "vhold hold 0 0",
        *switch_lines(external_load),
        "",
        ".control",
        *trim_search_lines(QUIET),
        "",
        "alterparam code = $code",
        "reset",
        f"dc vcase 0 {index_of(last_static)} 1",
        "let iref_ua = -1e6 * i(ecopy)[0]",
        "print iref_ua",
        "",
        "* LEVELS INTO lvds_term_100 AT THE FAR END, D HIGH AND LOW",
    ]
    high, low = index_of("high"), index_of("low")
    lines += [
        f"let vodh = v(rp)[{high}] - v(rn)[{high}]",
        f"let vodl = v(rp)[{low}] - v(rn)[{low}]",
        f"let vosh = (v(rp)[{high}] + v(rn)[{high}]) / 2",
        f"let vosl = (v(rp)[{low}] + v(rn)[{low}]) / 2",
        f"let ivddh_ma = 1000 * i(vivddh)[{high}]",
        "print ivddh_ma",
        f"let ivddh_ma = 1000 * i(vivddh)[{low}]",
        "print ivddh_ma",
        "let vod_h_mv = 1000 * vodh",
        "let vod_l_mv = 1000 * vodl",
        "print vod_h_mv",
        "print vod_l_mv",
        "let vod_mv = abs(vod_h_mv)",
        "print vod_mv",
        "let vod_mv = abs(vod_l_mv)",
        "print vod_mv",
        "let vos_mv = 1000 * vosh",
        "print vos_mv",
        "let vos_mv = 1000 * vosl",
        "print vos_mv",
        "let dvod_mv = 1000 * abs(abs(vodh) - abs(vodl))",
        "print dvod_mv",
        "let dvos_mv = 1000 * abs(vosh - vosl)",
        "print dvos_mv",
    ]
    if until == "levels":
        return "\n".join(lines + [".endc", ".end"]) + "\n"
    ext_high, ext_low = index_of("ext_high"), index_of("ext_low")
    lines += [
        "",
        "* LEVELS INTO THE IDEAL LOAD",
        f"let vod_ext_h_mv = 1000 * (v(rp)[{ext_high}] - v(rn)[{ext_high}])",
        "print vod_ext_h_mv",
        "let vod_ext_mv = abs(vod_ext_h_mv)",
        "print vod_ext_mv",
        f"let vod_ext_mv = 1000 * abs(v(rp)[{ext_low}] - v(rn)[{ext_low}])",
        "print vod_ext_mv",
    ]
    if until == "external":
        return "\n".join(lines + [".endc", ".end"]) + "\n"
    lines += ["", "* SHORTS, DRIVER ALONE, D HIGH AND LOW"]
    for state in ("h", "l"):
        for case, name in SHORTS.items():
            a, b = (f"v({node})" if node != "0" else "0" for node in SWITCHES[name])
            index = index_of(f"{state}_{case}")
            lines += [
                f"let across = {a} - {b}",
                f"let ishort_{state}_{case}_ma = 1000 * abs(across[{index}]) * {ON:g}",
                f"print ishort_{state}_{case}_ma",
                f"let ishort_ma = ishort_{state}_{case}_ma",
                "print ishort_ma",
            ]
    if until == "shorts":
        return "\n".join(lines + [".endc", ".end"]) + "\n"
    lines += [
        "",
        f"* COLD SPARE: VDD AND VDDH AT 0 V, ONE PAD HELD FROM 0 TO {PAD_HOLD_MAX:g} V, THE OTHER OPEN",
        "alter vvdd dc=0",
        "alter vdrv dc=0",
        "alter vvddh dc=0",
    ]
    for pad in ("padp", "padn"):
        lines += [
            f"alter vcase dc={index_of('hold_' + pad)}",
            f"dc vhold 0 {PAD_HOLD_MAX:g} {PAD_HOLD_STEP:g}",
            f"let ioff_{pad}_ua = 1e6 * vecmax(abs(i(vhold)))",
            f"print ioff_{pad}_ua",
            f"let ioff_ua = ioff_{pad}_ua",
            "print ioff_ua",
        ]
    lines += [
        "",
        "* RATE PATTERN, THEN A PAD SHORTED OR BOTH OPEN WHILE D TOGGLES",
        "* A reset first: ngspice 45 reads freed memory in a transient that follows another analysis of a",
        "* deck with a lossless line unless the circuit is loaded afresh.",
        "alterparam code = $code",
        "reset",
        f"alter vcase dc={index_of('pattern')}",
        *channel_lines(segments, stop),
        "",
        "* LARGEST VOLTAGE ACROSS AN LV DEVICE IN EACH STRESS WINDOW",
    ]
    # Each window is read once the case index has finished its move, so the short of the case before is
    # open again.
    for case, (begin, end) in stress_windows(segments).items():
        lines += stress_lines(case, begin + MOVE, end, outside, cell)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def channel_lines(segments, stop) -> list:
    """Transient into the read-out channel: delay at the pads, then the rate from the far end. The
    delay is searched within the pattern only, since the stress windows after it cross zero too."""
    pattern_end = segments[-1][2]
    busy = next((start, end - SEGMENT_GAP) for rate, start, end, _ in segments if rate == 800)
    rate, start, end, bit = segments[0]
    one = start + PATTERN.index("1") * bit
    ones_end = start + PATTERN.index("11110") * bit + 4 * bit
    lines = [
        f"tran {STEP} {stop:.6g}",
        "let reached = time[length(time) - 1]",
        f"if reached < {stop * 0.999:.6g}",
        "  echo Error: the transient stopped before its end",
        "  quit 1",
        "end",
        "let vodn = v(rp) - v(rn)",
        "let vodf = v(fp) - v(fn)",
        "",
        "* DELAY, D TO THE PADS' ZERO CROSSING ON THE FIRST ISOLATED BIT",
        f"meas tran drise when v(dm)=0 rise=1 td={one - bit / 2:.6g} to={pattern_end:.6g}",
        f"meas tran prise when vodn=0 rise=1 td={one - bit / 2:.6g} to={pattern_end:.6g}",
        f"meas tran dfall when v(dm)=0 fall=1 td={one:.6g} to={pattern_end:.6g}",
        f"meas tran pfall when vodn=0 fall=1 td={one:.6g} to={pattern_end:.6g}",
        "let tpd_ps = 1e12 * (prise - drise)",
        "print tpd_ps",
        "let tpd_ps = 1e12 * (pfall - dfall)",
        "print tpd_ps",
        "",
        "* VDDH CURRENT WHILE D RUNS THE PATTERN AT 800 MB/S, GATE CHARGE INCLUDED (REVIEW R3-2)",
        f"meas tran ivddh_running avg i(vivddh) from={busy[0]:.6g} to={busy[1]:.6g}",
        "let ivddh_800_ma = 1000 * ivddh_running",
        "print ivddh_800_ma",
        "",
        "* RATE: ISOLATED BITS AT THE FAR END AGAINST THE SETTLED SWING OF THE FIRST SEGMENT",
        f"meas tran settled_low find vodf at={one:.6g}",
        f"meas tran settled_high find vodf at={ones_end + SETTLED_SAMPLE:.6g}",
        "let swing = (abs(settled_low) + abs(settled_high) - abs(abs(settled_low) - abs(settled_high))) / 2",
        f"let criterion = ({RATE_SWING_SHARE:g} * swing + {RATE_SWING_FLOOR:g}"
        f" + abs({RATE_SWING_SHARE:g} * swing - {RATE_SWING_FLOOR:g})) / 2",
        "let swing_mv = 1000 * swing",
        "print swing_mv",
        "let rate_mbps = 0",
    ]
    for rate, start, end, bit in segments:
        one = start + PATTERN.index("1") * bit
        zero = start + PATTERN.index("101") * bit + bit
        lines += [
            f"meas tran peak{rate} max vodf from={one:.6g} to={one + bit + RATE_WINDOW:.6g}",
            f"meas tran dip{rate} min vodf from={zero:.6g} to={zero + bit + RATE_WINDOW:.6g}",
            f"let passed = (peak{rate} ge criterion) * (-dip{rate} ge criterion) * {rate}",
            "let rate_mbps = (rate_mbps + passed + abs(rate_mbps - passed)) / 2",
        ]
    return lines + ["print rate_mbps"]


def stress_lines(case: str, begin: float, end: float, outside: dict, cell=CELL) -> list:
    lines = [f"let inside = (time ge {begin:.6g}) * (time le {end:.6g})", "let lvmax = 0"]
    for a, b in lv_pairs(cell):
        lines += [
            f"let across = vecmax(inside * abs({probe('dut', a, outside)} - {probe('dut', b, outside)}))",
            "let lvmax = (lvmax + across + abs(lvmax - across)) / 2",
        ]
    return lines + [f"let lv_{case}_mv = 1000 * lvmax", f"print lv_{case}_mv",
                    "let lv_vmax_mv = 1000 * lvmax", "print lv_vmax_mv"]


# COMMON-MODE LOOP BENCH

def tx_loop_deck() -> str:
    second = SECOND_RAMP
    lines = [
        title("lvds_tx_1 common-mode loop and start-up bench"),
        *trim_params(),
        f".param cct={CT_CAP}",
        *CONVERGENCE,
        "",
        *supplies_and_bias(),
        "",
        f"* COMMON-MODE STEP: {CM_STEP * 1e6:g} UA INTO CT, WITH THE STATED CT CAPACITANCE",
        powered("c", "vdd", "cp", "cn"),
        nodeset("c"),
        termination("c", "cp", "cn", "cct"),
        f"ccp cp 0 {PAD_CAP}",
        f"ccn cn 0 {PAD_CAP}",
        "cct cct 0 {cct}",
        f"icm vddh cct pwl(0 0 {CM_STEP_ON:g} 0 {CM_STEP_ON + 1e-9:g} {CM_STEP:g}"
        f" {CM_STEP_OFF:g} {CM_STEP:g} {CM_STEP_OFF + 1e-9:g} 0)",
        "",
        "* START-UP, VDDH FIRST (1) AND VDD FIRST (2), EACH WITH ITS OWN BIAS CELL",
    ]
    for order, (first, later) in ((1, ("vddh", "vdd")), (2, ("vdd", "vddh"))):
        values = {"vddh": "{vddh}", "vdd": "{vdd}"}
        lines += [
            f"v{first}{order} {first}{order} 0 dc 0 pwl(0 0 {SUPPLY_RAMP:g} {values[first]})",
            f"v{later}{order} {later}{order} 0 dc 0 pwl(0 0 {second:g} 0 {second + SUPPLY_RAMP:g} {values[later]})",
            f"eu{order}t0 u{order}t0 0 vdd{order} 0 {{bit0}}",
            f"eu{order}t1 u{order}t1 0 vdd{order} 0 {{bit1}}",
            f"eu{order}t2 u{order}t2 0 vdd{order} 0 {{bit2}}",
            f"xbias{order} u{order}t0 u{order}t1 u{order}t2 bias{order} vdd{order} 0 lvds_bias_1",
            f"cbias{order} bias{order} 0 {TRACK_CAP}",
            instance(f"u{order}", {"D": f"vdd{order}", "PADP": f"u{order}p", "PADN": f"u{order}n",
                                   "BIAS": f"bias{order}", "VDDH": f"vddh{order}", "VDD": f"vdd{order}",
                                   "VSS": "0"}),
            f"xtu{order} u{order}p u{order}n u{order}ct bias{order} vdd{order} 0 lvds_term_100",
            f"cu{order}p u{order}p 0 {PAD_CAP}",
            f"cu{order}n u{order}n 0 {PAD_CAP}",
        ]
    lines += [
        "",
        ".control",
        *trim_search_lines(QUIET),
        "",
        "alterparam code = $code",
        "reset",
        f"tran 1n {STARTUP_STOP:g}",
        "",
        "* OVERSHOOT AFTER EACH STEP, PAST THE SETTLED LEVEL, AS A SHARE OF THE PEAK EXCURSION",
        "let vos = (v(cp) + v(cn)) / 2",
    ]
    lines += overshoot_lines()
    lines += [
        "",
        f"* START-UP: LAST TIME VOD IS OUTSIDE {STARTUP_VOD_BAND * 100:g} % OR VOS OUTSIDE {STARTUP_VOS_BAND * 1e3:g} MV"
        " OF THE FINAL LEVELS",
    ]
    for order in (1, 2):
        lines += [
            f"let vodu = v(u{order}p) - v(u{order}n)",
            f"let vosu = (v(u{order}p) + v(u{order}n)) / 2",
            f"meas tran vodend find vodu at={STARTUP_STOP:g}",
            f"meas tran vosend find vosu at={STARTUP_STOP:g}",
            f"let settle = (abs(vodu - vodend) / ({STARTUP_VOD_BAND:g} * abs(vodend))"
            f" + abs(vosu - vosend) / {STARTUP_VOS_BAND:g}"
            f" + abs(abs(vodu - vodend) / ({STARTUP_VOD_BAND:g} * abs(vodend)) - abs(vosu - vosend) / {STARTUP_VOS_BAND:g})) / 2",
            f"meas tran settled when settle=1 cross=last",
            f"meas tran settle_end find settle at={STARTUP_STOP - 0.1e-6:g}",
            "if settle_end > 1",
            f"  echo Error: start-up order {order} has not settled at the end of the run",
            "  quit 1",
            "end",
            f"let startup_ns = 1e9 * (settled - {second:g})",
            "print startup_ns",
            "let startup_vod_mv = 1000 * vodend",
            "print startup_vod_mv",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def overshoot_lines() -> list:
    lines = []
    for name, begin, end, sign in (("up", CM_STEP_ON, CM_STEP_OFF, 1), ("down", CM_STEP_OFF, LOOP_STOP, -1)):
        peak, back = ("max", "min") if sign > 0 else ("min", "max")
        lines += [
            f"meas tran {name}_end find vos at={end:g}",
            f"meas tran {name}_peak {peak} vos from={begin:g} to={end:g}",
            f"meas tran {name}_peak_at {peak}_at vos from={begin:g} to={end:g}",
            f'set after = "$&{name}_peak_at"',
            f"meas tran {name}_back {back} vos from=$after to={end:g}",
            f"let past = {sign} * ({name}_end - {name}_back)",
            f"let cm_overshoot_pct = 100 * (past + abs(past)) / 2 / ({sign} * ({name}_peak - {name}_end))",
            "print cm_overshoot_pct",
            f"let cm_excursion_mv = 1000 * {sign} * ({name}_peak - {name}_end)",
            "print cm_excursion_mv",
        ]
    return lines
