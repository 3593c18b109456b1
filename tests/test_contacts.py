import klayout.db as db
import pytest

from lvdscells.contacts import ContactError, check_heads, head_contacts, needed

CELL = "term"


def termination_gds(path, first, second):
    """One rppd with `first` contacts on one head and `second` on the other."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    poly, body, cont = layout.layer(5, 0), layout.layer(128, 0), layout.layer(6, 0)
    width = 340 * max(first, second) + 400
    top.shapes(body).insert(db.Box(0, 400, width, 1200))
    for y, count in ((0, first), (1200, second)):
        top.shapes(poly).insert(db.Box(0, y, width, y + 400))
        for index in range(count):
            x = 200 + 340 * index
            top.shapes(cont).insert(db.Box(x, y + 120, x + 160, y + 280))
    layout.write(str(path))
    return path


def test_sixteen_contacts_carry_the_loop_current(tmp_path):
    counts = head_contacts(termination_gds(tmp_path / "t.gds", 16, 16), CELL)
    assert counts == [16, 16]
    assert check_heads(counts) == 16


def test_fifteen_contacts_fail(tmp_path):
    counts = head_contacts(termination_gds(tmp_path / "t.gds", 15, 15), CELL)
    with pytest.raises(ContactError, match="15 contacts, 16 needed"):
        check_heads(counts)


@pytest.mark.parametrize("first, second", [(15, 16), (16, 15)])
def test_weaker_head_decides_in_either_order(tmp_path, first, second):
    counts = head_contacts(termination_gds(tmp_path / "t.gds", first, second), CELL)
    assert sorted(counts) == [15, 16]
    with pytest.raises(ContactError):
        check_heads(counts)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ContactError, match="no layout"):
        head_contacts(tmp_path / "none.gds", CELL)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_text("not a stream")
    with pytest.raises(ContactError, match="cannot read"):
        head_contacts(path, CELL)


def test_cell_without_resistor_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell(CELL)
    layout.write(str(tmp_path / "e.gds"))
    with pytest.raises(ContactError, match="no rppd body"):
        head_contacts(tmp_path / "e.gds", CELL)


def test_needed_count_by_hand():
    assert needed() == 16  # 4.7 mA / 0.3 mA = 15.7
    assert needed(4.2) == 14
    assert needed(4.8) == 16
    assert needed(4.81) == 17
    with pytest.raises(ContactError):
        check_heads([])


def test_built_termination(built_cells):
    counts = head_contacts(built_cells / "gds" / "lvds_term_100.gds", "lvds_term_100")
    assert len(counts) == 4
    assert check_heads(counts) >= 16
