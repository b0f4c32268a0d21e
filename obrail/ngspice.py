"""Single-threaded ngspice transient runs on the SG13G2 models."""

import os
import re
import shutil
import subprocess
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
DECK = "bench.cir"
LOG = "bench.log"
VECTORS = "vectors.txt"

# Any of these in the log means the run is not usable, whatever the exit code.
ABORTS = re.compile(
    r"timestep too small|doanalyses|simulation\(s\) aborted|\berror\b|interrupted|pause requested",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


@dataclass
class Waveforms:
    time: np.ndarray
    signals: dict[str, np.ndarray]

    def __getitem__(self, probe: str) -> np.ndarray:
        return self.signals[probe.lower()]


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_library(corner: str) -> str:
    library = pdk_root() / KIT / "libs.tech/ngspice/models/cornerMOSlv.lib"
    return f".lib {library} mos_{corner}"


def deck(circuit: str, probes: Sequence[str], stop: float, max_step: float, *,
         includes: Sequence[Path] = (), corner: str = "tt", temperature: float = 25.0,
         max_points: int, title: str = "obrail bench", control: Sequence[str] = (),
         header: Path | None = None) -> str:
    """A transient deck; a header (signoff's models, seed and temperature) stands in for the corner's own."""
    if header is None:
        lines = [f"* {title}", model_library(corner)]
    else:
        if not Path(header).is_file():
            raise SimulationError(f"{header}: model header not found")
        lines = [f"* {title}", f".include {Path(header).resolve()}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    if header is None:
        lines.append(f".temp {temperature:g}")
    lines += ["", circuit.rstrip(), ""]

    # ngspice pauses the run after max_points accepted time points, so a
    # collapsing time step ends in a short vector file instead of a hang.
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop after {max_points}",
        f"tran {max_step:.9g} {stop:.9g} 0 {max_step:.9g}",
        *control,
        f"wrdata {VECTORS} {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_vectors(path: Path, probes: Sequence[str], stop: float) -> Waveforms:
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no vector file was written")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path}: vector file is empty")

    header = [name.lower() for name in lines[0].split()]
    expected = ["time"] + [probe.lower() for probe in probes]
    if header != expected:
        raise SimulationError(f"{path}: header {header} does not match {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise SimulationError(f"{path}:{number}: expected {len(expected)} columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path}:{number}: cannot parse {line.strip()!r}") from None

    if len(rows) < 2:
        raise SimulationError(f"{path}: only {len(rows)} time points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: vectors hold NaN or infinite values")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path}: time is not monotonic")
    if time[-1] < stop * (1 - 1e-9):
        raise SimulationError(f"{path}: vectors end at {time[-1]:.6g} s, before the stop time {stop:.6g} s")

    signals = {name: data[:, column] for column, name in enumerate(expected[1:], start=1)}
    return Waveforms(time=time, signals=signals)


def first_abort(log: str) -> str | None:
    """The first line that voids a run, with the card and cause that ngspice prints under "Error on line"."""
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if ABORTS.search(line):
            if line.lstrip().lower().startswith("error on line"):
                following = [text.strip() for text in lines[index + 1:index + 3] if text.strip()]
                return ": ".join([line.strip().rstrip(":"), *following])
            return line.strip()
    return None


def run_deck(text: str, folder: Path, *, timeout: float = 1800.0, program: str = "ngspice",
             bound: int | None = None) -> str:
    """Run a whole deck in folder with one thread and return its log, or raise SimulationError."""
    executable = shutil.which(program)
    if executable is None:
        raise SimulationError(f"{program} is not on PATH")

    spiceinit = pdk_root() / KIT / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"{spiceinit}: kit .spiceinit not found")

    # setup
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / DECK).write_text(text)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")

    # The time-out only catches a hung process. The step bound in the deck is the real limit.
    try:
        with open(folder / LOG, "w") as log:
            result = subprocess.run([executable, "-b", DECK], cwd=folder, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish within {timeout:g} s ({folder / LOG})") from None

    # check
    log = (folder / LOG).read_text(errors="replace")
    abort = first_abort(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with code {result.returncode}: {abort} ({folder / LOG})")
    if "condition met" in log:
        raise SimulationError(f"run stopped at the bound of {bound} time points ({folder / LOG})")
    if abort:
        raise SimulationError(f"ngspice reported: {abort} ({folder / LOG})")
    return log


def run(circuit: str, probes: Sequence[str], stop: float, max_step: float, folder: Path, *,
        includes: Sequence[Path] = (), corner: str = "tt", temperature: float = 25.0,
        max_points: int | None = None, timeout: float = 1800.0,
        program: str = "ngspice", title: str = "obrail bench") -> Waveforms:
    """Run one transient in folder and return the probed vectors, or raise SimulationError."""
    for probe in probes:
        if not probe or any(character.isspace() for character in probe):
            raise ValueError(f"probe {probe!r} must be a single ngspice expression without spaces")

    for path in includes:
        if not Path(path).is_file():
            raise SimulationError(f"{path}: netlist not found")

    if max_points is None:
        max_points = 10 * int(stop / max_step) + 1000

    folder = Path(folder)
    (folder / VECTORS).unlink(missing_ok=True)
    text = deck(circuit, probes, stop, max_step, includes=includes, corner=corner,
                temperature=temperature, max_points=max_points, title=title)
    run_deck(text, folder, timeout=timeout, program=program, bound=max_points)
    return read_vectors(folder / VECTORS, probes, stop)
