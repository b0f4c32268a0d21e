"""Energy figures of merit over the transitions of a cell: NED, NSD and the extremes."""

import math
from collections.abc import Mapping, Sequence


class MeritError(ValueError):
    pass


def _checked(energies: Sequence[float]) -> list[float]:
    values = [float(value) for value in energies]
    if len(values) < 2:
        raise MeritError(f"{len(values)} energies, at least two are needed")
    if not all(math.isfinite(value) for value in values):
        raise MeritError("an energy is not a finite number")
    if max(values) <= 0:
        raise MeritError("the largest energy is not positive")
    return values


def ned(energies: Sequence[float]) -> float:
    """Normalised energy deviation, (Emax - Emin) / Emax."""
    values = _checked(energies)
    return (max(values) - min(values)) / max(values)


def nsd(energies: Sequence[float]) -> float:
    """Normalised standard deviation, sigma / mean, with the population sigma."""
    values = _checked(energies)
    mean = sum(values) / len(values)
    if mean <= 0:
        raise MeritError("the mean energy is not positive")
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))
    return sigma / mean


def extremes(energies: Mapping) -> tuple:
    """Keys of the smallest and the largest energy; on a tie, the first in order."""
    if len(energies) < 2:
        raise MeritError(f"{len(energies)} energies, at least two are needed")
    _checked(list(energies.values()))
    keys = list(energies)
    least = min(keys, key=lambda key: energies[key])
    most = max(keys, key=lambda key: energies[key])
    return least, most
