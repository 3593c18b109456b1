import dataclasses

import pytest

from lvdscells import contacts, spice
from lvdscells.benches import tx as txbench
from lvdscells.sweep import (CORNERS, ROWS, TX_CELLS, VDDH, Void, corner_at, deck, figures_of, gather, held, outside,
                             row_failures, row_vddh)

SAMPLES = 30
SEED = 1  # first mismatch seed, one more a sample
TX_ROWS = [name for name, row in ROWS.items() if row["figure"].startswith("tx.") and "samples" not in row]

# Loop limits of the project until the benches join signoff with the layout. A step response with
# 10 % overshoot has about 59 degrees of phase margin.
OVERSHOOT_MAX_PCT = 10
STARTUP_MAX_NS = 2000


# RUNS

def full_run(corner_name, vddh):
    """The whole tx bench runs at the corner's own VDDH and at 3.465 V, where tx_low_voltage_stress
    holds. At the other VDDH only the swing and common-mode rows apply, so the bench stops after the
    ideal load."""
    return vddh in (spice.CORNERS[corner_name].params["vddh"], max(VDDH))


def run(folder, bench, corner_name, vddh=None):
    if bench == "tx":
        text = txbench.tx_deck(until=None if full_run(corner_name, vddh) else "external")
    else:
        text = txbench.tx_loop_deck()
    spice.run(deck(text, corner_at(corner_name, vddh)), folder, timeout=3000)
    return figures_of(folder, bench)


def run_sample(folder, index):
    text = deck(txbench.tx_deck(until="levels"), spice.CORNERS["tt"], mismatch=True, seed=SEED + index)
    spice.run(text, folder, timeout=3000)
    return figures_of(folder, "tx")


def sweep(folder):
    """Every run, the whole benches first since they take longest; one that fails voids only the
    tests that read it."""
    whole = [("tx", corner, vddh) for corner in CORNERS for vddh in VDDH if full_run(corner, vddh)]
    loops = [("tx_loop", corner, None) for corner in CORNERS]
    static = [("tx", corner, vddh) for corner in CORNERS for vddh in VDDH if not full_run(corner, vddh)]
    return gather(run, whole + loops + static, folder)


# TABLES

COLUMNS = [
    ("vod", "tx.vod_mv", min, ".0f"), ("vod+", "tx.vod_mv", max, ".0f"),
    ("vos", "tx.vos_mv", min, ".0f"), ("vos+", "tx.vos_mv", max, ".0f"),
    ("ext", "tx.vod_ext_mv", min, ".0f"), ("ext+", "tx.vod_ext_mv", max, ".0f"),
    ("dvod", "tx.dvod_mv", max, ".2f"), ("dvos", "tx.dvos_mv", max, ".2f"),
    ("ivddh", "tx.ivddh_ma", max, ".2f"), ("short", "tx.ishort_ma", max, ".2f"),
    ("lvmax", "tx.lv_vmax_mv", max, ".0f"), ("ioff", "tx.ioff_ua", max, ".2e"),
    ("tpd", "tx.tpd_ps", max, ".0f"), ("rate", "tx.rate_mbps", min, ".0f"),
]
LOOP_COLUMNS = [
    ("overshoot", "tx_loop.cm_overshoot_pct", max, ".1f"), ("excursion", "tx_loop.cm_excursion_mv", max, ".1f"),
    ("startup", "tx_loop.startup_ns", max, ".0f"), ("vod", "tx_loop.startup_vod_mv", min, ".0f"),
]


def table(results):
    lines = ["corner    VDDH  " + " ".join(f"{title:>7s}" for title, _, _, _ in COLUMNS)]
    for corner in CORNERS:
        for vddh in VDDH:
            figures = results["tx", corner, vddh]
            cells = [format(pick(figures[figure]), f">7{spec}") if figure in figures.keys() else f"{'-':>7s}"
                     for _, figure, pick, spec in COLUMNS]
            lines.append(f"{corner:8s} {vddh:5.3f} " + " ".join(cells))
    lines += ["", "corner    " + " ".join(f"{title:>9s}" for title, _, _, _ in LOOP_COLUMNS)]
    for corner in CORNERS:
        figures = results["tx_loop", corner, None]
        cells = [format(pick(figures[figure]), f">9{spec}") if figure in figures.keys() else f"{'-':>9s}"
                 for _, figure, pick, spec in LOOP_COLUMNS]
        lines.append(f"{corner:8s}  " + " ".join(cells))
    lines += [f"void run {item}: {figures.error}" for item, figures in results.items() if isinstance(figures, Void)]
    return "\n".join(lines)


# TESTS

@pytest.fixture(scope="module")
def sweep_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("tx_sweep")


@pytest.fixture(scope="module")
def results(sweep_folder):
    outcome = sweep(sweep_folder)
    text = table(outcome)
    (sweep_folder / "sweep.txt").write_text(text + "\n")
    print("\n" + text)
    return outcome


def test_full_runs_cover_the_stress_row_and_each_corner_own_supply():
    assert full_run("ss", 3.135) and full_run("ss", 3.465) and not full_run("ss", 3.3)
    assert full_run("ff", 3.465) and not full_run("ff", 3.135)


def test_rows_read_from_the_lock():
    assert set(TX_ROWS) >= {"tx_swing", "tx_common_mode", "tx_swing_external", "tx_low_voltage_stress",
                            "tx_cold_spare", "tx_delay", "tx_rate", "tx_short_circuit", "tx_supply"}
    assert row_vddh(ROWS["tx_swing"], "ss") == VDDH
    assert row_vddh(ROWS["tx_delay"], "ss") == [3.135]
    assert held(ROWS["tx_supply"], "ff") and not held(ROWS["tx_supply"], "sf")


@pytest.mark.parametrize("values, expected", [([240, 300], [240]), ([300, 460], [460]), ([460, 240], [460, 240])])
def test_outside_finds_every_value_past_a_limit(values, expected):
    assert outside({"min": 250, "max": 450}, values) == expected


@pytest.mark.parametrize("name, corner", [(name, corner) for name in TX_ROWS for corner in CORNERS
                                          if held(ROWS[name], corner)])
def test_row(results, name, corner):
    failures = row_failures(results, name, corner)
    assert not failures, "; ".join(failures)


@pytest.mark.parametrize("corner", CORNERS)
def test_loop(results, corner):
    figures = results["tx_loop", corner, None]
    assert len(figures["tx_loop.cm_overshoot_pct"]) == 2 and len(figures["tx_loop.startup_ns"]) == 2
    assert max(figures["tx_loop.cm_overshoot_pct"]) <= OVERSHOOT_MAX_PCT
    assert max(figures["tx_loop.startup_ns"]) <= STARTUP_MAX_NS
    swing = ROWS["tx_swing"]
    assert not outside(swing, figures["tx_loop.startup_vod_mv"])


def test_common_mode_over_mismatch(tmp_path):
    row = ROWS["tx_common_mode_mismatch"]
    assert row["samples"] == SAMPLES and row["corners"] == ["tt"]
    samples = gather(run_sample, [(index,) for index in range(SAMPLES)], tmp_path)
    values = [value for figures in samples.values() for value in figures["tx.vos_mv"]]
    spread = max(values) - min(values)
    print(f"\nVOS over {SAMPLES} samples at tt: {min(values):.1f} to {max(values):.1f} mV, spread {spread:.1f} mV")
    assert len(values) == 2 * SAMPLES
    assert spread > 0, "the samples carry no mismatch"
    assert not outside(row, values)


# HAND CALCULATIONS

SOURCE_UNITS = 175  # ten units mirrored 17.5 times
SINK_UNITS = 190  # 160 fixed and 30 of trim
SENSE_OHM = 40e3  # both sense resistors in series across the pads
HAND_TOLERANCE = 0.08
SHORT_TOLERANCE = 0.12
STRAY_SHARE = 0.1  # a short on the pad that the bridge does not drive carries under this share


def parallel(a, b):
    return a * b / (a + b)


@pytest.mark.parametrize("corner", CORNERS)
def test_swing_against_loop_current(results, corner):
    """VOD with D high is the source current in the ideal load and the sense resistors, PADP positive."""
    figures = results["tx", corner, spice.CORNERS[corner].params["vddh"]]
    current = SOURCE_UNITS * figures["tx.iref_ua"][0] * 1e-6
    hand = 1000 * current * parallel(txbench.EXTERNAL_LOAD, SENSE_OHM)
    measured = figures["tx.vod_ext_h_mv"][0]
    assert measured == pytest.approx(hand, rel=HAND_TOLERANCE), f"{measured:.1f} mV against {hand:.1f} mV"


@pytest.mark.parametrize("corner", CORNERS)
def test_short_circuit_against_source_and_sink(results, corner):
    """A short on the pad that the source drives carries the source, one on the sink's pad the whole sink
    with its trim branch full, and one on the undriven pad next to nothing."""
    figures = results["tx", corner, spice.CORNERS[corner].params["vddh"]]
    unit = figures["tx.iref_ua"][0] * 1e-3
    source, sink = SOURCE_UNITS * unit, SINK_UNITS * unit
    expected = {
        "h_padp_vss": source, "l_padn_vss": source, "h_pads": source, "l_pads": source,
        "h_padn_vddh": sink, "l_padp_vddh": sink,
    }
    for case, hand in expected.items():
        measured = figures[f"tx.ishort_{case}_ma"][0]
        assert measured == pytest.approx(hand, rel=SHORT_TOLERANCE), f"{case}: {measured:.3f} mA against {hand:.3f}"
    for case in ("h_padn_vss", "l_padp_vss", "h_padp_vddh", "l_padn_vddh"):
        assert figures[f"tx.ishort_{case}_ma"][0] < STRAY_SHARE * source, case


@pytest.mark.parametrize("corner", CORNERS)
def test_short_circuit_within_path_sizing(results, corner):
    """Every short stays within the 4.7 mA that the loop current's path is sized for (DR-16)."""
    for vddh in [vddh for vddh in VDDH if full_run(corner, vddh)]:
        largest = max(results["tx", corner, vddh]["tx.ishort_ma"])
        assert largest <= contacts.LOOP_CURRENT_MA, f"{largest:.2f} mA at VDDH {vddh:g}"


# TERMINATION ON ANOTHER DIE

OPPOSITE = {"ss": "bcs", "ff": "wcs"}  # the driver's rppd corner against the termination's


def termination_ohm(corner, folder):
    """lvds_term_100 between P and N at a corner, from 1 mA forced through it."""
    text = "\n".join([
        "* lvds_term_100 resistance",
        spice.header(corner).rstrip(),
        f".include {TX_CELLS[2]}",
        "xterm p 0 ct 0 0 0 lvds_term_100",
        "iforce 0 p 1m",
        ".control", "op", "let ohm = v(p) / 1m", 'echo "term.rdiff_ohm = $&ohm"', ".endc", ".end",
    ]) + "\n"
    spice.run(text, folder, expected=["term.rdiff_ohm"])
    return spice.parse_figures((folder / "ngspice.log").read_text())["term.rdiff_ohm"]


@pytest.mark.parametrize("corner", list(OPPOSITE))
def test_swing_into_a_termination_at_the_opposite_corner(corner, tmp_path):
    """The driver's own process and rppd corner against a termination at the other rppd corner (R2-4)."""
    load = termination_ohm(dataclasses.replace(spice.CORNERS[corner], res=OPPOSITE[corner]), tmp_path / "term")
    folder = tmp_path / "far"
    spice.run(deck(txbench.tx_deck(external_load=load, until="external"), spice.CORNERS[corner]), folder,
              timeout=3000)
    values = figures_of(folder, "tx")["tx.vod_ext_mv"]
    print(f"\n{corner} driver into {load:.1f} ohm: VOD {min(values):.1f} to {max(values):.1f} mV")
    assert not outside(ROWS["tx_swing"], values)


# COMMON-MODE ACCURACY

REFERENCE_SHARE = 11 / 29  # REF is 11 of 29 equal rppd segments of VDDH
STATIC_ERROR_MAX_MV = 20


@pytest.mark.parametrize("corner", CORNERS)
def test_common_mode_follows_the_reference(results, corner):
    """The loop's static error, VOS against 11/29 of VDDH, stays under 20 mV in both states."""
    for vddh in VDDH:
        reference = 1000 * REFERENCE_SHARE * vddh
        errors = [value - reference for value in results["tx", corner, vddh]["tx.vos_mv"]]
        assert max(abs(error) for error in errors) <= STATIC_ERROR_MAX_MV, f"{errors} mV at VDDH {vddh:g}"
