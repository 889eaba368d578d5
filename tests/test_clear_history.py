import copy
import json
import math
from pathlib import Path

import pytest

from nuance import benches, cells, corners, kit, model, spice, tables

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfrtp_4"
VIEW = "extracted"

# After the clear arc's own vectors (CLK low, D = 0, Q cleared), Q is written to 1 by one clock edge and held
# at 1 by the next, with D = 1, and RESET_B falls with CLK high; then the same with D falling after the edge
# that held Q. The arc's own CLK-high states reach CLK high by an edge that writes Q from 0 to 1.
HELD = [
    "RESET_B=1", "D=1", "CLK=1", "CLK=0", "CLK=1",
    "RESET_B=0 @Q=0",
    "RESET_B=1", "CLK=0", "CLK=1", "CLK=0", "CLK=1", "D=0",
    "RESET_B=0 @Q=0",
]

# the points of the clear's fall_transition where a Q-held state was found above the table written before the
# arc measured it; at the tt point, between index loads on an inner slew line, and at the last ss_n40C_1v60 point,
# the centre of a cell, the arc's slowest state without the Q-held ones was 5.3 and 7.4 ps off the tables of
# 6cc0d76, whose held-out points lay on the first, middle and last lines only
POINTS = [
    pytest.param("ss_n40C_1v60", 0.01, 0.00605174, id="ss_n40C-0.01-6.05fF"),
    pytest.param("ss_n40C_1v60", 0.0281727, 0.0005, id="ss_n40C-0.028-0.5fF"),
    pytest.param("ss_125C_1v60", 0.629961, 0.00182605, id="ss_125C-0.63-1.83fF"),
    pytest.param("ss_125C_1v60", 0.223607, 0.00182605, id="ss_125C-0.22-1.83fF"),
    pytest.param("tt_025C_1v80", 0.282311, 0.0297606, id="tt-0.28-29.8fF"),
    # the centre of the cell of RESET_B slews 2.30 to 2.98 ns and loads 6.05 to 21.05 fF, where no held-out point
    # lay; it held before the Q-held states moved the rows fitted there
    pytest.param("ss_n40C_1v60", 2.617133, 0.0112876, id="ss_n40C-2.62-11.3fF"),
]


def measured(corner_name, slew, load, folder):
    """fall_transition (ns) of every measured edge of the clear, its own vectors and then HELD, at one point."""
    cell = cells.load(CELL)
    arc = copy.deepcopy(next(arc for arc in cell["arc"] if arc["timing_type"] == "clear"))
    own = sum(1 for step in arc["vectors"] if "@" in step)
    arc["vectors"] += HELD
    corner = corners.get(corner_name)
    netlists = ROOT / "build" / "netlists" / VIEW / corner_name
    if not (netlists / f"{CELL}.sp").is_file():
        pytest.fail(f"{netlists} holds no netlist of {CELL}; run make netlists first")
    header = kit.read_header(kit.liberty_path(corner))
    sweep, line = benches.point_sweep(cell, arc, corner, header, netlists, [("p0", slew, load, {})], 1,
                                      f"clear_history_{corner_name}", benches.error_control("grid"))
    deck = sweep.decks[0]
    results, _, _ = spice.run_deck(deck, folder / "cache", folder / "runs", {})
    slews = [model._edge(results, deck.name, "p0", index, False, corner.vdd)[1]
             for index in range(len(line.measured))]
    return slews[:own], slews[own:]


def written(corner_name, slew, load):
    entry = json.loads(model.model_path(ROOT / "models", VIEW, corner_name, CELL).read_text())
    arc = next(arc for arc in entry["arcs"] if arc["timing_type"] == "clear")
    return tables.interpolate(arc["index_1"], arc["index_2"], arc["fall_transition"], slew, load)


@pytest.mark.parametrize("corner, slew, load", POINTS)
def test_clear_fall_transition_holds_after_either_clock_history(tmp_path, corner, slew, load):
    own, held = measured(corner, slew, load, tmp_path)
    assert len(own) == 6 and len(held) == 2
    assert all(math.isfinite(value) and value > 0 for value in own + held)
    table = written(corner, slew, load)
    slowest = max(own + held)
    assert abs(table - slowest) <= max(0.05 * slowest, 0.002), \
        f"table {table * 1e3:.1f} ps, slowest state {slowest * 1e3:.1f} ps (own {max(own) * 1e3:.1f} ps, " \
        f"Q held {max(held) * 1e3:.1f} ps)"
