import dataclasses
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice
from .benches import tx as txbench
from .benches.bias import bias_deck
from .benches.common import TRIM_VDD, unit

ROOT = spice.ROOT
TX_CELLS = [ROOT / "cells" / f"{name}.spice" for name in ("lvds_tx_1", "lvds_bias_1", "lvds_term_100")]

# Every run of a sweep starts at once, so a long run never waits behind short ones and the kernel
# shares the cores among all of them. The cap bounds the memory of the driver's runs, about 250 MB
# each. Sweep runs are niced, so a test that runs one deck after another is not held up by them.
THREADS_PER_CORE = 4
NICE = 10

CORNERS = list(spice.CORNERS)
VDDH = [3.135, 3.3, 3.465]

with open(spice.LIMITS, "rb") as handle:
    ROWS = {row["name"]: row for row in tomllib.load(handle)["spec"]}


# DECKS

def corner_at(name, vddh=None):
    corner = spice.CORNERS[name]
    if vddh is None:
        return corner
    return dataclasses.replace(corner, params={**corner.params, "vddh": vddh})


def deck(text, corner, mismatch=False, seed=None, driver=None):
    """A driver bench with the header and the cells; driver replaces the schematic of lvds_tx_1."""
    title, body = text.split("\n", 1)
    head = spice.header(corner, mismatch=mismatch)
    if seed is not None:
        # ngspice takes the seed of agauss from this option. pre_set rndseed left every run with
        # other samples.
        head += f".options seed={seed}\n"
    cells = "".join(f".include {path}\n" for path in [driver or TX_CELLS[0], *TX_CELLS[1:]])
    return f"{title}\n{head}{cells}{body}"


def figures_of(run_dir, bench, expected=()):
    """Every value printed under each name in the run's log, as BENCH.name."""
    return spice.printed_figures((Path(run_dir) / "ngspice.log").read_text(), bench, expected)


def last_figures(log, names=()):
    """The last value printed under each name in an ngspice log, by bare name."""
    figures = spice.printed_figures(log, "run", names)
    return {name.removeprefix("run."): values[-1] for name, values in figures.items()}


# VOID RUNS

class Void(dict):
    """A run that did not finish; every figure read from it fails with the run's own error."""

    def __init__(self, error):
        super().__init__()
        self.error = error

    def __missing__(self, name):
        raise spice.SpiceError(f"no {name}: {self.error}")


def attempt(function, *args):
    try:
        return function(*args)
    except spice.SpiceError as error:
        return Void(error)


def gather(make, items, folder, void=True):
    """{item: outcome} of make(run folder, *item) for every item, each in a thread of its own up to
    THREADS_PER_CORE a core. An item is a tuple, and its run folder under folder is named after it.
    A run that fails gives a Void, or with void False raises its error."""
    items = list(items)

    def one(item):
        arguments = (Path(folder) / "_".join(format(part) for part in item), *item)
        spice.priority.nice = NICE
        try:
            return attempt(make, *arguments) if void else make(*arguments)
        finally:
            spice.priority.nice = 0

    threads = max(1, min(len(items), THREADS_PER_CORE * len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=threads) as pool:
        outcomes = list(pool.map(one, items))
    return dict(zip(items, outcomes))


# ROW CHECKS

def held(row, corner):
    return corner in row.get("corners", CORNERS)


def row_vddh(row, corner):
    """VDDH values at which a row holds: its own list, or the corner's own supply."""
    return row.get("at", {}).get("vddh") or [spice.CORNERS[corner].params["vddh"]]


def outside(row, values):
    low, high = row.get("min", -float("inf")), row.get("max", float("inf"))
    return [value for value in values if value < low or value > high]


def row_failures(results, name, corner):
    row = ROWS[name]
    bench = row["figure"].split(".", 1)[0]
    failures = []
    for vddh in row_vddh(row, corner):
        values = results[bench, corner, vddh][row["figure"]]
        failures += [f"{row['figure']} = {value:g} at VDDH {vddh:g}" for value in outside(row, values)]
    return failures


# OPENED COMMON-MODE LOOP

LOOP_CT_CAPS = ["1f", "20p", "40p"]  # none, the stated limit, and about the CM capacitance of the 1 ns line
LOOP_MARGIN_MIN_DEG = 60
AMPLIFIER_INPUT = "XM69 AM CMS AT"


def opened_loop(text=None):
    """The driver with the amplifier's CMS input on its own net, so the loop can be opened there."""
    text = TX_CELLS[0].read_text() if text is None else text
    if text.count(AMPLIFIER_INPUT) != 1:
        raise ValueError(f"{TX_CELLS[0].name} has no single '{AMPLIFIER_INPUT}' to open the loop at")
    return text.replace(AMPLIFIER_INPUT, "XM69 AM CMSB AT")


def loop_gain_deck(corner, folder, text=None):
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "lvds_tx_1_open.spice"
    cell.write_text(opened_loop(text))
    lines = [
        "* lvds_tx_1 common-mode loop gain",
        spice.header(corner).rstrip(),
        f".include {cell}",
        f".include {TX_CELLS[2]}",
        *txbench.CONVERGENCE,
        ".param cct=20p",
        "vvdd vdd 0 {vdd}",
        "vvddh vddh 0 {vddh}",
        "ibias vdd bias 20u",
        unit("unit", "bias"),
        "xdut vdd p n bias vddh vdd 0 lvds_tx_1",
        txbench.nodeset("dut", more={"cmsb": "0.379*vddh"}),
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
    for cap in LOOP_CT_CAPS:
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


def loop_gain(folder, corner_name, text=None):
    """Margin, crossing and low-frequency gain of the opened loop at each of LOOP_CT_CAPS."""
    spice.run(loop_gain_deck(spice.CORNERS[corner_name], folder, text), folder)
    figures = spice.figure_values((folder / "ngspice.log").read_text(),
                                  ["loop.margin_deg", "loop.crossing_hz", "loop.dc_gain_db"])
    if any(len(values) != len(LOOP_CT_CAPS) for values in figures.values()):
        raise spice.SpiceError(f"a loop figure is missing for some CT capacitance in {folder}")
    return figures


# BIAS BENCH

BIAS_CELL = ROOT / "cells" / "lvds_bias_1.spice"
BIAS_FIGURES = ["bias.trim_code", "bias.trim_in_range", "bias.iref_ua", "bias.ivdd_ua", "bias.startup_ns",
                "bias.startup_peak_pct"]
UNIT_DIODE = unit("diode", "BIAS", "BIAS", source="VSS")


def simulate(deck, run_dir, names=()) -> dict:
    """Run a deck and read the last value of each of its "name = value" lines by bare name; a missing
    name or a garbled value fails."""
    spice.run(deck, run_dir)
    return last_figures((Path(run_dir) / "ngspice.log").read_text(), names)


def bias_bench(run_dir, cell, corner="tt") -> dict:
    """Figures of one bias bench run as bias.NAME; cell is the netlist text of lvds_bias_1."""
    title, body = bias_deck().split("\n", 1)
    text = f"{title}\n{spice.header(spice.CORNERS[corner])}{cell}\n{body}"
    figures = simulate(text, run_dir, [figure.removeprefix("bias.") for figure in BIAS_FIGURES])
    return {f"bias.{figure}": value for figure, value in figures.items()}


def bias_stub(current, diode=UNIT_DIODE):
    """A bias cell that pushes current into a unit diode; current may use v(code), v(VDD), temper and time."""
    return f"""
.subckt lvds_bias_1 TRIM0 TRIM1 TRIM2 BIAS VDD VSS
bcode code VSS v = (v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2)) / max(v(VDD), 0.1)
rcode code VSS 1meg
bref VDD BIAS i = {current}
{diode}
.ends lvds_bias_1
"""


def linear(first, step):
    """Candidate current first * (1 + step * code) at 1.2 V, following VDD."""
    return f"{first} * (1 + {step} * v(code)) * v(VDD) / {TRIM_VDD}"
