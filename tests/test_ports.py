from pathlib import Path

import pytest

from obrail import function, ngspice, rails, symmetry

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "netlist" / "cssal_buf_1.spice"


@pytest.mark.parametrize("name, says", [("buf_no_a_n.spice", "missing A_N"),
                                        ("buf_extra_port.spice", "extra VDD"),
                                        ("buf_swapped_subckt.spice", "out of order")])
def test_port_list_must_be_the_cells(name, says):
    with pytest.raises(ngspice.SimulationError, match=says):
        function.check_ports(CASES / name, "cssal_buf_1")


def test_schematic_ports_pass():
    function.check_ports(SCHEMATIC, "cssal_buf_1")


@pytest.mark.parametrize("which", ["--schematic", "--netlist"])
@pytest.mark.parametrize("name, says", [("buf_no_a_n.spice", "missing A_N"),
                                        ("buf_extra_port.spice", "extra VDD")])
@pytest.mark.parametrize("command", [rails, symmetry])
def test_deck_and_symmetry_check_fail_on_a_wrong_port(command, which, name, says, capsys, tmp_path):
    gds = tmp_path / "cssal_buf_1.gds"
    gds.write_bytes(b"")
    paths = {"--schematic": SCHEMATIC, "--netlist": SCHEMATIC, which: CASES / name}
    code = command.main(["cssal_buf_1", "--gds", str(gds), "--schematic", str(paths["--schematic"]),
                         "--netlist", str(paths["--netlist"]), "--report", str(tmp_path / "report.txt")])
    assert code == 2
    assert says in capsys.readouterr().err
    assert not (tmp_path / "report.txt").exists()
