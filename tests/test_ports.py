import re
import tomllib
from pathlib import Path

import pytest

from lvdscells.schematic import read

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "lvds.toml").read_text())
LISTED = {cell["name"]: cell["ports"].split() for cell in CONFIG.get("cell", [])}
WORDS = {"input", "output", "inout", "wire", "reg", "logic", "signed"}


class HeaderError(ValueError):
    pass


def verilog_ports(path: Path, name: str) -> list:
    """The ports of `module NAME (...);` in order, ANSI (`input A, output B`) or not (`A, B`)."""
    if not path.is_file():
        raise HeaderError(f"{path} is missing")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    module = re.search(rf"\bmodule\s+{re.escape(name)}\b", text)
    if module is None:
        raise HeaderError(f"{path} has no 'module {name}' line")
    header = re.compile(r"\s*\(([^();]*)\)\s*;").match(text, module.end())
    if header is None:
        raise HeaderError(f"{path}: the port list of {name} is not '( ... );' (unbalanced parenthesis?)")
    ports = []
    for item in header.group(1).split(",") if header.group(1).strip() else []:
        words = re.findall(r"[A-Za-z_]\w*", re.sub(r"\[[^]]*\]", " ", item))
        if not words or words[-1] in WORDS or not set(words[:-1]) <= WORDS:
            raise HeaderError(f"{path}: cannot read the port {item.strip()!r} of {name}")
        ports.append(words[-1])
    return ports


def check(cell: str, verilog: Path, spice: Path, listed: list | None = None):
    """Raise HeaderError unless VERILOG declares CELL's ports in .subckt order (and LISTED's)."""
    if not spice.is_file():
        raise HeaderError(f"{spice} is missing")
    ports = verilog_ports(verilog, cell)
    orders = [(f"the .subckt line of {spice}", read(spice, cell).ports)]
    if listed is not None:
        orders.append((f"the ports key of [[cell]] {cell} in signoff/lvds.toml", listed))
    for source, order in orders:
        if ports != order:
            raise HeaderError(f"{verilog} declares {' '.join(ports)}, but {source} lists {' '.join(order)}")


def files(cell):
    return ROOT / "cells" / f"{cell}.v", ROOT / "cells" / f"{cell}.spice"


# signoff's logic bench connects ports by name, so only this test sees a header whose order breaks
# an instance written in schematic order.
@pytest.mark.parametrize("cell", CONFIG["library"]["cells"])
def test_header_follows_schematic_and_config(cell):
    check(cell, *files(cell), LISTED.get(cell))


def test_plain_port_list(tmp_path):
    path = tmp_path / "a.v"
    path.write_text("module a (P, N,  // two inputs\n  VSS);\n  input P, N;\n  inout VSS;\nendmodule\n")
    assert verilog_ports(path, "a") == ["P", "N", "VSS"]


def test_inn_before_inp_fails():
    with pytest.raises(HeaderError, match="declares INN INP Q QN BIAS VDD VSS, but the .subckt line"):
        check("lvds_rx_1", ROOT / "tests" / "cases" / "lvds_rx_1_inn_first.v", files("lvds_rx_1")[1])


def test_config_order_is_held():
    listed = ["INN", "INP", "Q", "QN", "BIAS", "VDD", "VSS"]
    with pytest.raises(HeaderError, match=r"but the ports key of \[\[cell\]\] lvds_rx_1 in signoff/lvds.toml"):
        check("lvds_rx_1", *files("lvds_rx_1"), listed)


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("// lvds_rx_1\n  input INP;\nendmodule\n", "no 'module lvds_rx_1' line"),
    ("module lvds_rx_1 (\n  input INP,\n  input INN;\nendmodule\n", "unbalanced parenthesis"),
    ("module lvds_rx_1 ((input INP, input INN);\nendmodule\n", "unbalanced parenthesis"),
])
def test_bad_header_fails(tmp_path, text, message):
    path = tmp_path / "lvds_rx_1.v"
    if text is not None:
        path.write_text(text)
    with pytest.raises(HeaderError, match=message):
        check("lvds_rx_1", path, files("lvds_rx_1")[1])


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(HeaderError, match="is missing"):
        check("lvds_rx_1", files("lvds_rx_1")[0], tmp_path / "lvds_rx_1.spice")
