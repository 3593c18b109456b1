from dataclasses import dataclass, field
from pathlib import Path

from . import template as tpl
from .magic import CellLayout, DeviceCell, Instance, Rect, generate_devices, mos, rppd
from .route import Router
from .rows import frame
from .schematic import Device, read

RAILS = ("VDD", "VSS")
NMOS_BOTTOM = 950
HV_BOTTOM = 1300  # ThickGateOx keeps 0.86 um from the VSS edge
PMOS_BOTTOM = 9300
RAIL_VIA_Y = tpl.VDD_RAIL.low - 20  # Metal2 pad stays 0.105 um inside the top edge
LOW_TRACKS = [1900 + 600 * i for i in range(9)]  # up to 6.7 um, clear of the BIAS via stacks
HIGH_TRACKS = [8300 + 600 * i for i in range(10)]
GAP = 700
HV_GAP = 1300  # ThickGateOx to the next device's diffusion
GATE_REACH = 550
PIN_LENGTH = 1500
RESISTOR_OFFSET = 1200
RESISTOR_SPACE = 900  # EXTB.b between stacked rppd


class FloorplanError(RuntimeError):
    pass


@dataclass
class Slot:
    kind: str  # "resistors", "device" or "stack"
    names: list
    width: int = 0
    gate_out: bool = False


@dataclass
class Plan:
    cell: CellLayout
    devices: dict
    inst: dict = field(default_factory=dict)


def device_cell(device: Device) -> DeviceCell:
    if device.model == "rppd":
        return rppd(device.um("w"), device.um("l"))
    multiplier = int(device.params.get("m", 1))
    fingers = int(device.params.get("ng", 1)) * multiplier
    width = device.um("w") * multiplier
    gate = "bottom" if device.model.endswith("pmos") else "top"
    return mos(device.model, round(width / fingers, 3), device.um("l"), fingers, gate)


def is_pmos(device: Device) -> bool:
    return device.model.endswith("pmos")


def rail_source(device: Device) -> bool:
    """Source reached on Metal1 straight from its rail."""
    source = device.nodes[2]
    return source == ("VDD" if is_pmos(device) else "VSS")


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


def floorplan(devices: dict, ports: list, order: list) -> list:
    resistors = [n for n, d in devices.items() if d.model == "rppd"]
    stacked = stacks(devices, ports)
    in_stack = {n for pair in stacked for n in pair}
    slots = [Slot("resistors", resistors)] if resistors else []
    rest = [n for n in devices if n not in resistors and n not in in_stack]
    ordered = [n for n in order if n in rest] + [n for n in rest if n not in order]
    for name in ordered:
        device = devices[name]
        slots.append(Slot("device", [name], gate_out=not rail_source(device)))
    slots += [Slot("stack", list(pair)) for pair in stacked]
    return slots


def build(root: Path, run_dir: Path, name: str, order: list) -> CellLayout:
    schematic = read(root / "cells" / f"{name}.spice", name)
    devices = schematic.devices
    ports = schematic.ports
    cells = {n: device_cell(d) for n, d in devices.items()}
    generate_devices(list(cells.values()), run_dir)

    # PLACEMENT
    placed = {}
    x = 800

    def footprint(cell, orient="N"):
        probe = CellLayout(name, tpl.SITE_WIDTH)
        return probe.place("probe", cell, 0, 0, orient).bbox

    for slot in floorplan(devices, ports, order):
        if slot.kind == "resistors":
            y = 1200
            right = x
            for index, resistor in enumerate(slot.names):
                box = footprint(cells[resistor], "R90")
                left = x + (index % 2) * RESISTOR_OFFSET
                placed[resistor] = (left - box.x1, y - box.y1, "R90")
                y += box.height + RESISTOR_SPACE
                right = max(right, left + box.width)
            x = right + GAP
        elif slot.kind == "device":
            device = devices[slot.names[0]]
            box = footprint(cells[slot.names[0]])
            bottom = PMOS_BOTTOM if is_pmos(device) else HV_BOTTOM if "hv" in device.model else NMOS_BOTTOM
            placed[slot.names[0]] = (x - box.x1, bottom - box.y1, "N")
            x += box.width + (GATE_REACH if slot.gate_out else 0)
            x += HV_GAP if "hv" in device.model else GAP
        else:
            low, high = slot.names
            low_box, high_box = footprint(cells[low]), footprint(cells[high])
            origin = x - min(low_box.x1, high_box.x1)
            placed[high] = (origin, PMOS_BOTTOM - high_box.y1, "N")
            placed[low] = (origin, NMOS_BOTTOM - low_box.y1, "N")
            x += max(low_box.width, high_box.width) + GAP + 400

    cell = CellLayout(name, tpl.cell_width(tpl.sites_for(x + 400)))
    frame(cell)
    inst = {n: cell.place(n, cells[n], *placed[n]) for n in placed}
    missing = set(devices) - set(inst)
    if missing:
        raise FloorplanError(f"{name}: schematic devices without a place: {sorted(missing)}")
    route(cell, devices, inst, ports)
    return cell


def route(cell: CellLayout, devices: dict, inst: dict, ports: list):
    router = Router(cell)
    mos_names = [n for n, d in devices.items() if d.model != "rppd"]

    # DEVICE METAL KNOWN TO THE ROUTER
    for n in mos_names:
        d, g, s = devices[n].nodes[:3]
        for stripe in inst[n].drains():
            router.known(d, "metal1", stripe)
        for stripe in inst[n].sources():
            router.known(s, "metal1", stripe)
        router.known(g, "metal1", inst[n].gate())

    # TRACKS
    users: dict[str, set] = {}
    for n, device in devices.items():
        kind = "p" if is_pmos(device) else "n"
        for net in device.nodes[:3]:
            users.setdefault(net, set()).add(kind)
    stacked = {n for pair in stacks(devices, ports) for n in pair}
    single_pins = {net for net in ports if net not in RAILS and net != "BIAS"
                   and _terminals(devices, net) == 1}
    stack_outputs = {devices[low].nodes[0] for low, _ in stacks(devices, ports)}
    signal = sorted(net for net in users if net not in RAILS and net != "BIAS"
                    and net not in single_pins and net not in stack_outputs)
    low, high = list(LOW_TRACKS), list(HIGH_TRACKS)
    tracks = {"BIAS": tpl.BIAS_CENTRE}
    for net in sorted(signal, key=lambda n: (len(users[n]), n)):
        # nMOS-only nets take the low tracks, pMOS-only the high ones, shared nets what is left
        pool = high if users[net] == {"p"} else low if users[net] == {"n"} else (low or high)
        if not pool:
            raise FloorplanError(f"{cell.name}: more nets than tracks")
        tracks[net] = pool.pop(0)
    spans: dict[str, list] = {}

    def to_track(net, x, y_from, start="metal1"):
        router.riser(net, x, y_from, tracks[net], start)
        spans.setdefault(net, []).append(x)

    def on_stripe(stripe, net):
        return min(max(tracks[net], stripe.y1 + 250), stripe.y2 - 250)

    def to_vdd(x, y_from, start="metal1"):
        if start == "metal1":
            router.via("VDD", "via1", x, y_from)
        router.vertical("VDD", "metal2", x, y_from, RAIL_VIA_Y)
        router.via("VDD", "via1", x, RAIL_VIA_Y)

    def to_rail(net, stripe, up):
        if up:
            rect = Rect(stripe.x1, stripe.y2 - 10, stripe.x2, tpl.VDD_RAIL.low + 100)
        else:
            rect = Rect(stripe.x1, tpl.VSS_RAIL.high - 100, stripe.x2, stripe.y1 + 10)
        router.wire(net, "metal1", rect)

    def stripe_net(n, net, stripe):
        device = devices[n]
        if net == ("VDD" if is_pmos(device) else "VSS"):
            to_rail(net, stripe, up=is_pmos(device))
        elif net == "VDD":
            to_vdd(stripe.cx, stripe.cy)
        elif net == "VSS":
            raise FloorplanError(f"{cell.name}: {n} has a pMOS terminal on VSS")
        else:
            to_track(net, stripe.cx, on_stripe(stripe, net))

    # RESISTORS
    for n, device in devices.items():
        if device.model != "rppd":
            continue
        heads = sorted(inst[n].shapes("metal2"), key=lambda r: r.x1)
        first, second = device.nodes[:2]
        for head, net in zip(heads, (first, second) if first == "VDD" else (second, first)):
            if net == "VDD":
                to_vdd(head.cx, head.cy, start="metal2")
            else:
                to_track(net, head.cx, head.cy, start="metal2")

    # TRANSISTORS
    pins = []
    for n in mos_names:
        if n in stacked:
            continue
        device = devices[n]
        d, g, s = device.nodes[:3]
        for stripe in inst[n].drains():
            stripe_net(n, d, stripe)
        for stripe in inst[n].sources():
            stripe_net(n, s, stripe)
        bar = inst[n].gate()
        if rail_source(device):
            x = inst[n].sources()[0].cx
        else:
            router.wire(g, "metal1", Rect(bar.x2 - 10, bar.y1, bar.x2 + GATE_REACH, bar.y2))
            x = bar.x2 + GATE_REACH - 100
        if g in single_pins:
            router.via(g, "via1", x, bar.cy)
            rect = Rect(x - 150, bar.cy - 150, x + 150, bar.cy + PIN_LENGTH)
            router.wire(g, "metal2", rect)
            pins.append((g, rect, "input"))
        else:
            to_track(g, x, bar.cy)

    # STACKED INVERTERS
    for low_name, high_name in stacks(devices, ports):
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
        to_track(gate_net, source.cx, min(max(tracks[gate_net], joint.y1 + 250), joint.y2 - 250))

    # METAL3 TRACKS AND THE BIAS DROP
    for net, xs in spans.items():
        router.horizontal(net, "metal3", tracks[net], min(xs), max(xs), 400 if net == "BIAS" else None)
    for x in sorted(set(spans.get("BIAS", []))):
        router.via("BIAS", "via3", x, tracks["BIAS"])
        router.via("BIAS", "via4", x, tracks["BIAS"])

    # PINS
    for net, rect, direction in sorted(pins, key=lambda p: ports.index(p[0])):
        cell.port(net, "metal2", rect, direction=direction)

    router.check()


def _terminals(devices: dict, net: str) -> int:
    return sum(1 for d in devices.values() for node in d.nodes[:3] if node == net)
