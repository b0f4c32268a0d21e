import re
from pathlib import Path

import numpy as np
import pytest

from obrail import characterise, function, liberty, ngspice, verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
COMMITTED = ROOT / "lib"
VDD = 1.2


def committed(corner):
    return liberty.read((COMMITTED / f"obrail_{corner}.lib").read_text())


def table(library, cell, output, related, kind):
    pin = library.one("cell", cell).one("pin", output)
    timing = next(group for group in pin.all("timing") if group.attributes["related_pin"] == related)
    return timing.one(kind).values()


# functions and arcs

@pytest.mark.parametrize("cell", sorted(characterise.FUNCTIONS))
def test_liberty_functions_match_the_cells(cell):
    inputs, truth = function.CELLS[cell]
    for bits, values in characterise.legal_states(inputs):
        y = characterise.evaluate(characterise.FUNCTIONS[cell]["Y"], values)
        y_n = characterise.evaluate(characterise.FUNCTIONS[cell]["Y_N"], values)
        assert (y, y_n) == (truth(*bits), 1 - truth(*bits)), bits


def test_arcs_and_senses():
    found = {(arc.cell, arc.output, arc.related): arc
             for cell in characterise.FUNCTIONS for arc in characterise.arcs(cell)}
    and_a = found[("cssal_and2_1", "Y", "A")]
    assert and_a.sense == "positive_unate"
    assert [case.side for case in and_a.cases] == [{"B": 1, "B_N": 0}]
    assert found[("cssal_and2_1", "Y_N", "B_N")].sense == "positive_unate"
    assert found[("cssal_xor2_1", "Y", "B")].sense == "non_unate"
    assert found[("cssal_mux2_1", "Y", "S")].sense == "non_unate"
    assert len(found[("cssal_mux2_1", "Y", "A")].cases) == 2
    assert len(found) == 2 + 4 + 4 + 6


@pytest.mark.parametrize("text", ["A &", "A && B", "A + B", "(A & B"])
def test_garbled_function_fails(text):
    with pytest.raises(characterise.CharacterisationError):
        characterise.evaluate(text, {"A": 1, "B": 0})


def test_function_with_unknown_pin_fails():
    with pytest.raises(characterise.CharacterisationError, match="unknown pins"):
        characterise.evaluate("A & C", {"A": 1, "B": 0})


# measurement

def ramp_waves(final, rising=True):
    """A straight input edge at 1 ns and an output edge at 2 ns that ends at final volts."""
    time_ = np.linspace(0, 5e-9, 501)
    source = np.interp(time_, [0, 1e-9, 1.1e-9, 5e-9], [0, 0, VDD, VDD])
    output = np.interp(time_, [0, 2e-9, 2.5e-9, 5e-9], [0, 0, final, final])
    if not rising:
        source, output = VDD - source, VDD - output
    signals = {"v(a)": source, "v(y)": output, "i(vvpc)": np.zeros_like(time_),
               "i(va)": np.zeros_like(time_)}
    return ngspice.Waveforms(time=time_, signals=signals)


ARC = characterise.Arc("cssal_buf_1", "Y", "A", "positive_unate",
                       (characterise.Case(side={}, rising_input=True, rising_output=True),))


@pytest.mark.parametrize("rising", [True, False])
def test_edge_delay_and_slew(rising):
    edge = characterise.measure_edge(ramp_waves(VDD, rising), ARC, VDD, {"VPC": VDD}, 0.0,
                                     (0.0, 5e-9), rising, rising)
    assert edge.delay == pytest.approx(2.25e-9 - 1.05e-9, rel=1e-6)
    assert edge.slew == pytest.approx(0.6 * 0.5e-9, rel=1e-6)


def test_output_just_settled_passes():
    edge = characterise.measure_edge(ramp_waves(0.951 * VDD), ARC, VDD, {"VPC": VDD}, 0.0, (0.0, 5e-9),
                                     True, True)
    # the output reaches VDD / 2 at 2 ns + 0.5 ns * 0.5 / 0.951, the input at 1.05 ns
    assert edge.delay == pytest.approx(2e-9 + 0.5e-9 * 0.5 / 0.951 - 1.05e-9, rel=1e-6)


def test_output_short_of_settling_fails():
    with pytest.raises(characterise.CharacterisationError, match="not settled"):
        characterise.measure_edge(ramp_waves(0.949 * VDD), ARC, VDD, {"VPC": VDD}, 0.0, (0.0, 5e-9),
                                  True, True)


def test_output_that_never_crosses_fails():
    with pytest.raises(characterise.CharacterisationError, match="no rising crossing"):
        characterise.measure_edge(ramp_waves(0.4 * VDD), ARC, VDD, {"VPC": VDD}, 0.0, (0.0, 5e-9), True, True)


def edges(delays):
    """Measured edges at every grid point, each side state with its own delay everywhere."""
    measured = []
    for case_number, delay in enumerate(delays):
        for rising in (True, False):
            for slew_index in range(len(characterise.SLEWS_NS)):
                for load_index in range(len(characterise.LOADS_PF)):
                    run = characterise.Run(f"run{case_number}", ARC.cases[0], rising, rising,
                                           slew_index, load_index, 0.0, 1.0)
                    edge = characterise.Edge(delay=delay, slew=10 * delay, energy=delay, charge=1e-15)
                    measured.append((run, edge))
    return measured


@pytest.mark.parametrize("delays", [(1e-10, 2e-10), (2e-10, 1e-10)])
def test_slowest_side_state_sets_delay_and_slew(delays):
    result = characterise.collect(ARC, edges(delays))
    for table_ in (result.rise, result.fall):
        assert np.all(table_.delay == 2e-10)
        assert np.all(table_.slew == 2e-9)
        assert np.all(table_.energy == pytest.approx(1.5e-10))


def test_missing_grid_point_fails():
    measured = [item for item in edges((1e-10,)) if (item[0].slew_index, item[0].load_index) != (3, 3)]
    with pytest.raises(characterise.CharacterisationError, match="1 grid points"):
        characterise.collect(ARC, measured)


# inputs that must fail

def test_missing_netlist_fails(tmp_path):
    corner = characterise.corners()["tt"]
    with pytest.raises(characterise.CharacterisationError, match="netlist not found"):
        characterise.characterise(["cssal_buf_1"], [corner], tmp_path, 1, netlists=tmp_path)


def test_unknown_cell_fails(tmp_path):
    corner = characterise.corners()["tt"]
    with pytest.raises(characterise.CharacterisationError, match="unknown cell"):
        characterise.characterise(["nokit_inv_1"], [corner], tmp_path, 1)


def test_garbled_ngspice_vectors_fail(tmp_path, monkeypatch):
    def garbled(text, folder, **options):
        for name in re.findall(r"^wrdata (\S+)", text, re.M):
            (Path(folder) / name).write_text((CASES / "garbled_vectors.txt").read_text())
        return ""

    monkeypatch.setattr(ngspice, "run_deck", garbled)
    arc = characterise.arcs("cssal_buf_1")[0]
    with pytest.raises(ngspice.SimulationError):
        characterise.run_session(arc, characterise.corners()["tt"], CASES / "buf_lvs.spice",
                                 characterise.bias(), tmp_path)


def test_leakage_log_without_a_state_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run_deck", lambda text, folder, **options: "leak0 = 1.0e-10\n")
    with pytest.raises(characterise.CharacterisationError, match="lacks states"):
        characterise.leakage("cssal_buf_1", characterise.corners()["tt"], CASES / "buf_lvs.spice",
                             characterise.bias(), tmp_path)


@pytest.mark.parametrize("text", ["cell (x) { }", "library (x) { area : ; }", "library (x) { pin (A) {"])
def test_garbled_liberty_fails(text):
    with pytest.raises(liberty.LibertyError):
        liberty.read(text)


# the committed views

def test_delay_agrees_with_a_hand_deck(tmp_path):
    netlist = EXTRACTED / "cssal_buf_1.spice"
    assert netlist.is_file(), f"{netlist} is missing, run the sign-off extract first"
    copy = function.simulation_netlist("cssal_buf_1", netlist, tmp_path)
    models = ngspice.model_library("tt").split()[1]
    deck = (CASES / "buf_rise_hand.cir").read_text().format(models=models, netlist=copy)
    log = ngspice.run_deck(deck, tmp_path)
    delay = float(re.search(r"^delay\s*=\s*(\S+)", log, re.M).group(1))
    slew = float(re.search(r"^slew\s*=\s*(\S+)", log, re.M).group(1))

    # grid point: slew 0.03 ns, load 0.008 pF
    library = committed("tt")
    assert characterise.SLEWS_NS[1] == 0.03 and characterise.LOADS_PF[4] == 0.008
    assert table(library, "cssal_buf_1", "Y", "A", "cell_rise")[1, 4] * 1e-9 == pytest.approx(delay, rel=0.02)
    assert table(library, "cssal_buf_1", "Y", "A", "rise_transition")[1, 4] * 1e-9 == pytest.approx(slew, rel=0.02)


@pytest.mark.parametrize("cell", sorted(characterise.FUNCTIONS))
def test_verilog_delays_are_the_liberty_tables(cell):
    library = committed("tt")
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    for related, output, rise, fall in verilog.delays(library, cell):
        assert f"({related} => {output}) = ({rise:.4f}, {fall:.4f});" in text
        nominal = characterise.NOMINAL
        assert rise == table(library, cell, output, related, "cell_rise")[nominal]
        assert fall == table(library, cell, output, related, "cell_fall")[nominal]


def test_verilog_needs_every_timing_arc():
    text = (COMMITTED / "obrail_tt.lib").read_text()
    library = liberty.read(text)
    pin = library.one("cell", "cssal_buf_1").one("pin", "Y")
    pin.groups = [group for group in pin.groups if group.kind != "timing"]
    with pytest.raises(verilog.VerilogError, match="no timing arc"):
        verilog.delays(library, "cssal_buf_1")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_states_its_corner(corner):
    library = committed(corner)
    expected = characterise.corners()[corner]
    conditions = library.one("operating_conditions")
    assert float(conditions.attributes["voltage"]) == expected.vdd
    assert float(conditions.attributes["temperature"]) == expected.temperature
    assert [group.name for group in library.all("cell")] == list(characterise.FUNCTIONS)
