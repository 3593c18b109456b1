from .common import STARTUP_STOP, TRACK_CAP, title, trim_params, trim_search_lines, unit

ROW_UNITS = 199  # far more than a row of today's cells puts on the track (11 in lvds_rx_1, one in lvds_tx_1)
VDD_RAMP = 100e-9
STARTUP_BAND = 0.05


def bias_deck() -> str:
    """The bias bench: the tester's trim search at 1.2 V and 25 C, then the unit current, supply and start-up."""
    lines = [
        title("lvds_bias_1 datasheet bench"),
        *trim_params(),
        "",
        "* SUPPLY AND TRIM INPUTS",
        "* The DC value feeds the operating points, and the transient starts from 0 V on the ramp.",
        f"vvdd vdd 0 dc {{vdd}} pwl(0 0 {VDD_RAMP:g} {{vdd}})",
        "etrim0 trim0 0 vdd 0 {bit0}",
        "etrim1 trim1 0 vdd 0 {bit1}",
        "etrim2 trim2 0 vdd 0 {bit2}",
        "xdut trim0 trim1 trim2 bias vdd 0 lvds_bias_1",
        "",
        "* UNIT COPY AT THE DIODE'S OWN DRAIN VOLTAGE, AND THE ROW'S LOAD",
        "ecopy copy 0 bias 0 1",
        unit("copy", "copy"),
        "erow row 0 vdd 0 0.5",
        unit("row", "row", count=ROW_UNITS),
        f"ctrack bias 0 {TRACK_CAP}",
        "",
        ".control",
        *trim_search_lines(),
        "",
        "* UNIT CURRENT AND SUPPLY AT THE CORNER'S OWN VDD AND TEMPERATURE",
        "alterparam code = $code",
        "reset",
        "op",
        "let iref_ua = -1e6 * i(ecopy)",
        "let ivdd_ua = -1e6 * i(vvdd)",
        "print iref_ua",
        "print ivdd_ua",
        'set final = "$&iref_ua"',
        "",
        f"* START-UP: LAST TIME THE UNIT CURRENT IS OUTSIDE {STARTUP_BAND * 100:g} % OF ITS OPERATING POINT",
        f"tran 0.5n {STARTUP_STOP:g}",
        "let ratio = -1e6 * i(ecopy) / $final",
        "let settle = abs(ratio - 1)",
        f"meas tran startup_s when settle={STARTUP_BAND:g} cross=last",
        f"meas tran settle_end find settle at={STARTUP_STOP:g}",
        f"if settle_end > {STARTUP_BAND:g}",
        "  echo Error: the unit current has not settled at the end of the start-up run",
        "  quit 1",
        "end",
        "let startup_ns = 1e9 * startup_s",
        "print startup_ns",
        "let startup_peak_pct = 100 * vecmax(ratio)",
        "print startup_peak_pct",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
