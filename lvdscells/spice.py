import math
import os
import re
import shutil
import subprocess
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lvds.limits.toml"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*(?:\.\w+)+)\s*=\s*(.*?)\s*$")
PRINTED_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*?)(?:\s+\w+=.*)?$")  # print, and meas with its at= or with=
FALLBACK = "Transient op started"
ERROR_LINE = re.compile(r"^\s*(error\b|.*\berror:|.*simulation interrupted)", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


# A thread that sets priority.nice runs its ngspice below the others, so that a pool of runs takes
# the cores that single runs leave over.
priority = threading.local()


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)


def locked_corners(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    return {
        entry["name"]: Corner(
            name=entry["name"],
            process=entry["process"],
            vdd=float(entry["vdd"]),
            temp=float(entry["temp"]),
            res=entry.get("res", "typ"),
            cap=entry.get("cap", "typ"),
            params=dict(entry.get("params", {})),
        )
        for entry in limits["corner"]
    }


CORNERS = locked_corners()


# DECK HEADER

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SpiceError(f"PDK_ROOT holds no ihp-sg13g2: {root}")
    return kit


def model_dir():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def osdi_files():
    spiceinit = model_dir().parent / ".spiceinit"
    names = {"PDK_ROOT": str(kit_root().parent), "PDK": kit_root().name}
    files = []
    for line in spiceinit.read_text().splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0] == "osdi":
            path = words[1].strip().strip("'\"")
            path = re.sub(r"\$(\w+)", lambda match: names.get(match.group(1), match.group(0)), path)
            files.append(path)
    if not files:
        raise SpiceError(f"no osdi lines in {spiceinit}")
    return files


def header(corner, mismatch=False):
    # ngspice 45 starts two OpenMP threads for the device models whatever OMP_NUM_THREADS says,
    # so num_threads is set before the netlist is parsed.
    models = model_dir()
    suffix = "_mismatch" if mismatch else ""
    params = {"vdd": corner.vdd, **corner.params}
    lines = [
        f"* corner {corner.name}: {corner.process}, VDD {corner.vdd} V, {corner.temp:g} C, "
        f"res {corner.res}, cap {corner.cap}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}{suffix}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}{suffix}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".temp {corner.temp:g}",
        ".param " + " ".join(f"{name}={value:g}" for name, value in params.items()),
        ".control",
        "pre_set num_threads=1",
        *(f"pre_osdi {path}" for path in osdi_files()),
        ".endc",
    ]
    return "\n".join(lines) + "\n"


# RUNNER

def figure_values(text, expected=()):
    """{name: [value, ...]} of every "name = value" line, in order, for benches that print a name more than once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"cannot parse figure line: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise SpiceError(f"figure {name} is not finite: {line.strip()!r}")
        figures.setdefault(name, []).append(number)
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SpiceError(f"figures missing from ngspice output: {', '.join(missing)}")
    return figures


def printed_figures(text, bench, expected=()):
    """{bench.name: [value, ...]} of the "name = value" lines that print and meas write in a log."""
    named = []
    for line in text.splitlines():
        match = PRINTED_LINE.match(line)
        if match:
            named.append(f"{bench}.{match.group(1)} = {match.group(2)}")
    return figure_values("\n".join(named), [f"{bench}.{name}" for name in expected])


def parse_figures(text, expected=()):
    return {name: values[-1] for name, values in figure_values(text, expected).items()}


def run(deck, run_dir, expected=(), timeout=600):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")

    deck_path = run_dir / "deck.sp"
    deck_path.write_text(deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    command = [executable, "-b", deck_path.name]
    nice = getattr(priority, "nice", 0)
    if nice:
        lower = shutil.which("nice")
        if lower is None:
            raise SpiceError("nice is not on PATH")
        command = [lower, "-n", str(nice), *command]
    try:
        result = subprocess.run(
            command,
            cwd=run_dir,
            env=environment,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish within {timeout} s in {run_dir}") from None
    (run_dir / "ngspice.log").write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {run_dir}")
    for line in (result.stdout + "\n" + result.stderr).splitlines():
        if ERROR_LINE.match(line):
            raise SpiceError(f"ngspice error in {run_dir}: {line.strip()}")

    # ngspice falls back to a transient when gmin and source stepping fail, and that fallback
    # stopped in wrong states (a shorted pad at 0.05 mA, a common mode near 0.9 V), so such a run
    # is void whatever it printed.
    if FALLBACK in result.stdout or FALLBACK in result.stderr:
        raise SpiceError(f"an operating point needed ngspice's transient fallback in {run_dir}")
    return parse_figures(result.stdout, expected)
