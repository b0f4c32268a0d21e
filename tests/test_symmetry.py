import dataclasses
from pathlib import Path

import networkx as nx
import pytest

from obrail import geometry, networks, symmetry

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "netlist"
CELLS = ("cssal_buf_1", "cssal_and2_1", "cssal_xor2_1", "cssal_mux2_1")


def schematic(cell):
    return networks.read_cell(NETLISTS / f"{cell}.spice", cell)


def widened(devices, name, width):
    return [dataclasses.replace(device, width=width) if device.name == name else device for device in devices]


@pytest.fixture(scope="module")
def extracted_and2(tmp_path_factory):
    """The AND's layout netlist from the kit's LVS, as the bench reads it."""
    gds = ROOT / "build" / "gds" / "cssal_and2_1.gds"
    assert gds.is_file(), f"{gds} is missing, run make views first"
    work = tmp_path_factory.mktemp("and2")
    lvsdb = geometry.run_lvs(gds, NETLISTS / "cssal_and2_1.spice", "cssal_and2_1", work)
    return lvsdb, symmetry.layout_devices(lvsdb, "cssal_and2_1")


# cells that must pass

@pytest.mark.parametrize("cell", CELLS)
def test_drawn_schematics_pass(cell):
    result = symmetry.check(schematic(cell), cell)
    assert result.unmatched == 0, result.misses


def test_extracted_and2_passes_with_its_classes(extracted_and2):
    _, devices = extracted_and2
    result = symmetry.check(devices, "cssal_and2_1")
    assert result.unmatched == 0, result.misses
    assert result.pairs == [("NY", "NY_N")]
    assert result.classes == [["N1", "N3", "N4"]]


def test_extracted_and2_terminals_by_hand(extracted_and2):
    """Counted by hand on the AND: five devices touch the rising nodes for
    AB = 11 and four for AB = 01, with six terminals in both."""
    _, devices = extracted_and2
    views = {view.vector: view for view in symmetry.check(devices, "cssal_and2_1").verdict.views}
    for vector, rising, touching in (((1, 1), ["NY", "N3"], 5), ((0, 1), ["NY_N", "N3"], 4)):
        view = views[vector]
        assert view.rising_nets == rising
        assert len(view.terminals) == 6
        assert len({device.name for device, _, _ in view.terminals}) == touching


def test_whole_devices_would_reject_the_and(extracted_and2):
    _, devices = extracted_and2
    views = symmetry.check(devices, "cssal_and2_1").verdict.views
    assert len({len({device.name for device, _, _ in view.terminals}) for view in views}) > 1


# faults

@pytest.mark.parametrize("name", ["MMN5", "MMN10"])
def test_one_branch_width_changed_fails(name):
    # MMN5 and MMN10 are mirror twins of the XOR, one on each side
    result = symmetry.check(widened(schematic("cssal_xor2_1"), name, 0.6), "cssal_xor2_1")
    assert result.unmatched > 0
    assert any("0.6u" in miss for miss in result.misses)


def test_widened_dummy_fails():
    result = symmetry.check(widened(schematic("cssal_and2_1"), "MMN14", 0.65), "cssal_and2_1")
    assert result.unmatched > 0


def test_extra_terminal_on_a_rising_node_fails():
    extra = networks.Device("MMN99", drain="N1", gate="VSS", source="N9", model="sg13_lv_nmos",
                            width=0.5, length=0.13)
    result = symmetry.check(schematic("cssal_xor2_1") + [extra], "cssal_xor2_1")
    assert any("rising capacitance" in miss for miss in result.misses)


@pytest.mark.parametrize("name", ["MMP2", "MMP3"])
def test_latch_half_widened_fails(name):
    result = symmetry.check(widened(schematic("cssal_buf_1"), name, 0.4), "cssal_buf_1")
    assert len(result.latch) == 1
    assert "0.4u" in result.latch[0]


def test_pair_matched_one_to_one_must_be_named():
    devices = [dataclasses.replace(device,
                                   drain="N2" if device.drain == "N1_N" else device.drain,
                                   source="N2" if device.source == "N1_N" else device.source)
               for device in schematic("cssal_xor2_1")]
    result = symmetry.check(devices, "cssal_xor2_1")
    assert result.undeclared == [("N1", "N2")]
    assert result.unmatched == 1


# inputs that must fail

def test_missing_lvsdb_fails(tmp_path):
    with pytest.raises(symmetry.SymmetryError, match="not found"):
        symmetry.layout_devices(tmp_path / "absent.lvsdb", "cssal_and2_1")


def test_garbled_lvsdb_fails(tmp_path, extracted_and2):
    lvsdb, _ = extracted_and2
    broken = tmp_path / "broken.lvsdb"
    broken.write_text(lvsdb.read_text()[:2000] + "\n(((garbled\n")
    with pytest.raises(symmetry.SymmetryError):
        symmetry.layout_devices(broken, "cssal_and2_1")


def test_unknown_device_model_fails(tmp_path, extracted_and2):
    lvsdb, _ = extracted_and2
    renamed = tmp_path / "renamed.lvsdb"
    renamed.write_text(lvsdb.read_text().replace("sg13_lv_pmos", "nokit_pmos"))
    with pytest.raises(symmetry.SymmetryError, match="unknown model"):
        symmetry.layout_devices(renamed, "cssal_and2_1")


def test_unknown_cell_fails():
    with pytest.raises(symmetry.SymmetryError, match="unknown cell"):
        symmetry.check(schematic("cssal_buf_1"), "nokit_buf_1")


def test_missing_layout_fails_the_command(tmp_path, capsys):
    assert symmetry.main(["cssal_buf_1", "--gds", str(tmp_path / "absent.gds"),
                          "--report", str(tmp_path / "report.txt")]) == 2
    assert "not found" in capsys.readouterr().err


# the netlist with parasitics

def test_extracted_netlist_holds_the_same_devices(extracted_and2):
    _, devices = extracted_and2
    assert len(devices) == len(schematic("cssal_and2_1")) == 17
    assert symmetry.same_devices(devices, ROOT / "build" / "extracted" / "cssal_and2_1.spice",
                                 "cssal_and2_1") is None


def test_extracted_netlist_with_another_width_fails(tmp_path, extracted_and2):
    _, devices = extracted_and2
    text = (ROOT / "build" / "extracted" / "cssal_and2_1.spice").read_text()
    changed = tmp_path / "cssal_and2_1.spice"
    changed.write_text(text.replace("w=0.8u", "w=0.9u", 1))
    with pytest.raises(symmetry.SymmetryError, match="differ"):
        symmetry.same_devices(devices, changed, "cssal_and2_1")


# search bound

def star(leaves):
    """One centre net with identical leaves, which has leaves! automorphisms."""
    graph = nx.Graph()
    graph.add_node(("net", "centre"), label="centre")
    for index in range(leaves):
        graph.add_node(("net", f"leaf{index}"), label="leaf")
        graph.add_edge(("net", "centre"), ("net", f"leaf{index}"))
    return graph


@pytest.mark.parametrize("bound, decided", [(24, True), (23, False)])
def test_isomorphism_bound_just_past_it(bound, decided, monkeypatch):
    monkeypatch.setattr(symmetry, "BOUND", bound)
    graph = star(4)
    if decided:
        assert len(list(symmetry.net_mappings(graph, graph))) == 24
    else:
        with pytest.raises(symmetry.SymmetryError, match=f"more than {bound} isomorphisms"):
            list(symmetry.net_mappings(graph, graph))
