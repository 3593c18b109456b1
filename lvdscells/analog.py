from dataclasses import dataclass, field
from pathlib import Path

from . import template as tpl
from .magic import CellLayout, DeviceCell, Rect, bound, generate_devices, mos, rppd
from .resistors import ArrayError
from .route import Router
from .rows import frame
from .schematic import Device, read

RAILS = ("VDD", "VSS")
NMOS_BOTTOM = 950
HV_BOTTOM = 1300  # ThickGateOx keeps 0.86 um from the VSS edge
PMOS_BOTTOM = 9300
PMOS_DIFF_TOP = tpl.VDD_TAP_CONTACT.low - tpl.TAP_DIFFUSION_MARGIN - 330  # pSD.i and pSD.d1 to the NWell tie
NWELL_DIFF_ENCLOSURE = 310  # NW.c, so a pMOS finger is at most 4.96 um wide
NMOS_TOP = tpl.NWELL_BAND.low - 600  # NW.d to the diffusion, with room to spare
RAIL_VIA_Y = tpl.VDD_RAIL.low - 20  # Metal2 pad stays 0.105 um inside the top edge
VSS_VIA_Y = tpl.VSS_RAIL.high - 150
TRACK_PITCH = 900  # 0.21 um Metal3 at 0.69 um space: coupling between paired nets costs delay
LOW_BAND = (1600, 6700)  # under the BIAS via stacks
HIGH_BAND = (8400, 13900)
GAP = 700
HV_GAP = 1300  # ThickGateOx to the next device's diffusion
GATE_REACH = 550
SHORT_STRIPE = 500  # room for a sliding via pad
STRIPE_GROWTH = 500
PIN_LENGTH = 1500
PIN_CLEARANCE = 465  # half a pin, half a riser and the Metal2 space
RISER_REACH = 555  # a lone via pad and the Metal2 space past the end of a riser
RESISTOR_OFFSET = 1200
RESISTOR_SPACE = 900  # EXTB.b between stacked rppd
BRIDGE_SPACE = 700  # Metal4 bridges and BIAS stacks


class FloorplanError(RuntimeError):
    pass


def device_cell(device: Device, vias: bool = True) -> DeviceCell:
    if device.model == "rppd":
        return rppd(device.length_um("w"), device.length_um("l"), vias)
    multiplier = int(device.params.get("m", 1))
    fingers = int(device.params.get("ng", 1)) * multiplier
    width = device.length_um("w") * multiplier
    gate = "bottom" if device.model.endswith("pmos") else "top"
    return mos(device.model, round(width / fingers, 3), device.length_um("l"), fingers, gate)


def is_pmos(device: Device) -> bool:
    return device.model.endswith("pmos")


def rail_source(device: Device) -> bool:
    """Source reached on Metal1 straight from its rail."""
    return device.nodes[2] == ("VDD" if is_pmos(device) else "VSS")


def stacks(devices: dict, ports: list) -> list:
    """Inverters whose common drain is an output port, nMOS first."""
    found = []
    for name, low in devices.items():
        if low.model != "sg13_lv_nmos" or low.nodes[0] not in ports:
            continue
        for other, high in devices.items():
            if is_pmos(high) and high.nodes[0] == low.nodes[0] and high.nodes[1] == low.nodes[1]:
                found.append((name, other))
    return found


@dataclass
class Rows:
    """Device order of the two rows; the pMOS row starts above the placed device `anchor`."""
    nmos: list
    pmos: list
    anchor: str = ""
    resistors: list = field(default_factory=list)  # blocks of lvdscells.resistors; empty for one column


def pmos_bottom(cell: DeviceCell) -> int:
    """PMOS_BOTTOM, or lower for a device whose diffusion would reach past PMOS_DIFF_TOP."""
    diffusion = bound(cell.layers["pdiff"])
    if PMOS_BOTTOM - cell.bbox.y1 + diffusion.y2 <= PMOS_DIFF_TOP:
        return PMOS_BOTTOM
    bottom = PMOS_DIFF_TOP - diffusion.y2 + cell.bbox.y1
    if bottom - cell.bbox.y1 + diffusion.y1 < tpl.NWELL_BAND.low + NWELL_DIFF_ENCLOSURE:
        raise FloorplanError(f"{cell.kind} w {cell.params['w']} is too tall for the NWell band")
    return bottom


def build(root: Path, run_dir: Path, name: str, rows: Rows, bias: str = "input") -> CellLayout:
    schematic = read(root / "cells" / f"{name}.spice", name)
    devices, ports = schematic.devices, schematic.ports
    in_blocks = {n for block in rows.resistors for n in block.names}
    cells = {n: device_cell(d, vias=n not in in_blocks) for n, d in devices.items()}
    generate_devices(list(cells.values()), run_dir)

    def footprint(cell, orient="N"):
        return CellLayout(name, tpl.SITE_WIDTH).place("probe", cell, 0, 0, orient).bbox

    stacked = stacks(devices, ports)
    in_stack = {n for pair in stacked for n in pair}
    resistors = [n for n, d in devices.items() if d.model == "rppd"]
    nmos = [n for n in rows.nmos if n in devices] + \
        [n for n, d in devices.items() if not is_pmos(d) and d.model != "rppd" and n not in in_stack and n not in rows.nmos]
    pmos = [n for n in rows.pmos if n in devices] + \
        [n for n, d in devices.items() if is_pmos(d) and n not in in_stack and n not in rows.pmos]

    # RESISTORS
    placed = {}
    edges = {}
    x = 800
    if rows.resistors:
        try:
            for block in rows.resistors:
                block.arrange(devices, ports)
                x = block.place(cells, x) + GAP
                placed.update(block.origins)
                edges.update(block.edges())
        except ArrayError as err:
            raise FloorplanError(f"{name}: {err}") from None
        start = x
    else:
        y = 1200
        right = x
        for index, resistor in enumerate(resistors):
            box = footprint(cells[resistor], "R90")
            left = x + (index % 2) * RESISTOR_OFFSET
            placed[resistor] = (left - box.x1, y - box.y1, "R90")
            y += box.height + RESISTOR_SPACE
            right = max(right, left + box.width)
        start = right + GAP if resistors else x

    # NMOS ROW
    x = start
    for n in nmos:
        device = devices[n]
        box = footprint(cells[n])
        bottom = HV_BOTTOM if "hv" in device.model else NMOS_BOTTOM
        if bottom + box.height > NMOS_TOP:
            raise FloorplanError(f"{name}: {n} reaches past y = {NMOS_TOP} nm towards the NWell band")
        placed[n] = (x - box.x1, bottom - box.y1, "N")
        edges[n] = x
        x += box.width + (0 if rail_source(device) else GATE_REACH)
        x += HV_GAP if "hv" in device.model else GAP
    nmos_end = x

    # PMOS ROW
    x = edges.get(rows.anchor, start)
    for n in pmos:
        box = footprint(cells[n])
        placed[n] = (x - box.x1, pmos_bottom(cells[n]) - box.y1, "N")
        x += box.width + (0 if rail_source(devices[n]) else GATE_REACH) + GAP

    # STACKED INVERTERS
    x = max(x, nmos_end)
    for low, high in stacked:
        low_box, high_box = footprint(cells[low]), footprint(cells[high])
        origin = x - min(low_box.x1, high_box.x1)
        placed[high] = (origin, PMOS_BOTTOM - high_box.y1, "N")
        placed[low] = (origin, NMOS_BOTTOM - low_box.y1, "N")
        x += max(low_box.width, high_box.width) + GAP + 400

    cell = CellLayout(name, tpl.cell_width(tpl.sites_for(x + 400)))
    frame(cell, bias=bias)
    inst = {n: cell.place(n, cells[n], *placed[n]) for n in placed}
    for n, i in inst.items():
        # the drain is the signal node, so it takes the fewer stripes
        if devices[n].model != "rppd" and int(cells[n].params["nf"]) % 2 == 0:
            i.inner_drain = True
    missing = set(devices) - set(inst)
    if missing:
        raise FloorplanError(f"{name}: schematic devices without a place: {sorted(missing)}")
    route(cell, devices, inst, ports, rows.resistors)
    return cell


@dataclass
class Tap:
    """One terminal's way to its net's track in a band."""
    net: str
    band: str  # "low" or "high"
    x: int
    y: int
    start: str = "metal1"
    clamp: tuple = ()  # y range the terminal's via may slide in


@dataclass
class Track:
    net: str
    band: str
    xs: list = field(default_factory=list)
    y: int = 0

    @property
    def span(self):
        return min(self.xs), max(self.xs)


def left_edge(tracks: list, band: tuple, name: str) -> None:
    """Give each track a y in its band; tracks whose spans do not overlap share a y."""
    rows = list(range(band[0], band[1] + 1, TRACK_PITCH))
    ends = {}
    for track in sorted(tracks, key=lambda t: t.span[0]):
        for y in rows:
            if ends.get(y, -10**9) + 1000 < track.span[0]:
                track.y = y
                ends[y] = track.span[1]
                break
        else:
            raise FloorplanError(f"{name}: more tracks than the band holds")


def ends(tap: Tap, tracks: dict) -> tuple:
    """Where a tap's riser starts and the y of its track."""
    y_track = tracks[tap.net, tap.band].y
    return (min(max(y_track, tap.clamp[0]), tap.clamp[1]) if tap.clamp else tap.y), y_track


def reach(tap: Tap, tracks: dict) -> tuple:
    """y span of a tap's riser with its via pads and the Metal2 space."""
    low, high = sorted(ends(tap, tracks))
    return low - RISER_REACH, high + RISER_REACH


def route(cell: CellLayout, devices: dict, inst: dict, ports: list, blocks: list = ()):
    router = Router(cell)
    mos_names = [n for n, d in devices.items() if d.model != "rppd"]
    stacked = stacks(devices, ports)
    in_stack = {n for pair in stacked for n in pair}
    stack_outputs = {devices[low].nodes[0] for low, _ in stacked}
    single_pins = {net for net in ports if net not in RAILS and net != "BIAS"
                   and sum(node == net for d in devices.values() for node in d.nodes[:3]) == 1}

    # DEVICE METAL KNOWN TO THE ROUTER
    for n in mos_names:
        d, g, s = devices[n].nodes[:3]
        for stripe in inst[n].drains():
            router.known(d, "metal1", stripe)
        for stripe in inst[n].sources():
            router.known(s, "metal1", stripe)
        router.known(g, "metal1", inst[n].gate())

    taps: list[Tap] = []
    bias_x: list[int] = []
    pins = []
    gate_pins = []

    def to_vdd(x, y_from, start="metal1"):
        if start == "metal1":
            router.via("VDD", "via1", x, y_from)
        router.vertical("VDD", "metal2", x, y_from, RAIL_VIA_Y)
        router.via("VDD", "via1", x, RAIL_VIA_Y)

    def to_vss(x, y_from):
        router.via("VSS", "via1", x, y_from)
        router.vertical("VSS", "metal2", x, y_from, VSS_VIA_Y)
        router.via("VSS", "via1", x, VSS_VIA_Y)

    def to_supply(net, x, y_from):
        if net == "VDD":
            to_vdd(x, y_from)
        else:
            to_vss(x, y_from)

    def to_rail(net, stripe, up):
        if up:
            rect = Rect(stripe.x1, stripe.y2 - 10, stripe.x2, tpl.VDD_RAIL.low + 100)
        else:
            rect = Rect(stripe.x1, tpl.VSS_RAIL.high - 100, stripe.x2, stripe.y1 + 10)
        router.wire(net, "metal1", rect)

    def lengthen(net, stripe, up):
        """A stripe too short for a via pad grows away from the gate."""
        if up:
            rect = Rect(stripe.x1, stripe.y1, stripe.x2, stripe.y2 + STRIPE_GROWTH)
        else:
            rect = Rect(stripe.x1, stripe.y1 - STRIPE_GROWTH, stripe.x2, stripe.y2)
        router.wire(net, "metal1", rect)
        return rect

    def terminal(n, net, x, y, clamp=()):
        band = "high" if is_pmos(devices[n]) else "low"
        if net == "BIAS":
            router.riser("BIAS", x, y, tpl.BIAS_CENTRE)
            bias_x.append(x)
        else:
            taps.append(Tap(net, band, x, y, clamp=clamp))

    # RESISTORS
    for block in blocks:
        taps += [Tap(net, "low", x, y) for net, x, y in block.wire(inst, router, to_supply)]
    for n, device in devices.items():
        if device.model != "rppd" or blocks:
            continue
        heads = sorted(inst[n].shapes("metal2"), key=lambda r: r.x1)
        first, second = device.nodes[:2]
        for head, net in zip(heads, (first, second) if first == "VDD" else (second, first)):
            if net == "VDD":
                to_vdd(head.cx, head.cy, start="metal2")
            else:
                taps.append(Tap(net, "low", head.cx, head.cy, start="metal2"))

    # TRANSISTORS
    for n in mos_names:
        if n in in_stack:
            continue
        device = devices[n]
        d, g, s = device.nodes[:3]
        for net, stripes in ((d, inst[n].drains()), (s, inst[n].sources())):
            for stripe in stripes:
                if net == ("VDD" if is_pmos(device) else "VSS"):
                    to_rail(net, stripe, up=is_pmos(device))
                elif net == "VDD":
                    to_vdd(stripe.cx, stripe.cy)
                elif net in RAILS:
                    raise FloorplanError(f"{cell.name}: {n} has a pMOS terminal on VSS")
                else:
                    if stripe.height < SHORT_STRIPE:
                        stripe = lengthen(net, stripe, up=is_pmos(device))
                    terminal(n, net, stripe.cx, stripe.cy, clamp=(stripe.y1 + 250, stripe.y2 - 250))
        bar = inst[n].gate()
        if rail_source(device):
            x = inst[n].sources()[0].cx
        else:
            router.wire(g, "metal1", Rect(bar.x2 - 10, bar.y1, bar.x2 + GATE_REACH, bar.y2))
            x = bar.x2 + GATE_REACH - 100
        if g in single_pins:
            gate_pins.append((n, g, x, bar))
        elif g in RAILS:
            to_supply(g, x, bar.cy)
        else:
            terminal(n, g, x, bar.cy)

    # STACKED INVERTERS
    for low_name, high_name in stacked:
        out, gate_net = devices[low_name].nodes[:2]
        low, high = inst[low_name], inst[high_name]
        for stripe in low.sources():
            to_rail("VSS", stripe, up=False)
        for stripe in high.sources():
            to_rail("VDD", stripe, up=True)
        drain_low, drain_high = low.drains()[0], high.drains()[0]
        if drain_low.cx != drain_high.cx:
            raise FloorplanError(f"{cell.name}: drains of {low_name} and {high_name} are not stacked")
        router.via(out, "via1", drain_low.cx, drain_low.cy)
        router.via(out, "via1", drain_high.cx, drain_high.cy)
        rect = Rect(drain_low.cx - 150, drain_low.cy, drain_low.cx + 150, drain_high.cy)
        router.wire(out, "metal2", rect)
        pins.append((out, rect, "output"))
        source = low.sources()[0]
        joint = Rect(source.x1, low.gate().y1, source.x2, high.gate().y2)
        router.wire(gate_net, "metal1", joint)
        # the via pad overhangs the joint, so it keeps clear of both gate bars (M1.b notch)
        taps.append(Tap(gate_net, "low", source.cx, joint.y1 + 500, clamp=(joint.y1 + 500, joint.y2 - 500)))

    # TRACKS, ONE A NET AND BAND, SHARED WHERE SPANS ALLOW
    tracks: dict[tuple, Track] = {}
    for tap in taps:
        tracks.setdefault((tap.net, tap.band), Track(tap.net, tap.band)).xs.append(tap.x)

    # METAL4 BRIDGES BETWEEN THE BANDS OF SHARED NETS
    taken = sorted(set(bias_x))
    bridges = {}
    for net in sorted({t.net for t in tracks.values()}):
        if (net, "low") not in tracks or (net, "high") not in tracks:
            continue
        low, high = tracks[net, "low"], tracks[net, "high"]
        lo = max(low.span[0], high.span[0])
        hi = min(low.span[1], high.span[1])
        if lo > hi:
            lo, hi = sorted((low.span[1], high.span[0]) if low.span[1] < high.span[0] else (high.span[1], low.span[0]))
        candidates = sorted(range(lo - lo % 5, hi + 1, 240), key=lambda c: abs(c - (lo + hi) // 2))
        x = next((c for c in candidates if all(abs(c - t) >= BRIDGE_SPACE for t in taken)), None)
        if x is None:
            x = max(taken + [hi]) + BRIDGE_SPACE
        taken.append(x)
        bridges[net] = x
        low.xs.append(x)
        high.xs.append(x)

    left_edge([t for t in tracks.values() if t.band == "low"], LOW_BAND, cell.name)
    left_edge([t for t in tracks.values() if t.band == "high"], HIGH_BAND, cell.name)

    # INPUT PINS ON SINGLE GATES
    for n, g, x, bar in gate_pins:
        y = bar.cy
        stripes = {s.cx for s in inst[n].drains() + inst[n].sources()}
        # a riser of the device's own stripes may pass beside the pin, so the pin steps past it
        beside = [tap.x for tap in taps if tap.x in stripes and abs(tap.x - x) < PIN_CLEARANCE
                  and reach(tap, tracks)[0] < y + PIN_LENGTH and y - 150 < reach(tap, tracks)[1]]
        if any(other > x for other in beside):
            raise FloorplanError(f"{cell.name}: the pin {g} of {n} has a riser on its right")
        if beside:
            x = max(beside) + PIN_CLEARANCE
            router.wire(g, "metal1", Rect(bar.x2 - 10, bar.y1, max(x, bar.x2), bar.y2))
        router.via(g, "via1", x, y)
        rect = Rect(x - 150, y - 150, x + 150, y + PIN_LENGTH)
        router.wire(g, "metal2", rect)
        pins.append((g, rect, "input"))

    # RISERS AND TRACKS
    for tap in taps:
        y_from, y_track = ends(tap, tracks)
        router.riser(tap.net, tap.x, y_from, y_track, tap.start)
    for track in tracks.values():
        router.horizontal(track.net, "metal3", track.y, *track.span)
    if bias_x:
        router.horizontal("BIAS", "metal3", tpl.BIAS_CENTRE, min(bias_x), max(bias_x), 400)
        for x in sorted(set(bias_x)):
            router.via("BIAS", "via3", x, tpl.BIAS_CENTRE)
            router.via("BIAS", "via4", x, tpl.BIAS_CENTRE)
    for net, x in bridges.items():
        low, high = tracks[net, "low"].y, tracks[net, "high"].y
        router.via(net, "via3", x, low)
        router.via(net, "via3", x, high)
        router.vertical(net, "metal4", x, low, high)

    # PINS
    for net, rect, direction in sorted(pins, key=lambda p: ports.index(p[0])):
        cell.port(net, "metal2", rect, direction=direction)

    router.check()
