"""Power-clock current of the energy bench over its whole walk, with the worst and best cycles marked."""

import argparse
import sys
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from obrail import energy, function, merit, ngspice  # noqa: E402

POWER = "p_vpc"
CURRENT = "i(vvpc)"


@dataclass(frozen=True)
class Marks:
    best: str
    worst: str
    best_cycle: int
    worst_cycle: int
    best_energy: float
    worst_energy: float


def vectors_path(folder: Path, cell: str, corner: str, rate: str) -> Path:
    return Path(folder) / f"{cell}_{corner}" / f"{rate}mhz_step1" / ngspice.VECTORS


def load(path: Path, stop: float) -> ngspice.Waveforms:
    """The bench's vectors, whatever else they hold, as long as VPC's power and current are there."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path}: no vector file was written")
    with path.open() as text:
        header = text.readline().split()
    missing = [name for name in (POWER, CURRENT) if name not in (column.lower() for column in header)]
    if missing:
        raise ngspice.SimulationError(f"{path}: no column {', '.join(missing)}")
    return ngspice.read_vectors(path, header[1:], stop)


def marks(cell: str, waves: ngspice.Waveforms, period: float) -> Marks:
    walk = energy.sequence(cell)
    cycles = energy.cycle_energies(waves.time, waves[POWER], period, len(walk))[1:]
    names = [energy.transition_name(walk[cycle - 1], walk[cycle]) for cycle in range(1, len(walk))]
    best, worst = merit.extremes(dict(zip(names, cycles)))

    # cycle 0 only sets up the first vector, so transition n is cycle n + 1
    return Marks(best=best, worst=worst, best_cycle=names.index(best) + 1, worst_cycle=names.index(worst) + 1,
                 best_energy=float(cycles[names.index(best)]), worst_energy=float(cycles[names.index(worst)]))


def figure(cell: str, rate_label: str, corner: str, waves: ngspice.Waveforms, period: float,
           found: Marks) -> plt.Figure:
    inputs, _ = function.CELLS[cell]
    walk = energy.sequence(cell)
    cycles = len(walk)
    scale = 1e6
    drawn = -waves[CURRENT] * 1e6

    plot, axes = plt.subplots(figsize=(12, 4), layout="constrained")
    for cycle in range(cycles + 1):
        axes.axvline(cycle * period * scale, color="0.85", linewidth=0.6, zorder=0)
    for kind, cycle, name, value, colour in [
            ("worst", found.worst_cycle, found.worst, found.worst_energy, "tab:red"),
            ("best", found.best_cycle, found.best, found.best_energy, "tab:green")]:
        axes.axvspan(cycle * period * scale, (cycle + 1) * period * scale, color=colour, alpha=0.18,
                     label=f"{kind}: {name}, {1e15 * value:.4f} fJ", gid=kind)
    axes.plot(waves.time * scale, drawn, color="tab:blue", linewidth=0.7, label="I(VPC)")

    axes.set_xlim(0, cycles * period * scale)

    # input vector of each cycle along the top
    top = axes.secondary_xaxis("top")
    top.set_xticks([(cycle + 0.5) * period * scale for cycle in range(cycles)],
                   ["".join(map(str, vector)) for vector in walk],
                   fontsize="small" if cycles <= 20 else 5, rotation=0 if cycles <= 20 else 90)
    top.set_xlabel(f"input vector ({' '.join(inputs)})", fontsize="small")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("current drawn from VPC (uA)")
    axes.set_title(f"{cell}, power-clock current at {rate_label}, {corner}, "
                   f"{cycles - 1} transitions of the de Bruijn walk")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize="small")
    return plot


def draw(cell: str, rate: str, vectors: Path, out: Path, *, corner: str = function.CORNER,
         period: float | None = None) -> Marks:
    period = period or 1 / energy.RATES[rate]
    waves = load(vectors, len(energy.sequence(cell)) * period)
    found = marks(cell, waves, period)
    plot = figure(cell, energy.run_label(rate, 1), corner, waves, period, found)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    plot.savefig(out, dpi=120)
    plt.close(plot)
    return found


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m obrail.plots",
                                     description="Plot the power-clock current of the energy bench's runs.")
    parser.add_argument("cells", nargs="+", choices=sorted(function.CELLS))
    parser.add_argument("--energy", type=Path, default=energy.ROOT / "build" / "energy",
                        help="folder that holds the bench's CELL_CORNER work folders")
    parser.add_argument("--corner", default=function.CORNER)
    parser.add_argument("--rate", choices=list(energy.RATES), action="append",
                        help="plot this rate only, may be given more than once")
    parser.add_argument("--out", type=Path, default=energy.ROOT / "build" / "plots")
    arguments = parser.parse_args(argv)

    failures = 0
    for cell in arguments.cells:
        for rate in arguments.rate or list(energy.RATES):
            out = arguments.out / f"{cell}_{rate}mhz.png"
            try:
                found = draw(cell, rate, vectors_path(arguments.energy, cell, arguments.corner, rate), out,
                             corner=arguments.corner)
            except (ngspice.SimulationError, merit.MeritError, ValueError) as error:
                print(f"{cell} at {energy.run_label(rate, 1)}: no plot: {error}", file=sys.stderr)
                failures += 1
                continue
            print(f"{out}: worst {found.worst} (cycle {found.worst_cycle}), "
                  f"best {found.best} (cycle {found.best_cycle})")
    return 2 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
