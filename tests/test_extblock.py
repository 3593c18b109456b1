import klayout.db as db
import pytest

from lvdscells.extblock import EXTBLOCK, ExtBlockError, add_extblock


def resistor_gds(path, with_body=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("r")
    poly = layout.layer(5, 0)
    body = layout.layer(128, 0)
    top.shapes(poly).insert(db.Box(0, 0, 500, 400))
    top.shapes(poly).insert(db.Box(0, 2400, 500, 2800))
    if with_body:
        top.shapes(body).insert(db.Box(0, 400, 500, 2400))
    layout.write(str(path))


def markers(path):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.top_cell().shapes(layout.layer(*EXTBLOCK)))


def test_rppd_body_gets_marker(tmp_path):
    gds = tmp_path / "r.gds"
    resistor_gds(gds)
    assert add_extblock(gds) == 1
    marker = markers(gds)
    assert marker.count() == 1
    assert marker.bbox() == db.Box(-180, -180, 680, 2980)  # Rppd.d, 0.18 um around the poly


def test_no_body_no_marker(tmp_path):
    gds = tmp_path / "r.gds"
    resistor_gds(gds, with_body=False)
    assert add_extblock(gds) == 0
    assert markers(gds).is_empty()


def test_second_pass_adds_nothing(tmp_path):
    gds = tmp_path / "r.gds"
    resistor_gds(gds)
    add_extblock(gds)
    add_extblock(gds)
    assert markers(gds).count() == 1


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "bad.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    with pytest.raises(ExtBlockError):
        add_extblock(gds)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ExtBlockError):
        add_extblock(tmp_path / "none.gds")
