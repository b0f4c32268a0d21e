import random
from pathlib import Path

import pytest

from obrail import networks, search
from obrail.function import CELLS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLISTS = ROOT / "netlist"


def vectors(verdict, criterion):
    return [miss.vector for miss in verdict.failed(criterion)]


@pytest.fixture(scope="module")
def mux2_search():
    return search.search("cssal_mux2_1")


# cells that must pass

@pytest.mark.parametrize("netlist, cell", [
    (NETLISTS / "cssal_buf_1.spice", "cssal_buf_1"),
    (NETLISTS / "cssal_and2_1.spice", "cssal_and2_1"),
    (NETLISTS / "cssal_xor2_1.spice", "cssal_xor2_1"),
    (NETLISTS / "cssal_mux2_1.spice", "cssal_mux2_1"),
    (CASES / "network_xor2.spice", "cssal_xor2_1"),
    (CASES / "network_mux2.spice", "cssal_mux2_1"),
])
def test_balanced_cells_pass(netlist, cell):
    verdict = networks.check(netlist, cell)
    assert verdict.passed, "\n".join(networks.report(verdict))
    assert len(verdict.views) == 2 ** len(CELLS[cell][0])


def test_network_excludes_latch_pass_pair_and_foot():
    names = {device.name for device in networks.read_network(NETLISTS / "cssal_and2_1.spice", "cssal_and2_1")}
    assert names == {"MMN5", "MMN6", "MMN9", "MMN10", "MMN11", "MMN12", "MMN13", "MMN14"}


def test_and2_counts_terminals_not_devices():
    verdict = networks.check(NETLISTS / "cssal_and2_1.spice", "cssal_and2_1")
    by_vector = {view.vector: view for view in verdict.views}
    high, low = by_vector[(1, 1)], by_vector[(0, 1)]
    assert high.rising_nets == ["NY", "N3"] and low.rising_nets == ["NY_N", "N3"]
    assert len({device.name for device, _, _ in high.terminals}) == 5
    assert len({device.name for device, _, _ in low.terminals}) == 4
    assert len(high.terminals) == len(low.terminals) == 6


def test_check_command_passes_buffer(capsys):
    assert networks.main([str(NETLISTS / "cssal_buf_1.spice"), "cssal_buf_1"]) == 0
    output = capsys.readouterr().out
    assert "falling NY_N: NY_N MMN6(A) X" in output
    assert output.rstrip().endswith("PASS")


# MUX2 search

def test_search_finds_mirror_network(mux2_search):
    assert mux2_search.devices == 8
    assert len(mux2_search.networks) == 1
    assert mux2_search.mirror == ("A", "B")
    assert all(mux2_search.counts[total].balanced == 0 for total in range(1, 8))

    inputs, function = CELLS["cssal_mux2_1"]
    chosen = mux2_search.space.devices(mux2_search.chosen, mux2_search.mirror)
    assert len(chosen) == 8
    assert networks.judge(chosen, inputs, function).passed


@pytest.mark.parametrize("netlist", [CASES / "network_mux2.spice", NETLISTS / "cssal_mux2_1.spice"])
def test_search_result_is_the_drawn_network(mux2_search, netlist):
    chosen = mux2_search.space.devices(mux2_search.chosen, mux2_search.mirror)
    drawn = networks.read_network(netlist, "cssal_mux2_1")
    assert networks.same_network(chosen, drawn)
    assert {device.drain for device in chosen if device.gate in ("S", "S_N")} == {"NY", "NY_N"}


def test_search_screen_agrees_with_check(mux2_search):
    space = mux2_search.space
    inputs, function = CELLS["cssal_mux2_1"]
    chosen = [list(node) for node in mux2_search.chosen]
    generator = random.Random(5)

    # every network with a path for each vector, and some complete candidates without
    samples = [chosen] + [list(network) for network in mux2_search.unequal]
    assert len(mux2_search.unequal) == 70
    found = search.candidates(space, 6, 4, search.Count(), search.SEARCH_BOUND)
    for number, network in enumerate(found):
        if number % 100 == 0:
            samples.append([space.nodes[member] for member in network])

    # the chosen network with one gate changed or two gates swapped, and random networks
    for _ in range(100):
        mutated = [list(node) for node in chosen]
        node = generator.choice(mutated)
        node[generator.randrange(len(node))] = generator.randrange(len(space.items))
        samples.append(mutated)
        swapped = [list(node) for node in chosen]
        first, second = generator.sample(range(len(swapped)), 2)
        one, two = generator.randrange(2), generator.randrange(2)
        swapped[first][one], swapped[second][two] = swapped[second][two], swapped[first][one]
        samples.append(swapped)
        samples.append([generator.sample(range(len(space.items)), generator.randint(1, 3))
                        for _ in range(generator.randint(1, 4))])

    criteria = set()
    for nodes in samples:
        if any(len(set(node)) != len(node) for node in nodes):
            continue
        network = search.canonical(nodes)
        verdict = networks.judge(space.devices(network), inputs, function)
        assert space.screen(network) == verdict.passed, space.text(network)
        criteria.add(tuple(sorted({miss.criterion for miss in verdict.misses})))
    assert {(), (1,), (1, 3), (1, 2, 3, 4), (3,), (2, 3)} <= criteria


def test_search_bound_leaves_search_undecided(capsys):
    with pytest.raises(search.SearchUndecided, match="bound of 500"):
        search.search("cssal_mux2_1", bound=500)
    assert search.main(["cssal_mux2_1", "--bound", "500"]) == 1
    assert "UNDECIDED" in capsys.readouterr().out


def test_search_without_result_fails():
    result = search.search("cssal_mux2_1", max_devices=6)
    assert result.chosen is None and result.networks == []
    assert search.search_report(result)[-1].startswith("FAIL")


# criteria

def test_missing_dummy_fails_rising_capacitance():
    verdict = networks.check(CASES / "network_and2_no_dummy.spice", "cssal_and2_1")
    assert not verdict.passed
    assert {miss.criterion for miss in verdict.misses} == {3}
    assert vectors(verdict, 3) == [(1, 0), (1, 1)]
    assert "A=1 B=0" in networks.report(verdict)[-3]


def test_extra_gate_fails_input_load():
    verdict = networks.check(CASES / "network_and2_extra_load.spice", "cssal_and2_1")
    assert {miss.criterion for miss in verdict.misses} == {4}
    assert "MMN15" in verdict.failed(4)[0].text and "A_N" in verdict.failed(4)[0].text


@pytest.mark.parametrize("name", ["network_buf_deep_true.spice", "network_buf_deep_complement.spice"])
def test_unequal_depth_fails_falling_path(name):
    verdict = networks.check(CASES / name, "cssal_buf_1")
    assert {miss.criterion for miss in verdict.misses} == {2}
    text = verdict.failed(2)[0].text
    assert "depth 1" in text and "depth 2" in text and "A=0" in text


def test_odd_last_vector_is_named():
    verdict = networks.check(CASES / "network_and2_odd_last.spice", "cssal_and2_1")
    assert {miss.criterion for miss in verdict.misses} == {3}
    assert vectors(verdict, 3) == [(1, 1)]
    assert "MMN15" in verdict.failed(3)[0].text


def test_odd_first_vector_is_named():
    devices = networks.read_network(CASES / "network_or2_odd_first.spice", "or2_case")
    assert networks.judge([device for device in devices if device.name != "MMN15"],
                          ("A", "B"), lambda a, b: a | b).passed

    verdict = networks.judge(devices, ("A", "B"), lambda a, b: a | b)
    assert {miss.criterion for miss in verdict.misses} == {3}
    assert vectors(verdict, 3) == [(0, 0)]
    assert "MMN15" in verdict.failed(3)[0].text


def test_short_and_missing_path_fail_function():
    inputs, function = CELLS["cssal_buf_1"]
    devices = networks.read_network(NETLISTS / "cssal_buf_1.spice", "cssal_buf_1")
    swapped = [networks.Device(device.name, device.drain, {"A": "A_N", "A_N": "A"}[device.gate], device.source,
                               device.model, device.width, device.length) for device in devices]
    verdict = networks.judge(swapped, inputs, function)
    assert vectors(verdict, 1) == [(0,), (0,), (1,), (1,)]

    bridged = devices + [networks.Device("MMN9", "NY", "EVAL", "NY_N", "sg13_lv_nmos", 0.5, 0.13)]
    verdict = networks.judge(bridged, inputs, function)
    assert vectors(verdict, 1) == [(0,), (1,)]


# unreadable input

@pytest.mark.parametrize("netlist, cell, reason", [
    (CASES / "network_garbled.spice", "cssal_buf_1", "cannot read device line"),
    (CASES / "network_bad_value.spice", "cssal_buf_1", "cannot read w=0.5q"),
    (CASES / "network_unknown_model.spice", "cssal_buf_1", "unknown device model nokit_nmos"),
    (NETLISTS / "cssal_buf_1.spice", "cssal_mux2_1", "no .subckt cssal_mux2_1"),
    (CASES / "absent.spice", "cssal_buf_1", "netlist not found"),
])
def test_unreadable_netlist_fails(netlist, cell, reason, capsys):
    with pytest.raises(networks.NetworkError, match=reason):
        networks.check(netlist, cell)
    assert networks.main([str(netlist), cell]) == 2
    assert reason in capsys.readouterr().err


def test_unknown_gate_net_fails():
    inputs, function = CELLS["cssal_buf_1"]
    devices = [networks.Device("MMN5", "NY", "N1", "X", "sg13_lv_nmos", 0.5, 0.13),
               networks.Device("MMN6", "NY_N", "A", "X", "sg13_lv_nmos", 0.5, 0.13)]
    with pytest.raises(networks.NetworkError, match="gate on N1"):
        networks.judge(devices, inputs, function)
