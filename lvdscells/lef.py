import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import template as tpl
from .magic import Rect


class LefError(ValueError):
    pass


@dataclass(frozen=True)
class RowPin:
    name: str
    layer: str
    band: tpl.Band
    use: str | None  # None leaves the pin's USE unchecked


# FULL-WIDTH SHAPES OF THE ROW TEMPLATE
ROW_PINS = (
    RowPin("VSS", "Metal1", tpl.VSS_RAIL, "GROUND"),
    RowPin("VDD", "Metal1", tpl.VDD_RAIL, "POWER"),
    RowPin("BIAS", "Metal5", tpl.BIAS_TRACK, None),
)

LAYER_ORDER = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


# PARSED VIEW
@dataclass
class Shape:
    line: str
    rect: Rect | None  # None for a POLYGON, which is carried but never moved


@dataclass
class Group:
    line: str
    layer: str
    shapes: list = field(default_factory=list)


@dataclass
class Geometry:
    """A PORT or the OBS: its opening line, layer groups and closing line."""
    start: str
    end: str
    groups: list = field(default_factory=list)

    def rects(self, layer: str) -> list:
        return [s.rect for g in self.groups if g.layer == layer for s in g.shapes if s.rect is not None]


@dataclass
class Pin:
    name: str
    start: str
    end: str
    items: list = field(default_factory=list)  # statement lines and Geometry ports

    @property
    def ports(self) -> list:
        return [item for item in self.items if isinstance(item, Geometry)]

    @property
    def use(self) -> str | None:
        for item in self.items:
            if isinstance(item, str) and item.split()[:1] == ["USE"]:
                return item.split()[1].rstrip(";")
        return None


@dataclass
class Macro:
    name: str
    width: int = 0
    height: int = 0
    head: list = field(default_factory=list)
    items: list = field(default_factory=list)  # statement lines, Pin and Geometry (the OBS)
    tail: list = field(default_factory=list)

    def pin(self, name: str) -> Pin | None:
        return next((i for i in self.items if isinstance(i, Pin) and i.name == name), None)

    @property
    def obs(self) -> Geometry | None:
        return next((i for i in self.items if isinstance(i, Geometry)), None)

    def lines(self) -> list:
        out = list(self.head)
        for item in self.items:
            if isinstance(item, Pin):
                out.append(item.start)
                for sub in item.items:
                    out.extend(_geometry_lines(sub) if isinstance(sub, Geometry) else [sub])
                out.append(item.end)
            elif isinstance(item, Geometry):
                out.extend(_geometry_lines(item))
            else:
                out.append(item)
        return out + self.tail


def _geometry_lines(geometry: Geometry) -> list:
    out = [geometry.start]
    for group in geometry.groups:
        out.append(group.line)
        out.extend(shape.line for shape in group.shapes)
    return out + [geometry.end]


# PARSER
_NUMBER = r"(-?\d+(?:\.\d+)?)"
_RECT = re.compile(rf"^RECT\s+{_NUMBER}\s+{_NUMBER}\s+{_NUMBER}\s+{_NUMBER}\s*;$")
_LAYER = re.compile(r"^LAYER\s+(\S+)\s*;$")
_SIZE = re.compile(rf"^SIZE\s+{_NUMBER}\s+BY\s+{_NUMBER}\s*;$")


def _nm(text: str) -> int:
    return round(float(text) * 1000)


class _Lines:
    def __init__(self, text: str):
        self.lines = text.splitlines()
        self.index = 0

    def next(self, inside: str) -> tuple[str, str]:
        if self.index >= len(self.lines):
            raise LefError(f"file ends inside {inside}")
        line = self.lines[self.index]
        self.index += 1
        return line, line.strip()

    def where(self) -> str:
        return f"line {self.index}"


def _statement(words: str) -> bool:
    return words.endswith(";")


def _skip(words: str) -> bool:
    return not words or words.startswith("#")


def parse(text: str) -> Macro:
    """One-macro LEF as Magic's `lef write` puts it out."""
    lines = _Lines(text)
    head = []
    while True:
        line, words = lines.next("the header")
        if words.startswith("MACRO "):
            break
        if not (_skip(words) or _statement(words)):
            raise LefError(f"{lines.where()}: unexpected {words!r} before MACRO")
        head.append(line)
    name = words.split()[1]
    macro = Macro(name, head=head + [line])

    while True:
        line, words = lines.next(f"MACRO {name}")
        if words == f"END {name}":
            macro.tail.append(line)
            break
        if words.startswith("PIN "):
            macro.items.append(_pin(lines, line, words.split()[1]))
        elif words == "OBS":
            if macro.obs is not None:
                raise LefError(f"{lines.where()}: second OBS in {name}")
            macro.items.append(_geometry(lines, line, "OBS"))
        elif _skip(words) or _statement(words):
            size = _SIZE.match(words)
            if size:
                macro.width, macro.height = (_nm(v) for v in size.groups())
            macro.items.append(line)
        else:
            raise LefError(f"{lines.where()}: unexpected {words!r} in MACRO {name}")

    rest = [line.strip() for line in lines.lines[lines.index:] if not _skip(line.strip())]
    if rest != ["END LIBRARY"]:
        raise LefError(f"expected END LIBRARY after MACRO {name}, found {rest[:2]}")
    macro.tail += lines.lines[lines.index:]
    if macro.width <= 0 or macro.height <= 0:
        raise LefError(f"MACRO {name} has no SIZE")
    return macro


def _pin(lines: _Lines, start: str, name: str) -> Pin:
    pin = Pin(name, start, "")
    while True:
        line, words = lines.next(f"PIN {name}")
        if words == f"END {name}":
            pin.end = line
            return pin
        if words == "PORT":
            pin.items.append(_geometry(lines, line, f"PORT of {name}"))
        elif _skip(words) or _statement(words):
            pin.items.append(line)
        else:
            raise LefError(f"{lines.where()}: unexpected {words!r} in PIN {name}")


def _geometry(lines: _Lines, start: str, inside: str) -> Geometry:
    geometry = Geometry(start, "")
    while True:
        line, words = lines.next(inside)
        if words == "END":
            geometry.end = line
            return geometry
        layer = _LAYER.match(words)
        if layer:
            geometry.groups.append(Group(line, layer.group(1)))
            continue
        if not geometry.groups:
            raise LefError(f"{lines.where()}: shape before any LAYER in {inside}")
        rect = _RECT.match(words)
        if rect:
            x1, y1, x2, y2 = (_nm(v) for v in rect.groups())
            if x2 < x1 or y2 < y1:
                raise LefError(f"{lines.where()}: inverted RECT in {inside}")
            geometry.groups[-1].shapes.append(Shape(line, Rect(x1, y1, x2, y2)))
        elif words.startswith("POLYGON ") and _statement(words):
            geometry.groups[-1].shapes.append(Shape(line, None))
        else:
            raise LefError(f"{lines.where()}: unexpected {words!r} in {inside}")


# RULES
def _inside_cell(band: tpl.Band, height: int) -> tpl.Band:
    return tpl.Band(max(band.low, 0), min(band.high, height))


def _on_band(rect: Rect, band: tpl.Band) -> bool:
    return rect.y1 < band.high and band.low < rect.y2


def _touches(rect: Rect, band: tpl.Band) -> bool:
    return rect.y1 <= band.high and band.low <= rect.y2


def _text(rect: Rect) -> str:
    return "RECT " + " ".join(f"{v / 1000:.3f}" for v in (rect.x1, rect.y1, rect.x2, rect.y2))


def _spans(rect: Rect, band: tpl.Band, width: int) -> bool:
    return rect.x1 <= 0 and rect.x2 >= width and rect.y1 <= band.low and rect.y2 >= band.high


def problems(macro: Macro) -> list:
    """Every way the macro's rails and BIAS track miss the row template; empty when it holds."""
    found = []
    if macro.height != tpl.SITE_HEIGHT:
        found.append(f"{macro.name}: height {macro.height} nm is not the row height {tpl.SITE_HEIGHT} nm")
        return found
    obs = macro.obs
    for row_pin in ROW_PINS:
        band = _inside_cell(row_pin.band, macro.height)
        pin = macro.pin(row_pin.name)
        if pin is None:
            found.append(f"{macro.name}: no PIN {row_pin.name}")
            continue
        if row_pin.use and pin.use != row_pin.use:
            found.append(f"{macro.name}: PIN {row_pin.name} is USE {pin.use}, not {row_pin.use}")
        rects = [r for port in pin.ports for r in port.rects(row_pin.layer)]
        if not any(_spans(r, band, macro.width) for r in rects):
            found.append(f"{macro.name}: PIN {row_pin.name} has no {row_pin.layer} rectangle over "
                         f"x 0 to {macro.width} nm and y {band.low} to {band.high} nm")
        for other in ROW_PINS:
            if other.layer == row_pin.layer and other is not row_pin:
                if any(_touches(r, other.band) for r in rects):
                    found.append(f"{macro.name}: PIN {row_pin.name} reaches the {other.name} band")
        if obs is not None:
            for rect in obs.rects(row_pin.layer):
                if _on_band(rect, row_pin.band):
                    found.append(f"{macro.name}: OBS {row_pin.layer} {_text(rect)} lies on the {row_pin.name} band")
    return found


def check(text: str) -> list:
    return problems(parse(text))


# REWRITE
def pin_rails(text: str) -> str:
    """Move the full-width shapes that `lef write -toplayer` left under OBS into their pins."""
    macro = parse(text)
    obs = macro.obs
    if obs is not None:
        for row_pin in ROW_PINS:
            layer_line, moved = _take(obs, row_pin)
            if not moved:
                continue
            pin = macro.pin(row_pin.name)
            if pin is None or not pin.ports:
                raise LefError(f"{macro.name}: no PIN {row_pin.name} PORT for its {row_pin.layer} shapes")
            _give(pin.ports[0], Group(layer_line, row_pin.layer, moved))
        obs.groups = [g for g in obs.groups if g.shapes]
        if not obs.groups:
            macro.items.remove(obs)

    found = problems(macro)
    if found:
        raise LefError("; ".join(found))
    return "\n".join(macro.lines()) + "\n"


def _take(obs: Geometry, row_pin: RowPin) -> tuple[str, list]:
    layer_line, moved = "", []
    for group in obs.groups:
        if group.layer != row_pin.layer:
            continue
        keep = []
        for shape in group.shapes:
            if shape.rect is not None and _on_band(shape.rect, row_pin.band):
                layer_line = layer_line or group.line
                moved.append(shape)
            else:
                keep.append(shape)
        group.shapes = keep
    return layer_line, moved


def _give(port: Geometry, new: Group):
    """Add shapes to the port's group of their layer, or as a new group in layer order."""
    group = next((g for g in port.groups if g.layer == new.layer), None)
    if group is not None:
        group.shapes += new.shapes
        return
    rank = _rank(new.layer)
    at = next((i for i, g in enumerate(port.groups) if _rank(g.layer) > rank), len(port.groups))
    port.groups.insert(at, new)


def _rank(layer: str) -> int:
    return LAYER_ORDER.index(layer) if layer in LAYER_ORDER else len(LAYER_ORDER)


def write_view(raw: Path, lef: Path, header: str = ""):
    """Write the mended view of Magic's LEF to lef in one step, or raise and leave lef unwritten."""
    text = header + pin_rails(raw.read_text())
    partial = lef.with_name(lef.name + ".part")
    partial.write_text(text)
    os.replace(partial, lef)
