from pathlib import Path

import pytest

from lvdscells import spice
from lvdscells.benches.rx import rx_deck
from lvdscells.sweep import gather, last_figures

CASES = spice.ROOT / "tests" / "cases" / "rx_candidates"

# DROPPED RECEIVER CANDIDATES
# Each candidate is held to the figure that ruled it out, at the point where it fails: the figure must
# lie past the row's limit, or for "void" the bench must find no switching at all.
DROPPED = {
    "push_pull": ("tt", 1.25, "idle_ivdd_ua", "max", 300),
    "preamp_latch": ("tt", 1.25, "ivdd_peak_ua", "max", 300),
    "cross_1p5": ("ss_cold", 1.0, "ivdd_peak_ua", "max", 300),
    "cross_1p8": ("ss_cold", 1.0, "ivdd_peak_ua", "max", 300),
    "cross_from_preamp": ("ss", 1.25, "vth_mv", "void", 50),
    "no_failsafe_pair": ("fs", 0.0, "idle_valid", "min", 1),
    "schmitt_gate_drive": ("ss", 1.25, "tpd_ps", "max", 600),
    "preamp_5_units": ("ff", 1.5, "ivdd_peak_ua", "max", 300),
    "gate_drive_long_nmos": ("ff", 1.5, "idle_ivdd_ua", "max", 300),
    "gate_drive_hv_nmos": ("ss", 1.0, "tpd_ps", "max", 600),
    "gate_drive_stacked": ("ff", 1.5, "idle_ivdd_ua", "max", 300),
    "gate_drive_cut_skewed": ("ss_cold", 1.0, "ivdd_peak_ua", "max", 300),
}
# BIAS unit current where it differs from the bench's 20 uA
BIAS = {name: "24u" for name in ("preamp_5_units", "gate_drive_long_nmos", "gate_drive_stacked")}


def bench_deck(cell: Path, corner, vcm: float, ibias: str = "20u") -> str:
    title, body = rx_deck().split("\n", 1)
    for line in (".param vcm=1.25", ".param ibias=20u"):
        if line not in body:
            raise ValueError(f"the rx bench no longer has the line {line}")
    body = body.replace(".param vcm=1.25", f".param vcm={vcm:g}").replace(".param ibias=20u", f".param ibias={ibias}")
    return "\n".join([title, spice.header(corner), cell.read_text(), body])


def past(value: float, sense: str, limit: float) -> bool:
    if sense == "max":
        return value > limit
    if sense == "min":
        return value < limit
    raise ValueError(f"no sense {sense!r}")


def run_candidate(folder, name: str) -> dict:
    corner, vcm, _, sense, _ = DROPPED[name]
    try:
        spice.run(bench_deck(CASES / f"{name}.spice", spice.CORNERS[corner], vcm, BIAS.get(name, "20u")), folder)
    except spice.SpiceError as error:
        if sense != "void":
            raise
        return {"void": str(error)}
    return last_figures((folder / "ngspice.log").read_text())


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    outcome = gather(run_candidate, [(name,) for name in DROPPED], tmp_path_factory.mktemp("rx_candidates"),
                     void=False)
    found = {name: figures for (name,), figures in outcome.items()}
    lines = ["candidate              corner   VCM   figure         value   limit  (BIAS 20 uA unless named)"]
    for name, (corner, vcm, figure, sense, limit) in DROPPED.items():
        value = "void" if "void" in found[name] else f"{found[name].get(figure, float('nan')):.1f}"
        lines.append(f"{name:22s} {corner:8s} {vcm:4.2f}  {figure:13s} {value:>7s}  {sense} {limit}  {BIAS.get(name, '')}")
    print("\n" + "\n".join(lines))
    return found


@pytest.mark.parametrize("name", list(DROPPED))
def test_candidate_misses_the_row_that_ruled_it_out(results, name):
    corner, vcm, figure, sense, limit = DROPPED[name]
    if sense == "void":
        assert "void" in results[name], f"{name} switched at {corner}, VCM {vcm}"
        return
    assert figure in results[name], f"{name} printed no {figure} at {corner}, VCM {vcm}"
    assert past(results[name][figure], sense, limit), (name, results[name][figure])


def test_every_candidate_file_is_listed():
    assert sorted(path.stem for path in CASES.glob("*.spice")) == sorted(DROPPED)


# THE PICKER ITSELF

@pytest.mark.parametrize("value, sense, limit, expected", [
    (300.1, "max", 300, True), (299.9, "max", 300, False),
    (0, "min", 1, True), (1, "min", 1, False),
])
def test_past_reads_each_sense(value, sense, limit, expected):
    assert past(value, sense, limit) is expected


def test_unknown_sense_fails():
    with pytest.raises(ValueError):
        past(1, "between", 2)


def test_figures_read_only_whole_lines():
    assert last_figures("tpd_ps = 612.5\nnoise tpd = 3\nidle_valid = 1\n") == {"tpd_ps": 612.5, "idle_valid": 1.0}


def test_missing_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_deck(tmp_path / "none.spice", spice.CORNERS["tt"], 1.25)
