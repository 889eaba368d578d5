import subprocess
import sys

import pytest

from nuance import cells

FLOP = '''cell = "{name}"
kind = "{kind}"
{extra}
[ff]
clocked_on = "CLK"
next_state = "D"
'''


def describe(folder, name, kind="ff", extra=""):
    (folder / f"{name}.toml").write_text(FLOP.format(name=name, kind=kind, extra=extra))


def test_library_takes_the_descriptions_that_ask_for_it():
    assert cells.library() == ["sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfxtp_1"]
    assert cells.INVERTER not in cells.library()


def test_make_reads_the_same_list():
    printed = subprocess.run([sys.executable, "-m", "nuance.cells"], capture_output=True, text=True, check=True)
    assert printed.stdout.split() == cells.library()


def test_library_in_name_order(tmp_path):
    describe(tmp_path, "b_cell", extra="library = true")
    describe(tmp_path, "a_cell", extra="library = true")
    describe(tmp_path, "c_cell")
    assert cells.library(tmp_path) == ["a_cell", "b_cell"]


def test_no_library_cell_fails(tmp_path):
    describe(tmp_path, "a_cell")
    with pytest.raises(cells.CellError, match="no description sets library = true"):
        cells.library(tmp_path)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(cells.CellError, match="no cell description"):
        cells.load("sky130_fd_sc_hd__nokit_1", tmp_path)


def test_garbled_description_fails(tmp_path):
    (tmp_path / "a_cell.toml").write_text('cell = "a_cell"\nkind = \n')
    with pytest.raises(cells.CellError, match="a_cell.toml"):
        cells.load("a_cell", tmp_path)


def test_description_of_another_cell_fails(tmp_path):
    describe(tmp_path, "b_cell")
    (tmp_path / "a_cell.toml").write_text((tmp_path / "b_cell.toml").read_text())
    with pytest.raises(cells.CellError, match="describes b_cell, not a_cell"):
        cells.load("a_cell", tmp_path)


@pytest.mark.parametrize("kind, message", [
    ("flop", "kind 'flop' is none of"),
    ("latch", "a latch cell needs latch"),
    ("clock_gate", "a clock_gate cell needs statetable and clock_gating_integrated_cell"),
    ("reference", "a reference cell holds no ff"),
])
def test_kind_must_match_the_state_groups(tmp_path, kind, message):
    describe(tmp_path, "a_cell", kind=kind)
    with pytest.raises(cells.CellError, match=message):
        cells.load("a_cell", tmp_path)


def test_reference_cell_stays_out_of_the_library(tmp_path):
    (tmp_path / "a_cell.toml").write_text('cell = "a_cell"\nkind = "reference"\nlibrary = true\n')
    with pytest.raises(cells.CellError, match="not written to the library"):
        cells.load("a_cell", tmp_path)


def test_state_groups_follow_the_kind():
    flop = cells.load("sky130_fd_sc_hd__dfrtp_4")
    assert cells.state_groups(flop) == {"ff": flop["ff"]}
    assert cells.state_groups(cells.load(cells.INVERTER)) == {}
