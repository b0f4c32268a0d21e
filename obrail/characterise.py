"""Static-mode characterisation of the CSSAL cells into Liberty.

Each arc (an output and one input rail of its Liberty function) is one ngspice
session per corner. The session walks every side state, edge, input slew and
load with alter commands. Each transient starts from the operating point of
the state before the edge and moves the input one way and its complement rail
the other. Delays and slews are read from the vectors at the library's
thresholds, energies and pin charges from the source currents.
"""

import argparse
import itertools
import os
import re
import sys
import tempfile
import time
import tomllib
from collections.abc import Sequence
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from obrail import function, liberty, ngspice, options
from obrail.liberty import (FUNCTIONS, LOADS_PF, NOMINAL, OUTPUTS, PHASE_PINS, SLEW_HIGH, SLEW_LOW,
                            SLEWS_NS)

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "obrail.limits.toml"
CONFIG = ROOT / "signoff" / "obrail.toml"
LEF = ROOT / "lef"
EXTRACTED = ROOT / "build" / "extracted"

START = 0.1e-9
# time after a ramp for the output to settle: 1.5 ns and 0.2 ns per fF of load
SETTLE = 1.5e-9
SETTLE_PER_FARAD = 0.2e-9 / 1e-15
MAX_STEP = 25e-12
MAX_STEP_PER_FARAD = 2e-12 / 1e-15


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


@dataclass(frozen=True)
class Case:
    """One input edge of an arc, with the side state that lets it through."""
    side: dict
    rising_input: bool
    rising_output: bool


@dataclass(frozen=True)
class Arc:
    cell: str
    output: str
    related: str
    sense: str
    cases: tuple[Case, ...]


@dataclass
class Table:
    delay: np.ndarray
    slew: np.ndarray
    energy: np.ndarray


@dataclass(frozen=True)
class Run:
    """One transient of a session: one input edge from the settled state before it."""
    name: str
    case: Case
    rising_input: bool
    rising_output: bool
    slew_index: int
    load_index: int
    start: float
    stop: float


@dataclass
class ArcResult:
    arc: Arc
    rise: Table
    fall: Table
    pin_charge: dict = field(default_factory=dict)


# specification and views

def corners(path: Path = LIMITS) -> dict[str, Corner]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"cannot read the corners: {error}") from error
    found = {}
    for entry in data.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]))
    if not found:
        raise CharacterisationError(f"{path}: no corner")
    return found


def bias(path: Path = CONFIG) -> dict[str, str]:
    try:
        data = tomllib.loads(Path(path).read_text())
        levels = data["library"]["bias"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CharacterisationError(f"cannot read the static-mode bias: {error}") from error
    return dict(levels)


def level(text: str, vdd: float) -> float:
    if text.strip() == "vdd":
        return vdd
    try:
        return float(text)
    except ValueError:
        raise CharacterisationError(f"bias level {text!r} is neither vdd nor a number") from None


def area(cell: str, folder: Path = LEF) -> float:
    path = Path(folder) / f"{cell}.lef"
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacterisationError(f"cannot read the LEF of {cell}: {error}") from error
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise CharacterisationError(f"{path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# functions and arcs

def evaluate(expression: str, values: dict[str, int]) -> int:
    """A Liberty function of 0/1 pin values (operators ! & | ^ and parentheses)."""
    if not re.fullmatch(r"[A-Za-z0-9_\s()!&|^]+", expression):
        raise CharacterisationError(f"cannot read function {expression!r}")
    missing = set(pins_of(expression)) - set(values)
    if missing:
        raise CharacterisationError(f"function {expression!r} names unknown pins {sorted(missing)}")
    try:
        return int(eval(expression.replace("!", "1-"), {"__builtins__": {}}, dict(values))) & 1
    except SyntaxError:
        raise CharacterisationError(f"cannot read function {expression!r}") from None


def pins_of(expression: str) -> list[str]:
    return sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expression)))


def legal_states(inputs: Sequence[str]):
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        values = {}
        for name, bit in zip(inputs, bits):
            values[name] = bit
            values[name + "_N"] = 1 - bit
        yield bits, values


def arcs(cell: str) -> list[Arc]:
    inputs, _ = function.CELLS[cell]
    found = []
    for output in OUTPUTS:
        expression = FUNCTIONS[cell][output]
        for related in pins_of(expression):
            pair = related.removesuffix("_N")
            cases = []
            for _, values in legal_states([name for name in inputs if name != pair]):
                for rising in (True, False):
                    before = dict(values, **{related: 0 if rising else 1,
                                             partner(related): 1 if rising else 0})
                    after = dict(values, **{related: 1 if rising else 0,
                                            partner(related): 0 if rising else 1})
                    old, new = evaluate(expression, before), evaluate(expression, after)
                    if old != new:
                        side = {name: value for name, value in values.items()}
                        cases.append(Case(side=side, rising_input=rising, rising_output=bool(new)))
            if not cases:
                raise CharacterisationError(f"{cell}: {related} never moves {output}")
            same = {case.rising_input == case.rising_output for case in cases}
            sense = ("positive_unate" if same == {True} else
                     "negative_unate" if same == {False} else "non_unate")
            # each run returns the input too, so the falling-input cases come with the rising ones
            rising = tuple(case for case in cases if case.rising_input)
            found.append(Arc(cell, output, related, sense, rising))
    return found


def partner(pin: str) -> str:
    return pin[:-2] if pin.endswith("_N") else pin + "_N"


# decks

def ramp(slew: float) -> float:
    """Full 0 to 100% time of a straight ramp with this 20% to 80% slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def edge_times(slew: float, load: float) -> tuple[float, float]:
    """Start of the input edge and the stop time of its run."""
    return START, START + ramp(slew) + SETTLE + SETTLE_PER_FARAD * load


def max_step(load: float) -> float:
    """Longest time step; the output edges slow down with the load, and so can the step."""
    return max(MAX_STEP, MAX_STEP_PER_FARAD * load)


def pwl(start: float, slew: float, low: float, high: float) -> str:
    points = [(0.0, low), (start, low), (start + ramp(slew), high), (1.0, high)]
    return "[ " + " ".join(f"{time_:.6g} {value:.6g}" for time_, value in points) + " ]"


def ports(cell: str) -> list[str]:
    return function.ports(cell)


def session_deck(arc: Arc, corner: Corner, netlist: Path, levels: dict[str, str]) -> tuple[str, list, list]:
    """The deck of one arc at one corner, and the runs it writes, in order."""
    inputs, _ = function.CELLS[arc.cell]
    rails = [rail for name in inputs for rail in (name, name + "_N")]
    vdd = corner.vdd

    lines = [f"* {arc.cell} {arc.related} to {arc.output} at {corner.name}",
             ngspice.model_library(corner.process),
             f".include {Path(netlist).resolve()}",
             f".temp {corner.temperature:g}",
             ".option method=gear",
             f"X{arc.cell} {' '.join(ports(arc.cell))} {arc.cell}"]
    for pin, text in levels.items():
        lines.append(f"V{pin} {pin} 0 {level(text, vdd):g}")
    lines.append("VVSS VSS 0 0")
    for rail in rails:
        lines.append(f"V{rail} {rail} 0 PWL(0 0 1 0)")
    for output in OUTPUTS:
        lines.append(f"CLOAD_{output} {output} 0 1f")

    probes = [f"v({rail})" for rail in rails] + [f"v({output})" for output in OUTPUTS]
    probes += [f"i(v{source})" for source in [*levels, "VSS", *rails]]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    runs = []
    grid = itertools.product(arc.cases, (True, False), enumerate(SLEWS_NS), enumerate(LOADS_PF))
    for number, (case, rising_input, (slew_index, slew), (load_index, load)) in enumerate(grid):
        slew_s, load_f = slew * 1e-9, load * 1e-12
        start, stop = edge_times(slew_s, load_f)
        rising_output = case.rising_output if rising_input else not case.rising_output
        moving = {arc.related: rising_input, partner(arc.related): not rising_input}
        for rail in rails:
            if rail in moving:
                low, high = (0.0, vdd) if moving[rail] else (vdd, 0.0)
                control.append(f"alter @V{rail}[pwl] = {pwl(start, slew_s, low, high)}")
            else:
                value = vdd if case.side[rail] else 0.0
                control.append(f"alter @V{rail}[pwl] = [ 0 {value:g} 1 {value:g} ]")
        for output in OUTPUTS:
            control.append(f"alter CLOAD_{output} = {load_f:.6g}")
        longest = max_step(load_f)
        step = min(longest, ramp(slew_s) / 10)
        name = f"run{number:04d}.txt"
        control += [f"tran {step:.6g} {stop:.9g} 0 {longest:.6g}",
                    f"wrdata {name} {' '.join(probes)}", "destroy all"]
        runs.append(Run(name, case, rising_input, rising_output, slew_index, load_index,
                        start, float(f"{stop:.9g}")))
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", probes, runs


# measurements

def crossing(time_: np.ndarray, wave: np.ndarray, value: float, start: float, end: float,
             rising: bool) -> float:
    """First time in [start, end] that wave crosses value in the given direction."""
    inside = np.nonzero((time_ >= start) & (time_ <= end))[0]
    if len(inside) < 2:
        raise CharacterisationError(f"fewer than two points between {start:.4g} s and {end:.4g} s")
    for left, right in zip(inside[:-1], inside[1:]):
        a, b = wave[left] - value, wave[right] - value
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return float(time_[left] + (time_[right] - time_[left]) * a / (a - b))
    raise CharacterisationError(
        f"no {'rising' if rising else 'falling'} crossing of {value:.4g} V between {start:.4g} s and {end:.4g} s")


def integral(time_: np.ndarray, wave: np.ndarray, start: float, end: float) -> float:
    grid = np.concatenate([[start], time_[(time_ > start) & (time_ < end)], [end]])
    return float(np.trapezoid(np.interp(grid, time_, wave), grid))


@dataclass
class Edge:
    delay: float
    slew: float
    energy: float
    charge: float


def measure_edge(waves: ngspice.Waveforms, arc: Arc, vdd: float, supplies: dict[str, float],
                 load: float, window: tuple[float, float], rising_input: bool, rising_output: bool) -> Edge:
    time_ = waves.time
    start, end = window
    output = waves[f"v({arc.output})"]
    middle = crossing(time_, waves[f"v({arc.related})"], vdd / 2, start, end, rising_input)
    out_middle = crossing(time_, output, vdd / 2, start, end, rising_output)
    first, last = (SLEW_LOW, SLEW_HIGH) if rising_output else (SLEW_HIGH, SLEW_LOW)
    low = crossing(time_, output, first * vdd, start, end, rising_output)
    high = crossing(time_, output, last * vdd, start, end, rising_output)
    final = float(np.interp(end, time_, output))
    if abs(final - (vdd if rising_output else 0.0)) > 0.05 * vdd:
        raise CharacterisationError(f"{arc.output} is at {final:.3f} V at {end:.4g} s, not settled")

    # Supply energy beyond leakage. One rail rises in every edge, so one load
    # takes C V^2 from the supplies whichever way the output moves.
    power = np.zeros_like(time_)
    for name, volts in supplies.items():
        power -= volts * waves[f"i(v{name})"]
    settled = float(np.interp(end, time_, power))
    energy = integral(time_, power, start, end) - settled * (end - start) - load * vdd * vdd
    charge = -integral(time_, waves[f"i(v{arc.related})"], start, end)
    return Edge(delay=out_middle - middle, slew=high - low, energy=energy, charge=charge)


def collect(arc: Arc, measured: Sequence[tuple[Run, Edge]]) -> ArcResult:
    """Tables of an arc from its measured edges: the slowest side state sets delay and slew."""
    shape = (len(SLEWS_NS), len(LOADS_PF))
    delay = {key: np.full(shape, -np.inf) for key in ("rise", "fall")}
    slew = {key: np.zeros(shape) for key in ("rise", "fall")}
    energy = {key: np.zeros(shape) for key in ("rise", "fall")}
    counts = {key: np.zeros(shape) for key in ("rise", "fall")}
    charges: dict[str, list[float]] = {"rise": [], "fall": []}

    for run, edge in measured:
        index = (run.slew_index, run.load_index)
        key = "rise" if run.rising_output else "fall"
        if edge.delay > delay[key][index]:
            delay[key][index] = edge.delay
            slew[key][index] = edge.slew
        energy[key][index] += edge.energy
        counts[key][index] += 1
        if index == NOMINAL:
            charges["rise" if run.rising_input else "fall"].append(abs(edge.charge))

    tables = {}
    for key in ("rise", "fall"):
        if np.any(counts[key] == 0):
            raise CharacterisationError(f"{arc.cell}: no {key} of {arc.output} from {arc.related} "
                                        f"at {int(np.sum(counts[key] == 0))} grid points")
        tables[key] = Table(delay=delay[key], slew=slew[key], energy=energy[key] / counts[key])
    return ArcResult(arc=arc, rise=tables["rise"], fall=tables["fall"],
                     pin_charge={key: float(np.mean(values)) for key, values in charges.items()})


def run_session(arc: Arc, corner: Corner, netlist: Path, levels: dict[str, str],
                folder: Path) -> ArcResult:
    folder = Path(folder)
    copy = function.simulation_netlist(arc.cell, netlist, folder)
    text, probes, runs = session_deck(arc, corner, copy, levels)
    for run in runs:
        (folder / run.name).unlink(missing_ok=True)
    ngspice.run_deck(text, folder)

    supplies = {pin: level(value, corner.vdd) for pin, value in levels.items()}
    supplies["VSS"] = 0.0
    measured = []
    for run in runs:
        waves = ngspice.read_vectors(folder / run.name, probes, run.stop)
        load = LOADS_PF[run.load_index] * 1e-12
        measured.append((run, measure_edge(waves, arc, corner.vdd, supplies, load, (run.start, run.stop),
                                           run.rising_input, run.rising_output)))
    return collect(arc, measured)


# leakage and phase-line pins

def static_deck(cell: str, corner: Corner, netlist: Path, levels: dict[str, str]) -> tuple[str, list]:
    """One operating point for every legal input state, each in its own copy of the cell."""
    inputs, _ = function.CELLS[cell]
    lines = [f"* {cell} leakage at {corner.name}", ngspice.model_library(corner.process),
             f".include {Path(netlist).resolve()}", f".temp {corner.temperature:g}"]
    states = []
    measures = []
    for number, (bits, values) in enumerate(legal_states(inputs)):
        lines.append(f".subckt state{number}")
        lines.append(f"X{cell} {' '.join(ports(cell))} {cell}")
        sources = {pin: level(text, corner.vdd) for pin, text in levels.items()}
        sources["VSS"] = 0.0
        sources.update({rail: corner.vdd * value for rail, value in values.items()})
        for pin, volts in sources.items():
            lines.append(f"V{pin} {pin} 0 {volts:g}")
        lines.append(".ends")
        lines.append(f"XS{number} state{number}")
        terms = [f"{volts:g}*i(v.xs{number}.v{pin.lower()})" for pin, volts in sources.items()]
        measures.append(f"let leak{number} = -({' + '.join(terms)})")
        measures.append(f"print leak{number}")
        states.append((bits, values))
    control = [".control", "set num_threads=1", "op", *measures, "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", states


def leakage(cell: str, corner: Corner, netlist: Path, levels: dict[str, str], folder: Path) -> list:
    folder = Path(folder)
    copy = function.simulation_netlist(cell, netlist, folder)
    text, states = static_deck(cell, corner, copy, levels)
    log = ngspice.run_deck(text, folder)
    found = dict((int(number), float(value)) for number, value in
                 re.findall(r"^leak(\d+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M))
    if sorted(found) != list(range(len(states))):
        raise CharacterisationError(f"{cell}: the leakage log lacks states "
                                    f"{sorted(set(range(len(states))) - set(found))} ({folder})")
    return [(values, found[number]) for number, (_, values) in enumerate(states)]


def phase_pin_deck(cell: str, corner: Corner, netlist: Path, levels: dict[str, str]) -> tuple[str, list, float]:
    """Each phase-line pin in turn swings once across the supply, the others held at their bias."""
    inputs, _ = function.CELLS[cell]
    lines = [f"* {cell} phase-line pins at {corner.name}", ngspice.model_library(corner.process),
             f".include {Path(netlist).resolve()}", f".temp {corner.temperature:g}",
             ".option method=gear",
             f"X{cell} {' '.join(ports(cell))} {cell}", "VVSS VSS 0 0"]
    for pin, text in levels.items():
        lines.append(f"V{pin} {pin} 0 PWL(0 {level(text, corner.vdd):g} 1 {level(text, corner.vdd):g})")
    _, values = next(legal_states(inputs))
    for rail, value in values.items():
        lines.append(f"V{rail} {rail} 0 {corner.vdd * value:g}")
    slew = SLEWS_NS[NOMINAL[0]] * 1e-9
    start, stop = edge_times(slew, LOADS_PF[-1] * 1e-12)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    runs = []
    for pin in PHASE_PINS:
        home = level(levels[pin], corner.vdd)
        away = corner.vdd - home if home in (0.0, corner.vdd) else 0.0
        for direction, (low, high) in enumerate(((home, away), (away, home))):
            for other in PHASE_PINS:
                value = level(levels[other], corner.vdd)
                if other == pin:
                    control.append(f"alter @V{pin}[pwl] = {pwl(start, slew, low, high)}")
                else:
                    control.append(f"alter @V{other}[pwl] = [ 0 {value:g} 1 {value:g} ]")
            name = f"{pin.lower()}{direction}.txt"
            control += [f"tran {MAX_STEP:.6g} {stop:.9g} 0 {MAX_STEP:.6g}",
                        f"wrdata {name} v({pin}) i(v{pin})", "destroy all"]
            runs.append((pin, name))
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", runs, float(f"{stop:.9g}")


def phase_pins(cell: str, corner: Corner, netlist: Path, levels: dict[str, str], folder: Path) -> dict:
    folder = Path(folder)
    copy = function.simulation_netlist(cell, netlist, folder)
    text, runs, stop = phase_pin_deck(cell, corner, copy, levels)
    ngspice.run_deck(text, folder)
    start, _ = edge_times(SLEWS_NS[NOMINAL[0]] * 1e-9, LOADS_PF[-1] * 1e-12)
    charges: dict[str, list[float]] = {}
    for pin, name in runs:
        waves = ngspice.read_vectors(folder / name, [f"v({pin})", f"i(v{pin})"], stop)
        charges.setdefault(pin, []).append(abs(integral(waves.time, waves[f"i(v{pin})"], start, stop)))
    return {pin: float(np.mean(values)) / corner.vdd for pin, values in charges.items()}


# the whole library

@dataclass
class CellResult:
    cell: str
    area: float
    arcs: list[ArcResult]
    leakage: list
    phase_pins: dict


def characterise(cells: Sequence[str], chosen: Sequence[Corner], folder: Path, jobs: int,
                 netlists: Path = EXTRACTED) -> dict[str, list[CellResult]]:
    """Every cell at every corner, as CellResults by corner name."""
    levels = bias()
    missing = [pin for pin in ("VPC", *PHASE_PINS) if pin not in levels]
    if missing:
        raise CharacterisationError(f"the static-mode bias lacks {' '.join(missing)}")

    tasks = []
    for cell in cells:
        if cell not in FUNCTIONS:
            raise CharacterisationError(f"unknown cell {cell}")
        netlist = Path(netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise CharacterisationError(f"{netlist}: netlist not found, run signoff extract first")
        for corner in chosen:
            for arc in arcs(cell):
                tasks.append(("arc", corner, cell, arc, netlist))
            tasks.append(("leakage", corner, cell, None, netlist))
            tasks.append(("pins", corner, cell, None, netlist))

    # longest sessions first, so that no core waits on one at the end
    tasks.sort(key=lambda task: len(task[3].cases) if task[3] else 0, reverse=True)

    def work(task):
        kind, corner, cell, arc, netlist = task
        where = Path(folder) / corner.name / cell / (f"{arc.related}-{arc.output}" if arc else kind)
        if kind == "arc":
            return task, run_session(arc, corner, netlist, levels, where)
        if kind == "leakage":
            return task, leakage(cell, corner, netlist, levels, where)
        return task, phase_pins(cell, corner, netlist, levels, where)

    found = {(corner.name, cell): {"arcs": [], "leakage": None, "pins": None}
             for corner in chosen for cell in cells}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for (kind, corner, cell, _, _), value in pool.map(work, tasks):
            entry = found[(corner.name, cell)]
            if kind == "arc":
                entry["arcs"].append(value)
            else:
                entry[kind] = value

    # arcs in the order of the cell's functions
    order = {cell: [(arc.output, arc.related) for arc in arcs(cell)] for cell in cells}
    return {corner.name: [CellResult(cell=cell, area=area(cell),
                                     arcs=sorted(found[(corner.name, cell)]["arcs"],
                                                 key=lambda item: order[cell].index((item.arc.output,
                                                                                     item.arc.related))),
                                     leakage=found[(corner.name, cell)]["leakage"],
                                     phase_pins=found[(corner.name, cell)]["pins"])
                          for cell in cells]
            for corner in chosen}


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m obrail.characterise",
                                     description="Characterise the CSSAL cells in static mode into Liberty.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", required=True,
                        help="a corner of the specification; give it once for each corner")
    parser.add_argument("--out", type=Path, required=True, help="folder for obrail_CORNER.lib")
    parser.add_argument("--work", type=Path, help="keep the decks, logs and vectors in this folder")
    parser.add_argument("--jobs", type=options.count, default=os.cpu_count() or 1,
                        help="ngspice sessions at once, one thread each")
    arguments = parser.parse_args(argv)

    try:
        known = corners()
        chosen = [known[name] for name in arguments.corner]
    except CharacterisationError as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 2
    except KeyError as error:
        print(f"unknown corner {error.args[0]}", file=sys.stderr)
        return 2

    began = time.monotonic()
    try:
        if arguments.work:
            results = characterise(arguments.cells, chosen, arguments.work, arguments.jobs)
        else:
            with tempfile.TemporaryDirectory(prefix="obrail-characterise-") as folder:
                results = characterise(arguments.cells, chosen, Path(folder), arguments.jobs)
    except (CharacterisationError, ngspice.SimulationError, ValueError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 2

    arguments.out.mkdir(parents=True, exist_ok=True)
    for corner in chosen:
        path = arguments.out / f"obrail_{corner.name}.lib"
        path.write_text(liberty.write(corner, results[corner.name]))
        print(f"wrote {path}")
    print(f"{len(arguments.cells)} cells at {len(chosen)} corners in "
          f"{time.monotonic() - began:.1f} s on {arguments.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
