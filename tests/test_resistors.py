import pytest

from lvdscells.magic import CellLayout, DeviceCell, Rect
from lvdscells.resistors import TOP, ArrayError, Line, Stack
from lvdscells.route import Router
from lvdscells.schematic import Device


def resistor_cell(length=2500):
    """A vertical rppd of W 0.5 um with its Metal1 heads, as the generator draws it with vias 0."""
    half = length // 2 + 180
    cell = DeviceCell("rppd", {"w": "0.5"}, name="rppd_probe")
    cell.layers = {
        "ppolyres": [Rect(-250, -length // 2, 250, length // 2)],
        "metal1": [Rect(-230, half - 290, 230, half), Rect(-230, -half, 230, -half + 290)],
    }
    cell.bbox = Rect(-250, -half - 45, 250, half + 45)
    return cell


def resistor(name, first, second):
    return Device(name, [first, second, "VSS"], "rppd", {})


def nmos(name, d, g, s):
    return Device(name, [d, g, s, "VSS"], "sg13_lv_nmos", {})


def divider():
    return {
        "XR1": resistor("XR1", "VDD", "DIV1"),
        "XR2": resistor("XR2", "DIV1", "HALF"),
        "XR3": resistor("XR3", "HALF", "DIV2"),
        "XR4": resistor("XR4", "DIV2", "VSS"),
        "XM1": nmos("XM1", "PG", "HALF", "TAIL"),
    }


def segments(count=4):
    nets = ["T2"] + [f"N{i}" for i in range(1, count)] + ["VSS"]
    devices = {f"XR{i}": resistor(f"XR{i}", nets[i], nets[i + 1]) for i in range(count)}
    devices["XM10"] = nmos("XM10", "T2", "TRIM", "N2")
    return devices


def joints(block):
    return {joint.net: joint for joint in block.joints if joint.net not in ("VDD", "VSS")}


# NETS
def test_divider_halves_meet_head_to_head():
    block = Stack(["XR4", "XR3", "XR2", "XR1"])
    block.arrange(divider(), ["VDD", "VSS"])
    found = joints(block)
    assert found["DIV2"].heads[0][1] == found["DIV2"].heads[1][1]
    assert found["HALF"].exit == "tap" and {end for _, end in found["HALF"].heads} == {1}
    assert found["DIV1"].exit == ""
    exits = {(j.net, j.heads[0][0]): j.exit for j in block.joints if j.net in ("VDD", "VSS")}
    assert exits == {("VSS", 0): "drop", ("VDD", 3): "rail"}


def test_shared_net_in_rows_apart_fails():
    with pytest.raises(ArrayError, match="no order of heads"):
        Stack(["XR4", "XR1", "XR3", "XR2"]).arrange(divider(), ["VDD", "VSS"])


def test_net_on_three_heads_fails():
    devices = divider()
    devices["XR5"] = resistor("XR5", "HALF", "VSS")
    with pytest.raises(ArrayError, match="more than two heads"):
        Stack(["XR4", "XR3", "XR2", "XR5"]).arrange(devices, ["VDD", "VSS"])


def test_dangling_head_fails():
    devices = {"XR1": resistor("XR1", "VSS", "OPEN")}
    with pytest.raises(ArrayError, match="one head and nothing else"):
        Line(["XR1"]).arrange(devices, ["VDD", "VSS"])


@pytest.mark.parametrize("names, message", [
    ([], "at least one"),
    (["XR1", "XR1"], "listed twice"),
    (["XR9"], "no rppd"),
    (["XM1"], "no rppd"),
])
def test_bad_lists_fail(names, message):
    with pytest.raises(ArrayError, match=message):
        Stack(names).arrange(divider(), ["VDD", "VSS"])


def test_shorted_resistor_fails():
    devices = {"XR1": resistor("XR1", "A", "A")}
    with pytest.raises(ArrayError, match="both heads"):
        Line(["XR1"]).arrange(devices, ["A", "VDD", "VSS"])


def test_segments_leave_through_free_gaps():
    block = Line(["XR0", "XR1", "XR2", "XR3"])
    block.arrange(segments(), ["VDD", "VSS"])
    found = joints(block)
    assert found["T2"].column == 0
    assert found["N2"].column == 2 and len(found["N2"].heads) == 2
    assert all(j.exit == "" for net, j in found.items() if net in ("N1", "N3"))
    vss = next(j for j in block.joints if j.net == "VSS")
    assert vss.exit == "drop" and vss.heads == [(3, 0)]


# PLACEMENT
def test_six_rows_fit_and_seven_do_not():
    cells = {f"XR{i}": resistor_cell(24800) for i in range(7)}
    six = Stack([f"XR{i}" for i in range(6)])
    six.place(cells, 800)
    assert max(y for _, y in six.corners.values()) + 500 <= TOP
    with pytest.raises(ArrayError, match="7 rows reach"):
        Stack(list(cells)).place(cells, 800)


def test_unequal_resistors_fail():
    cells = {"XR0": resistor_cell(2500), "XR1": resistor_cell(2600)}
    block = Line(["XR0", "XR1"])
    with pytest.raises(ArrayError, match="differ in size"):
        block.place(cells, 0)


# WIRING
def placed(block, devices, cells):
    layout = CellLayout("probe_1", 40 * 480)
    block.arrange(devices, ["VDD", "VSS"])
    block.place(cells, 1000)
    inst = {name: layout.place(name, cells[name], *block.origins[name]) for name in block.names}
    return Router(layout), inst


def test_line_risers_stand_in_the_gaps():
    devices = segments()
    block = Line(["XR0", "XR1", "XR2", "XR3"])
    router, inst = placed(block, devices, {name: resistor_cell() for name in block.names})
    rails = []
    taps = block.wire(inst, router, lambda net, x, y: rails.append(net))
    assert sorted((net, x) for net, x, _ in taps) == [("N2", block.gap_x(2)), ("T2", block.gap_x(0))]
    assert rails == []
    router.check()


def test_stack_nets_leave_on_their_own_columns():
    devices = divider()
    block = Stack(["XR4", "XR3", "XR2", "XR1"])
    router, inst = placed(block, devices, {name: resistor_cell(24800) for name in block.names})
    rails = []
    taps = block.wire(inst, router, lambda net, x, y: rails.append((net, x)))
    assert taps[0][:2] == ("HALF", block.column_x(0))
    assert rails == [("VDD", block.column_x(1))]
    router.check()
