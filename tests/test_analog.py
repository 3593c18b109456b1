import pytest

from lvdscells import template as tpl
from lvdscells.analog import (NWELL_DIFF_ENCLOSURE, PMOS_BOTTOM, PMOS_DIFF_TOP, FloorplanError,
                              Track, left_edge, pmos_bottom, rail_source, stacks)
from lvdscells.magic import DeviceCell, Instance, Rect
from lvdscells.schematic import Device

BAND = (1000, 2020)  # three tracks at 0.51 um


def track(name, first, last):
    return Track(name, "low", [first, last])


def test_overlapping_tracks_get_their_own_rows():
    tracks = [track("A", 0, 5000), track("B", 4000, 9000)]
    left_edge(tracks, BAND, "probe")
    assert tracks[0].y != tracks[1].y


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_separate_spans_share_a_row_in_either_order(order):
    pair = [track("A", 0, 3000), track("B", 5000, 9000)]
    tracks = [pair[i] for i in order]
    left_edge(tracks, BAND, "probe")
    assert tracks[0].y == tracks[1].y == BAND[0]


def test_spans_closer_than_a_micron_do_not_share():
    tracks = [track("A", 0, 3000), track("B", 3900, 9000)]
    left_edge(tracks, BAND, "probe")
    assert tracks[0].y != tracks[1].y


def test_full_band_fails():
    tracks = [track(name, 0, 9000) for name in "ABCD"]
    with pytest.raises(FloorplanError, match="more tracks"):
        left_edge(tracks, BAND, "probe")


def mos_device(model, d, g, s):
    return Device("XM", [d, g, s, "VSS"], model, {})


def test_rail_sources():
    assert rail_source(mos_device("sg13_lv_nmos", "A", "B", "VSS"))
    assert rail_source(mos_device("sg13_lv_pmos", "A", "B", "VDD"))
    assert not rail_source(mos_device("sg13_lv_nmos", "A", "B", "TAIL"))
    assert not rail_source(mos_device("sg13_lv_pmos", "A", "B", "VSS"))


def test_inverter_stacks_found_on_output_ports():
    devices = {
        "XM12": mos_device("sg13_lv_nmos", "Q", "RN", "VSS"),
        "XM13": mos_device("sg13_lv_pmos", "Q", "RN", "VDD"),
        "XM8": mos_device("sg13_lv_nmos", "RN", "GP", "VSS"),
        "XM10": mos_device("sg13_lv_pmos", "RN", "RP", "VDD"),
    }
    assert stacks(devices, ["Q", "VDD", "VSS"]) == [("XM12", "XM13")]


def three_stripe_device():
    cell = DeviceCell("sg13_lv_nmos", {"nf": 2})
    cell.layers = {
        "ndiffc": [Rect(x, 0, x + 160, 1000) for x in (0, 500, 1000)],
        "metal1": [Rect(x - 50, 0, x + 210, 1000) for x in (0, 500, 1000)],
    }
    cell.bbox = Rect(-50, 0, 1210, 1000)
    return cell


def test_drains_take_the_outer_stripes_by_default():
    inst = Instance("XM", three_stripe_device(), 0, 0)
    assert [r.x1 for r in inst.drains()] == [-50, 950]
    assert [r.x1 for r in inst.sources()] == [450]


def test_inner_drain_swaps_the_groups():
    inst = Instance("XM", three_stripe_device(), 0, 0, inner_drain=True)
    assert [r.x1 for r in inst.drains()] == [450]
    assert [r.x1 for r in inst.sources()] == [-50, 950]


def test_mirrored_instance_keeps_its_stripes():
    inst = Instance("XM", three_stripe_device(), 2000, 0, "FX")
    assert sorted(r.x1 for r in inst.drains()) == [790, 1790]


def pmos_cell(diffusion_height):
    cell = DeviceCell("sg13_lv_pmos", {"w": "probe"})
    cell.layers = {"pdiff": [Rect(-500, 0, 500, diffusion_height)]}
    cell.bbox = Rect(-600, -370, 600, diffusion_height + 180)
    return cell


def test_short_pmos_sits_on_the_row_bottom():
    assert pmos_bottom(pmos_cell(4000)) == PMOS_BOTTOM


def test_tall_pmos_ends_under_the_nwell_tie():
    cell = pmos_cell(4950)
    assert pmos_bottom(cell) - cell.bbox.y1 + 4950 == PMOS_DIFF_TOP


def test_pmos_past_the_band_fails():
    room = PMOS_DIFF_TOP - (tpl.NWELL_BAND.low + NWELL_DIFF_ENCLOSURE)
    pmos_bottom(pmos_cell(room))
    with pytest.raises(FloorplanError, match="too tall"):
        pmos_bottom(pmos_cell(room + 5))
