import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import template as tpl

MAGIC_UNIT = 5  # nm per internal unit at magscale 1 2
LAMBDA = 10  # nm per unit of a .mag file without a magscale line
KIT = "ihp-sg13g2"
DEVICE_LIBRARY = "sg13g2"
MAGIC_TIMEOUT = 600


class MagicError(RuntimeError):
    pass


# GEOMETRY
@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self) -> int:
        return self.x2 - self.x1

    @property
    def height(self) -> int:
        return self.y2 - self.y1

    @property
    def cx(self) -> int:
        return (self.x1 + self.x2) // 2

    @property
    def cy(self) -> int:
        return (self.y1 + self.y2) // 2

    def grown(self, d: int) -> "Rect":
        return Rect(self.x1 - d, self.y1 - d, self.x2 + d, self.y2 + d)

    def overlaps(self, other: "Rect") -> bool:
        return self.x1 < other.x2 and other.x1 < self.x2 and self.y1 < other.y2 and other.y1 < self.y2


def bound(rects) -> Rect:
    rects = list(rects)
    if not rects:
        raise ValueError("no rectangles to bound")
    return Rect(min(r.x1 for r in rects), min(r.y1 for r in rects),
                max(r.x2 for r in rects), max(r.y2 for r in rects))


def snap(value: int, grid: int = MAGIC_UNIT) -> int:
    return round(value / grid) * grid


# GENERATED DEVICES
@dataclass
class DeviceCell:
    kind: str
    params: dict
    name: str = ""
    layers: dict = field(default_factory=dict)  # Magic type -> [Rect] in nm
    bbox: Rect | None = None

    def tcl_params(self) -> str:
        return " ".join(f"{key} {value}" for key, value in self.params.items())

    def merged(self, layer: str) -> list:
        """Rectangles of one conductor, each connected group merged to its bounding box."""
        groups: list[list[Rect]] = []
        rects = [r for part in CONDUCTORS.get(layer, [layer]) for r in self.layers.get(part, [])]
        for rect in rects:
            touching = [g for g in groups if any(_touch(rect, r) for r in g)]
            merged = [rect]
            for g in touching:
                merged.extend(g)
                groups.remove(g)
            groups.append(merged)
        return sorted((bound(g) for g in groups), key=lambda r: (r.x1, r.y1))


def _touch(a: Rect, b: Rect) -> bool:
    return a.x1 <= b.x2 and b.x1 <= a.x2 and a.y1 <= b.y2 and b.y1 <= a.y2


# Magic contact types sit in both planes they join
CONDUCTORS = {
    "metal1": ["metal1", "via1", "ndiffc", "pdiffc", "hvndiffc", "hvpdiffc", "polycont", "ptapc", "ntapc"],
    "metal2": ["metal2", "via1", "via2"],
    "metal3": ["metal3", "via2", "via3"],
}

MOS_DEFAULTS = {"guard": 0, "conn_gates": 1, "full_metal": 1, "viasrc": 0, "viadrn": 0,
                "viagate": 0, "doports": 0}
RPPD_DEFAULTS = {"guard": 0, "bar": 0, "doports": 0}

# Under W 0.16 um the generator leaves 0.145 um of Metal1 between the gate contact and the
# dog-boned diffusion contacts (M1.b 0.18 um). Those devices get their gate contact moved out
# far enough that a via pad on the gate bar keeps the space too.
NARROW_WIDTH = 0.16
NARROW_GATE_TO_POLYCONT = 0.31


def mos(kind: str, w: float, l: float, nf: int = 1, gate: str = "top") -> DeviceCell:
    if kind not in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
        raise ValueError(f"unknown transistor {kind}")
    params = {"w": _fmt(w), "l": _fmt(l), "nf": nf, "m": 1, **MOS_DEFAULTS,
              "topc": int(gate == "top"), "botc": int(gate == "bottom")}
    if w < NARROW_WIDTH:
        params["gate_to_polycont"] = _fmt(NARROW_GATE_TO_POLYCONT)
    return DeviceCell(kind, params)


def rppd(w: float, l: float, vias: bool = True) -> DeviceCell:
    """vias False leaves the heads on Metal1, where a lone Metal2 pad would fall short of M2.d."""
    params = {"w": _fmt(w), "l": _fmt(l), **RPPD_DEFAULTS}
    if not vias:
        params["vias"] = 0
    return DeviceCell("rppd", params)


def _fmt(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".")


_RECT = re.compile(r"^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$")
_SCALE = re.compile(r"^magscale (\d+) (\d+)$", re.M)


def parse_mag(text: str) -> tuple[dict, Rect | None]:
    """Paint of a .mag file in nm, by layer."""
    layers: dict[str, list[Rect]] = {}
    layer = None
    if not text.startswith("magic"):
        raise MagicError("not a Magic layout file")
    # a cell whose coordinates all fall on the lambda grid is written without the magscale line
    scale = _SCALE.search(text)
    numerator, denominator = (int(v) for v in scale.groups()) if scale else (1, 1)
    if LAMBDA * numerator % denominator:
        raise MagicError(f"magscale {numerator} {denominator} is off the 5 nm grid")
    unit = LAMBDA * numerator // denominator
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line[3:-3].strip()
            continue
        if layer in (None, "checkpaint", "labels", "properties", "end"):
            continue
        match = _RECT.match(line)
        if match is None:
            raise MagicError(f"unparsed line in layer {layer}: {line!r}")
        x1, y1, x2, y2 = (int(v) * unit for v in match.groups())
        layers.setdefault(layer, []).append(Rect(x1, y1, x2, y2))
    if not layers:
        raise MagicError("layout file holds no paint")
    return layers, bound(r for rs in layers.values() for r in rs)


# PLACED DEVICES
# x' = a x + b y, y' = c x + d y, and Magic's name of the transform
ORIENTATIONS = {
    "N": ((1, 0, 0, 1), "0"),
    "FX": ((-1, 0, 0, 1), "h"),
    "FY": ((1, 0, 0, -1), "v"),
    "R180": ((-1, 0, 0, -1), "180"),
    "R90": ((0, 1, -1, 0), "90"),
}


@dataclass
class Instance:
    name: str
    cell: DeviceCell
    x: int
    y: int
    orient: str = "N"
    inner_drain: bool = False  # drain on the inner stripes of an even finger count

    def map(self, rect: Rect) -> Rect:
        (a, b, c, d), _ = ORIENTATIONS[self.orient]
        corners = [(a * x + b * y, c * x + d * y) for x in (rect.x1, rect.x2) for y in (rect.y1, rect.y2)]
        xs = [p[0] for p in corners]
        ys = [p[1] for p in corners]
        return Rect(min(xs) + self.x, min(ys) + self.y, max(xs) + self.x, max(ys) + self.y)

    @property
    def bbox(self) -> Rect:
        return self.map(self.cell.bbox)

    def shapes(self, layer: str) -> list:
        return [self.map(r) for r in self.cell.merged(layer)]

    def _stripes(self) -> list:
        """Source and drain metal1 stripes in the device's own left-to-right order, drain first."""
        contacts = self.cell.merged(self.contact_layer())
        metal = self.cell.merged("metal1")
        return [next(m for m in metal if m.overlaps(c)) for c in sorted(contacts, key=lambda r: r.x1)]

    def contact_layer(self) -> str:
        return {"sg13_lv_nmos": "ndiffc", "sg13_lv_pmos": "pdiffc",
                "sg13_hv_nmos": "hvndiffc", "sg13_hv_pmos": "hvpdiffc"}[self.cell.kind]

    def drains(self) -> list:
        group = self._stripes()[1::2] if self.inner_drain else self._stripes()[0::2]
        return sorted((self.map(r) for r in group), key=lambda r: r.x1)

    def sources(self) -> list:
        group = self._stripes()[0::2] if self.inner_drain else self._stripes()[1::2]
        return sorted((self.map(r) for r in group), key=lambda r: r.x1)

    def gate(self) -> Rect:
        """Metal1 over the joined gate contacts."""
        contacts = [self.map(r) for r in self.cell.merged("polycont")]
        metal = self.shapes("metal1")
        return bound(m for m in metal if any(m.overlaps(c) for c in contacts))



# LAYOUT OF ONE CELL
@dataclass
class Port:
    name: str
    layer: str
    rect: Rect
    use: str
    direction: str


class CellLayout:
    def __init__(self, name: str, width: int, height: int = tpl.SITE_HEIGHT):
        if width % tpl.SITE_WIDTH:
            raise ValueError(f"{name}: width {width} nm is not a whole number of sites")
        self.name = name
        self.width = width
        self.height = height
        self.instances: list[Instance] = []
        self.paint: list[tuple[str, Rect]] = []
        self.ports: list[Port] = []

    def place(self, name: str, cell: DeviceCell, x: int, y: int, orient: str = "N") -> Instance:
        if cell.bbox is None:
            raise MagicError(f"{cell.kind} was placed before it was generated")
        if orient not in ORIENTATIONS:
            raise ValueError(f"unknown orientation {orient}")
        inst = Instance(name, cell, snap(x), snap(y), orient)
        self.instances.append(inst)
        return inst

    def rect(self, layer: str, rect: Rect):
        self.paint.append((layer, rect))

    def port(self, name: str, layer: str, rect: Rect, use: str = "signal", direction: str = "inout"):
        if use not in ("signal", "power", "ground"):
            raise ValueError(f"unknown port use {use}")
        if direction not in ("input", "output", "inout"):
            raise ValueError(f"unknown port class {direction}")
        self.ports.append(Port(name, layer, rect, use, direction))

    def tcl(self, out_dir: Path) -> str:
        lines = [f"cellname create {self.name}", f"load {self.name}", "snap internal"]

        # DEVICES
        for inst in self.instances:
            _, transform = ORIENTATIONS[inst.orient]
            lines.append(f"box values 0 0 0 0")
            lines.append(f"getcell {inst.cell.name} child 0 0 parent {_u(inst.x)} {_u(inst.y)} {transform}")
            lines.append(f"identify {inst.name}")

        # PAINT
        for layer, rect in self.paint:
            lines.append(f"box values {_box(rect)}")
            lines.append(f"paint {layer}")

        # PORTS
        for index, port in enumerate(self.ports, start=1):
            lines.append(f"box values {_box(port.rect)}")
            lines.append(f"label {port.name} c {port.layer}")
            lines.append(f"port make {index}")
            lines.append(f"port use {port.use}")
            lines.append(f"port class {port.direction}")

        # ABSTRACT PROPERTIES
        lines += [
            "select top cell",
            f"property FIXED_BBOX \"0 0 {_u(self.width)} {_u(self.height)}\"",
            "property LEFclass CORE",
            f"property LEFsite {tpl.SITE_NAME}",
            "property LEFsymmetry \"X Y\"",
            f"save {self.name}",
            f"gds write {out_dir / 'gds' / (self.name + '.gds')}",
            f"lef write {out_dir / 'lef' / (self.name + '.lef')} -toplayer",
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"


def _u(value: int) -> str:
    if value % MAGIC_UNIT:
        raise ValueError(f"{value} nm is off the 5 nm grid")
    return f"{value / 1000:.3f}um"


def _box(rect: Rect) -> str:
    return " ".join(_u(v) for v in (rect.x1, rect.y1, rect.x2, rect.y2))


# RUNNER
def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    rc = Path(root) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not rc.is_file():
        raise MagicError(f"kit magicrc missing: {rc}")
    return rc


def run_magic(script: str, run_dir: Path, name: str = "run") -> str:
    exe = shutil.which("magic")
    if exe is None:
        raise MagicError("magic is not on PATH")
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / f"{name}.tcl"
    path.write_text(script)
    try:
        proc = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(magicrc()), path.name],
                              cwd=run_dir, capture_output=True, text=True, timeout=MAGIC_TIMEOUT,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as err:
        raise MagicError(f"magic timed out on {path}") from err
    log = proc.stdout + proc.stderr
    (run_dir / f"{name}.out").write_text(log)
    if proc.returncode != 0:
        raise MagicError(f"magic exited with {proc.returncode} on {path}:\n{log[-2000:]}")
    for marker in ("Error while reading", "invalid command name", "couldn't", "Usage:"):
        if marker in log:
            raise MagicError(f"magic reported '{marker}' on {path}:\n{log[-2000:]}")
    return log


def generate_devices(cells: list, run_dir: Path):
    """Draw each device with the kit's generators and read its paint back."""
    unique = {}
    for cell in cells:
        unique.setdefault((cell.kind, tuple(cell.params.items())), []).append(cell)
    lines = ["cellname create devices", "load devices"]
    for index, ((kind, _), group) in enumerate(unique.items()):
        lines.append(f"set g{index} [magic::gencell_makecell {DEVICE_LIBRARY}::{kind} {group[0].tcl_params()}]")
        lines.append(f"puts \"DEVICE {index} $g{index}\"")
        lines.append(f"writeall force $g{index}")
    lines.append("quit -noprompt")
    log = run_magic("\n".join(lines) + "\n", run_dir, "devices")
    names = dict(re.findall(r"^DEVICE (\d+) (\S+)$", log, re.M))
    for index, group in enumerate(unique.values()):
        name = names.get(str(index))
        if name is None:
            raise MagicError(f"device {group[0].kind} {group[0].params} was not generated")
        mag = run_dir / f"{name}.mag"
        if not mag.is_file():
            raise MagicError(f"generator wrote no {mag.name}")
        layers, box = parse_mag(mag.read_text())
        for cell in group:
            cell.name, cell.layers, cell.bbox = name, layers, box


def build(layout: CellLayout, build_dir: Path, run_dir: Path) -> Path:
    """Write the cell's GDS, .mag and LEF under build_dir; return the GDS path."""
    for sub in ("gds", "lef", "mag"):
        (build_dir / sub).mkdir(parents=True, exist_ok=True)
    gds = build_dir / "gds" / f"{layout.name}.gds"
    lef = build_dir / "lef" / f"{layout.name}.lef"
    for stale in (gds, lef):
        stale.unlink(missing_ok=True)
    run_magic(layout.tcl(build_dir.resolve()), run_dir, layout.name)
    for output in (gds, lef, run_dir / f"{layout.name}.mag"):
        if not output.is_file() or output.stat().st_size == 0:
            raise MagicError(f"magic wrote no {output}")
    shutil.copy(run_dir / f"{layout.name}.mag", build_dir / "mag")
    return gds
