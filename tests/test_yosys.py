import subprocess
import sys
from pathlib import Path

import pytest

from nuance import cli, liberty, synthesis

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs"
VIEW = "extracted"
CORNER = "ss_n40C_1v60"
DFF = "sky130_fd_sc_hd__dfxtp_1"
DFR = "sky130_fd_sc_hd__dfrtp_4"

# stat of counter_enable on the merged ss_n40C_1v60 library, as written by Yosys 0.69
STAT = """
5. Printing statistics.

=== counter_enable ===

        +----------Local Count, excluding submodules.
        | 
       11 wires
       20 wire bits
        3 public wires
        6 public wire bits
        3 ports
        6 port bits
       14 cells
        1   $_AND_
        4   $_MUX_
        1   $_NAND_
        1   $_NOT_
        1   $_XNOR_
        2   $_XOR_
        4   sky130_fd_sc_hd__dfxtp_1

"""


@pytest.fixture(scope="module")
def merged(tmp_path_factory):
    root = tmp_path_factory.mktemp("lib")
    liberty.merge(VIEW, CORNER, ROOT / "lib", liberty.merged_path(VIEW, CORNER, root))
    return root


def bad_library(root, text):
    path = liberty.merged_path(VIEW, CORNER, root)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def arguments(root):
    return ["map", "--view", VIEW, "--corner", CORNER, "--lib", str(root), "--designs", str(DESIGNS)]


def failure(root):
    with pytest.raises(SystemExit) as caught:
        cli.main(arguments(root))
    return str(caught.value.code)


def assert_one_line(message, path, words):
    assert len(message.splitlines()) == 1, message
    assert str(path) in message and words in message, message


@pytest.mark.parametrize("name, cell", [("counter_enable", DFF), ("counter_reset", DFR)])
def test_counter_maps_onto_its_flop(merged, name, cell):
    (design,) = [design for design in synthesis.designs(DESIGNS) if design.name == name]
    counts = synthesis.map_design(design, liberty.merged_path(VIEW, CORNER, merged),
                                  (DESIGNS / "map.ys").read_text())
    assert counts[cell] == 4
    assert not [other for other in counts if other.startswith("sky130") and other != cell]
    assert not [other for other in counts if synthesis.UNMAPPED.match(other)]


def test_map_command_passes(merged, capsys):
    cli.main(arguments(merged))
    assert capsys.readouterr().out.count("mapped ") == 2


def test_library_without_flops_fails(merged, tmp_path):
    text = liberty.merged_path(VIEW, CORNER, merged).read_text()
    path = bad_library(tmp_path, text[:text.index('  cell (')] + "}\n")
    assert_one_line(failure(tmp_path), path, "no flip-flop that dfflibmap can use for counter_enable")


# yosys skips a flop whose ff group it cannot read and says nothing. Without dfxtp_1, counter_enable
# falls back to dfrtp_4 with RESET_B tied high, which only the count catches. Without dfrtp_4,
# counter_reset has no flop left and dfflibmap stops.
@pytest.mark.parametrize("cell, old, new, words", [
    (DFF, 'next_state : "D";', 'next_state : "D &";', f"0 {DFF} where 4 are required"),
    (DFR, '      next_state : "D";\n', "", "no flip-flop that dfflibmap can use for counter_reset"),
], ids=["dfxtp_1-broken-next-state", "dfrtp_4-no-next-state"])
def test_garbled_ff_group_fails(merged, tmp_path, cell, old, new, words):
    text = liberty.merged_path(VIEW, CORNER, merged).read_text()
    start = text.index(f'  cell ("{cell}")')
    assert old in text[start:]
    path = bad_library(tmp_path, text[:start] + text[start:].replace(old, new, 1))
    assert_one_line(failure(tmp_path), path, words)


# once through the interpreter, to see the message reach stderr alone
def test_missing_library_fails(tmp_path):
    process = subprocess.run([sys.executable, "-m", "nuance", *arguments(tmp_path)], cwd=ROOT,
                             capture_output=True, text=True, timeout=600)
    assert process.returncode == 1
    assert_one_line(process.stderr, liberty.merged_path(VIEW, CORNER, tmp_path), "no such Liberty file")


def test_stat_parses():
    counts = synthesis.parse_stat(STAT, "counter_enable")
    assert counts[DFF] == 4 and sum(counts.values()) == 14


@pytest.mark.parametrize("old, new", [
    (f"        4   {DFF}\n", ""),
    (f"        4   {DFF}\n", f"        four   {DFF}\n"),
    ("       14 cells\n", ""),
    ("       14 cells\n", "       14 cels\n"),
    ("=== counter_enable ===", "=== counter ==="),
], ids=["flop-line-missing", "flop-count-garbled", "total-missing", "total-garbled", "section-missing"])
def test_broken_stat_fails(old, new):
    assert old in STAT
    with pytest.raises(synthesis.MapError):
        synthesis.parse_stat(STAT.replace(old, new), "counter_enable")


# a constructed line, because no library of this flow has made yosys warn
def test_warning_naming_the_library_is_found(tmp_path):
    library = liberty.merged_path(VIEW, CORNER, tmp_path)
    output = f"ABC: Warning: The network is combinational.\nWarning: cell skipped in {library}.\n"
    assert synthesis.library_warnings(output, library) == [f"Warning: cell skipped in {library}."]
    assert synthesis.library_warnings(output.replace(str(library), "other.lib"), library) == []


def test_unmapped_flop_fails():
    design = synthesis.Design("counter_enable", DESIGNS / "counter_enable.v", DFF, 4)
    with pytest.raises(synthesis.MapError, match="unmapped"):
        synthesis.check_counts({"$_DFFE_PP_": 4, "$_XOR_": 2}, design)
    with pytest.raises(synthesis.MapError, match="unmapped"):
        synthesis.check_counts({DFF: 4, "$adff": 1}, design)
