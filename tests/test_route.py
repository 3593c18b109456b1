import pytest

from lvdscells.magic import CellLayout, Rect
from lvdscells.route import RouteError, Router


def router():
    return Router(CellLayout("probe_1", 20 * 480))


def test_two_nets_too_close_fail():
    r = router()
    r.wire("A", "metal2", Rect(0, 0, 210, 2000))
    r.wire("B", "metal2", Rect(410, 0, 620, 2000))  # 0.20 um apart, 0.21 needed
    with pytest.raises(RouteError, match="A .* against B"):
        r.check()


def test_two_nets_at_space_pass():
    r = router()
    r.wire("A", "metal2", Rect(0, 0, 210, 2000))
    r.wire("B", "metal2", Rect(420, 0, 630, 2000))
    r.check()


def test_same_net_may_touch():
    r = router()
    r.wire("A", "metal1", Rect(0, 0, 210, 2000))
    r.wire("A", "metal1", Rect(0, 1900, 2000, 2110))
    r.check()


def test_other_layers_do_not_clash():
    r = router()
    r.wire("A", "metal2", Rect(0, 0, 210, 2000))
    r.wire("B", "metal3", Rect(0, 0, 2000, 300))
    r.check()


def test_via_pads_meet_enclosure_and_area():
    r = router()
    r.via("A", "via1", 1000, 1000)
    pads = {s.layer: s.rect for s in r.shapes}
    assert pads["metal1"].height == 210 and pads["metal1"].width >= 290
    assert pads["metal2"].width == 210 and pads["metal2"].width * pads["metal2"].height >= 144000
