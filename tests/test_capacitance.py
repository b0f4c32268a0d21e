import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from obrail import capacitance
from obrail.ngspice import pdk_root

from limits import row as locked_row

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLISTS = ROOT / "netlist"
EXTRACTED = ROOT / "build" / "extracted"
AND2 = NETLISTS / "cssal_and2_1.spice"
BUF = NETLISTS / "cssal_buf_1.spice"
ATTO = 1e-18


def and2(case):
    return capacitance.compare(CASES / f"capacitance_and2_{case}.spice", AND2, "cssal_and2_1")


def misses(result):
    return {(miss.set, miss.sum): miss for miss in result.misses}


# kit junction values

def test_junction_by_hand():
    kit = capacitance.junctions()

    # sg13g2_moslv_parm.lib, sg13g2_lv_nmos_psp, times 1.0 at mos_tt
    nmos = kit["sg13_lv_nmos"]
    assert nmos.bottom == pytest.approx(0.00097636)
    assert nmos.sti == pytest.approx(2.5279e-11)
    assert nmos.gate == pytest.approx(3e-11)
    assert nmos.width_offset == pytest.approx(-1e-8)

    # ad = 0.02 um2 and pd = 0.6 um at W = 0.5 um: WE = 0.5 + 0.02 = 0.52 um of
    # gate edge and 0.6 - 0.52 = 0.08 um of STI edge
    hand = 0.02 * 0.97636 + 0.08 * 0.025279 + 0.52 * 0.030
    assert hand == pytest.approx(37.1486e-3, rel=1e-4)
    assert nmos.capacitance(0.02e-12, 0.6e-6, 0.5e-6) == pytest.approx(hand * 1e-15, rel=1e-3)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(capacitance.CapacitanceError, match="not found"):
        capacitance.junctions(tmp_path / "nokit")


def test_set_total_by_hand():
    result = capacitance.compare(CASES / "capacitance_buf_balanced.spice", BUF, "cssal_buf_1")
    rising = result.sums["rising"][1]
    assert rising.nets == ("NY", "Y")

    # Y: MP2 (PMOS, W 0.3), MN1 and MN7 (W 0.3), MN3 (W 0.5); NY: MN3 and MN5 (W 0.5)
    pmos = 0.02 * 0.86306 + (0.6 - 0.27) * 0.031915 + 0.27 * 0.027474
    narrow = 0.02 * 0.97636 + (0.6 - 0.32) * 0.025279 + 0.32 * 0.030
    wide = 0.02 * 0.97636 + (0.6 - 0.52) * 0.025279 + 0.52 * 0.030
    junction = (pmos + 2 * narrow + 3 * wide) * 1e3
    wiring = 100 + 50 + 40 + 30 + 20 + 25 + 2 * 15.4 + 60
    assert rising.junction == pytest.approx(junction * ATTO, rel=1e-3)
    assert rising.total == pytest.approx((junction + wiring) * ATTO, rel=1e-3)
    assert rising.lines["VPC"] == pytest.approx((40 + pmos * 1e3) * ATTO, rel=1e-3)


# review cases

def test_balanced_case_passes():
    result = and2("balanced")
    assert result.passed, "\n".join(capacitance.report_lines(result))
    assert result.cap_mismatch_pct == pytest.approx(0, abs=1e-9)


def test_c2_active_input_coupling_is_caught():
    miss = misses(and2("c2"))[("rising", "A")]
    assert (miss.smallest, miss.smallest_value) == ((1, 0), pytest.approx(9.78 * ATTO))
    assert (miss.largest, miss.largest_value) == ((0, 0), pytest.approx(21.02 * ATTO))
    assert miss.spread > miss.limit


@pytest.mark.xfail(strict=True, reason=(
    "NY rises with Y at AB = 11, so NY to X (18.68 aF) loads the rising set in that vector only, a spread "
    "of 2.25% on this small case; the coupling passes only where a twin offsets it (see the next test)"))
def test_c2_ny_to_x_coupling_is_not_caught():
    assert and2("ny_x").passed


@pytest.mark.xfail(strict=True, reason=(
    "the deck sums what the rising and falling sets couple to each line, not what an input couples to VPC; "
    "on the extracted AND each aF from A to VPC costs 1.44 aJ of power-clock energy on the vectors with "
    "A high (energy bench at 1.25 MHz), so this case would move the NED by about 1%"))
def test_input_to_vpc_coupling_is_caught():
    assert not and2("input_vpc").passed


def test_ny_to_x_coupling_with_a_twin_passes():
    assert and2("ny_x_offset").passed


def test_c4_widened_drain_is_caught():
    miss = misses(and2("c4"))[("rising", "total")]
    assert miss.largest == (1, 1)
    assert miss.spread == pytest.approx(0.01 * 0.97636 * 1e-15, rel=1e-3)


def test_c6_lower_case_netlist_passes():
    assert and2("lower").passed


def test_c6_missing_net_fails():
    with pytest.raises(capacitance.CapacitanceError, match="N4"):
        and2("missing_net")


# limit, in both orders

def test_limit_is_the_locked_one():
    assert 100 * capacitance.LIMIT == locked_row("rails_and2_cap")["max"]


def spread(percent):
    return capacitance.Spread("rising", "total", (0,), 100.0 + percent, (1,), 100.0, 100.0)


@pytest.mark.parametrize("percents", [(0.9, 0.4, 0.2), (0.2, 0.4, 0.9)])
def test_cap_mismatch_is_the_largest_spread_first_or_last(percents):
    result = capacitance.Result("cssal_buf_1", ("A",), [(0,), (1,)], {}, [spread(value) for value in percents])
    assert result.cap_mismatch_pct == pytest.approx(0.9)


@pytest.mark.parametrize("rail, larger", [("Y_N", (0,)), ("Y", (1,))])
@pytest.mark.parametrize("offset, passes", [(-0.0001, True), (0.0001, False)])
def test_one_percent_limit(tmp_path, rail, larger, offset, passes):
    share = locked_row("rails_buf_cap")["max"] / 100 + offset
    balanced = CASES / "capacitance_buf_balanced.spice"
    total = capacitance.compare(balanced, BUF, "cssal_buf_1").sums["rising"][0].total

    # extra / (total + extra) = share
    extra = share * total / (1 - share)
    netlist = tmp_path / "buf.spice"
    netlist.write_text(balanced.read_text().replace(".ends", f"Cextra {rail} VSS {extra:.6e}\n.ends"))
    result = capacitance.compare(netlist, BUF, "cssal_buf_1")

    spread = next(item for item in result.spreads if (item.set, item.sum) == ("rising", "total"))
    assert spread.largest == larger
    assert spread.percent == pytest.approx(100 * share, rel=1e-4)
    assert spread.passed is passes
    assert result.passed is passes


# inputs that must fail

def test_garbled_capacitor_fails():
    with pytest.raises(capacitance.CapacitanceError, match="Cw3"):
        capacitance.compare(CASES / "capacitance_buf_garbled.spice", BUF, "cssal_buf_1")


def test_unknown_line_fails(tmp_path):
    netlist = tmp_path / "buf.spice"
    text = (CASES / "capacitance_buf_balanced.spice").read_text()
    netlist.write_text(text.replace(".ends", "R1 Y VSS 1k\n.ends"))
    with pytest.raises(capacitance.CapacitanceError, match="R1"):
        capacitance.compare(netlist, BUF, "cssal_buf_1")


def test_missing_netlist_fails():
    with pytest.raises(capacitance.CapacitanceError, match="not found"):
        capacitance.compare(CASES / "capacitance_missing.spice", BUF, "cssal_buf_1")


def test_command_fails_on_missing_netlist(capsys):
    assert capacitance.main(["cssal_buf_1", str(CASES / "capacitance_missing.spice"),
                             "--schematic", str(BUF)]) == 2


# Magic's Metal1 capacitance

def test_metal1_wire_by_hand(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    magic = pdk_root() / "ihp-sg13g2" / "libs.tech" / "magic"

    length, width = 10.0, 2.0
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("wire")
    metal1 = layout.layer(8, 0)
    cell.shapes(metal1).insert(db.DBox(0, 0, length, width))
    cell.shapes(metal1).insert(db.DText("WIRE", length / 2, width / 2))
    layout.write(str(tmp_path / "wire.gds"))

    script = tmp_path / "extract.tcl"
    script.write_text("gds read wire.gds\nload wire\nselect top cell\nextract style\nextract all\n"
                      "ext2spice cthresh 0\next2spice -o wire.spice\nquit -noprompt\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic / "ihp-sg13g2.magicrc"),
                          str(script)], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                         env={**os.environ, "PDK_ROOT": str(pdk_root())})
    assert 'The current style is "ngspice()"' in run.stdout, run.stdout + run.stderr
    lines = [line.split() for line in (tmp_path / "wire.spice").read_text().splitlines()
             if line.startswith("C")]
    assert len(lines) == 1 and {name.upper() for name in lines[0][1:3]} == {"WIRE", "SUB"}, lines

    # ihp-sg13g2-extract.tech, nominal variant: metal1 over field
    rules = (magic / "ihp-sg13g2-extract.tech").read_text()
    assert re.search(r"defaultareacap\s+allm1 metal1 35\.015\b", rules)
    assert re.search(r"defaultperimeter\s+allm1 metal1 39\.585\b", rules)
    hand = length * width * 35.015 + 2 * (length + width) * 39.585
    assert capacitance.networks.value(lines[0][3]) == pytest.approx(hand * ATTO, rel=0.01)


# drawn cells

def test_extracted_and2_balances_eval():
    result = capacitance.compare(EXTRACTED / "cssal_and2_1.spice", AND2, "cssal_and2_1")
    for set_name in ("rising", "falling"):
        spread = next(entry for entry in result.spreads if (entry.set, entry.sum) == (set_name, "EVAL"))
        assert spread.passed
        assert spread.spread < 0.05e-15
