import subprocess

import pytest

from lvdscells import spice

DECK = """runner probe
V1 a 0 1
R1 a 0 1k
.control
op
let current = -i(V1)
echo "probe.current_ma = $&current"
@EXTRA@
.endc
.end
"""

def probe(extra=""):
    return DECK.replace("@EXTRA@", extra)


def test_figure_read(tmp_path):
    figures = spice.run(probe(), tmp_path, expected=["probe.current_ma"])
    assert figures["probe.current_ma"] == pytest.approx(1e-3)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="probe.absent"):
        spice.run(probe(), tmp_path, expected=["probe.current_ma", "probe.absent"])


def test_garbled_line_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot parse"):
        spice.run(probe('echo "probe.delay_ps = 12.5.3"'), tmp_path)


def test_error_line_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="error"):
        spice.run(probe("let broken = v(nonexistent)"), tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(probe(), tmp_path)


def test_parse_rejects_non_finite():
    with pytest.raises(spice.SpiceError):
        spice.parse_figures("rx.tpd_ps = nan")


def test_parse_ignores_simulator_chatter():
    text = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nrx.gain = 5.2\n"
    assert spice.parse_figures(text, ["rx.gain"]) == {"rx.gain": 5.2}


def test_corners_follow_limits():
    assert list(spice.CORNERS) == ["tt", "ss", "sf", "fs", "ff", "ss_cold", "sf_cold"]
    assert spice.CORNERS["ss"].res == "wcs" and spice.CORNERS["ss"].cap == "wcs"
    assert spice.CORNERS["sf"].res == "typ"
    assert spice.CORNERS["ff"].res == "bcs" and spice.CORNERS["ff"].vdd == 1.32


def test_cold_corners_are_the_locked_ones():
    for name in ("ss", "sf"):
        cold = spice.CORNERS[f"{name}_cold"]
        assert cold.temp == -40
        assert cold.process == name
        assert cold.vdd == spice.CORNERS[name].vdd
        assert cold.res == spice.CORNERS[name].res


def test_header_slow_names_wcs():
    text = spice.header(spice.CORNERS["ss"])
    assert "cornerRES.lib res_wcs" in text
    assert "cornerCAP.lib cap_wcs" in text
    assert "cornerMOSlv.lib mos_ss" in text
    assert ".temp 125" in text


def test_header_typical_and_osdi():
    text = spice.header(spice.CORNERS["tt"])
    assert "res_typ" in text and "cap_typ" in text and "wcs" not in text
    assert "pre_osdi" in text and "psp103.osdi" in text
    assert "$PDK" not in text
    assert "vddh=3.3" in text


def test_header_mismatch_sections():
    text = spice.header(spice.CORNERS["tt"], mismatch=True)
    assert "mos_tt_mismatch" in text


def test_run_sets_one_thread(tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    seen = {}

    def fake_run(command, cwd, env, **options):
        seen.update(env=env, command=command)

        class Result:
            returncode = 0
            stdout = "probe.value = 1\n"
            stderr = ""
        return Result()

    monkeypatch.setattr(spice.shutil, "which", lambda name: "/usr/bin/ngspice")
    monkeypatch.setattr(spice.subprocess, "run", fake_run)
    spice.run(probe(), tmp_path, expected=["probe.value"])
    assert seen["env"]["OMP_NUM_THREADS"] == "1"
    assert seen["command"][1] == "-b"


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 1
        stdout = ""
        stderr = ""

    monkeypatch.setattr(spice.shutil, "which", lambda name: "/usr/bin/ngspice")
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **options: Result())
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.run(probe(), tmp_path)


def test_missing_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.kit_root()


def test_kit_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="no ihp-sg13g2"):
        spice.kit_root()


# REPEATED FIGURES

def test_repeated_figures_keep_every_value_in_order():
    text = "tx.vod_mv = 363.7\nnoise\ntx.vod_mv = 361.2\ntx.tpd_ps = 600\n"
    assert spice.figure_values(text) == {"tx.vod_mv": [363.7, 361.2], "tx.tpd_ps": [600.0]}
    assert spice.parse_figures(text)["tx.vod_mv"] == 361.2


def test_repeated_figures_missing_name_fails():
    with pytest.raises(spice.SpiceError, match="tx.ioff_ua"):
        spice.figure_values("tx.vod_mv = 1\n", ["tx.vod_mv", "tx.ioff_ua"])


@pytest.mark.parametrize("line", ["tx.vod_mv = 3.6e-1.2", "tx.vod_mv = nan"])
def test_repeated_figures_garbled_value_fails(line):
    with pytest.raises(spice.SpiceError):
        spice.figure_values(f"tx.vod_mv = 1\n{line}\n")


# TRANSIENT FALLBACK AND TIME-OUT

def fake_ngspice(monkeypatch, stdout="probe.value = 1\n", stderr=""):
    class Result:
        returncode = 0

    Result.stdout, Result.stderr = stdout, stderr
    monkeypatch.setattr(spice.shutil, "which", lambda name: "/usr/bin/ngspice")
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **options: Result())


@pytest.mark.parametrize("stdout, stderr", [
    ("Transient op started\nprobe.value = 1\n", ""),
    ("probe.value = 1\n", "Note: Transient op started\n"),
])
def test_transient_fallback_voids_the_run(tmp_path, monkeypatch, stdout, stderr):
    fake_ngspice(monkeypatch, stdout, stderr)
    with pytest.raises(spice.SpiceError, match="transient fallback"):
        spice.run(probe(), tmp_path, expected=["probe.value"])


def test_operating_point_without_the_fallback_passes(tmp_path):
    spice.run(probe(), tmp_path, expected=["probe.current_ma"])
    assert spice.FALLBACK not in (tmp_path / "ngspice.log").read_text()


def test_time_out_fails(tmp_path, monkeypatch):
    def slow(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"])

    monkeypatch.setattr(spice.shutil, "which", lambda name: "/usr/bin/ngspice")
    monkeypatch.setattr(spice.subprocess, "run", slow)
    with pytest.raises(spice.SpiceError, match="did not finish"):
        spice.run(probe(), tmp_path, timeout=7)


def test_printed_figures_take_print_and_meas_lines():
    log = "Doing analysis at TEMP = 25.000000\nvod_mv = 350\npeak = 3.8e-01 at= 1.8e-08\nvod_mv = 340\n"
    figures = spice.printed_figures(log, "tx", ["vod_mv"])
    assert figures == {"tx.vod_mv": [350, 340], "tx.peak": [0.38]}


# PRIORITY

def test_run_is_niced_when_the_thread_asks(tmp_path, monkeypatch):
    seen = []

    class Result:
        returncode = 0
        stdout = "probe.value = 1\n"
        stderr = ""

    def fake_run(command, **options):
        seen.append(command)
        return Result()

    monkeypatch.setattr(spice.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(spice.subprocess, "run", fake_run)
    spice.run(probe(), tmp_path / "plain")
    spice.priority.nice = 10
    try:
        spice.run(probe(), tmp_path / "niced")
    finally:
        spice.priority.nice = 0
    assert seen[0][0] == "/usr/bin/ngspice"
    assert seen[1][:3] == ["/usr/bin/nice", "-n", "10"] and seen[1][3] == "/usr/bin/ngspice"


def test_niced_run_without_nice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.shutil, "which", lambda name: None if name == "nice" else f"/usr/bin/{name}")
    spice.priority.nice = 10
    try:
        with pytest.raises(spice.SpiceError, match="nice is not on PATH"):
            spice.run(probe(), tmp_path)
    finally:
        spice.priority.nice = 0
