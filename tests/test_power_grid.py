import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from lvdscells import lef
from lvdscells.build import CELLS

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block" / "row_power.tcl"
RAIL_IN_OBS = ROOT / "tests" / "cases" / "lvds_rx_1_rail_in_obs.lef"
TECH_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
OPENROAD_TIMEOUT = 300  # s, far above the second that a run takes
NETS = ("VDD", "VSS", "BIAS")
RESULT = re.compile(r"^ROW_POWER (\S+) (PASS|FAIL)$", re.M)


@dataclass
class Run:
    code: int
    results: dict
    log: str

    def tail(self) -> str:
        return "\n".join(self.log.splitlines()[-30:])


def run_row(folder: Path, lef_dir: Path = ROOT / "lef", gap_sites: int = 0, cells=tuple(CELLS)) -> Run:
    exe = shutil.which("openroad")
    if exe is None:
        pytest.fail("openroad is not on PATH")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / TECH_LEF).is_file():
        pytest.fail(f"the kit's technology LEF is missing: $PDK_ROOT/{TECH_LEF}")
    env = dict(os.environ, ROW_CELLS=" ".join(cells), ROW_LEF_DIR=str(lef_dir), ROW_GAP_SITES=str(gap_sites))
    try:
        proc = subprocess.run([exe, "-exit", "-no_init", str(SCRIPT)], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=OPENROAD_TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        pytest.fail(f"openroad ran past {OPENROAD_TIMEOUT} s on {SCRIPT.name}")
    log = proc.stdout + proc.stderr
    (folder / "openroad.log").write_text(log)
    results = {}
    for net, verdict in RESULT.findall(log):
        if net in results:
            pytest.fail(f"two results for {net}:\n{log}")
        results[net] = verdict
    return Run(proc.returncode, results, log)


def judge(run: Run, failing: set = frozenset()):
    """The three checks ran, exactly the nets in failing failed, and OpenROAD reported no other error."""
    assert set(run.results) == set(NETS), f"unparsed result:\n{run.tail()}"
    expected = {net: "FAIL" if net in failing else "PASS" for net in NETS}
    assert run.results == expected, run.tail()
    allowed = {f"[ERROR PSM-0069] Check connectivity failed on {net}." for net in failing}
    errors = [line for line in run.log.splitlines() if line.startswith(("[ERROR", "Error"))]
    assert set(errors) <= allowed, errors
    assert len(errors) == len(failing), errors
    assert run.code == (1 if failing else 0), run.tail()


def lef_copy(folder: Path) -> Path:
    copy = folder / "lef"
    copy.mkdir()
    for path in (ROOT / "lef").glob("*.lef"):
        shutil.copy(path, copy)
    return copy


def components(def_text: str) -> dict:
    """{instance: (x, y, status)} in um from a DEF."""
    scale = int(re.search(r"UNITS DISTANCE MICRONS (\d+) ;", def_text).group(1))
    found = {}
    section = def_text.split("COMPONENTS")[1]
    for name, status, x, y in re.findall(r"^\s*- (\S+) \S+ \+ (\w+) \( (-?\d+) (-?\d+) \) N ;", section, re.M):
        found[name] = (int(x) / scale, int(y) / scale, status)
    return found


# ROW OF THE COMMITTED VIEWS
def test_row_of_every_cell_passes(tmp_path):
    judge(run_row(tmp_path))

    def_text = (tmp_path / "lvds_row.def").read_text()
    x = 0
    expected = {}
    for cell in CELLS:
        expected[f"u_{cell}"] = (x / 1000, 0.0, "FIXED")
        x += lef.parse((ROOT / "lef" / f"{cell}.lef").read_text()).width
    assert components(def_text) == expected

    bias = re.search(r"^\s*- BIAS \(.*?;", def_text.split("SPECIALNETS")[1], re.M | re.S).group(0)
    assert "ROUTED" not in bias


# EACH CHECK CAN FAIL
def test_rail_under_obs_fails_vdd(tmp_path):
    assert "lvds_rx_1" in CELLS
    lef_dir = lef_copy(tmp_path)
    shutil.copy(RAIL_IN_OBS, lef_dir / "lvds_rx_1.lef")
    run = run_row(tmp_path, lef_dir)
    judge(run, failing={"VDD"})
    assert re.search(r"\[WARNING PSM-0039\] Unconnected instance u_lvds_rx_1/VDD ", run.log), run.tail()


def test_empty_site_breaks_bias(tmp_path):
    assert len(CELLS) >= 2
    run = run_row(tmp_path, gap_sites=1)
    judge(run, failing={"BIAS"})
    assert re.search(r"\[WARNING PSM-0039\] Unconnected instance u_\w+/BIAS ", run.log), run.tail()


# INPUTS THE SCRIPT REFUSES
def refused(run: Run, message: str):
    assert run.code != 0
    assert run.results == {}
    assert message in run.log, run.tail()


def test_missing_lef_is_an_error(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    refused(run_row(tmp_path, empty), "missing LEF")


def test_unknown_cell_is_an_error(tmp_path):
    refused(run_row(tmp_path, cells=(*CELLS, "lvds_none_1")), "missing LEF")


def test_garbled_lef_is_an_error(tmp_path):
    lef_dir = lef_copy(tmp_path)
    shutil.copy(ROOT / "tests" / "cases" / "lef_garbled.lef", lef_dir / "lvds_rx_1.lef")
    refused(run_row(tmp_path, lef_dir), "ODB-0292")


def test_no_cells_is_an_error(tmp_path):
    refused(run_row(tmp_path, cells=()), "ROW_CELLS names no cell")
