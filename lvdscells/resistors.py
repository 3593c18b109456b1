import itertools
from collections import Counter
from dataclasses import dataclass

from . import template as tpl
from .magic import Instance, Rect

RAILS = ("VDD", "VSS")
BODY_SPACE = 750  # EXTB.b and EXTB.c, because the marker reaches 0.2 um past the body at its sides
BOTTOM = 1050  # EXTB.c to the pSD of the substrate tie
TOP = tpl.NWELL_BAND.low - 500
COLUMN_OFFSET = 600
COLUMN_PITCH = tpl.METAL2_PITCH
STUB = 210


class ArrayError(ValueError):
    pass


@dataclass
class Joint:
    """Heads of one net inside a block, one or two, and the way the net leaves the block."""
    net: str
    heads: list  # (index, end)
    exit: str = ""  # "drop" to the VSS rail, "rail" through Metal2, "tap" to a track, or "" for a bare strap
    column: int = -1  # fan-out column of a stack, gap of a line


def _outside(devices: dict, ports: list, names: list) -> set:
    """Nets that something other than the block's heads uses."""
    nets = set(ports)
    for name, device in devices.items():
        if name not in names:
            nets.update(device.nodes[:2] if device.model == "rppd" else device.nodes[:3])
    return nets


class Block:
    """Equal rppd resistors drawn as one group in the lower half of the row."""
    orient = "N"

    def __init__(self, names: list):
        if not names:
            raise ArrayError("a resistor block needs at least one resistor")
        if len(set(names)) != len(names):
            raise ArrayError(f"a resistor is listed twice in {names}")
        self.names = list(names)
        self.ends: list[tuple] = []
        self.joints: list[Joint] = []
        self.corners: dict = {}  # lower left of each resistor
        self.origins: dict = {}  # placement of each resistor for CellLayout.place

    # NETS
    def arrange(self, devices: dict, ports: list):
        """Choose which net sits at each end of every resistor, so that shared nets meet head to head."""
        for name in self.names:
            if name not in devices or devices[name].model != "rppd":
                raise ArrayError(f"{name} is no rppd of the schematic")
        pairs = [tuple(devices[n].nodes[:2]) for n in self.names]
        for name, (first, second) in zip(self.names, pairs):
            if first == second:
                raise ArrayError(f"{name} has both heads on {first}")
        count = Counter(net for pair in pairs for net in pair if net not in RAILS)
        crowded = sorted(net for net, heads in count.items() if heads > 2)
        if crowded:
            raise ArrayError(f"nets on more than two heads of {self.names}: {crowded}")
        outside = _outside(devices, ports, self.names)
        dangling = sorted(net for net, heads in count.items() if heads == 1 and net not in outside)
        if dangling:
            raise ArrayError(f"nets on one head and nothing else: {dangling}")
        for flips in itertools.product((False, True), repeat=len(pairs)):
            ends = [(b, a) if flip else (a, b) for (a, b), flip in zip(pairs, flips)]
            joints = self._joints(ends, outside)
            if joints is not None:
                self.ends, self.joints = ends, joints
                return
        raise ArrayError(f"no order of heads joins {self.names} head to head")

    def _joints(self, ends: list, outside: set):
        joints = {}
        for index, pair in enumerate(ends):
            for end, net in enumerate(pair):
                if net in RAILS:
                    joints[index, end] = Joint(net, [(index, end)])
                    continue
                joint = joints.setdefault(net, Joint(net, []))
                joint.heads.append((index, end))
        for joint in joints.values():
            if len(joint.heads) == 2:
                (first, end), (second, other) = joint.heads
                if end != other or abs(first - second) != 1:
                    return None
            if joint.net not in RAILS and joint.net in outside:
                joint.exit = "tap"
        return self._exits(sorted(joints.values(), key=lambda j: min(j.heads)))

    def _exits(self, joints: list):
        raise NotImplementedError

    # PLACEMENT
    def footprint(self, cells: dict) -> Rect:
        boxes = {(b.width, b.height): b for b in (Instance("probe", cells[n], 0, 0, self.orient).bbox for n in self.names)}
        if len(boxes) != 1:
            raise ArrayError(f"resistors of one block differ in size: {self.names}")
        return next(iter(boxes.values()))

    def edges(self) -> dict:
        return {name: x for name, (x, _) in self.corners.items()}

    # WIRING
    def heads(self, inst: dict, index: int) -> list:
        raise NotImplementedError

    def known(self, inst: dict, router):
        for index, name in enumerate(self.names):
            for end, net in enumerate(self.ends[index]):
                head = self.heads(inst, index)[end]
                router.known(net, "metal1", head)
                for pad in inst[name].shapes("metal2"):
                    if pad.overlaps(head):
                        router.known(net, "metal2", pad)

    def drop(self, router, net: str, head: Rect):
        router.wire(net, "metal1", Rect(head.x1, tpl.VSS_RAIL.high - 100, head.x2, head.y1 + 10))

    def wire(self, inst: dict, router, rail) -> list:
        """Straps, VSS drops and exits of every joint; returns the (net, x, y) taps to route on."""
        self.known(inst, router)
        taps = []
        for joint in self.joints:
            heads = [self.heads(inst, index)[end] for index, end in joint.heads]
            if len(heads) == 2:
                self.strap(router, joint.net, heads)
            if joint.exit == "drop":
                self.drop(router, joint.net, heads[0])
            elif joint.exit:
                x, y = self.leave(router, joint, heads)
                if joint.exit == "rail":
                    rail(joint.net, x, y)
                else:
                    taps.append((joint.net, x, y))
        return taps

    def strap(self, router, net: str, heads: list):
        raise NotImplementedError

    def leave(self, router, joint: Joint, heads: list) -> tuple:
        raise NotImplementedError


class Stack(Block):
    """Horizontal resistors in rows, the first at the bottom; nets leave at the right end on their own Metal2 columns."""
    orient = "R90"

    def _exits(self, joints: list):
        column = 0
        for joint in joints:
            index, end = joint.heads[0]
            if joint.net == "VSS" and index == 0:
                joint.exit = "drop"
            elif joint.net in RAILS:
                joint.exit = "rail"
            if joint.exit in ("rail", "tap"):
                if any(e != 1 for _, e in joint.heads):
                    return None
                joint.column = column
                column += 1
        return joints

    def place(self, cells: dict, x: int) -> int:
        """Put the block's left edge at x; return the right edge of what it draws."""
        box = self.footprint(cells)
        pitch = box.height + BODY_SPACE
        top = BOTTOM + (len(self.names) - 1) * pitch + box.height
        if top > TOP:
            raise ArrayError(f"{len(self.names)} rows reach y = {top} nm, past {TOP} nm under the NWell band")
        self.corners = {name: (x, BOTTOM + index * pitch) for index, name in enumerate(self.names)}
        self.origins = {name: (x - box.x1, y - box.y1, self.orient) for name, (x, y) in self.corners.items()}
        self.right = x + box.width
        columns = sum(joint.column >= 0 for joint in self.joints)
        return self.column_x(columns - 1) + STUB // 2 if columns else self.right

    def column_x(self, column: int) -> int:
        return self.right + COLUMN_OFFSET + column * COLUMN_PITCH

    def heads(self, inst: dict, index: int) -> list:
        return sorted(inst[self.names[index]].shapes("metal1"), key=lambda r: r.x1)

    def strap(self, router, net: str, heads: list):
        low, high = sorted(heads, key=lambda r: r.y1)
        router.wire(net, "metal1", Rect(low.x1, low.y1, low.x2, high.y2))

    def leave(self, router, joint: Joint, heads: list) -> tuple:
        if len(heads) == 2:
            low, high = sorted(heads, key=lambda r: r.y1)
            y = (low.y2 + high.y1) // 2
        else:
            y = heads[0].cy
        x = self.column_x(joint.column)
        router.wire(joint.net, "metal1", Rect(heads[0].x1, y - STUB // 2, x + STUB // 2, y + STUB // 2))
        return x, y


class Line(Block):
    """Vertical resistors side by side, the first on the left; nets leave through the gaps between them."""

    def _exits(self, joints: list):
        risers = set()
        straps = {(min(i for i, _ in j.heads) + 1, j.heads[0][1]) for j in joints if len(j.heads) == 2}
        for joint in joints:
            index, end = joint.heads[0]
            if joint.net in RAILS:
                joint.exit = "drop" if joint.net == "VSS" else "rail"
                if (joint.net == "VSS") != (end == 0):
                    return None
                if joint.exit == "drop":
                    continue
            if not joint.exit:
                continue
            if len(joint.heads) == 2:
                gaps = [min(i for i, _ in joint.heads) + 1]
            else:
                gaps = [gap for gap in (index, index + 1) if (gap, end) not in straps]
            free = [gap for gap in gaps if gap not in risers]
            if not free:
                return None
            joint.column = free[0]
            risers.add(free[0])
        return joints

    def place(self, cells: dict, x: int) -> int:
        box = self.footprint(cells)
        self.pitch = box.width + BODY_SPACE
        if BOTTOM + box.height > TOP:
            raise ArrayError(f"{self.names[0]} reaches y = {BOTTOM + box.height} nm, past {TOP} nm under the NWell band")
        self.left = x
        self.corners = {name: (x + self.pitch // 2 - box.width // 2 + index * self.pitch, BOTTOM)
                        for index, name in enumerate(self.names)}
        self.origins = {name: (x - box.x1, y - box.y1, self.orient) for name, (x, y) in self.corners.items()}
        return self.gap_x(len(self.names)) + STUB // 2

    def gap_x(self, gap: int) -> int:
        return self.left + gap * self.pitch

    def heads(self, inst: dict, index: int) -> list:
        return sorted(inst[self.names[index]].shapes("metal1"), key=lambda r: r.y1)

    def strap(self, router, net: str, heads: list):
        left, right = sorted(heads, key=lambda r: r.x1)
        router.wire(net, "metal1", Rect(left.x1, left.y1, right.x2, right.y2))

    def leave(self, router, joint: Joint, heads: list) -> tuple:
        x, y = self.gap_x(joint.column), heads[0].cy
        if len(heads) == 1:
            head = heads[0]
            router.wire(joint.net, "metal1", Rect(min(head.x1, x - STUB // 2), y - STUB // 2,
                                                  max(head.x2, x + STUB // 2), y + STUB // 2))
        return x, y
