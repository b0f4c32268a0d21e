import re
import shutil
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))

import generate  # noqa: E402

CELLS = generate.row_cells()


def instances(text):
    return re.findall(r"^  (\w+) (r(\d+)_(\d+)_\w+) \((.*)\);$", text, re.M)


def test_every_row_holds_every_cell_once():
    found = instances(generate.netlist(CELLS))
    rows = {}
    for cell, _, row, slot, _ in found:
        rows.setdefault(int(row), []).append((int(slot), cell))
    assert sorted(rows) == list(range(len(CELLS)))
    for row, entries in rows.items():
        assert sorted(cell for _, cell in entries) == sorted(CELLS), row


def test_every_output_drives_and_every_input_is_driven():
    text = generate.netlist(CELLS)
    driven, used = Counter(), Counter()
    for cell, _, _, _, connections in instances(text):
        inputs, outputs = generate.pins(cell)
        for pin, net in re.findall(r"\.(\w+)\((\w+)\)", connections):
            if pin in outputs:
                driven[net] += 1
            elif pin in inputs:
                used[net] += 1
    ports = re.search(r"^  input (.*);$", text, re.M).group(1).split(", ")
    assert all(count == 1 for count in driven.values())
    assert set(used) <= set(driven) | set(ports)
    assert set(driven) - {"Y", "Y_N"} <= set(used)
    assert {"Y", "Y_N"} <= set(driven)


def test_a_new_cell_joins_the_block(tmp_path):
    folder = tmp_path / "netlist"
    shutil.copytree(ROOT / "netlist", folder)
    text = (folder / "cssal_buf_1.spice").read_text().replace("cssal_buf_1", "cssal_buf_2")
    (folder / "cssal_buf_2.spice").write_text(text)
    found = instances(generate.netlist(CELLS + ["cssal_buf_2"], folder))
    assert Counter(cell for cell, *_ in found)["cssal_buf_2"] == len(CELLS) + 1


def test_cell_without_pin_kinds_fails(tmp_path):
    text = (ROOT / "netlist" / "cssal_buf_1.spice").read_text()
    (tmp_path / "cssal_buf_1.spice").write_text(re.sub(r"^\*\.PININFO.*$", "", text, flags=re.M))
    with pytest.raises(generate.BlockError, match="PININFO"):
        generate.pins("cssal_buf_1", tmp_path)


def test_rail_without_complement_fails(tmp_path):
    text = (ROOT / "netlist" / "cssal_buf_1.spice").read_text().replace(" A_N", " AN").replace("A_N:I", "AN:I")
    (tmp_path / "cssal_buf_1.spice").write_text(text)
    with pytest.raises(generate.BlockError, match="complement"):
        generate.pins("cssal_buf_1", tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        generate.pins("cssal_buf_1", tmp_path)


def test_empty_library_fails():
    with pytest.raises(generate.BlockError):
        generate.netlist([])


def test_committed_netlist_is_the_generated_one():
    assert (ROOT / "block" / "obrail_block.v").read_text() == generate.netlist(CELLS)
