from concurrent.futures import ThreadPoolExecutor

import pytest

from lvdscells import spice, txbench
from test_tx_schematic import CORNERS, WORKERS, Void

ROOT = spice.ROOT
CELL = ROOT / "cells" / "lvds_tx_1.spice"
TERM = ROOT / "cells" / "lvds_term_100.spice"
RUNS = ROOT / "build" / "helpers" / "tx_loop"

CT_CAPS = ["1f", "20p", "40p"]  # none, the stated limit, and about the CM capacitance of the 1 ns line
MARGIN_MIN_DEG = 60
# A loop of two poles with at least 76 degrees of margin has no step overshoot, which is what the
# tx_loop bench reads at 20 pF on every corner.
NO_OVERSHOOT_DEG = 76
AMPLIFIER_INPUT = "XM69 AM CMS AT"


def broken_cell(text=None):
    """The driver with the amplifier's CMS input on its own net, so the loop can be opened there."""
    text = CELL.read_text() if text is None else text
    if text.count(AMPLIFIER_INPUT) != 1:
        raise ValueError(f"{CELL.name} has no single '{AMPLIFIER_INPUT}' to open the loop at")
    return text.replace(AMPLIFIER_INPUT, "XM69 AM CMSB AT")


def loop_deck(corner, folder, text=None):
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "lvds_tx_1_open.spice"
    cell.write_text(broken_cell(text))
    lines = [
        "* lvds_tx_1 common-mode loop gain",
        spice.header(corner).rstrip(),
        f".include {cell}",
        f".include {TERM}",
        ".options rshunt=1e12",
        ".param cct=20p",
        "vvdd vdd 0 {vdd}",
        "vvddh vddh 0 {vddh}",
        "ibias vdd bias 20u",
        "xunit bias bias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1",
        "xdut vdd p n bias vddh vdd 0 lvds_tx_1",
        txbench.nodeset("dut") + " v(xdut.cmsb)={0.379*vddh}",
        "* The inductor closes the loop for the operating point and opens it for the AC analysis.",
        "lopen xdut.cms xdut.cmsb 1e3",
        "cinject xdut.cmsb inject 1",
        "vinject inject 0 dc 0 ac 1",
        "xterm p n ct bias vdd 0 lvds_term_100",
        "cp p 0 0.5p",
        "cn n 0 0.5p",
        "cct ct 0 {cct}",
        ".control",
    ]
    for cap in CT_CAPS:
        lines += [
            f"alterparam cct = {cap}",
            "reset",
            "ac dec 40 1k 2g",
            "let gain = -v(xdut.cms) / v(xdut.cmsb)",
            "let magnitude = db(gain)",
            "let phase = 180 / pi * cph(gain)",
            "meas ac crossing when magnitude=0 fall=1",
            "meas ac phase_at find phase when magnitude=0 fall=1",
            "meas ac dc_gain find magnitude at=1k",
            "let margin = 180 + phase_at",
            'echo "loop.margin_deg = $&margin"',
            'echo "loop.crossing_hz = $&crossing"',
            'echo "loop.dc_gain_db = $&dc_gain"',
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run(corner_name, text=None, folder=None):
    folder = folder or RUNS / corner_name
    spice.run(loop_deck(spice.CORNERS[corner_name], folder, text), folder)
    log = (folder / "ngspice.log").read_text()
    if "Transient op started" in log:
        raise spice.SpiceError(f"the operating point needed the transient fallback in {folder}")
    figures = spice.figure_values(log, ["loop.margin_deg", "loop.crossing_hz", "loop.dc_gain_db"])
    if any(len(values) != len(CT_CAPS) for values in figures.values()):
        raise spice.SpiceError(f"a loop figure is missing for some CT capacitance in {folder}")
    return figures


def attempt(corner):
    try:
        return run(corner)
    except spice.SpiceError as error:
        return Void(error)


@pytest.fixture(scope="module")
def loops():
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(CORNERS, pool.map(attempt, CORNERS)))
    lines = ["corner    " + "  ".join(f"PM {cap:>4s}  f0 (MHz)" for cap in CT_CAPS) + "  gain (dB)"]
    for corner, figures in results.items():
        if isinstance(figures, Void):
            lines.append(f"{corner:8s}  void: {figures.error}")
            continue
        cells = [f"{margin:7.1f}  {crossing / 1e6:8.2f}"
                 for margin, crossing in zip(figures["loop.margin_deg"], figures["loop.crossing_hz"])]
        lines.append(f"{corner:8s}  " + "  ".join(cells) + f"  {figures['loop.dc_gain_db'][0]:9.1f}")
    print("\n" + "\n".join(lines))
    return results


def test_loop_opens_at_one_place():
    assert "CMSB" in broken_cell() and "XM69 AM CMS AT" not in broken_cell()


@pytest.mark.parametrize("corner", CORNERS)
def test_phase_margin(loops, corner):
    margins = dict(zip(CT_CAPS, loops[corner]["loop.margin_deg"]))
    assert all(margin >= MARGIN_MIN_DEG for margin in margins.values()), margins
    assert margins["20p"] >= NO_OVERSHOOT_DEG, margins
