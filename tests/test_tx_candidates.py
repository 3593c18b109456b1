import tomllib

import pytest

from lvdscells import contacts, spice
from lvdscells.benches import tx as txbench
from lvdscells.sweep import LOOP_MARGIN_MIN_DEG, TX_CELLS, Void, corner_at, deck, figures_of, gather, loop_gain

CELL = TX_CELLS[0]
CANDIDATES = spice.ROOT / "tests" / "cases" / "tx_candidates.toml"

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


def bench_run(folder, name, corner, vddh, until=None):
    folder.mkdir(parents=True, exist_ok=True)
    driver = folder / "lvds_tx_1.spice"
    driver.write_text(candidate(name))
    bench = txbench.tx_deck(cell=driver, until=until)
    spice.run(deck(bench, corner_at(corner, vddh), driver=driver), folder, timeout=3000)
    return figures_of(folder, "tx")


RUNS_OF = {
    "hv_pulldowns": lambda folder: bench_run(folder, "hv_pulldowns", "ss", 3.135),
    "bare_reference": lambda folder: bench_run(folder, "bare_reference", "ff", 3.465, until="shorts"),
    "plain_steering": lambda folder: loop_gain(folder, "ff", candidate("plain_steering")),
}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    outcome = gather(lambda folder, name: RUNS_OF[name](folder), [(name,) for name in RUNS_OF],
                     tmp_path_factory.mktemp("tx_candidates"))
    results = {name: figures for (name,), figures in outcome.items()}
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
    assert measured["plain_steering"]["loop.margin_deg"][0] < LOOP_MARGIN_MIN_DEG


def test_bare_reference_was_dropped_for_its_short_circuit(measured):
    """Without the cascode the BIAS unit runs 10 % high at ff and a pad shorted to VDDH draws more than
    the 4.7 mA that the loop path is sized for."""
    assert max(measured["bare_reference"]["tx.ishort_ma"]) > contacts.LOOP_CURRENT_MA
