import pytest

from lvdscells.schematic import SchematicError, number, read


def test_numbers():
    assert number("5.5u") == pytest.approx(5.5e-6)
    assert number("130.00n") == pytest.approx(1.3e-7)
    assert number("2meg") == pytest.approx(2e6)
    assert number("3") == 3
    with pytest.raises(SchematicError):
        number("fast")


def test_reads_devices(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text(".subckt a P N VSS\nXR1 P N VSS rppd w=5.5u\n+ l=0.79u\n.ends a\n")
    sub = read(path, "a")
    assert sub.ports == ["P", "N", "VSS"]
    device = sub.device("XR1")
    assert device.model == "rppd" and device.nodes == ["P", "N", "VSS"]
    assert device.length_um("w") == 5.5 and device.length_um("l") == 0.79


@pytest.mark.parametrize("text, message", [
    (".subckt a P\nXR1 P N rppd w=1u\n", "no .ends"),
    ("XR1 P N rppd\n", "no subcircuit"),
    (".subckt a P\nR1 P N 50\n.ends\n", "unsupported"),
    (".subckt a P\nXR1 P N rppd w=1q\n.ends\n", "not a number"),
])
def test_garbled_schematic_fails(tmp_path, text, message):
    path = tmp_path / "a.spice"
    path.write_text(text)
    with pytest.raises(SchematicError, match=message):
        read(path)


def test_missing_device_fails(root):
    with pytest.raises(SchematicError):
        read(root / "cells" / "lvds_term_100.spice").device("XR9")


def test_termination_halves_wide_enough(root):
    sub = read(root / "cells" / "lvds_term_100.spice", "lvds_term_100")
    halves = sub.by_model("rppd")
    assert len(halves) == 2
    assert all(d.length_um("w") >= 5.5 for d in halves)
    assert {tuple(d.nodes[:2]) for d in halves} == {("P", "CT"), ("CT", "N")}
