import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

import test_tx_loop
from lvdscells import spice, txbench
from test_tx_schematic import WORKERS, Void, corner_at, deck, figures_of

ROOT = spice.ROOT
CELL = ROOT / "cells" / "lvds_tx_1.spice"
CANDIDATES = ROOT / "tests" / "cases" / "tx_candidates.toml"
RUNS = ROOT / "build" / "helpers" / "tx_candidates"

with open(CANDIDATES, "rb") as handle:
    DEFINITIONS = tomllib.load(handle)


def candidate(name):
    """The schematic with a candidate's replacements, each of which must match exactly once."""
    text = CELL.read_text()
    for old, new in DEFINITIONS[name]["replace"]:
        if text.count(old) != 1:
            raise ValueError(f"{name}: '{old.strip()}' is not in {CELL.name} exactly once")
        text = text.replace(old, new)
    return text


def bench_run(name, corner, vddh, until=None):
    folder = RUNS / f"{name}_{corner}_{vddh:g}"
    folder.mkdir(parents=True, exist_ok=True)
    driver = folder / "lvds_tx_1.spice"
    driver.write_text(candidate(name))
    bench = txbench.tx_deck(cell=driver, until=until)
    spice.run(deck(bench, corner_at(corner, vddh), driver=driver), folder, timeout=3000)
    return figures_of(folder, "tx")


RUNS_OF = {
    "hv_pulldowns": lambda: bench_run("hv_pulldowns", "ss", 3.135),
    "bare_reference": lambda: bench_run("bare_reference", "ff", 3.465, until="shorts"),
    "plain_steering": lambda: test_tx_loop.run("ff", candidate("plain_steering"), RUNS / "plain_steering_ff"),
}


@pytest.fixture(scope="module")
def measured():
    def attempt(name):
        try:
            return RUNS_OF[name]()
        except spice.SpiceError as error:
            return Void(error)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(attempt, RUNS_OF))
    results = dict(zip(RUNS_OF, outcomes))
    print()
    for name, figures in results.items():
        if isinstance(figures, Void):
            print(name, "void:", figures.error)
            continue
        print(name, {key: [round(value, 2) for value in values] for key, values in figures.items()
                     if key.split(".")[-1] in ("tpd_ps", "vos_mv", "ishort_ma", "margin_deg")})
    return results


def test_every_candidate_has_a_run():
    assert set(RUNS_OF) == set(DEFINITIONS)


def test_a_replacement_that_does_not_match_fails(monkeypatch):
    monkeypatch.setitem(DEFINITIONS, "broken", {"replace": [["XM999 ", "XM998 "]]})
    with pytest.raises(ValueError, match="exactly once"):
        candidate("broken")


def test_hv_pulldowns_were_dropped_for_their_delay(measured):
    """At ss and VDDH 3.135 V the plan's level shifter takes 90 ps more of the 1000 ps of tx_delay than the
    cascoded one, before any wiring of the layout."""
    assert max(measured["hv_pulldowns"]["tx.tpd_ps"]) > 900


def test_plain_steering_was_dropped_for_its_margin(measured):
    """Without source resistors the loop has under 60 degrees with nothing on CT at ff."""
    assert measured["plain_steering"]["loop.margin_deg"][0] < test_tx_loop.MARGIN_MIN_DEG


def test_bare_reference_was_dropped_for_its_short_circuit(measured):
    """Without the cascode the BIAS unit runs 10 % high at ff and a pad shorted to VDDH draws more than
    the 4.7 mA that the loop path is sized for."""
    from lvdscells import contacts
    assert max(measured["bare_reference"]["tx.ishort_ma"]) > contacts.LOOP_CURRENT_MA
