"""NED and NSD, and Table 1 of the CSSAL article recomputed with them."""

import csv
import math
from pathlib import Path

import pytest

from obrail.merit import MeritError, extremes, ned, nsd

TABLE = Path(__file__).parent / "fixtures" / "paper_table1.csv"
COLUMNS = ["group", "style", "freq_mhz", "emin_fj", "emax_fj", "mean_fj", "sigma_fj", "ned_pct", "nsd_pct"]
FIGURES = COLUMNS[3:]

# The article runs no SAL multiplier at 125 MHz, so that record has no figures.
EMPTY = [("GF(2^4) multiplier", "SAL", "125")]

# Rows whose printed figure is not what the table's own energies give
NED_MISSES = {
    ("NAND/AND", "SAL", "1.25"): "Emin 5.23 and Emax 12.13 fJ give 56.88%, printed 56.99%",
    ("NAND/AND", "SyAL", "12.5"): "Emin 0.73 and Emax 19.66 fJ give 96.29%, printed 50.46% (which needs Emin near 9.74 fJ)",
    ("XNOR/XOR", "SyAL", "125"): "Emin 12.96 and Emax 20.11 fJ give 35.55%, printed 35.33%",
    ("XNOR/XOR", "Proposed", "1.25"): "Emin 19.80 and Emax 20.09 fJ give 1.44%, printed 1.38%",
}
NSD_MISSES = {
    ("NAND/AND", "SAL", "1.25"): "sigma 1.55 over mean 6.36 fJ gives 24.37%, printed 24.23%",
    ("NAND/AND", "Proposed", "1.25"): "sigma 0.08 over mean 19.92 fJ gives 0.40%, printed 0.44%",
    ("XNOR/XOR", "SyAL", "125"): "sigma 2.49 over mean 9.58 fJ gives 25.99%, printed 18.37%, and the mean lies below Emin",
    ("GF(2^4) multiplier", "SAL", "12.5"): "sigma 85.42 over mean 506.78 fJ gives 16.86%, printed 18.83%",
    ("GF(2^4) multiplier", "Proposed", "12.5"): "sigma 11.15 over mean 333.86 fJ gives 3.34%, printed 3.32%",
    ("GF(2^4) multiplier", "Proposed", "125"): "sigma 43.73 over mean 715.62 fJ gives 6.11%, printed 7.10%",
}


def read_table() -> dict:
    with TABLE.open(newline="") as handle:
        reader = csv.DictReader(handle)
        assert reader.fieldnames == COLUMNS, f"{TABLE.name}: columns {reader.fieldnames}"
        lines = list(reader)

    records = {}
    for line in lines:
        key = (line["group"], line["style"], line["freq_mhz"])
        assert key not in records, f"{TABLE.name}: {key} twice"
        if all(line[name] == "" for name in FIGURES):
            records[key] = None
            continue
        records[key] = {name: float(line[name]) for name in FIGURES}
    return records


RECORDS = read_table()
FILLED = {key: figures for key, figures in RECORDS.items() if figures is not None}


def allowance(small: float, large: float) -> float:
    """Percentage points that (large - small)/large or small/large can move when
    both inputs are rounded to 0.01, plus 0.01 for a truncated print."""
    return 100 * (0.005 / large) * (1 + small / large) + 0.01


def ned_pct(figures: dict) -> float:
    return 100 * ned([figures["emin_fj"], figures["emax_fj"]])


def ned_within(figures: dict) -> bool:
    tolerance = allowance(figures["emin_fj"], figures["emax_fj"])
    return abs(ned_pct(figures) - figures["ned_pct"]) <= tolerance


def nsd_pct(figures: dict) -> float:
    return 100 * figures["sigma_fj"] / figures["mean_fj"]


def nsd_within(figures: dict) -> bool:
    tolerance = allowance(figures["sigma_fj"], figures["mean_fj"])
    return abs(nsd_pct(figures) - figures["nsd_pct"]) <= tolerance


def rows(misses: dict) -> list:
    params = []
    for key in FILLED:
        marks = [pytest.mark.xfail(reason=misses[key], strict=True)] if key in misses else []
        params.append(pytest.param(key, marks=marks, id=" ".join(key)))
    return params


# Table 1 as read


def test_table_has_every_column_and_group():
    groups = ["NAND/AND", "XNOR/XOR", "GF(2^4) multiplier"]
    styles = ["SAL", "SyAL", "Proposed", "TDPL"]
    rates = ["1.25", "12.5", "125"]
    expected = [(group, style, rate) for group in groups for style in styles for rate in rates]
    assert list(RECORDS) == expected
    assert [key for key, figures in RECORDS.items() if figures is None] == EMPTY


def test_table_energies_are_positive():
    for key, figures in FILLED.items():
        assert all(value > 0 for value in figures.values()), key


# NED of Table 1


def test_specification_cases_truncate_exactly():
    assert math.floor(10000 * ned([19.79, 20.07])) == 139
    assert math.floor(10000 * ned([128.08, 134.82])) == 499


@pytest.mark.parametrize("key", rows(NED_MISSES))
def test_table_ned_recomputes(key):
    figures = FILLED[key]
    tolerance = allowance(figures["emin_fj"], figures["emax_fj"])
    assert ned_pct(figures) == pytest.approx(figures["ned_pct"], abs=tolerance)


def test_table_ned_misses_are_the_listed_rows():
    found = [key for key, figures in FILLED.items() if not ned_within(figures)]
    assert found == list(NED_MISSES)


# NSD of Table 1, as sigma/mean of the printed figures


@pytest.mark.parametrize("key", rows(NSD_MISSES))
def test_table_nsd_recomputes(key):
    figures = FILLED[key]
    tolerance = allowance(figures["sigma_fj"], figures["mean_fj"])
    assert nsd_pct(figures) == pytest.approx(figures["nsd_pct"], abs=tolerance)


def test_table_nsd_misses_are_the_listed_rows():
    found = [key for key, figures in FILLED.items() if not nsd_within(figures)]
    assert found == list(NSD_MISSES)


# limits


def test_ned_either_side_of_one_percent():
    assert ned([99.01, 100.0]) < 0.01
    assert ned([98.99, 100.0]) > 0.01


def test_nsd_either_side_of_one_percent():
    assert nsd([99.01, 100.99]) < 0.01
    assert nsd([98.99, 101.01]) > 0.01


def test_ned_order_of_energies():
    assert ned([19.79, 20.07]) == ned([20.07, 19.79])
    assert ned([3.0, 1.0, 2.0]) == ned([1.0, 2.0, 3.0]) == pytest.approx(2 / 3)


def test_nsd_is_population_sigma():
    assert nsd([1.0, 3.0]) == pytest.approx(0.5)


# extremes


def test_extremes_both_orders():
    assert extremes({"00": 1.0, "11": 2.0}) == ("00", "11")
    assert extremes({"00": 2.0, "11": 1.0}) == ("11", "00")


def test_extremes_tie_takes_the_first():
    assert extremes({"00": 1.0, "01": 1.0, "11": 2.0}) == ("00", "11")
    assert extremes({"00": 1.0, "01": 2.0, "11": 2.0}) == ("00", "01")


# refused inputs


@pytest.mark.parametrize("function", [ned, nsd])
@pytest.mark.parametrize(
    "energies",
    [[], [1.0], [1.0, math.nan], [1.0, math.inf], [0.0, 0.0], [-2.0, -1.0]],
    ids=["none", "one", "nan", "inf", "zero", "negative"],
)
def test_refused(function, energies):
    with pytest.raises(MeritError):
        function(energies)


def test_nsd_refuses_negative_mean():
    with pytest.raises(MeritError):
        nsd([-5.0, 1.0])


@pytest.mark.parametrize(
    "energies",
    [{}, {"00": 1.0}, {"00": 1.0, "11": math.nan}, {"00": 0.0, "11": -1.0}],
    ids=["none", "one", "nan", "negative"],
)
def test_extremes_refused(energies):
    with pytest.raises(MeritError):
        extremes(energies)
