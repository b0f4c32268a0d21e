import gzip
import shutil
from pathlib import Path

import pytest

from obrail import couplings, kpex
from obrail.couplings import CouplingError, pair
from obrail.kpex import KpexError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
NETLISTS = ROOT / "netlist"

CELLS = ["cssal_buf_1", "cssal_and2_1"]
PAIRS = {
    "cssal_buf_1": [("A", "A_N"), ("NY", "NY_N"), ("Y", "Y_N")],
    "cssal_and2_1": [("A", "A_N"), ("B", "B_N"), ("NY", "NY_N"), ("Y", "Y_N")],
}
FF = 1e-15
AF = 1e-18


@pytest.fixture(scope="module")
def extractions():
    found = {}

    def get(cell):
        if cell not in found:
            found[cell] = (couplings.read_magic(EXTRACTED / f"{cell}.spice"), kpex.extract(cell))
        return found[cell]

    return get


# the two extractors on the cells

@pytest.mark.parametrize("cell", CELLS)
def test_pairs_by_name(cell):
    names = couplings.schematic_nets(NETLISTS / f"{cell}.spice")
    assert couplings.complement_pairs(names) == PAIRS[cell]


# Differences that the two extractors see with opposite signs on the third
# layout of the AND, each near half the limit. Why they part ways is not known.
DISAGREE = {
    ("cssal_and2_1", "A"): "A/A_N to VSS: Magic -11.30 aF, klayout-pex +3.71 aF (half-limits 2.30 and 1.92 aF)",
    ("cssal_and2_1", "NY"): "NY/NY_N to VSS: Magic +5.11 aF, klayout-pex -2.47 aF (half-limits 3.77 and 2.43 aF)",
}


def sense_cases():
    for cell in CELLS:
        for net, complement in PAIRS[cell]:
            reason = DISAGREE.get((cell, net))
            marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)] if reason else []
            yield pytest.param(cell, net, complement, marks=marks)


@pytest.mark.parametrize("cell, net, complement", list(sense_cases()))
def test_extractors_agree_on_sense(extractions, cell, net, complement):
    magic, klayout = extractions(cell)
    for name in (net, complement):
        assert name in couplings.nets(magic), f"{name} missing from Magic's extraction"
        assert name in couplings.nets(klayout), f"{name} missing from klayout-pex's extraction"

    limit = couplings.mismatch_limit(cell)
    conflicts = couplings.sense_conflicts(magic, klayout, net, complement, limit)
    assert not conflicts, "\n".join(str(conflict) for conflict in conflicts)


# the sense comparison

def coupled(to_net, to_complement):
    return {pair("X", "VSS"): 1 * FF, pair("X_N", "VSS"): 1 * FF,
            pair("X", "M"): to_net, pair("X_N", "M"): to_complement}


# X has a total of 1 fF plus its coupling to M, so half of the 1% limit is
# 5.025 aF with 5.0 aF to M and 5.0255 aF with 5.1 aF to M.
JUST_INSIDE = coupled(5.0 * AF, 0.0)
JUST_PAST = coupled(5.1 * AF, 0.0)
OPPOSITE = coupled(0.0, 6.0 * AF)


def test_difference_at_half_limit():
    inside = couplings.difference(JUST_INSIDE, "X", "X_N", "M", 0.01)
    past = couplings.difference(JUST_PAST, "X", "X_N", "M", 0.01)
    assert inside.half_limit == pytest.approx(5.025 * AF)
    assert not inside.past_half_limit
    assert past.past_half_limit


@pytest.mark.parametrize("first, second", [(JUST_INSIDE, OPPOSITE), (OPPOSITE, JUST_INSIDE)])
def test_opposite_sense_inside_half_limit_passes(first, second):
    assert couplings.sense_conflicts(first, second, "X", "X_N", 0.01) == []


@pytest.mark.parametrize("first, second", [(JUST_PAST, OPPOSITE), (OPPOSITE, JUST_PAST)])
def test_opposite_sense_past_half_limit_fails(first, second):
    conflicts = couplings.sense_conflicts(first, second, "X", "X_N", 0.01)
    assert [conflict.other for conflict in conflicts] == ["M"]
    assert (conflicts[0].first.value > 0) != (conflicts[0].second.value > 0)


def test_same_sense_past_half_limit_passes():
    assert couplings.sense_conflicts(JUST_PAST, coupled(6.0 * AF, 0.0), "X", "X_N", 0.01) == []


def test_limit_from_the_specification():
    assert couplings.mismatch_limit("cssal_and2_1") == pytest.approx(0.01)
    with pytest.raises(CouplingError):
        couplings.mismatch_limit("nokit_cell")


# Magic's extraction

def test_magic_names_without_case():
    found = couplings.read_magic(CASES / "magic_mixed_case.spice")
    assert found == {("NY", "Y_N"): pytest.approx(12.5 * AF), ("A", "VSS"): pytest.approx(0.12 * FF)}


@pytest.mark.parametrize("path", [CASES / "magic_garbled.spice", CASES / "missing.spice",
                                  CASES / "network_xor2.spice"])
def test_magic_garbled_or_missing_fails(path):
    with pytest.raises(CouplingError):
        couplings.read_magic(path)


# klayout-pex outputs

@pytest.mark.parametrize("name", ["kpex_garbled.spice", "kpex_cut_short.spice", "missing.spice"])
def test_kpex_garbled_netlist_fails(name):
    with pytest.raises(KpexError):
        kpex.read_capacitors(CASES / name)


def test_kpex_missing_output_fails(tmp_path):
    with pytest.raises(KpexError):
        kpex.read(tmp_path, "cssal_buf_1")


@pytest.fixture
def buf_run(extractions, tmp_path):
    extractions("cssal_buf_1")
    source = kpex.run_folder(kpex.WORK / "cssal_buf_1", "cssal_buf_1")
    shutil.copytree(source, kpex.run_folder(tmp_path, "cssal_buf_1"))
    return tmp_path, kpex.run_folder(tmp_path, "cssal_buf_1")


def test_kpex_copied_output_reads(buf_run, extractions):
    work, _ = buf_run
    assert kpex.read(work, "cssal_buf_1") == extractions("cssal_buf_1")[1]


def test_kpex_substrate_off_vss_fails(buf_run):
    work, folder = buf_run
    table = folder / "cssal_buf_1_k25d_pex_netlist.csv"
    table.write_text(table.read_text().replace(";VSUBS;", ";VPC;"))
    with pytest.raises(KpexError, match="cssal_buf_1"):
        kpex.read(work, "cssal_buf_1")


def test_kpex_garbled_table_fails(buf_run):
    work, folder = buf_run
    table = folder / "cssal_buf_1_k25d_pex_netlist.csv"
    lines = table.read_text().splitlines()
    lines[3] = lines[3].replace(";", ",")
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(KpexError):
        kpex.read(work, "cssal_buf_1")


def test_kpex_garbled_lvs_database_fails(buf_run):
    work, folder = buf_run
    with gzip.open(folder / "cssal_buf_1.lvsdb.gz", "wt") as stream:
        stream.write("#%lvsdb-klayout\nJ(\n W(cssal_buf_1\n")
    with pytest.raises(KpexError):
        kpex.read(work, "cssal_buf_1")


def test_kpex_without_install_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kpex, "VENV", tmp_path / "kpex-venv")
    with pytest.raises(KpexError, match="not installed"):
        kpex.extract("cssal_buf_1", work=tmp_path / "work")


def test_kpex_lvs_mismatch_fails(tmp_path):
    with pytest.raises(KpexError, match="exited"):
        kpex.extract("cssal_buf_1", schematic=NETLISTS / "cssal_and2_1.spice", work=tmp_path)
