from pathlib import Path

from .. import template as tpl
from ..magic import CellLayout, Rect, generate_devices, mos, rppd
from ..route import Router
from ..rows import frame
from ..schematic import read

NAME = "lvds_rx_1"

# ROWS OF THE FLOORPLAN
NMOS_BOTTOM = 950
HV_BOTTOM = 1300  # ThickGateOx keeps 0.86 um from the VSS edge
PMOS_BOTTOM = 9300
RAIL_VIA_Y = tpl.VDD_RAIL.low - 20  # Metal2 pad stays 0.105 um inside the top edge

# METAL3 TRACKS
TRACKS = {
    "TAIL": 2000,
    "OUTN": 2600,
    "OUTP": 3200,
    "FP": 4000,
    "FN": 4600,
    "BIAS": tpl.BIAS_CENTRE,
    "RN": 8300,
    "RP": 8810,
}

GAP = 700  # between device columns
GATE_REACH = 550  # gate bar carried past a device to its own riser


def _size(device, gate="top"):
    kind = device.model
    if kind == "rppd":
        return rppd(device.um("w"), device.um("l"))
    fingers = int(device.params.get("ng", 1)) * int(device.params.get("m", 1))
    width = device.um("w") * int(device.params.get("m", 1))
    return mos(kind, round(width / fingers, 3), device.um("l"), fingers, gate)


def layout(root: Path, run_dir: Path) -> CellLayout:
    schematic = read(root / "cells" / f"{NAME}.spice", NAME)
    dev = schematic.devices
    pmos_names = [n for n, d in dev.items() if d.model == "sg13_lv_pmos"]
    cells = {n: _size(d, "bottom" if n in pmos_names else "top") for n, d in dev.items()}
    generate_devices(list(cells.values()), run_dir)

    def nets(name):
        d, g, s = dev[name].nodes[:3]
        return d, g, s

    # FLOORPLAN, LEFT TO RIGHT
    placed = {}
    x = 800

    def put(name, x_left, y_bottom, orient="N"):
        cell = cells[name]
        probe = CellLayout(NAME, tpl.SITE_WIDTH)
        inst = probe.place(name, cell, 0, 0, orient)
        box = inst.bbox
        placed[name] = (x_left - box.x1, y_bottom - box.y1, orient)
        return box.width, box.height

    # resistor loads, lying along the row
    width, height = put("XR1", x, 1200, "R90")
    put("XR2", x + 1200, 1200 + height + 900, "R90")
    x += width + 1200 + GAP

    # input pair
    for name in ("XM1", "XM2"):
        width, _ = put(name, x, HV_BOTTOM)
        x += width + GATE_REACH + GAP + 600

    # tail with the cross-coupled restore pMOS above it
    tail_x = x
    width, _ = put("XM3", x, NMOS_BOTTOM)
    restore_x = x
    for name in ("XM10", "XM11"):
        pwidth, _ = put(name, restore_x, PMOS_BOTTOM)
        restore_x += pwidth + GAP
    x += max(width, restore_x - tail_x) + GAP

    # followers and their sinks
    for follower, sink in (("XM4", "XM6"), ("XM5", "XM7")):
        width, _ = put(follower, x, NMOS_BOTTOM)
        x += width + GATE_REACH + GAP
        width, _ = put(sink, x, NMOS_BOTTOM)
        x += width + GAP

    # pull-downs
    for name in ("XM8", "XM9"):
        width, _ = put(name, x, NMOS_BOTTOM)
        x += width + GAP

    # output inverters, drains stacked
    for nmos_name, pmos_name in (("XM12", "XM13"), ("XM14", "XM15")):
        pwidth, _ = put(pmos_name, x, PMOS_BOTTOM)
        width, _ = put(nmos_name, x, NMOS_BOTTOM)
        placed[nmos_name] = (placed[pmos_name][0],) + placed[nmos_name][1:]
        x += max(width, pwidth) + GAP + 400

    cell = CellLayout(NAME, tpl.cell_width(tpl.sites_for(x + 400)))
    frame(cell)
    inst = {n: cell.place(n, cells[n], *placed[n]) for n in placed}
    missing = set(dev) - set(inst)
    if missing:
        raise RuntimeError(f"{NAME}: schematic devices without a place: {sorted(missing)}")
    router = Router(cell)

    # DEVICE METAL KNOWN TO THE ROUTER
    for name, i in inst.items():
        if dev[name].model == "rppd":
            continue
        d, g, s = nets(name)
        for stripe in i.drains():
            router.known(d, "metal1", stripe)
        for stripe in i.sources():
            router.known(s, "metal1", stripe)
        router.known(g, "metal1", i.gate())

    spans: dict[str, list[int]] = {}

    def to_track(net, x, y_from, start="metal1"):
        router.riser(net, x, y_from, TRACKS[net], start)
        spans.setdefault(net, []).append(x)

    def to_vdd(x, y_from, start="metal1"):
        if start == "metal1":
            router.via("VDD", "via1", x, y_from)
        router.vertical("VDD", "metal2", x, y_from, RAIL_VIA_Y)
        router.via("VDD", "via1", x, RAIL_VIA_Y)

    def to_rail(net, stripe, up):
        edge = tpl.VDD_RAIL.low if up else tpl.VSS_RAIL.high
        rect = Rect(stripe.x1, stripe.y2 - 10, stripe.x2, edge + 100) if up else \
            Rect(stripe.x1, edge - 100, stripe.x2, stripe.y1 + 10)
        router.wire(net, "metal1", rect)

    def gate_out(name, right=True):
        """Carry the gate bar past the device and return the riser's x and y."""
        bar = inst[name].gate()
        if right:
            stub = Rect(bar.x2 - 10, bar.y1, bar.x2 + GATE_REACH, bar.y2)
            x = bar.x2 + GATE_REACH - 100
        else:
            stub = Rect(bar.x1 - GATE_REACH, bar.y1, bar.x1 + 10, bar.y2)
            x = bar.x1 - GATE_REACH + 100
        router.wire(nets(name)[1], "metal1", stub)
        return x, bar.cy

    # RESISTOR LOADS
    for name in ("XR1", "XR2"):
        heads = sorted(inst[name].shapes("metal2"), key=lambda r: r.x1)
        first, second = dev[name].nodes[:2]
        supply, load = (first, second) if first == "VDD" else (second, first)
        to_vdd(heads[0].cx, heads[0].cy, start="metal2")
        to_track(load, heads[1].cx, heads[1].cy, start="metal2")

    # INPUT PAIR
    for name in ("XM1", "XM2"):
        d, g, s = nets(name)
        pin = g
        for stripe in inst[name].drains():
            to_track(d, stripe.cx, TRACKS[d])
        for stripe in inst[name].sources():
            to_track(s, stripe.cx, TRACKS[s])
        gx, gy = gate_out(name)
        router.via(g, "via1", gx, gy)
        pin_rect = Rect(gx - 150, gy - 150, gx + 150, gy + 1500)
        router.wire(g, "metal2", pin_rect)
        cell.port(pin, "metal2", pin_rect, direction="input")

    # TAIL AND BIAS UNITS
    bias_x = []
    for name in ("XM3", "XM6", "XM7"):
        d, g, s = nets(name)
        for stripe in inst[name].sources():
            to_rail(s, stripe, up=False)
        gate = inst[name].gate()
        source = inst[name].sources()[0]
        to_track(g, source.cx, gate.cy)
        bias_x.append(source.cx)
        if name == "XM3":
            for stripe in inst[name].drains():
                to_track(d, stripe.cx, TRACKS[d])
        else:
            for stripe in inst[name].drains():
                to_track(d, stripe.cx, stripe.cy)

    # FOLLOWERS
    for name in ("XM4", "XM5"):
        d, g, s = nets(name)
        for stripe in inst[name].drains():
            to_vdd(stripe.cx, stripe.cy)
        for stripe in inst[name].sources():
            to_track(s, stripe.cx, stripe.cy)
        gx, gy = gate_out(name)
        to_track(g, gx, gy)

    # PULL-DOWNS
    for name in ("XM8", "XM9"):
        d, g, s = nets(name)
        for stripe in inst[name].sources():
            to_rail(s, stripe, up=False)
        for stripe in inst[name].drains():
            to_track(d, stripe.cx, stripe.y2 - 200)
        gate = inst[name].gate()
        to_track(g, inst[name].sources()[0].cx, gate.cy)

    # RESTORE PMOS
    for name in ("XM10", "XM11"):
        d, g, s = nets(name)
        for stripe in inst[name].sources():
            to_rail(s, stripe, up=True)
        for stripe in inst[name].drains():
            to_track(d, stripe.cx, stripe.y1 + 200)
        gate = inst[name].gate()
        to_track(g, inst[name].sources()[0].cx, gate.cy)

    # OUTPUT INVERTERS
    for nmos_name, pmos_name in (("XM12", "XM13"), ("XM14", "XM15")):
        out, gate_net, _ = nets(nmos_name)
        low, high = inst[nmos_name], inst[pmos_name]
        for stripe in low.sources():
            to_rail("VSS", stripe, up=False)
        for stripe in high.sources():
            to_rail("VDD", stripe, up=True)
        drain_low, drain_high = low.drains()[0], high.drains()[0]
        if drain_low.cx != drain_high.cx:
            raise RuntimeError(f"{NAME}: inverter drains of {nmos_name} and {pmos_name} are not stacked")
        router.via(out, "via1", drain_low.cx, drain_low.cy)
        router.via(out, "via1", drain_high.cx, drain_high.cy)
        pin_rect = Rect(drain_low.cx - 150, drain_low.cy, drain_low.cx + 150, drain_high.cy)
        router.wire(out, "metal2", pin_rect)
        cell.port(out, "metal2", pin_rect, direction="output")
        source = low.sources()[0]
        bar_low, bar_high = low.gate(), high.gate()
        joint = Rect(source.x1, bar_low.y1, source.x2, bar_high.y2)
        router.wire(gate_net, "metal1", joint)
        to_track(gate_net, source.cx, TRACKS[gate_net])

    # METAL3 TRACKS
    for net, xs in spans.items():
        width = 400 if net == "BIAS" else None
        router.horizontal(net, "metal3", TRACKS[net], min(xs), max(xs), width)

    # BIAS DOWN FROM THE TEMPLATE TRACK
    for x in sorted(set(bias_x)):
        router.via("BIAS", "via3", x, TRACKS["BIAS"])
        router.via("BIAS", "via4", x, TRACKS["BIAS"])

    router.check()
    return cell
