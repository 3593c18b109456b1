import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SchematicError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    def length_um(self, key: str) -> float:
        """A length parameter in um."""
        return round(self.params[key] * 1e6, 4)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)

    def device(self, name: str) -> Device:
        try:
            return self.devices[name]
        except KeyError:
            raise SchematicError(f"{self.name} has no device {name}") from None

    def by_model(self, model: str) -> list:
        return [d for d in self.devices.values() if d.model == model]


def number(text: str) -> float:
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if match is None:
        raise SchematicError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SCALE[match.group(2)] if match.group(2) else value


def _lines(text: str):
    joined: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise SchematicError("continuation line before any statement")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read(path: Path, name: str | None = None) -> Subckt:
    """The named subcircuit of a SPICE file (the first one if no name is given)."""
    text = Path(path).read_text()
    current = None
    found = {}
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise SchematicError(f"nested .subckt in {path}")
            current = Subckt(words[1], words[2:])
        elif head == ".ends":
            if current is None:
                raise SchematicError(f".ends without .subckt in {path}")
            found[current.name] = current
            current = None
        elif current is not None and head[0] == "x":
            positional = [w for w in words[1:] if "=" not in w]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = number(value)
            if len(positional) < 2:
                raise SchematicError(f"instance without nodes: {line}")
            current.devices[words[0]] = Device(words[0], positional[:-1], positional[-1], params)
        elif current is not None and not head.startswith("."):
            raise SchematicError(f"unsupported element in {path}: {line}")
    if current is not None:
        raise SchematicError(f"{current.name} has no .ends in {path}")
    if not found:
        raise SchematicError(f"no subcircuit in {path}")
    if name is None:
        return next(iter(found.values()))
    if name not in found:
        raise SchematicError(f"no subcircuit {name} in {path}")
    return found[name]
