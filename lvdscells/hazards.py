import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lvdscells import spice

STRIKE_RISE = 5e-12
STRIKE_FALL = 50e-12
CHARGE_MIN = 0.1e-15
CHARGE_MAX = 1000e-15
BISECTION_STEPS = 9
UPSET_WIDTH = 20e-12
COUPLING = 2e-15
AGGRESSOR_EDGE = 50e-12
EVENT = 20e-12  # start of the strike or the aggressor edge
STOP = 3e-9  # charge that lifts TAIL at ss upsets QN only about 1 ns after the strike
STEP = 1e-12
MAXSTEP = 20e-12
WORKERS = 3
UNITS_PER_DECK = 16
STRIKE_OFFSETS = [offset * 1e-12 for offset in (
    0, 1.5, 3, 5, 7.5, 10, 13, 17, 22, 28, 35, 45, 55, 65, 80, 95, 110, 130, 150, 175, 200, 230,
    260, 300, 350, 420, 500)]


class HazardError(RuntimeError):
    pass


# CRITICAL CHARGE BY BISECTION

@dataclass(frozen=True)
class Bracket:
    low: float  # largest charge without an upset, 0 when the bottom of the range upsets
    high: float  # smallest charge with an upset, inf when the top of the range does not

    @property
    def below(self):
        return self.low == 0

    @property
    def above(self):
        return math.isinf(self.high)

    @property
    def value(self):
        if self.below or self.above:
            raise HazardError(f"critical charge outside {CHARGE_MIN * 1e15:g} to {CHARGE_MAX * 1e15:g} fC")
        return math.sqrt(self.low * self.high)

    def order(self):
        if self.below:
            return 0.0
        if self.above:
            return math.inf
        return self.value

    def text(self):
        if self.below:
            return f"<{self.high * 1e15:g}"
        if self.above:
            return f">{self.low * 1e15:g}"
        return f"{self.value * 1e15:.3g}"


def verdicts(simulate, probes):
    answers = simulate(probes)
    try:
        answers = list(answers)
    except TypeError:
        raise HazardError(f"simulator returned {answers!r}, not a list of upsets") from None
    if len(answers) != len(probes):
        raise HazardError(f"simulator returned {len(answers)} upsets for {len(probes)} strikes")
    for answer in answers:
        if not isinstance(answer, bool):
            raise HazardError(f"simulator returned {answer!r} as an upset")
    return answers


def bisect(simulate, keys, low=CHARGE_MIN, high=CHARGE_MAX, steps=BISECTION_STEPS):
    keys = list(keys)
    if len(set(keys)) != len(keys):
        raise HazardError("a strike is listed twice")

    # range ends in one run
    ends = verdicts(simulate, [(key, low) for key in keys] + [(key, high) for key in keys])
    results = {}
    lower, upper = {}, {}
    for index, key in enumerate(keys):
        upset_low, upset_high = ends[index], ends[len(keys) + index]
        if upset_low:
            results[key] = Bracket(0.0, low)
        elif not upset_high:
            results[key] = Bracket(high, math.inf)
        else:
            lower[key], upper[key] = math.log(low), math.log(high)

    # log-scale halving
    active = list(lower)
    for _ in range(steps if active else 0):
        middle = {key: (lower[key] + upper[key]) / 2 for key in active}
        upsets = verdicts(simulate, [(key, math.exp(middle[key])) for key in active])
        for key, upset in zip(active, upsets):
            if upset:
                upper[key] = middle[key]
            else:
                lower[key] = middle[key]
    for key in active:
        results[key] = Bracket(math.exp(lower[key]), math.exp(upper[key]))
    return {key: results[key] for key in keys}


def weakest(results):
    if not results:
        raise HazardError("no critical charges to compare")
    return min(results, key=lambda key: results[key].order())


def ratio_text(bracket, reference):
    if reference.below or reference.above:
        raise HazardError(f"reference critical charge {reference.text()} fC is outside the range")
    if bracket.below:
        return f"<{bracket.high / reference.value:.3g}"
    if bracket.above:
        return f">{bracket.low / reference.value:.3g}"
    return f"{bracket.value / reference.value:.3g}"


# WAVEFORMS

def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise HazardError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise HazardError(f"{path} is no ascii raw file") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 2:
            raise HazardError(f"{path}: garbled variable line {line!r}")
        names.append(words[1])
    if start + count != values_at or len(set(names)) != count:
        raise HazardError(f"{path}: variable list does not match its count")

    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != points * (count + 1):
        raise HazardError(f"{path}: {len(words)} values for {points} points of {count} variables")
    columns = {name: [] for name in names}
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise HazardError(f"{path}: point {point} is numbered {row[0]}")
        for name, word in zip(names, row[1:]):
            try:
                number = float(word)
            except ValueError:
                raise HazardError(f"{path}: value {word!r} of {name}") from None
            if not math.isfinite(number):
                raise HazardError(f"{path}: value {word!r} of {name}")
            columns[name].append(number)
    return columns


def wrong_intervals(time, voltage, threshold, high):
    # Crossings are interpolated linearly between points, so the width does not depend on the step.
    intervals = []
    begin = None if (voltage[0] > threshold) == high else time[0]
    for index in range(1, len(time)):
        before, after = voltage[index - 1], voltage[index]
        if (before > threshold) == (after > threshold):
            continue
        crossing = time[index - 1] + (threshold - before) / (after - before) * (time[index] - time[index - 1])
        if begin is None:
            begin = crossing
        else:
            intervals.append((begin, crossing))
            begin = None
    if begin is not None:
        intervals.append((begin, math.inf))
    return intervals


def check_time(time, stop):
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise HazardError("time is not increasing")
    if time[-1] < stop * (1 - 1e-6):
        raise HazardError(f"run ended at {time[-1]:g} s before {stop:g} s")


def upset(time, voltage, threshold, high, stop, width=UPSET_WIDTH):
    check_time(time, stop)
    for begin, end in wrong_intervals(time, voltage, threshold, high):
        if math.isinf(end):
            if time[-1] - begin <= width:
                raise HazardError(f"output went wrong at {begin:g} s, too late to judge in a {stop:g} s run")
            return True
        if end - begin > width:
            return True
    return False


# BENCH

@dataclass(frozen=True)
class Unit:
    label: str  # names the state, for messages and tables
    netlist: str  # one instance with its sources and loads, {u} standing for its own prefix
    nodes: tuple  # (name, node) pairs of the nodes that can be struck
    outputs: tuple  # (name, True when high) pairs of the logic outputs

    def node(self, name, prefix):
        lookup = dict(self.nodes)
        if name not in lookup:
            raise HazardError(f"{self.label} has no node {name}")
        return lookup[name].replace("{u}", prefix)

    def text(self, prefix):
        return self.netlist.replace("{u}", prefix)


@dataclass(frozen=True)
class Glitch:
    excursion: float  # volts, largest departure from the starting level
    share: float  # of VDD
    output_moved: bool  # a logic output crossed VDD/2 the wrong way


@dataclass(frozen=True)
class Bench:
    name: str
    corner: spice.Corner
    includes: tuple
    units: tuple

    def unit(self, label):
        for unit in self.units:
            if unit.label == label:
                return unit
        raise HazardError(f"bench {self.name} has no unit {label}")

    def deck(self, title, instances, control):
        lines = [
            f"{self.name} {title}",
            spice.header(self.corner).rstrip(),
            *(f".include {path}" for path in self.includes),
            "VDD vdd 0 {vdd}",
        ]
        saves = []
        for prefix, unit, extra, nodes in instances:
            lines += [f"* {prefix} {unit.label}", unit.text(prefix), *extra]
            saves += [unit.node(name, prefix) for name in nodes]
        lines += [".save " + " ".join(f"v({node})" for node in saves[start:start + 8])
                  for start in range(0, len(saves), 8)]
        lines += [".control", "set noaskquit", *control, "set filetype=ascii", "write result.raw",
                  ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def level_deck(self):
        instances = [(f"l{index}", unit, [], [name for name, _ in unit.nodes])
                     for index, unit in enumerate(self.units)]
        return self.deck("node levels", instances, ["op"])

    def strike_deck(self, probes):
        # A high node loses charge as to an nMOS drain and a low node gains it as from a pMOS drain.
        instances = []
        for index, (label, node, high, charge) in enumerate(probes):
            unit = self.unit(label)
            prefix = f"s{index}"
            target = unit.node(node, prefix)
            ends = f"{target} 0" if high else f"0 {target}"
            source = f"IS{index} {ends} pwl({pwl_text(strike_points(charge))})"
            instances.append((prefix, unit, [source], [name for name, _ in unit.outputs]))
        return self.deck("strikes", instances, [f"tran {STEP:g} {STOP:g} 0 {MAXSTEP:g}"])

    def glitch_deck(self, probes):
        instances = []
        vdd = self.corner.vdd
        for index, (label, node, rising) in enumerate(probes):
            unit = self.unit(label)
            prefix = f"g{index}"
            first, last = (0, vdd) if rising else (vdd, 0)
            edge = pwl_text([(0, first), (EVENT, first), (EVENT + AGGRESSOR_EDGE, last)])
            extra = [f"VA{index} a{index} 0 pwl({edge})",
                     f"CA{index} a{index} {unit.node(node, prefix)} {COUPLING:g}"]
            names = [name for name, _ in unit.outputs]
            instances.append((prefix, unit, extra, names + ([node] if node not in names else [])))
        return self.deck("coupling", instances, [f"tran {STEP:g} {STOP:g} 0 {MAXSTEP:g}"])


def strike_points(charge):
    # The pulse is a PWL rather than an EXP source, because a 10 ps step limit lost 2.5 % of the
    # charge of an EXP source. The samples are scaled so that their trapezoid sum, which the
    # simulator integrates exactly, equals the charge. Every corner is a breakpoint and costs
    # steps, so the samples widen along the tail.
    shape = [math.exp(-offset / STRIKE_FALL) - math.exp(-offset / STRIKE_RISE) for offset in STRIKE_OFFSETS]
    shape[-1] = 0.0
    area = sum((later - earlier) * (first + second) / 2
               for earlier, later, first, second in zip(STRIKE_OFFSETS, STRIKE_OFFSETS[1:], shape, shape[1:]))
    return [(0.0, 0.0)] + [(EVENT + offset, charge * value / area)
                           for offset, value in zip(STRIKE_OFFSETS, shape)]


def pwl_text(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def chunks(items, size=UNITS_PER_DECK, workers=WORKERS):
    # Decks are cut to near-equal sizes in a multiple of the worker count, so no worker is
    # left waiting on one large deck.
    count = math.ceil(len(items) / size)
    count = min(len(items), math.ceil(count / workers) * workers)
    return [items[index * len(items) // count:(index + 1) * len(items) // count] for index in range(count)]


def run_decks(jobs, workers=WORKERS):
    def one(job):
        deck, folder = job
        raw = Path(folder) / "result.raw"
        raw.unlink(missing_ok=True)
        spice.run(deck, folder)
        return read_raw(raw)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def column(data, node, where):
    key = f"v({node})"
    if key not in data:
        raise HazardError(f"{where}: no {key} in the raw file")
    return data[key]


def column_time(data, where):
    if "time" not in data:
        raise HazardError(f"{where}: no time in the raw file")
    check_time(data["time"], STOP)
    return data["time"]


# NODE LEVELS

def levels(benches, folder):
    folder = Path(folder)
    jobs = [(bench.level_deck(), folder / "levels" / bench.name) for bench in benches]
    found = {}
    for bench, data in zip(benches, run_decks(jobs)):
        half = bench.corner.vdd / 2
        for index, unit in enumerate(bench.units):
            prefix = f"l{index}"
            for name, _ in unit.nodes:
                values = column(data, unit.node(name, prefix), f"{bench.name} levels")
                found[bench.name, unit.label, name] = values[0]
            for name, high in unit.outputs:
                level = found[bench.name, unit.label, name]
                if (level > half) != high:
                    raise HazardError(
                        f"{bench.name} {unit.label}: {name} rests at {level:.3f} V, "
                        f"so the state cannot be set")
    return found


# STRIKES

class Strikes:
    def __init__(self, benches, found, folder):
        self.benches = {bench.name: bench for bench in benches}
        self.found = found
        self.folder = Path(folder)
        self.count = 0

    def __call__(self, probes):
        self.count += 1
        grouped = {}
        for position, ((bench_name, label, node), charge) in enumerate(probes):
            bench = self.benches[bench_name]
            high = self.found[bench_name, label, node] > bench.corner.vdd / 2
            grouped.setdefault(bench_name, []).append((position, (label, node, high, charge)))

        jobs, owners = [], []
        for bench_name, items in grouped.items():
            bench = self.benches[bench_name]
            for number, part in enumerate(chunks(items)):
                folder = self.folder / f"run{self.count}" / f"{bench_name}_{number}"
                jobs.append((bench.strike_deck([probe for _, probe in part]), folder))
                owners.append((bench, part))

        answers = [None] * len(probes)
        for (bench, part), data in zip(owners, run_decks(jobs)):
            time = column_time(data, bench.name)
            for index, (position, (label, _, _, _)) in enumerate(part):
                unit = bench.unit(label)
                answers[position] = any(
                    upset(time, column(data, unit.node(name, f"s{index}"), bench.name),
                          bench.corner.vdd / 2, high, STOP)
                    for name, high in unit.outputs
                )
        return answers


def critical_charges(benches, folder):
    folder = Path(folder)
    found = levels(benches, folder)
    keys = [(bench.name, unit.label, name)
            for bench in benches for unit in bench.units for name, _ in unit.nodes]
    return bisect(Strikes(benches, found, folder / "strikes"), keys), found


# COUPLING

def excursion(voltage):
    return max(abs(value - voltage[0]) for value in voltage)


def glitches(benches, folder):
    folder = Path(folder)
    jobs, owners = [], []
    for bench in benches:
        probes = [(unit.label, name, rising)
                  for unit in bench.units for name, _ in unit.nodes for rising in (True, False)]
        for number, part in enumerate(chunks(probes)):
            jobs.append((bench.glitch_deck(part), folder / "coupling" / f"{bench.name}_{number}"))
            owners.append((bench, part))

    results = {}
    for (bench, part), data in zip(owners, run_decks(jobs)):
        time = column_time(data, bench.name)
        half = bench.corner.vdd / 2
        for index, (label, node, rising) in enumerate(part):
            unit = bench.unit(label)
            prefix = f"g{index}"
            victim = column(data, unit.node(node, prefix), bench.name)
            moved = any(
                wrong_intervals(time, column(data, unit.node(name, prefix), bench.name), half, high)
                for name, high in unit.outputs
            )
            swing = excursion(victim)
            results[bench.name, label, node, "rise" if rising else "fall"] = Glitch(
                swing, swing / bench.corner.vdd, moved)
    return results
