from dataclasses import dataclass

from .magic import CellLayout, Rect

VIA = 200  # drawn via box, one 0.19 um cut
WIRE = {"metal1": 210, "metal2": 210, "metal3": 210, "metal4": 210, "metal5": 300}
SPACE = {"metal1": 180, "metal2": 210, "metal3": 210, "metal4": 210, "metal5": 210}
VIA_LAYERS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"),
              "via3": ("metal3", "metal4"), "via4": ("metal4", "metal5")}
ENDCAP = 50  # M*.c1 endcap enclosure of a cut
SIDE = 10  # V*.c enclosure on the other sides
CUT = 190
MIN_AREA = {"metal1": 0, "metal2": 0.144e6, "metal3": 0.144e6, "metal4": 0.144e6, "metal5": 0.144e6}


def _grid(value: float) -> int:
    return int(-(-value // 5) * 5)


class RouteError(RuntimeError):
    pass


@dataclass
class Shape:
    net: str
    layer: str
    rect: Rect


class Router:
    """Paints nets into a cell and refuses two nets that touch or sit closer than the metal space."""

    def __init__(self, layout: CellLayout):
        self.layout = layout
        self.shapes: list[Shape] = []

    def known(self, net: str, layer: str, rect: Rect):
        """Record drawn metal of a device without painting it."""
        self.shapes.append(Shape(net, layer, rect))

    def wire(self, net: str, layer: str, rect: Rect):
        self.layout.rect(layer, rect)
        self.shapes.append(Shape(net, layer, rect))

    def via(self, net: str, kind: str, x: int, y: int, alone: bool = True):
        """One cut centred at x, y; both metals get an endcap, and a lone pad its minimum area."""
        half = VIA // 2
        self.layout.rect(kind, Rect(x - half, y - half, x + half, y + half))
        side = CUT // 2 + SIDE
        for layer in VIA_LAYERS[kind]:
            along = CUT // 2 + ENDCAP
            if alone:
                along = max(along, _grid(MIN_AREA[layer] / (2 * side) / 2))
            if layer in ("metal1", "metal3", "metal5"):
                pad = Rect(x - along, y - side, x + along, y + side)
            else:
                pad = Rect(x - side, y - along, x + side, y + along)
            self.wire(net, layer, pad)

    def vertical(self, net: str, layer: str, x: int, y1: int, y2: int, width: int | None = None):
        width = width or WIRE[layer]
        low, high = sorted((y1, y2))
        self.wire(net, layer, Rect(x - width // 2, low - VIA // 2 - ENDCAP, x + width // 2, high + VIA // 2 + ENDCAP))

    def horizontal(self, net: str, layer: str, y: int, x1: int, x2: int, width: int | None = None):
        width = width or WIRE[layer]
        low, high = sorted((x1, x2))
        self.wire(net, layer, Rect(low - VIA // 2 - ENDCAP, y - width // 2, high + VIA // 2 + ENDCAP, y + width // 2))

    def riser(self, net: str, x: int, y_from: int, y_to: int, start: str = "metal1"):
        """Metal2 from a terminal at y_from to a Metal3 track at y_to."""
        long = abs(y_to - y_from) * WIRE["metal2"] >= MIN_AREA["metal2"]
        if start == "metal1":
            self.via(net, "via1", x, y_from, alone=not long)
        self.vertical(net, "metal2", x, y_from, y_to)
        self.via(net, "via2", x, y_to, alone=not long)

    def check(self):
        by_layer: dict[str, list[Shape]] = {}
        for shape in self.shapes:
            by_layer.setdefault(shape.layer, []).append(shape)
        faults = []
        for layer, shapes in by_layer.items():
            space = SPACE.get(layer, 0)
            for i, a in enumerate(shapes):
                grown = a.rect.grown(space - 1)
                for b in shapes[i + 1:]:
                    if a.net != b.net and grown.overlaps(b.rect):
                        faults.append(f"{layer}: {a.net} {a.rect} against {b.net} {b.rect}")
        if faults:
            raise RouteError(f"{self.layout.name}: {len(faults)} spacing faults\n" + "\n".join(faults[:20]))
