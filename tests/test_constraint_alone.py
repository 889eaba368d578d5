import json
from pathlib import Path

import pytest

from nuance import constraints, model, spice

ROOT = Path(__file__).resolve().parent.parent
CORNER = "ss_n40C_1v60"
VIEW = "extracted"
RESOLUTION_NS = constraints.RESOLUTION * constraints.TICK_NS

# A point searched alone has its own reference probe, placed for its own ramps, as every point of a setup or
# recovery table has. The recovery point's push-out curve is shallow there, so a 0.25 % change of reference
# would move its boundary by about 10 ps.
POINTS = [
    pytest.param("sky130_fd_sc_hd__dfxtp_1", "setup_rising", "rise_constraint", 1, 1, id="dfxtp_1-setup-c1_1"),
    pytest.param("sky130_fd_sc_hd__dfrtp_4", "recovery_rising", "rise_constraint", 2, 1, id="dfrtp_4-recovery-c2_1"),
]


def alone(cell, timing_type, table, i, j, folder):
    """The written value of one table point and the value that the same search finds with the point alone,
    started at the written value with a 1 ps outward step."""
    written = json.loads(model.model_path(ROOT / "models", VIEW, CORNER, cell).read_text())
    job = model.Job(VIEW, CORNER, cell, ROOT / "build" / "netlists" / VIEW / CORNER)
    if not (job.netlists / f"{cell}.sp").is_file():
        pytest.fail(f"{job.netlists} holds no netlist of {cell}; run make netlists first")
    job.first_decks()
    bench = next(bench for bench in job.benches if bench.spec.timing_type == timing_type and bench.table == table
                 and bench.state == 0)
    entry = next(entry for entry in written["constraints"] if entry["timing_type"] == timing_type)
    # i and j number the kit's index, which refinement keeps inside the written one
    row, column = entry["index_1"].index(bench.index_1[i]), entry["index_2"].index(bench.index_2[j])
    value = entry["search"][table]["states"][0]["values"][row][column]
    ticks = constraints.ticks(value)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(constraints, "predict", lambda *args: constraints.Prediction(
            "first", (), ticks * constraints.WEIGHT, constraints.RESOLUTION))
        point = constraints.constraint_bench(job.cell, bench.spec, table, job.corner, job.header, job.netlists,
                                             [bench.index_1[i]], [bench.index_2[j]], bench.load_pf,
                                             f"alone_{timing_type}_c{i}_{j}", 0)
        results, _, _ = spice.run_deck(point.deck, folder / "cache", folder / "runs", {})
        found, _ = constraints.replay(point, results, job.corner.vdd)
    return value, found[(0, 0)]


@pytest.mark.parametrize("cell, timing_type, table, i, j", POINTS)
def test_a_point_searched_alone_finds_its_written_value(tmp_path, cell, timing_type, table, i, j):
    written, found = alone(cell, timing_type, table, i, j, tmp_path)
    assert abs(found - written) <= RESOLUTION_NS + 1e-9, f"written {written} ns, alone {found} ns"


# A point searched alone in every data state of its table, against the written table read bilinearly there.
# The first is the lead case of the fault that the held-out points found: D falling with a 0.158 ns ramp after a
# 0.158 ns CLK edge, the geometric midpoint of the kit's first interval of both indices, which refinement has
# since made a point of the index. The second lies off every index point that any refinement adds. The
# recovery points are index points of dfrtp_4 that missed while a table took one reference for each CLK row.
HELDOUT = [
    pytest.param(CORNER, "sky130_fd_sc_hd__dfxtp_1", "hold_rising", "fall_constraint", 0.158114, 0.158114,
                 id="dfxtp_1-hold-fall-0.158"),
    pytest.param(CORNER, "sky130_fd_sc_hd__dfxtp_1", "setup_rising", "rise_constraint", 3.0, 0.3,
                 id="dfxtp_1-setup-rise-3.0-0.3"),
    # the table is left out: its held-out points miss after the last refinement round
    pytest.param(CORNER, "sky130_fd_sc_hd__dfrtp_4", "recovery_rising", "rise_constraint", 5.0, 5.0,
                 id="dfrtp_4-recovery-5.0-5.0", marks=pytest.mark.xfail(strict=True, reason=(
                     "nuance:constraint:sky130_fd_sc_hd__dfrtp_4/ss_n40C_1v60/CLK-RESET_B/recovery_rising/"
                     "rise_constraint"))),
    pytest.param("tt_025C_1v80", "sky130_fd_sc_hd__dfrtp_4", "recovery_rising", "rise_constraint", 0.01, 0.5,
                 id="dfrtp_4-recovery-tt-0.01-0.5"),
    pytest.param("tt_025C_1v80", "sky130_fd_sc_hd__dfrtp_4", "recovery_rising", "rise_constraint", 1.5, 1.5,
                 id="dfrtp_4-recovery-tt-1.5-1.5"),
    # cell centres and a point on an inner line of the recovery table of 6cc0d76, where it had no held-out point: the
    # geometric midpoints of CLK 0.188 to 0.5 ns, of RESET_B 0.658 to 0.866 ns and of 1.14 to 1.5 ns on both pins,
    # with RESET_B 1.14 ns, an index value
    pytest.param("tt_025C_1v80", "sky130_fd_sc_hd__dfrtp_4", "recovery_rising", "rise_constraint", 0.306619,
                 0.754902, id="dfrtp_4-recovery-tt-0.31-0.75"),
    pytest.param("tt_025C_1v80", "sky130_fd_sc_hd__dfrtp_4", "recovery_rising", "rise_constraint", 0.306619,
                 1.139754, id="dfrtp_4-recovery-tt-0.31-1.14"),
    pytest.param("tt_025C_1v80", "sky130_fd_sc_hd__dfrtp_4", "recovery_rising", "rise_constraint", 1.307528,
                 1.307528, id="dfrtp_4-recovery-tt-1.31-1.31"),
]


@pytest.mark.parametrize("corner, cell, timing_type, table, related, constrained", HELDOUT)
def test_a_heldout_point_searched_alone_lies_within_the_bound_of_the_table(tmp_path, corner, cell, timing_type,
                                                                           table, related, constrained):
    written = json.loads(model.model_path(ROOT / "models", VIEW, corner, cell).read_text())
    job = model.Job(VIEW, corner, cell, ROOT / "build" / "netlists" / VIEW / corner)
    if not (job.netlists / f"{cell}.sp").is_file():
        pytest.fail(f"{job.netlists} holds no netlist of {cell}; run make netlists first")
    job.first_decks()
    entry = next(entry for entry in written["constraints"] if entry["timing_type"] == timing_type)
    assert table not in entry.get("left_out", {}), f"{table} is left out: {entry['left_out'][table]}"
    value = constraints.lookup(entry["index_1"], entry["index_2"], entry[table], related, constrained)
    ticks = constraints.ticks(value)
    # searched as a held-out point of the table is: from the table's value, with a probe at the bound's edge
    # where the last bracket holds it
    start = [(0, 0, constraints.Prediction("heldout", (), ticks * constraints.WEIGHT, constraints.RESOLUTION))]
    edges = {(0, 0): constraints.bound_edges(value)}
    found = []
    lows = []
    for bench in [bench for bench in job.benches if bench.spec.timing_type == timing_type and bench.table == table]:
        point = constraints.constraint_bench(job.cell, bench.spec, table, job.corner, job.header, job.netlists,
                                             [related], [constrained], bench.load_pf,
                                             f"heldout_{timing_type}_{table}_s{bench.state}", bench.state,
                                             points=start, edges=edges)
        results, _, _ = spice.run_deck(point.deck, tmp_path / "cache", tmp_path / "runs", {})
        values, facts = constraints.replay(point, results, job.corner.vdd)
        found.append(values[(0, 0)])
        lows.append(facts[(0, 0)]["bracket_ns"][0])
    # the boundary lies above the failing end of the last bracket and at or below its passing end, so both ends
    # must lie inside the bound
    searched, low = max(found), max(lows)
    _, ratio = constraints.judged_end(value, searched, low)
    assert ratio <= 1.0, f"table {value:.5f} ns, searched alone on ({low:.5f}, {searched:.5f}] ns, " \
                         f"{ratio:.2f} of the bound"
