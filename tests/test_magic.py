import stat

import pytest

from lvdscells import magic
from lvdscells.magic import CellLayout, MagicError, Rect, parse_mag


def layout_with_parts():
    cell = CellLayout("probe_1", 4 * 480)
    cell.rect("metal1", Rect(0, -440, 1920, 440))
    cell.port("VSS", "metal1", Rect(0, -440, 1920, 440), use="ground")
    return cell


def test_tcl_has_abstract_properties(tmp_path):
    text = layout_with_parts().tcl(tmp_path)
    assert 'property FIXED_BBOX "0 0 1.920um 15.120um"' in text
    assert "property LEFclass CORE" in text
    assert "property LEFsite lvds_site" in text
    assert 'property LEFsymmetry "X Y"' in text
    assert text.rstrip().endswith("quit -noprompt")


def test_tcl_port_use_and_class(tmp_path):
    text = layout_with_parts().tcl(tmp_path)
    lines = text.splitlines()
    at = lines.index("label VSS c metal1")
    assert lines[at + 1:at + 4] == ["port make 1", "port use ground", "port class inout"]
    assert "box values 0.000um -0.440um 1.920um 0.440um" in lines


def test_width_must_fill_sites():
    with pytest.raises(ValueError):
        CellLayout("odd_1", 1000)


def test_off_grid_coordinate_refused(tmp_path):
    cell = layout_with_parts()
    cell.rect("metal2", Rect(0, 0, 203, 400))
    with pytest.raises(ValueError):
        cell.tcl(tmp_path)


def test_bad_port_use_refused():
    with pytest.raises(ValueError):
        layout_with_parts().port("A", "metal2", Rect(0, 0, 200, 200), use="clock")


def test_parse_mag_reads_nm():
    layers, box = parse_mag("magic\ntech ihp-sg13g2\nmagscale 1 2\n<< metal1 >>\nrect -10 0 20 40\n<< end >>\n")
    assert layers["metal1"] == [Rect(-50, 0, 100, 200)]
    assert box == Rect(-50, 0, 100, 200)


def test_parse_mag_refuses_garbled_line():
    with pytest.raises(MagicError):
        parse_mag("magic\n<< metal1 >>\nrect 1 2 three 4\n")


def test_parse_mag_refuses_other_file():
    with pytest.raises(MagicError):
        parse_mag("VERSION 5.7 ;\n")


def test_merged_joins_contacts_with_metal():
    cell = magic.DeviceCell("rppd", {})
    cell.layers = {"metal2": [Rect(0, 0, 100, 50), Rect(0, 200, 100, 250)], "via1": [Rect(0, 50, 100, 200)]}
    assert cell.merged("metal2") == [Rect(0, 0, 100, 250)]


def fake_magic(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    exe = folder / "magic"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    return folder


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MagicError, match="not on PATH"):
        magic.run_magic("quit -noprompt\n", tmp_path / "run")


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_magic(tmp_path, "exit 3")))
    with pytest.raises(MagicError, match="exited with 3"):
        magic.run_magic("quit -noprompt\n", tmp_path / "run")


def test_tcl_error_in_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_magic(tmp_path, 'echo \'invalid command name "pant"\'')))
    with pytest.raises(MagicError, match="invalid command name"):
        magic.run_magic("pant metal1\n", tmp_path / "run")


def test_run_that_writes_no_gds_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_magic(tmp_path, "exit 0")))
    with pytest.raises(MagicError, match="wrote no"):
        magic.build(layout_with_parts(), tmp_path / "build", tmp_path / "run")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MagicError, match="magicrc missing"):
        magic.magicrc()


def test_parse_mag_without_magscale_reads_lambda():
    layers, _ = parse_mag("magic\ntech ihp-sg13g2\n<< poly >>\nrect -25 0 25 10\n<< end >>\n")
    assert layers["poly"] == [Rect(-250, 0, 250, 100)]


def test_parse_mag_refuses_off_grid_magscale():
    with pytest.raises(MagicError, match="magscale"):
        parse_mag("magic\nmagscale 1 3\n<< poly >>\nrect 0 0 3 3\n")


def test_narrow_device_moves_its_gate_contact_out():
    assert magic.mos("sg13_lv_nmos", 0.15, 2).params["gate_to_polycont"] == "0.31"
    assert "gate_to_polycont" not in magic.mos("sg13_lv_nmos", 0.16, 2).params


def test_rppd_heads_stay_on_metal1_on_request():
    assert magic.rppd(0.5, 2.6, vias=False).params["vias"] == 0
    assert "vias" not in magic.rppd(0.5, 2.6).params
