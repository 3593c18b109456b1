import pytest

from lvdscells import spice
from lvdscells.benches.common import unit
from lvdscells.benches.tx import CONVERGENCE
from lvdscells.schematic import read
from lvdscells.sweep import CORNERS, ROWS, TX_CELLS, VDDH, Void, corner_at, gather

CELL = TX_CELLS[0]
ROW = ROWS["tx_ratio_margin"]

# Each contested node with the state of D that turns its pull-down on, the node whose forcing to
# 0 V turns its cross-coupled pMOS fully on, and the inverter that it drives.
CONTESTS = {
    "l1a": ("vdd", "l1b", ("XM17", "XM18")),
    "l2a": ("0", "l2b", ("XM19", "XM20")),
}


# DECKS

def inverter(devices, name):
    """The schematic's inverter with its input tied to its output, at VDDH."""
    lines = []
    for device_name in devices:
        device = read(CELL, "lvds_tx_1").device(device_name)
        drain, gate, source, bulk = device.nodes
        nets = {"VSS": "0", "VDDH": "vddh"}
        words = [nets.get(net, name) for net in (drain, gate, source, bulk)]
        sizes = " ".join(f"{key}={value:g}" for key, value in device.params.items())
        lines.append(f"x{name}{device_name.lower()} {' '.join(words)} {device.model} {sizes}")
    return lines


def contest_deck(corner):
    lines = [
        "* lvds_tx_1 level-shifter contested lows",
        spice.header(corner).rstrip(),
        f".include {CELL}",
        *CONVERGENCE,
        "vvdd vdd 0 {vdd}",
        "vvddh vddh 0 {vddh}",
        "ibias vdd bias 20u",
        unit("unit", "bias"),
    ]
    for node, (d, forced, _) in CONTESTS.items():
        lines += [
            f"x{node} {d} p{node} n{node} bias vddh vdd 0 lvds_tx_1",
            f"rp{node} p{node} n{node} 100",
            f"vforce{node} x{node}.{forced} 0 0",
        ]
    lines += [".control", "op"]
    for node in CONTESTS:
        lines += [f"let low = 1000 * v(x{node}.{node})", f'echo "tx_hazards.{node}_low_mv = $&low"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def threshold_deck(corner):
    """The inverters on their own: the contested driver and a self-biased inverter did not converge in
    one operating point."""
    lines = [
        "* lvds_tx_1 gate-driver thresholds",
        spice.header(corner).rstrip(),
        "vvddh vddh 0 {vddh}",
    ]
    for node, (_, _, devices) in CONTESTS.items():
        lines += inverter(devices, f"m{node}")
    lines += [".control", "op"]
    for node in CONTESTS:
        lines += [f"let threshold = 1000 * v(m{node})", f'echo "tx_hazards.{node}_threshold_mv = $&threshold"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run(folder, corner_name, vddh):
    corner = corner_at(corner_name, vddh)
    figures = {}
    for part, make in (("contest", contest_deck), ("threshold", threshold_deck)):
        spice.run(make(corner), folder / part)
        figures.update(spice.figure_values((folder / part / "ngspice.log").read_text()))
    for node in CONTESTS:
        margin = figures[f"tx_hazards.{node}_threshold_mv"][0] - figures[f"tx_hazards.{node}_low_mv"][0]
        figures.setdefault("tx_hazards.ratio_margin_mv", []).append(margin)
    return figures


@pytest.fixture(scope="module")
def margins(tmp_path_factory):
    items = [(corner, vddh) for corner in CORNERS for vddh in VDDH]
    results = gather(run, items, tmp_path_factory.mktemp("tx_ratio"))
    lines = ["corner    VDDH   l1a low  l2a low  threshold  margin"]
    for (corner, vddh), figures in results.items():
        if isinstance(figures, Void):
            lines.append(f"{corner:8s} {vddh:5.3f} void: {figures.error}")
            continue
        lines.append(f"{corner:8s} {vddh:5.3f} {figures['tx_hazards.l1a_low_mv'][0]:8.0f} "
                     f"{figures['tx_hazards.l2a_low_mv'][0]:8.0f} {figures['tx_hazards.l1a_threshold_mv'][0]:10.0f} "
                     f"{min(figures['tx_hazards.ratio_margin_mv']):7.0f}")
    print("\n" + "\n".join(lines))
    return results


@pytest.mark.parametrize("corner", CORNERS)
def test_ratio_margin(margins, corner):
    assert ROW["at"]["vddh"] == VDDH
    failures = [f"{value:.0f} mV at VDDH {vddh:g}" for vddh in VDDH
                for value in margins[corner, vddh]["tx_hazards.ratio_margin_mv"] if value < ROW["min"]]
    assert not failures, "; ".join(failures)
