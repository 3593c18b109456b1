from collections import Counter
from pathlib import Path

import pytest

from lvdscells import build, lef
from lvdscells.lef import LefError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ROW_LEFS = sorted(p for p in (ROOT / "lef").glob("*.lef") if p.name != "lvds_site.lef")


def case(name: str) -> str:
    return (CASES / name).read_text()


def varied(old: str, new: str) -> str:
    text = case("lef_row_cell.lef")
    assert text.count(old) == 1, f"{old!r} is not once in lef_row_cell.lef"
    return text.replace(old, new)


def rect_lines(text: str) -> Counter:
    return Counter(line.strip() for line in text.splitlines() if line.strip().startswith("RECT "))


# COMMITTED VIEWS
def test_every_cell_has_a_committed_lef():
    assert ROW_LEFS
    missing = [name for name in build.CELLS if not (ROOT / "lef" / f"{name}.lef").is_file()]
    assert missing == []


@pytest.mark.parametrize("path", ROW_LEFS, ids=lambda p: p.stem)
def test_committed_rails_and_track_are_pins(path):
    assert lef.check(path.read_text()) == []


# CHECK
def test_rail_under_obs_is_refused():
    found = lef.check(case("lvds_rx_1_rail_in_obs.lef"))
    assert any("PIN VDD has no Metal1" in f for f in found)
    assert any("OBS Metal1 RECT 0.000 14.510 74.400 15.560 lies on the VDD band" in f for f in found)


def test_short_rail_is_refused():
    assert any("PIN VDD has no Metal1" in f for f in lef.check(case("lef_short_rail.lef")))


def test_garbled_lef_is_refused():
    with pytest.raises(LefError, match="line 18"):
        lef.check(case("lef_garbled.lef"))


def test_truncated_lef_is_refused():
    text = case("lef_row_cell.lef")
    with pytest.raises(LefError, match="file ends inside"):
        lef.check(text[:len(text) // 2])


@pytest.mark.parametrize("text", ["", "VERSION 5.7 ;\nEND LIBRARY\n", "garbage\n"], ids=["empty", "no_macro", "garbage"])
def test_lef_without_a_macro_is_refused(text):
    with pytest.raises(LefError):
        lef.check(text)


# REWRITE
def test_rail_moves_into_its_pin():
    text = case("lef_row_cell.lef")
    mended = lef.pin_rails(text)
    assert lef.check(mended) == []
    assert rect_lines(mended) == rect_lines(text)
    assert lef.parse(mended).obs.rects("Metal1") == [lef.Rect(200, 1000, 400, 3000)]


def test_pre_fix_receiver_is_mended():
    text = case("lvds_rx_1_rail_in_obs.lef")
    mended = lef.pin_rails(text)
    assert lef.check(mended) == []
    assert rect_lines(mended) == rect_lines(text)
    vdd = lef.parse(mended).pin("VDD").ports[0]
    assert vdd.rects("Metal1") == [lef.Rect(0, 14510, 74400, 15560)]
    assert vdd.rects("Metal2") == lef.parse(text).pin("VDD").ports[0].rects("Metal2")


def test_mended_view_is_unchanged_by_a_second_pass():
    mended = lef.pin_rails(case("lef_row_cell.lef"))
    assert lef.pin_rails(mended) == mended


@pytest.mark.parametrize("name", ["lef_short_rail.lef", "lef_garbled.lef"])
def test_rewrite_refuses_bad_input(name):
    with pytest.raises(LefError):
        lef.pin_rails(case(name))


# LIMITS, each case one grid step past the template or exactly on it
@pytest.mark.parametrize("old, new, reason", [
    ("RECT 0.000 14.680 0.960 15.560", "RECT 0.000 14.685 0.960 15.560", "PIN VDD has no Metal1"),
    ("RECT 0.000 14.680 0.960 15.560", "RECT 0.000 14.680 0.960 15.115", "PIN VDD has no Metal1"),
    ("RECT 0.000 14.680 0.960 15.560", "RECT 0.005 14.680 0.960 15.560", "PIN VDD has no Metal1"),
    ("RECT 0.000 -0.440 0.960 0.440", "RECT 0.000 -0.440 0.955 0.440", "PIN VSS has no Metal1"),
    ("RECT 0.000 -0.440 0.960 0.440", "RECT 0.000 -0.440 0.960 0.435", "PIN VSS has no Metal1"),
    ("RECT 0.000 7.260 0.960 7.860", "RECT 0.000 7.260 0.955 7.860", "PIN BIAS has no Metal5"),
    ("RECT 0.000 7.260 0.960 7.860", "RECT 0.000 7.265 0.960 7.860", "PIN BIAS has no Metal5"),
    ("USE POWER", "USE SIGNAL", "PIN VDD is USE SIGNAL"),
    ("USE GROUND", "USE POWER", "PIN VSS is USE POWER"),
    ("SIZE 0.960 BY 15.120", "SIZE 0.960 BY 15.125", "not the row height"),
    ("        RECT 0.000 14.680 0.960 15.560 ;\n", "", "PIN VDD has no Metal1"),
    ("RECT 0.200 1.000 0.400 3.000", "RECT 0.200 0.000 0.400 14.685", "PIN VSS reaches the VDD band"),
    ("RECT 0.200 1.000 0.400 3.000", "RECT 0.200 0.440 0.400 14.685", "PIN VDD reaches the VSS band"),
])
def test_rewrite_refuses_a_cell_off_the_template(old, new, reason):
    with pytest.raises(LefError, match=reason):
        lef.pin_rails(varied(old, new))


@pytest.mark.parametrize("old, new", [
    ("RECT 0.000 14.680 0.960 15.560", "RECT 0.000 14.680 0.960 15.120"),
    ("RECT 0.000 -0.440 0.960 0.440", "RECT 0.000 0.000 0.960 0.440"),
    ("RECT 0.200 1.000 0.400 3.000", "RECT 0.200 1.000 0.400 14.680"),
    ("RECT 0.200 1.000 0.400 3.000", "RECT 0.200 1.000 0.400 14.685"),  # joins the VDD rail, so it is moved
])
def test_rewrite_takes_a_cell_on_the_template(old, new):
    assert lef.check(lef.pin_rails(varied(old, new))) == []


def test_obs_shape_on_a_rail_band_is_refused():
    text = lef.pin_rails(case("lef_row_cell.lef"))
    text = text.replace("RECT 0.200 1.000 0.400 3.000", "RECT 0.200 0.435 0.400 3.000")
    assert any("lies on the VSS band" in f for f in lef.check(text))


def test_rail_with_no_pin_is_refused():
    text = varied("  PIN VDD\n", "  PIN VDDX\n").replace("  END VDD\n", "  END VDDX\n")
    with pytest.raises(LefError, match="no PIN VDD"):
        lef.pin_rails(text)


# WRITER
def test_writer_puts_header_and_mended_view(tmp_path):
    raw = tmp_path / "probe_2.magic.lef"
    raw.write_text(case("lef_row_cell.lef"))
    view = tmp_path / "probe_2.lef"
    lef.write_view(raw, view, "# generated\n")
    text = view.read_text()
    assert text.startswith("# generated\n")
    assert lef.check(text) == []


@pytest.mark.parametrize("name", ["lef_short_rail.lef", "lef_garbled.lef"])
def test_writer_leaves_no_file_on_failure(tmp_path, name):
    raw = tmp_path / "probe_2.magic.lef"
    raw.write_text(case(name))
    with pytest.raises(LefError):
        lef.write_view(raw, tmp_path / "probe_2.lef")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["probe_2.magic.lef"]


def test_writer_fails_on_missing_input(tmp_path):
    with pytest.raises(FileNotFoundError):
        lef.write_view(tmp_path / "absent.lef", tmp_path / "probe_2.lef")
    assert not (tmp_path / "probe_2.lef").exists()


def test_build_exits_non_zero_on_a_refused_view(tmp_path, monkeypatch, capsys):
    def refuse(name, root, build_dir):
        raise LefError(f"{name}: PIN VDD has no Metal1 rectangle")

    monkeypatch.setattr(build, "build_cell", refuse)
    assert build.main(["lvds_rx_1", "--build", str(tmp_path)]) == 1
    assert "PIN VDD has no Metal1" in capsys.readouterr().err
