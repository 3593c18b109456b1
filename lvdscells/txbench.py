from itertools import combinations
from pathlib import Path

from lvdscells import benchgen
from lvdscells.schematic import read

ROOT = Path(__file__).resolve().parent.parent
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
TRACK_CAP = "100f"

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
STARTUP_STOP = 4e-6
STARTUP_VOD_BAND = 0.05  # of the final swing
STARTUP_VOS_BAND = 0.025  # volt

# NETLIST PIECES

def instance(name: str, nets: dict) -> str:
    return f"x{name} " + " ".join(nets[port] for port in PORTS) + " lvds_tx_1"


def supplies_and_bias() -> list:
    return [
        "* SUPPLIES, BIAS CELL AND ITS TRIM",
        "vvdd vdd 0 {vdd}",
        "vvddh vddh 0 {vddh}",
        "etrim0 trim0 0 vdd 0 {bit0}",
        "etrim1 trim1 0 vdd 0 {bit1}",
        "etrim2 trim2 0 vdd 0 {bit2}",
        "xbias trim0 trim1 trim2 bias vdd 0 lvds_bias_1",
        "ecopy copy 0 bias 0 1",
        "xcopy copy bias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1",
        f"ctrack bias 0 {TRACK_CAP}",
    ]


def trim_params() -> list:
    return [
        ".param code=0",
        ".param bit0={code - 2*floor(code/2)}",
        ".param bit1={floor(code/2) - 2*floor(code/4)}",
        ".param bit2={floor(code/4)}",
    ]


def powered(name: str, d: str, padp: str, padn: str, vddh: str = "vddh") -> str:
    return instance(name, {"D": d, "PADP": padp, "PADN": padn, "BIAS": "bias", "VDDH": vddh,
                           "VDD": "vdd", "VSS": "0"})


def termination(name: str, p: str, n: str, ct: str, vdd: str = "vdd") -> str:
    return f"xt{name} {p} {n} {ct} bias {vdd} 0 lvds_term_100"


def pattern_source(net: str = "d") -> tuple:
    points, segments = benchgen.pattern_points(0.5)
    wave = " ".join(f"{time:.6g} {{vdd*{level + 0.5:g}}}" for time, level in points)
    return f"v{net} {net} 0 pwl({wave})", segments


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
# One driver with its loads behind resistor switches, so every static case is an alter and an
# operating point. With each case as its own instance the deck held twenty drivers and a single
# operating point took 90 s.
ON = "1m"
OFF = "1e12"
SWITCHES = {
    "rsp": ("rp", "rpk"),  # channel, pad side of the package
    "rsn": ("rn", "rnk"),
    "rext": ("rp", "rn"),  # ideal load
    "rpv": ("rp", "0"),  # shorts
    "rnv": ("rn", "0"),
    "rph": ("rp", "vddh"),
    "rnh": ("rn", "vddh"),
    "rpn": ("rp", "rn"),
    "rhp": ("hold", "rp"),  # unpowered pads
    "rhn": ("hold", "rn"),
}
SHORT_SWITCHES = {
    "padp_vss": ("rpv", "v(rp)"),
    "padn_vss": ("rnv", "v(rn)"),
    "padp_vddh": ("rph", "(v(vddh) - v(rp))"),
    "padn_vddh": ("rnh", "(v(vddh) - v(rn))"),
    "pads": ("rpn", "(v(rp) - v(rn))"),
}
STRESS_SWITCHES = {
    "padp_vddh": ["rph"],
    "padn_vddh": ["rnh"],
    "padp_vss": ["rpv"],
    "padn_vss": ["rnv"],
    "open": [],
}
STRESS_STOP = 32e-9  # three edges of D at 400 Mb/s


def switch(name: str, on: bool, external_load=EXTERNAL_LOAD) -> str:
    value = f"{external_load:g}" if name == "rext" and on else (ON if on else OFF)
    return f"alter {name} {value}"


def case_lines(closed: list, channel: bool = True, external_load=EXTERNAL_LOAD) -> list:
    """Alters that close the named switches and open every other one; the channel stays on unless told."""
    lines = []
    for name in SWITCHES:
        on = name in closed or (channel and name in ("rsp", "rsn"))
        lines.append(switch(name, on, external_load))
    return lines


def tx_deck(cell=CELL, external_load=EXTERNAL_LOAD) -> str:
    pattern, segments = pattern_source()
    stop = segments[-1][2]
    outside = {"D": "d", "PADP": "rp", "PADN": "rn", "BIAS": "bias", "VDDH": "vddh", "VDD": "vdd", "VSS": "0"}
    lines = [
        "* lvds_tx_1 datasheet bench (generated by python -m lvdscells.benchgen; do not edit)",
        *trim_params(),
        "* The level shifters and the common-mode loop hold nodes whose only DC path is leakage, where",
        "* the operating point failed at ff and sf_cold. A 1 Tohm shunt on every node lets it converge",
        "* and moves no figure by more than picoamperes.",
        ".options rshunt=1e12",
        "",
        *supplies_and_bias(),
        "",
        "* DRIVER, D FROM THE RATE PATTERN; ITS DC VALUE SETS THE STATIC CASES",
        pattern.replace("vd d 0 pwl(", "vd d 0 dc 0 pwl("),
        "vhalf half 0 {vdd/2}",
        "edm dm 0 d half 1",
        "vivddh vddh vddh_dut 0",
        instance("dut", {**outside, "VDDH": "vddh_dut"}),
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
        *(f"{name} {a} {b} {ON if name in ('rsp', 'rsn') else OFF}" for name, (a, b) in SWITCHES.items()),
        "",
        ".control",
        *benchgen.trim_search_lines(),
        "",
        "alterparam code = $code",
        "reset",
        "op",
        "let iref_ua = -1e6 * i(ecopy)",
        "print iref_ua",
        "let supply = v(vdd)",
        'set vdd = "$&supply"',
        "let supply = v(vddh)",
        'set vddh = "$&supply"',
        "",
        "* LEVELS INTO lvds_term_100 AT THE FAR END, D HIGH AND LOW",
        "alter vd dc=$vdd",
        "op",
        "let vodh = v(rp) - v(rn)",
        "let vosh = (v(rp) + v(rn)) / 2",
        "let ivddh_ma = 1000 * i(vivddh)",
        'set vodh = "$&vodh"',
        'set vosh = "$&vosh"',
        "print ivddh_ma",
        "alter vd dc=0",
        "op",
        "let vodl = v(rp) - v(rn)",
        "let vosl = (v(rp) + v(rn)) / 2",
        "let ivddh_ma = 1000 * i(vivddh)",
        "print ivddh_ma",
        "let vodh = $vodh",
        "let vosh = $vosh",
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
        "",
        "* LEVELS INTO THE IDEAL LOAD",
        *case_lines(["rext"], channel=False, external_load=external_load),
        "alter vd dc=$vdd",
        "op",
        "let vod_ext_h_mv = 1000 * (v(rp) - v(rn))",
        "print vod_ext_h_mv",
        "let vod_ext_mv = abs(vod_ext_h_mv)",
        "print vod_ext_mv",
        "alter vd dc=0",
        "op",
        "let vod_ext_mv = 1000 * abs(v(rp) - v(rn))",
        "print vod_ext_mv",
        "",
        "* SHORTS, DRIVER ALONE, D HIGH AND LOW",
    ]
    for state, level in (("h", "$vdd"), ("l", "0")):
        lines.append(f"alter vd dc={level}")
        for case, (name, across) in SHORT_SWITCHES.items():
            lines += [
                *case_lines([name], channel=False),
                "op",
                f"let ishort_{state}_{case}_ma = 1000 * abs({across}) / {ON.replace('m', 'e-3')}",
                f"print ishort_{state}_{case}_ma",
                f"let ishort_ma = ishort_{state}_{case}_ma",
                "print ishort_ma",
            ]
    lines += [
        "",
        f"* COLD SPARE: VDD AND VDDH AT 0 V, ONE PAD HELD FROM 0 TO {PAD_HOLD_MAX:g} V, THE OTHER OPEN",
        "alter vd dc=0",
        "alter vvdd dc=0",
        "alter vvddh dc=0",
    ]
    for pad, name in (("padp", "rhp"), ("padn", "rhn")):
        lines += [
            *case_lines([name], channel=False),
            f"dc vhold 0 {PAD_HOLD_MAX:g} {PAD_HOLD_STEP:g}",
            f"let ioff_{pad}_ua = 1e6 * vecmax(abs(i(vhold)))",
            f"print ioff_{pad}_ua",
            f"let ioff_ua = ioff_{pad}_ua",
            "print ioff_ua",
        ]
    lines += [
        "alter vvdd dc=$vdd",
        "alter vvddh dc=$vddh",
        "",
        "* LARGEST VOLTAGE ACROSS AN LV DEVICE WHILE D TOGGLES, A PAD SHORTED OR BOTH OPEN",
    ]
    for case, closed in STRESS_SWITCHES.items():
        lines += [
            *case_lines(closed, channel=case != "open"),
            f"tran {STEP} {STRESS_STOP:g}",
            *stress_lines(case, outside, cell),
        ]
    lines += [
        "",
        *case_lines([]),
        *channel_lines(segments),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def channel_lines(segments) -> list:
    """Transient into the read-out channel: delay at the pads, then the rate from the far end."""
    stop = segments[-1][2]
    rate, start, end, bit = segments[0]
    one = start + benchgen.PATTERN.index("1") * bit
    ones_end = start + benchgen.PATTERN.index("11110") * bit + 4 * bit
    lines = [
        f"tran {STEP} {stop:.6g}",
        "let vodn = v(rp) - v(rn)",
        "let vodf = v(fp) - v(fn)",
        "",
        "* DELAY, D TO THE PADS' ZERO CROSSING ON THE FIRST ISOLATED BIT",
        f"meas tran drise when v(dm)=0 rise=1 td={one - bit / 2:.6g}",
        f"meas tran prise when vodn=0 rise=1 td={one - bit / 2:.6g}",
        f"meas tran dfall when v(dm)=0 fall=1 td={one:.6g}",
        f"meas tran pfall when vodn=0 fall=1 td={one:.6g}",
        "let tpd_ps = 1e12 * (prise - drise)",
        "print tpd_ps",
        "let tpd_ps = 1e12 * (pfall - dfall)",
        "print tpd_ps",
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
        one = start + benchgen.PATTERN.index("1") * bit
        zero = start + benchgen.PATTERN.index("101") * bit + bit
        lines += [
            f"meas tran peak{rate} max vodf from={one:.6g} to={one + bit + RATE_WINDOW:.6g}",
            f"meas tran dip{rate} min vodf from={zero:.6g} to={zero + bit + RATE_WINDOW:.6g}",
            f"let passed = (peak{rate} ge criterion) * (-dip{rate} ge criterion) * {rate}",
            "let rate_mbps = (rate_mbps + passed + abs(rate_mbps - passed)) / 2",
        ]
    return lines + ["print rate_mbps"]


def stress_lines(case: str, outside: dict, cell=CELL) -> list:
    lines = ["let lvmax = 0"]
    for a, b in lv_pairs(cell):
        lines += [
            f"let across = vecmax(abs({probe('dut', a, outside)} - {probe('dut', b, outside)}))",
            "let lvmax = (lvmax + across + abs(lvmax - across)) / 2",
        ]
    return lines + [f"let lv_{case}_mv = 1000 * lvmax", f"print lv_{case}_mv",
                    "let lv_vmax_mv = 1000 * lvmax", "print lv_vmax_mv"]


# COMMON-MODE LOOP BENCH

def tx_loop_deck() -> str:
    second = SECOND_RAMP
    lines = [
        "* lvds_tx_1 common-mode loop and start-up bench (generated by python -m lvdscells.benchgen; do not edit)",
        *trim_params(),
        f".param cct={CT_CAP}",
        ".options rshunt=1e12",
        "",
        *supplies_and_bias(),
        "",
        f"* COMMON-MODE STEP: {CM_STEP * 1e6:g} UA INTO CT, WITH THE STATED CT CAPACITANCE",
        powered("c", "vdd", "cp", "cn"),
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
        *benchgen.trim_search_lines(),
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
