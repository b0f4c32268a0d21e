from pathlib import Path

import pytest

from obrail import ngspice

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("name, says", [
    ("ngspice_unknown_model.cir", "m1 a a 0 0 nokit_nmos w=1u l=0.13u: could not find a valid modelname"),
    ("ngspice_bad_value.cir", "c1 a 0 abc: unknown parameter (abc)"),
])
def test_failure_names_its_cause(name, says, tmp_path):
    with pytest.raises(ngspice.SimulationError) as failure:
        ngspice.run_deck((CASES / name).read_text(), tmp_path)
    message = str(failure.value)
    assert says in message
    assert "\n" not in message


def test_plain_abort_line_is_kept():
    log = "Circuit: x\ndoAnalyses: TRAN:  Timestep too small; time = 5e-07\nrun simulation(s) aborted\n"
    assert ngspice.first_abort(log) == "doAnalyses: TRAN:  Timestep too small; time = 5e-07"
