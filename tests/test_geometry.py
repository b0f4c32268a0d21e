from pathlib import Path

import klayout.db as db
import pytest

from obrail import geometry
from obrail.geometry import GeometryError, NetGeometry

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUFFER_GDS = ROOT / "build" / "gds" / "cssal_buf_1.gds"
BUFFER_NETLIST = ROOT / "netlist" / "cssal_buf_1.spice"

deck = geometry.deck()


def draw(path, name="probe"):
    """A small cell on the kit's layers, every shape given in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*deck.DRAWN[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(text, x, y):
        cell.shapes(layout.layer(*deck.LABELS["Metal1"])).insert(db.DText(text, x, y))

    # X: 2.0 x 0.5 on Metal1, two Via1 up to a 1.0 x 0.4 Metal2 run
    box("Metal1", 0.0, 0.0, 2.0, 0.5)
    box("Via1", 0.1, 0.1, 0.29, 0.29)
    box("Via1", 0.6, 0.1, 0.79, 0.29)
    box("Metal2", 0.0, 0.0, 1.0, 0.4)
    label("X", 1.5, 0.25)

    # X_N: 1.5 x 0.3 on Metal1, one Via1 up to 0.5 x 0.3 on Metal2
    box("Metal1", 0.0, 1.0, 1.5, 1.3)
    box("Via1", 0.1, 1.05, 0.29, 1.24)
    box("Metal2", 0.0, 1.0, 0.5, 1.3)
    label("X_N", 1.0, 1.15)

    # L: two overlapping boxes that merge into an L, 2.0 wide and 1.0 tall
    box("Metal1", 0.0, 2.0, 2.0, 2.3)
    box("Metal1", 0.0, 2.0, 0.3, 3.0)
    label("L", 1.0, 2.15)

    # one device: a 0.2 um gate across 2.0 x 0.5 of Activ, a contact to each side
    box("Activ", 3.0, 0.0, 5.0, 0.5)
    box("GatPoly", 3.9, -0.2, 4.1, 0.7)
    for x, net in ((3.15, "D"), (4.55, "S")):
        box("Cont", x + 0.07, 0.17, x + 0.23, 0.33)
        box("Metal1", x, 0.1, x + 0.3, 0.4)
        label(net, x + 0.15, 0.25)

    path = Path(path)
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return deck.measure(draw(tmp_path_factory.mktemp("drawn") / "probe.gds"), "probe")


@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    if not BUFFER_GDS.is_file():
        pytest.fail(f"{BUFFER_GDS} is missing: run make views first")
    return geometry.measure(BUFFER_GDS, BUFFER_NETLIST, "cssal_buf_1", tmp_path_factory.mktemp("buffer"))


def net(layers=None, cuts=None):
    return NetGeometry(layers=layers or {}, cuts=cuts or {})


def pair(first, second):
    return {"X": first, "X_N": second}


# deck against hand figures

def test_rectangles_by_hand(drawn):
    assert drawn["X"]["layers"]["Metal1"] == pytest.approx((1.0, 5.0), abs=1e-6)
    assert drawn["X_N"]["layers"]["Metal1"] == pytest.approx((0.45, 3.6), abs=1e-6)
    assert drawn["X"]["layers"]["Metal2"] == pytest.approx((0.4, 2.8), abs=1e-6)
    assert drawn["X_N"]["layers"]["Metal2"] == pytest.approx((0.15, 1.6), abs=1e-6)
    assert drawn["X"]["cuts"] == {"Via1": 2}
    assert drawn["X_N"]["cuts"] == {"Via1": 1}


def test_l_shape_counts_the_overlap_once(drawn):
    # 2.0 x 0.3 plus 0.3 x 0.7; the perimeter of an L is that of its 2.0 x 1.0 bounding box
    assert drawn["L"]["layers"] == {"Metal1": pytest.approx((0.81, 6.0), abs=1e-6)}


def test_diffusion_is_split_by_the_gate(drawn):
    for name in ("D", "S"):
        assert drawn[name]["layers"]["Activ"] == pytest.approx((0.45, 2.8), abs=1e-6)
        assert drawn[name]["cuts"] == {"Cont": 1}
    gate = [figures for figures in drawn.values() if "GatPoly" in figures["layers"]]
    assert len(gate) == 1
    assert gate[0]["layers"] == {"GatPoly": pytest.approx((0.18, 2.2), abs=1e-6)}


# limits

@pytest.mark.parametrize("larger_on_first", [True, False])
@pytest.mark.parametrize("layer_figure, larger, smaller, misses", [
    # 2% of the larger area: 0.02 um2 at 1.0; 2% of the smaller would fail 0.9802
    ("area", 1.0, 0.9802, False),
    ("area", 1.0, 0.9798, True),
    # the 0.005 um2 floor
    ("area", 0.1, 0.0951, False),
    ("area", 0.1, 0.0949, True),
    # 2% of the larger perimeter: 0.4 um at 20; 2% of the smaller would fail 19.604
    ("perimeter", 20.0, 19.604, False),
    ("perimeter", 20.0, 19.596, True),
    # the 0.2 um floor
    ("perimeter", 5.0, 4.81, False),
    ("perimeter", 5.0, 4.79, True),
])
def test_limits(layer_figure, larger, smaller, misses, larger_on_first):
    def figures(value):
        return {"Metal1": (value, 10.0)} if layer_figure == "area" else {"Metal1": (1.0, value)}

    first, second = (larger, smaller) if larger_on_first else (smaller, larger)
    found = geometry.compare(pair(net(figures(first)), net(figures(second))), [("X", "X_N")])
    assert [miss.figure for miss in found] == ([layer_figure] if misses else [])
    if misses:
        miss = found[0]
        assert (miss.pair, miss.layer, miss.first, miss.second) == (("X", "X_N"), "Metal1", first, second)
        expected = max(0.02 * larger, 0.005 if layer_figure == "area" else 0.2)
        assert miss.limit == pytest.approx(expected)
        assert geometry.layers_over_limit(found) == 1 and geometry.cuts_unequal(found) == 0


def test_area_and_perimeter_on_one_layer_count_once():
    found = geometry.compare(pair(net({"Metal2": (1.0, 10.0)}), net({"Metal2": (0.5, 5.0)})), [("X", "X_N")])
    assert [miss.figure for miss in found] == ["area", "perimeter"]
    assert geometry.layers_over_limit(found) == 1


def test_layer_on_one_net_only_is_held_against_zero():
    found = geometry.compare(pair(net({"Metal1": (1.0, 5.0), "Metal2": (0.01, 0.5)}), net({"Metal1": (1.0, 5.0)})),
                             [("X", "X_N")])
    assert [(miss.layer, miss.figure, miss.first, miss.second) for miss in found] == [
        ("Metal2", "area", 0.01, 0.0), ("Metal2", "perimeter", 0.5, 0.0)]


@pytest.mark.parametrize("first, second", [(4, 5), (5, 4), (2, 0), (0, 2)])
def test_unequal_cuts(first, second):
    cuts = [{"Cont": count} if count else {} for count in (first, second)]
    found = geometry.compare(pair(net(cuts=cuts[0]), net(cuts=cuts[1])), [("X", "X_N")])
    assert [(miss.layer, miss.figure, miss.first, miss.second, miss.limit) for miss in found] == [
        ("Cont", "count", first, second, 0)]
    assert geometry.cuts_unequal(found) == 1 and geometry.layers_over_limit(found) == 0


def test_equal_cuts_pass():
    found = geometry.compare(pair(net(cuts={"Cont": 4, "Via1": 2}), net(cuts={"Cont": 4, "Via1": 2})),
                             [("X", "X_N")])
    assert found == []


def test_missing_complement_is_a_miss():
    geometry_by_net = {"N1": net({"Activ": (0.1, 1.0)})}
    found = geometry.compare(geometry_by_net, [("N1", "N1_N")])
    assert [(miss.figure, miss.first, miss.second) for miss in found] == [("net", 1, None)]
    assert geometry.layers_over_limit(found) == 1
    assert "N1_N not in the layout geometry" in found[0].text
    assert any("MISS" in line and "N1_N" in line
               for line in geometry.report_lines(geometry_by_net, [("N1", "N1_N")], found))


def test_pairs_by_name_ignore_case_and_take_extra_pairs():
    names = ["y", "Y_N", "a_n", "A", "ny", "NY_n", "P", "N1", "N3", "X"]
    assert geometry.pairs(names) == [("A", "A_N"), ("NY", "NY_N"), ("Y", "Y_N")]
    assert geometry.pairs(names, extra=[("n1", "n3"), ("Y_N", "y")]) == [
        ("A", "A_N"), ("NY", "NY_N"), ("Y", "Y_N"), ("N1", "N3")]


def test_names_are_matched_without_regard_to_case():
    found = geometry.compare({"ny": net({"Activ": (0.2, 2.0)}), "NY_N": net({"Activ": (0.1, 2.0)})},
                             geometry.pairs(["ny", "NY_N"]))
    assert [(miss.pair, miss.figure) for miss in found] == [(("NY", "NY_N"), "area")]


# inputs that must fail

def test_missing_layout(tmp_path):
    with pytest.raises(GeometryError, match="layout not found"):
        geometry.measure(tmp_path / "none.gds", BUFFER_NETLIST, "cssal_buf_1", tmp_path)


def test_missing_netlist(tmp_path):
    with pytest.raises(GeometryError, match="netlist not found"):
        geometry.measure(BUFFER_GDS, tmp_path / "none.spice", "cssal_buf_1", tmp_path)


def test_garbled_layout_and_missing_cell(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(deck.DeckError, match="cannot read layout"):
        deck.measure(garbled, "probe")
    with pytest.raises(deck.DeckError, match="no cell nokit_cell"):
        deck.measure(draw(tmp_path / "probe.gds"), "nokit_cell")


def test_missing_and_garbled_lvs_database(tmp_path):
    layout = draw(tmp_path / "probe.gds")
    with pytest.raises(deck.DeckError, match="LVS database not found"):
        deck.measure(layout, "probe", tmp_path / "none.lvsdb")
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("not an LVS database\n")
    with pytest.raises(deck.DeckError, match="no cross-reference"):
        deck.measure(layout, "probe", garbled)


def test_lvs_mismatch_fails(tmp_path):
    with pytest.raises(GeometryError, match="does not match"):
        geometry.measure(BUFFER_GDS, CASES / "buf_swapped_gates.spice", "cssal_buf_1", tmp_path)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the kit's KLayout LVS matches ports by name, so it passes a .subckt "
                          "line with A and A_N exchanged and the deck measures the cell")
def test_lvs_port_order_swap_fails(tmp_path):
    try:
        geometry.measure(BUFFER_GDS, CASES / "buf_swapped_subckt.spice", "cssal_buf_1", tmp_path)
    except GeometryError:
        return
    raise AssertionError("the deck measured the cell against a netlist with A and A_N swapped in its port list")


# the real buffer

def test_buffer_pairs(buffer):
    pair_list = geometry.pairs(buffer)
    misses = geometry.compare(buffer, pair_list)
    print("\n" + "\n".join(geometry.report_lines(buffer, pair_list, misses)))
    assert pair_list == [("A", "A_N"), ("NY", "NY_N"), ("Y", "Y_N")]
    assert {"Y", "Y_N", "A", "A_N"} <= set(buffer)
    assert misses == []


def test_buffer_against_its_generator(buffer):
    # layout/cssal_buf_1.py contacts only the Y and Y_N ends of the network
    # strip, so NY and NY_N have none. Y and Y_N each have one contact in the
    # strip, one in each of MN7, the hold pair and the PMOS pair (layout/latch.py),
    # and one on the cross-coupled gate. A and A_N have one gate contact each.
    counts = {"NY": 0, "NY_N": 0, "Y": 5, "Y_N": 5, "A": 1, "A_N": 1}
    assert {name: buffer[name].cuts.get("Cont", 0) for name in counts} == counts

    # NY sits between the CX gate at 1.0 um and the A_N gate at 0.535 um from
    # the centre, with L = 0.13 um and W = 0.5 um: 0.335 x 0.5 of diffusion
    assert buffer["NY"].layers == {"Activ": pytest.approx((0.1675, 1.67), abs=1e-6)}
