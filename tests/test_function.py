import itertools
from pathlib import Path

import numpy as np
import pytest

from obrail import function, ngspice, phases
from sources import parse_sources

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"


# extracted cells

@pytest.mark.parametrize("cell", sorted(function.CELLS))
def test_extracted_function(cell, tmp_path):
    netlist = EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing, run the sign-off extract first"

    inputs, _ = function.CELLS[cell]
    levels = function.check(cell, netlist, tmp_path)
    report = "\n".join(level.describe(inputs) for level in levels)

    vectors = function.input_vectors(cell)
    assert sorted((level.previous, level.vector) for level in levels) == sorted(
        itertools.product(vectors, repeat=2))
    assert all(level.passed for level in levels), report


# ngspice runner

def test_runner_returns_full_vectors(tmp_path):
    waves = ngspice.run((CASES / "rc_ramp.cir").read_text(), ["v(a)", "v(b)"], 10e-9, 10e-12, tmp_path)
    assert waves.time[-1] == pytest.approx(10e-9)
    assert waves["v(a)"][-1] == pytest.approx(1.0)
    assert (tmp_path / ".spiceinit").is_file()


def test_impossible_circuit_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="(?i)timestep too small|doanalyses|aborted|error"):
        ngspice.run((CASES / "parallel_sources.cir").read_text(), ["v(a)"], 10e-9, 10e-12, tmp_path)


def test_nonzero_exit_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="exited with code"):
        ngspice.run((CASES / "missing_include.cir").read_text(), ["v(a)"], 10e-9, 10e-12, tmp_path)


def test_step_bound_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="bound of 50 time points"):
        ngspice.run((CASES / "rc_ramp.cir").read_text(), ["v(b)"], 10e-9, 10e-12, tmp_path,
                    max_points=50)


def test_missing_ngspice_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run((CASES / "rc_ramp.cir").read_text(), ["v(b)"], 10e-9, 10e-12, tmp_path,
                    program="ngspice-not-installed")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="netlist not found"):
        function.check("cssal_buf_1", tmp_path / "absent.spice", tmp_path)


# cell netlists

def test_mos_cards_become_subcircuit_calls(tmp_path):
    copy = function.simulation_netlist("cssal_buf_1", CASES / "buf_lvs.spice", tmp_path)
    cards = [line.split() for line in copy.read_text().splitlines() if "sg13_lv_" in line]
    assert len(cards) == 11
    assert all(fields[0].startswith("XM") and len(fields) == 10 for fields in cards)


def test_wrong_port_order_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ports"):
        function.check("cssal_buf_1", CASES / "buf_swapped_ports.spice", tmp_path)


# vector files

def test_vector_file_reads():
    waves = ngspice.read_vectors(CASES / "vectors_200ps.txt", ["v(y)", "v(y_n)"], 200e-12)
    assert waves.time.tolist() == pytest.approx([0.0, 100e-12, 200e-12])
    assert waves["v(Y)"].tolist() == pytest.approx([0.0, 1.2, 1.2])


def test_short_vector_file_raises():
    with pytest.raises(ngspice.SimulationError, match="before the stop time"):
        ngspice.read_vectors(CASES / "vectors_200ps.txt", ["v(y)", "v(y_n)"], 400e-12)


@pytest.mark.parametrize("name, reason", [
    ("garbled_vectors.txt", "cannot parse"),
    ("ragged_vectors.txt", "expected 3 columns"),
])
def test_broken_vector_file_raises(name, reason):
    with pytest.raises(ngspice.SimulationError, match=reason):
        ngspice.read_vectors(CASES / name, ["v(y)", "v(y_n)"], 200e-12)


def test_missing_vector_file_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no vector file"):
        ngspice.read_vectors(tmp_path / "vectors.txt", ["v(y)"], 1e-9)


# judging

VDD = 1.2
UNDER_HIGH = 0.9 * VDD - 1e-4
OVER_LOW = 0.1 * VDD + 1e-4


def levels(expected, y, y_n):
    time = np.linspace(0.0, 1.0, 101)
    return function.judge(time, np.full_like(time, y), np.full_like(time, y_n), (0.25, 0.75),
                          expected, VDD)


@pytest.mark.parametrize("expected", [0, 1])
def test_judge_passes_inside_limits(expected):
    good_high, good_low = 0.9 * VDD + 1e-4, 0.1 * VDD - 1e-4
    y, y_n = (good_high, good_low) if expected else (good_low, good_high)
    assert levels(expected, y, y_n).passed


@pytest.mark.parametrize("expected", [0, 1])
@pytest.mark.parametrize("high, low", [
    (UNDER_HIGH, 0.0),
    (VDD, OVER_LOW),
    (UNDER_HIGH, OVER_LOW),
])
def test_judge_misses_outside_limits(expected, high, low):
    y, y_n = (high, low) if expected else (low, high)
    level = levels(expected, y, y_n)
    assert level.high == pytest.approx(high)
    assert level.low == pytest.approx(low)
    assert not level.passed


def test_judge_uses_window_extremes():
    time = np.linspace(0.0, 1.0, 101)
    y = np.full_like(time, VDD)
    y_n = np.zeros_like(time)

    # a dip outside the window is ignored
    y[10] = 0.5
    y_n[90] = 0.5
    assert function.judge(time, y, y_n, (0.25, 0.75), 1, VDD).passed

    # the same dip inside is caught
    y[50] = UNDER_HIGH
    level = function.judge(time, y, y_n, (0.25, 0.75), 1, VDD)
    assert level.high == pytest.approx(UNDER_HIGH)
    assert not level.passed


def test_hold_window():
    # cycle 1 at 80 ns holds from 120 ns to 140 ns
    assert function.hold_window(1, 80e-9) == pytest.approx((125e-9, 135e-9))


# PWL sources

def test_pwl_against_hand_values():
    # two buffer cycles at 80 ns: A=1 then A=0
    table = parse_sources(phases.sources(80e-9, 1.2, ["A"], [(1,), (0,)]))
    assert sorted(table) == ["A", "A_N", "CX", "DISCHG", "EVAL", "VPC"]

    hand = {
        "VPC": [(10e-9, 0.0), (30e-9, 0.6), (50e-9, 1.2), (70e-9, 0.6), (85e-9, 0.0), (115e-9, 0.9)],
        "DISCHG": [(5e-9, 0.6), (12e-9, 1.2), (17.5e-9, 0.6), (30e-9, 0.0), (85e-9, 0.6), (99e-9, 0.24)],
        "EVAL": [(10e-9, 0.6), (30e-9, 1.2), (50e-9, 0.6), (70e-9, 0.0), (90e-9, 0.6), (135e-9, 0.3)],
        "CX": [(5e-9, 0.3), (45e-9, 0.9), (125e-9, 0.9)],
        "A": [(10e-9, 0.6), (50e-9, 0.6), (90e-9, 0.0), (130e-9, 0.0)],
        "A_N": [(10e-9, 0.0), (50e-9, 0.0), (90e-9, 0.6), (110e-9, 1.2), (130e-9, 0.6)],
    }
    for node, points in hand.items():
        times, values = table[node]
        assert np.all(np.diff(times) > 0), node
        assert times[0] == 0.0 and times[-1] == pytest.approx(160e-9), node
        for time, value in points:
            assert np.interp(time, times, values) == pytest.approx(value, abs=1e-9), (node, time)


def test_lead_of_a_phase_turns_the_clock_into_the_ramp():
    # the stage before runs T/4 ahead, so its VPC has the shape of this stage's EVAL
    vectors = [(1,), (0,), (1,)]
    ahead = phases.waveforms(80e-9, 1.2, ["A"], vectors, lead=20e-9)
    own = phases.waveforms(80e-9, 1.2, ["A"], vectors)
    times = np.linspace(0, 220e-9, 441)
    for mine, theirs, shift in [("VPC", "EVAL", 0.0), ("EVAL", "EVAL", 20e-9), ("DISCHG", "DISCHG", 20e-9),
                                ("A", "A", 20e-9), ("A_N", "A_N", 20e-9)]:
        lead_times, lead_values = np.array(ahead[mine]).T
        own_times, own_values = np.array(own[theirs]).T
        assert lead_times[0] == 0.0 and np.all(np.diff(lead_times) > 0), mine
        assert np.interp(times, lead_times, lead_values) == pytest.approx(
            np.interp(times + shift, own_times, own_values), abs=1e-12), mine


@pytest.mark.parametrize("lead, level", [(4.999e-9, 0.29994), (5.001e-9, 0.30006)])
def test_lead_between_points_interpolates_the_start(lead, level):
    # EVAL ramps 0 to 1.2 V over the first 20 ns, so a lead near 5 ns starts it near 0.3 V
    table = parse_sources(phases.sources(80e-9, 1.2, [], [()], lead=lead, suffix="_PREV"))
    times, values = table["EVAL_PREV"]
    assert times[0] == 0.0 and values[0] == pytest.approx(level, abs=1e-9)
    assert times[1] == pytest.approx(20e-9 - lead)


def test_negative_lead_fails():
    with pytest.raises(ValueError, match="lead"):
        phases.sources(80e-9, 1.2, ["A"], [(1,)], lead=-1e-9)


# transition order

@pytest.mark.parametrize("count", [1, 2, 3, 4, 8])
def test_transitions_make_every_pair_once(count):
    vectors = [(index,) for index in range(count)]
    walk = phases.transitions(vectors)
    pairs = list(zip(walk[:-1], walk[1:]))
    assert len(walk) == count * count + 1
    assert sorted(pairs) == sorted(itertools.product(vectors, repeat=2))


def test_transitions_need_a_vector():
    with pytest.raises(ValueError):
        phases.transitions([])
