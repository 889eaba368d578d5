import json
import math
from pathlib import Path

import pytest

from nuance import cells, checks, constraints, corners, effort, kit, liberty, spice, tables
from nuance.constraints import ConstraintError, Prediction

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "ss_n40C_1v60"
RELATED = [0.01, 2.5, 5.0]
CONSTRAINED = [0.01, 2.5, 5.0]
# corners all differ, and neither axis is linear
SETUP = [[0.30, 0.42, 0.61], [0.22, 0.35, 0.50], [0.18, 0.27, 0.44]]
HOLD = [[-0.05, -0.12, -0.20], [0.02, -0.06, -0.13], [0.01, -0.01, -0.08]]
PULSE = [0.40, 0.47, 0.71]


# held-out points

def test_heldout_points_of_a_three_by_three_index():
    points = constraints.heldout_points(RELATED, CONSTRAINED)
    middle_1, middle_2 = math.sqrt(0.01 * 2.5), math.sqrt(2.5 * 5.0)
    # two intervals of each index on two lines of the other, and the four corner cells
    assert len(points) == 12 and len({point.label for point in points}) == 12
    assert [(p.related, p.constrained, p.cell) for p in points[:4]] == [
        (middle_1, 0.01, (0, None)), (middle_2, 0.01, (1, None)), (middle_1, 5.0, (0, None)),
        (middle_2, 5.0, (1, None))]
    assert [(p.related, p.constrained, p.cell) for p in points[4:8]] == [
        (0.01, middle_1, (None, 0)), (0.01, middle_2, (None, 1)), (5.0, middle_1, (None, 0)),
        (5.0, middle_2, (None, 1))]
    assert [(p.related, p.constrained, p.cell) for p in points[8:]] == [
        (middle_1, middle_1, (0, 0)), (middle_1, middle_2, (0, 1)), (middle_2, middle_1, (1, 0)),
        (middle_2, middle_2, (1, 1))]


def test_heldout_points_of_a_pulse_width_and_a_refined_index():
    assert [(p.related, p.cell) for p in constraints.heldout_points([0.01, 0.5, 1.5])] == [
        (math.sqrt(0.005), (0,)), (math.sqrt(0.75), (1,))]
    points = constraints.heldout_points([0.01, 0.05, 0.5, 1.5], [0.01, 0.5, 1.5])
    # three intervals of index_1 on two lines, two of index_2 on two lines, and every cell
    assert len(points) == 6 + 4 + 6
    assert {p.cell for p in points if None not in p.cell} == {(i, j) for i in range(3) for j in range(2)}


def test_heldout_points_reach_every_inner_cell_of_a_four_by_four_index():
    index = [0.01, 0.1, 1.0, 5.0]
    points = constraints.heldout_points(index, index)
    cells = {p.cell: p for p in points if None not in p.cell}
    assert len(points) == 3 * 2 + 3 * 2 + 9 and set(cells) == {(i, j) for i in range(3) for j in range(3)}
    # the inner cell, which no edge line touches
    assert (cells[(1, 1)].related, cells[(1, 1)].constrained) == (pytest.approx(math.sqrt(0.1)),
                                                                  pytest.approx(math.sqrt(0.1)))
    # no line point lies on an inner line
    assert {p.constrained for p in points if p.cell[1] is None} == {0.01, 5.0}


@pytest.mark.parametrize("index_1, index_2", [([0.01], [0.01, 0.5]), ([0.5, 0.01], [0.01, 0.5]),
                                              ([0.01, 0.5], "garbled"), ([0.01, math.nan], [0.01, 0.5])])
def test_heldout_points_of_a_garbled_index_fail(index_1, index_2):
    with pytest.raises(ConstraintError):
        constraints.heldout_points(index_1, index_2)


# lookup as OpenSTA reads a table

def test_lookup_off_the_grid_in_both_axes_and_in_the_last_interval():
    # worked from the index: 2.0 lies 0.799 of the way from 0.01 to 2.5, 3.0 lies 0.2 of the way from 2.5 to 5
    x, y = (2.0 - 0.01) / 2.49, 0.2
    low = (1 - y) * SETUP[0][1] + y * SETUP[0][2]
    high = (1 - y) * SETUP[1][1] + y * SETUP[1][2]
    assert constraints.lookup(RELATED, CONSTRAINED, SETUP, 2.0, 3.0) == pytest.approx((1 - x) * low + x * high)
    # the last interval of both axes
    x, y = 0.6, 0.8
    low = (1 - y) * SETUP[1][1] + y * SETUP[1][2]
    high = (1 - y) * SETUP[2][1] + y * SETUP[2][2]
    assert constraints.lookup(RELATED, CONSTRAINED, SETUP, 4.0, 4.5) == pytest.approx((1 - x) * low + x * high)


def test_lookup_of_a_pulse_width_off_the_grid_in_the_last_interval_and_outside():
    assert constraints.lookup(RELATED, None, PULSE, 1.0) == pytest.approx(0.40 + (0.99 / 2.49) * 0.07)
    assert constraints.lookup(RELATED, None, PULSE, 4.0) == pytest.approx(0.47 + 0.6 * 0.24)
    assert constraints.lookup(RELATED, None, PULSE, 6.0) == pytest.approx(0.71 + 0.4 * 0.24)
    assert constraints.lookup(RELATED, None, PULSE, 2.5) == 0.47


@pytest.mark.parametrize("values", [[0.4, 0.5], [0.4, "x", 0.7], [0.4, math.inf, 0.7], [0.4, True, 0.7]])
def test_lookup_of_a_garbled_pulse_width_fails(values):
    with pytest.raises(ConstraintError):
        constraints.lookup(RELATED, None, values, 1.0)


# judging the held-out points

def searched_on_table(points, written, change=None):
    """The value every table gives at each held-out point, changed at one point."""
    searched = {p.label: {name: constraints.lookup(RELATED, CONSTRAINED, values, p.related, p.constrained)
                          for name, values in written.items()} for p in points}
    if change:
        label, name, value = change
        searched[label][name] = value(searched[label][name])
    return searched


def least_of(searched):
    """Failing ends 1e-9 ns below the searched values, a bracket that hardly moves the judged value."""
    return {label: {name: value - 1e-9 if isinstance(value, float) else value
                    for name, value in values.items()} if isinstance(values, dict) else values
            for label, values in searched.items()}


def test_judge_a_table_read_at_its_heldout_points_passes():
    points = constraints.heldout_points(RELATED, CONSTRAINED)
    written = {"rise_constraint": SETUP}
    searched = searched_on_table(points, written)
    entries, worst = constraints.judge_heldout(points, written, RELATED, CONSTRAINED, searched, least_of(searched))
    assert len(entries) == 12 and worst["rise_constraint"]["ratio"] < 1e-6
    assert constraints.missed_cells(entries) == []


@pytest.mark.parametrize("factor, misses", [(1.049, False), (1.051, True), (0.949, True)])
def test_judge_just_inside_and_just_past_five_percent(factor, misses):
    # the table at point 9 is 0.37 ns, far above the 2 ps floor; the search is the table over factor, so the
    # error is (factor - 1) of the searched value
    points = constraints.heldout_points(RELATED, CONSTRAINED)
    written = {"rise_constraint": SETUP}
    table = constraints.lookup(RELATED, CONSTRAINED, SETUP, points[9].related, points[9].constrained)
    searched = searched_on_table(points, written, (points[9].label, "rise_constraint", lambda v: v / factor))
    entries, worst = constraints.judge_heldout(points, written, RELATED, CONSTRAINED, searched, least_of(searched))
    assert worst["rise_constraint"]["label"] == points[9].label
    assert worst["rise_constraint"]["error_ns"] == pytest.approx(table - table / factor)
    assert (worst["rise_constraint"]["ratio"] > 1.0) is misses
    assert constraints.missed_cells(entries) == ([((0, 1), pytest.approx(worst["rise_constraint"]["ratio"]))]
                                                 if misses else [])


@pytest.mark.parametrize("offset_ps, misses", [(1.9, False), (2.1, True), (-2.1, True)])
def test_judge_two_picosecond_floor_near_zero(offset_ps, misses):
    # the hold table crosses zero at related 5, constrained 0.01 to 2.5; 5 % of the value there is under 0.5 ps
    points = constraints.heldout_points(RELATED, CONSTRAINED)
    point = next(p for p in points if p.cell == (None, 0) and p.related == 5.0)
    written = {"fall_constraint": HOLD}
    searched = searched_on_table(points, written, (point.label, "fall_constraint", lambda v: v + offset_ps * 1e-3))
    _, worst = constraints.judge_heldout(points, written, RELATED, CONSTRAINED, searched, least_of(searched))
    assert abs(worst["fall_constraint"]["searched"]) * 0.05 < 0.002
    assert worst["fall_constraint"]["bound_ns"] == 0.002
    assert (worst["fall_constraint"]["ratio"] > 1.0) is misses


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_judge_picks_the_larger_error_in_either_order(order):
    points = constraints.heldout_points(RELATED, CONSTRAINED)
    written = {"rise_constraint": SETUP}
    searched = searched_on_table(points, written)
    small, large = points[order[0]], points[order[1]]
    searched[small.label]["rise_constraint"] -= 0.003
    searched[large.label]["rise_constraint"] -= 0.030
    entries, worst = constraints.judge_heldout(points, written, RELATED, CONSTRAINED, searched, least_of(searched))
    assert worst["rise_constraint"]["label"] == large.label
    assert worst["rise_constraint"]["error_ns"] == pytest.approx(0.030)
    # both lie in interval 0 or 1 of index_1 on a column; each missed cell carries its own worst
    cells = dict(constraints.missed_cells(entries))
    assert cells[large.cell] > 1.0


@pytest.mark.parametrize("garble", ["missing", "none", "text", "nan", "bool", "table"])
def test_judge_refuses_a_missing_or_garbled_search(garble):
    points = constraints.heldout_points(RELATED, CONSTRAINED)
    written = {"rise_constraint": SETUP}
    searched = searched_on_table(points, written)
    label = points[3].label
    if garble == "missing":
        del searched[label]
    elif garble == "table":
        del searched[label]["rise_constraint"]
    else:
        searched[label]["rise_constraint"] = {"none": None, "text": "0.3", "nan": math.nan, "bool": True}[garble]
    with pytest.raises(ConstraintError):
        constraints.judge_heldout(points, written, RELATED, CONSTRAINED, searched, least_of(searched))


# the bound's edges and the span of the last bracket

@pytest.mark.parametrize("table_ns", [0.3, -0.3, 0.0005, -0.0264, 0.0])
def test_bound_edges_are_the_first_and_last_tick_inside_the_bound(table_ns):
    below, top = constraints.bound_edges(table_ns)

    def inside(tick):
        return abs(effort.residual(table_ns, tick / 1e4)) <= 1.0
    assert inside(below) and not inside(below - 1)
    assert inside(top) and not inside(top + 1)


def test_bound_edges_by_hand():
    # 0.3 ns: a searched value v holds while 0.3 - v <= 0.05 v and v - 0.3 <= 0.05 v, from 0.285714 to 0.315789 ns
    assert constraints.bound_edges(0.3) == (2858, 3157)
    # 0.5 ps: the 2 ps floor, from -1.5 to 2.5 ps
    assert constraints.bound_edges(0.0005) == (-15, 25)


@pytest.mark.parametrize("table_ns", [math.nan, None, True, "0.3"])
def test_bound_edges_of_a_garbled_value_fail(table_ns):
    with pytest.raises(ConstraintError):
        constraints.bound_edges(table_ns)


def test_a_point_is_judged_at_the_end_of_its_last_bracket_further_from_the_table():
    # the recovery point of the tt corner at CLK and RESET_B 1.3075 ns: the table reads -26.4 ps, the search
    # ended on the bracket (-29.1, -28.1] ps; its passing end lies 1.7 ps off, but the boundary may lie just
    # above -29.1 ps, 2.7 ps off
    value, ratio = constraints.judged_end(-0.0264, -0.0281, -0.0291)
    assert value == -0.0291 and ratio == pytest.approx(1.35)
    # the same with the bracket on the other side, where its passing end lies further off
    value, ratio = constraints.judged_end(-0.0264, -0.0245, -0.0255)
    assert value == -0.0245 and ratio == pytest.approx(0.95)


@pytest.mark.parametrize("low_ps, misses", [(-28.4, False), (-28.5, True)])
def test_judge_takes_the_failing_end_just_inside_and_just_past_the_floor(low_ps, misses):
    points = constraints.heldout_points(RELATED, CONSTRAINED)
    point = next(p for p in points if p.cell == (None, 0) and p.related == 5.0)
    written = {"fall_constraint": HOLD}
    searched = searched_on_table(points, written)
    table = searched[point.label]["fall_constraint"]
    low = least_of(searched)
    # the passing end 0.3 ps below the table, the failing end low_ps + 26.4 ps below it
    searched[point.label]["fall_constraint"] = table - 0.0003
    low[point.label]["fall_constraint"] = table + (low_ps + 26.4) * 1e-3
    entries, worst = constraints.judge_heldout(points, written, RELATED, CONSTRAINED, searched, low)
    assert worst["fall_constraint"]["label"] == point.label
    assert worst["fall_constraint"]["judged"] == low[point.label]["fall_constraint"]
    assert (worst["fall_constraint"]["ratio"] > 1.0) is misses
    assert (constraints.missed_cells(entries) != []) is misses


@pytest.mark.parametrize("garble", ["missing", "table", "nan", "equal"])
def test_judge_refuses_a_missing_or_garbled_failing_end(garble):
    points = constraints.heldout_points(RELATED, CONSTRAINED)
    written = {"rise_constraint": SETUP}
    searched = searched_on_table(points, written)
    low = least_of(searched)
    label = points[3].label
    if garble == "missing":
        del low[label]
    elif garble == "table":
        del low[label]["rise_constraint"]
    elif garble == "nan":
        low[label]["rise_constraint"] = math.nan
    else:
        low[label]["rise_constraint"] = searched[label]["rise_constraint"]
    with pytest.raises(ConstraintError):
        constraints.judge_heldout(points, written, RELATED, CONSTRAINED, searched, low)


def run_search(boundary, edges, centre=0, step=50):
    """A bisecting search in ticks of a point that passes from `boundary` up; the probes it made."""
    search = constraints.Search(centre, step, -20000, 20000, edges=edges)
    probes = []
    while not search.done:
        probes.append(search.offset())
        search.record(probes[-1] >= boundary)
    return search, probes


@pytest.mark.parametrize("boundary, edge, passes", [(-284, -285, False), (-285, -285, True), (-220, -221, False),
                                                    (-221, -221, True)])
def test_a_search_probes_a_bound_edge_inside_its_last_bracket(boundary, edge, passes):
    # the bracket narrows to 1 ps around the boundary; an edge 1 tick off the boundary lies inside it
    plain, plain_probes = run_search(boundary, None)
    assert plain.low < edge < plain.high
    searched, probes = run_search(boundary, (-285, -221))
    assert probes == plain_probes + [edge] and searched.edge_probe == edge
    assert (searched.high == edge) is passes and (searched.low == edge) is not passes
    assert searched.low < boundary <= searched.high


def test_a_search_whose_last_bracket_holds_no_edge_takes_no_more_probes():
    plain, plain_probes = run_search(-250, None)
    searched, probes = run_search(-250, (-285, -221))
    assert probes == plain_probes and searched.edge_probe is None


@pytest.mark.parametrize("edges", [(-249, -246), (-246, -249)])
def test_a_search_probes_the_lower_of_two_edges_inside_its_bracket_and_refuses_them_out_of_order(edges):
    plain, _ = run_search(-244, None)
    assert plain.low < -249 and -246 < plain.high
    if edges[0] > edges[1]:
        with pytest.raises(ConstraintError):
            constraints.Search(0, 50, -20000, 20000, edges=edges)
        return
    searched, _ = run_search(-244, edges)
    assert searched.edge_probe == -249


# refinement of the index

@pytest.mark.parametrize("ratio, added", [(3.0, [math.sqrt(0.01 * 2.5)]),
                                          (3.01, [(0.01 ** 3 * 2.5) ** 0.25, math.sqrt(0.01 * 2.5),
                                                  (0.01 * 2.5 ** 3) ** 0.25])])
def test_refine_splits_a_missed_interval_in_two_or_just_past_the_ratio_in_four(ratio, added):
    index_1, index_2, new = constraints.refine_index(RELATED, CONSTRAINED, [((0, None), ratio)])
    assert index_2 == CONSTRAINED and new[1] == []
    assert new[0] == pytest.approx(added)
    assert index_1 == pytest.approx(sorted(RELATED + added))
    # the kit's points stay
    assert set(RELATED) <= set(index_1)


def test_refine_splits_the_axis_of_the_miss_and_both_for_a_cell_centre():
    _, index_2, new = constraints.refine_index(RELATED, CONSTRAINED, [((None, 1), 2.0)])
    assert new == [[], [pytest.approx(math.sqrt(2.5 * 5.0))]] and len(index_2) == 4
    index_1, index_2, new = constraints.refine_index(RELATED, CONSTRAINED, [((1, 0), 2.0)])
    assert new == [[pytest.approx(math.sqrt(12.5))], [pytest.approx(math.sqrt(0.025))]]
    # the held-out point of that cell is now a point of the index
    point = next(p for p in constraints.heldout_points(RELATED, CONSTRAINED) if p.cell == (1, 0))
    assert any(math.isclose(point.related, x) for x in index_1)
    assert any(math.isclose(point.constrained, y) for y in index_2)


@pytest.mark.parametrize("line", ["constrained 0", "related 2", "constrained 2", "related 0"])
def test_a_missed_cell_centre_is_left_to_a_miss_on_its_own_edge(line):
    # the cell (1, 0) lies between related 2.5 and 5 and constrained 0.01 and 2.5; the first two lines bound it
    points = constraints.heldout_points(RELATED, CONSTRAINED)
    written = {"rise_constraint": SETUP}
    searched = searched_on_table(points, written)
    cell = next(p for p in points if p.cell == (1, 0))
    if line.startswith("constrained"):
        edge = next(p for p in points if p.cell == (1, None) and p.line == int(line[-1]))
    else:
        edge = next(p for p in points if p.cell == (None, 0) and p.line == int(line[-1]))
    searched[cell.label]["rise_constraint"] += 0.05
    searched[edge.label]["rise_constraint"] += 0.05
    entries, _ = constraints.judge_heldout(points, written, RELATED, CONSTRAINED, searched, least_of(searched))
    cells = [missed for missed, _ in constraints.missed_cells(entries)]
    bounding = line in ("constrained 0", "related 2")
    assert ((1, 0) in cells) is not bounding and edge.cell in cells


@pytest.mark.parametrize("missed", [[((2, None), 2.0)], [((0,), 2.0)], [((None, -1), 2.0)]])
def test_refine_refuses_a_cell_that_the_index_does_not_have(missed):
    with pytest.raises(ConstraintError):
        constraints.refine_index(RELATED, CONSTRAINED, missed)


def test_split_only_in_two_or_four():
    with pytest.raises(ConstraintError):
        constraints.split(0.01, 2.5, 3)


# decks of chosen points

def bench(points, known=None, timing_type="hold_rising", edges=None):
    corner = corners.get(CORNER)
    cell = cells.load(CELL)
    spec = next(spec for spec in constraints.load_specs(cell) if spec.timing_type == timing_type)
    header = kit.read_header(kit.liberty_path(corner))
    netlists = Path("build") / "netlists" / "extracted" / corner.name
    return constraints.constraint_bench(cell, spec, "rise_constraint", corner, header, netlists, [0.01, 0.158],
                                        [0.01, 0.158], 0.0005, f"constraint_heldout0_{timing_type}_test", 0,
                                        points=points, known=known, edges=edges)


def test_a_deck_of_chosen_points_takes_a_known_reference_and_probes_no_other():
    points = [(1, 1, Prediction("heldout", (), 300 * constraints.WEIGHT, constraints.FIRST_STEP)),
              (0, 1, Prediction("heldout", (), 320 * constraints.WEIGHT, constraints.FIRST_STEP))]
    made = bench(points, {("row", 1): (4321, "grid:c1_0")})
    assert [(entry.i, entry.j) for entry in made.plans] == [(1, 1), (0, 1)]
    # hold shares a reference along each row of CLK slew; row 1 is known, row 0 is probed here
    served = {entry.i: entry for entry in made.plans}
    assert not served[1].reference_here and served[0].reference_here
    assert made.known == {served[1].line: (4321, "grid:c1_0")} and made.partial
    assert f"let ref{served[1].line} = 4321" in made.deck.text
    assert made.deck.text.count("* point ") == 2


def test_a_setup_point_takes_a_known_reference_of_its_own_point_only():
    points = [(1, 1, Prediction("heldout", (), 300 * constraints.WEIGHT, constraints.FIRST_STEP)),
              (1, 0, Prediction("heldout", (), 320 * constraints.WEIGHT, constraints.FIRST_STEP))]
    made = bench(points, {("point", 1, 1): (4321, "grid:c1_1")}, "setup_rising")
    served = {entry.j: entry for entry in made.plans}
    assert not served[1].reference_here and served[0].reference_here
    assert made.known == {served[1].line: (4321, "grid:c1_1")}
    with pytest.raises(ConstraintError, match="a known reference serves no point"):
        bench(points, {("row", 1): (4321, "grid:c1_0")}, "setup_rising")


def test_a_heldout_deck_probes_a_bound_edge_inside_its_last_bracket_as_its_replay_does(tmp_path):
    netlists = Path("build") / "netlists" / "extracted" / CORNER
    if not (netlists / f"{CELL}.sp").is_file():
        pytest.fail(f"{netlists} holds no netlist of {CELL}; run make netlists first")
    vdd = corners.get(CORNER).vdd
    points = [(1, 1, Prediction("heldout", (), 300 * constraints.WEIGHT, constraints.FIRST_STEP))]
    plain = bench(points)
    _, facts = constraints.replay(plain, spice.run_deck(plain.deck, tmp_path / "cache", tmp_path / "plain", {})[0],
                                  vdd)
    low, high = (constraints.ticks(value) for value in facts[(1, 1)]["bracket_ns"])
    assert not facts[(1, 1)]["edge_probe"] and high - low <= constraints.RESOLUTION
    # a lower edge one tick above the failing end, and an upper one far away
    edged = bench(points, edges={(1, 1): (low + 1, low + 1000)})
    assert edged.deck.text.count(f"let x = {low + 1}") == 1
    with pytest.raises(ConstraintError, match="bound edges"):
        bench(points, edges={(0, 1): (low + 1, low + 1000)})
    values, found = constraints.replay(edged, spice.run_deck(edged.deck, tmp_path / "cache", tmp_path / "edged",
                                                              {})[0], vdd)
    fact = found[(1, 1)]
    assert fact["edge_probe"] and fact["probes"] == facts[(1, 1)]["probes"] + 1
    assert low + 1 in [constraints.ticks(end) for end in fact["bracket_ns"]]


@pytest.mark.parametrize("points, known", [
    ([(0, 0, Prediction("heldout", (), 0, 60)), (0, 0, Prediction("heldout", (), 0, 60))], None),
    ([(2, 0, Prediction("heldout", (), 0, 60))], None),
    ([(0, 0, Prediction("heldout", (), 0, 60))], {("row", 1): (4321, "grid:c1_0")})])
def test_a_deck_of_garbled_points_or_an_idle_reference_fails(points, known):
    with pytest.raises(ConstraintError):
        bench(points, known)


# the held-out check of the written library

def constraint_entry(change=None, left_out=None):
    points = constraints.heldout_points(RELATED, CONSTRAINED)
    written = {"rise_constraint": SETUP, "fall_constraint": HOLD}
    searched = searched_on_table(points, written, change)
    entries, worst = constraints.judge_heldout(points, written, RELATED, CONSTRAINED, searched, least_of(searched))
    entry = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "mode": "flop",
             "index_1": RELATED, "index_2": CONSTRAINED, **written,
             "heldout": {"points": entries, "worst": worst, "rounds": 0, "added": {"index_1": [], "index_2": []}}}
    if left_out:
        entry["left_out"] = left_out
    return entry


def write_model(tmp_path, entry, pending=""):
    model = {"cell": CELL, "view": "extracted", "corner": {"name": CORNER, "kit_table": CORNER}, "area": 20.0,
             "tau_ns": 0.036,
             "pins": [{"name": "CLK", "direction": "input", "clock": True, "capacitance": 0.0019},
                      {"name": "D", "direction": "input", "capacitance": 0.0017},
                      {"name": "Q", "direction": "output", "function": "IQ"}],
             "pg_pins": [{"name": "VGND", "pg_type": "primary_ground"}, {"name": "VPWR", "pg_type": "primary_power"}],
             "ff": {"variables": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D"},
             "arcs": [], "left_out": [], "constraints": [entry]}
    path = tmp_path / "models" / "extracted" / CORNER / f"{CELL}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(model))
    header = kit.read_header(kit.liberty_path(corners.get(CORNER)))
    liberty.write_fragment(path, header, liberty.fragment_path("extracted", CORNER, CELL, tmp_path / "lib"), "test")
    (tmp_path / "pending").write_text(pending or "# none\n")
    return path


def check(tmp_path):
    lines = []
    return checks.unseen(tmp_path / "models", tmp_path / "lib", tmp_path / "pending", out=lines.append), lines


def test_check_passes_tables_that_hold_between_points(tmp_path):
    write_model(tmp_path, constraint_entry())
    failures, lines = check(tmp_path)
    assert failures == [] and len([line for line in lines if line.startswith("pass")]) == 2


def test_check_fails_a_heldout_point_just_past_the_bound_and_names_it(tmp_path):
    label = constraints.heldout_points(RELATED, CONSTRAINED)[9].label
    write_model(tmp_path, constraint_entry((label, "rise_constraint", lambda v: v / 1.051)))
    failures, _ = check(tmp_path)
    assert len(failures) == 1
    assert all(part in failures[0] for part in ("CLK to D setup_rising rise_constraint", CORNER, label))


def test_check_reads_the_fragment_not_the_model(tmp_path):
    path = write_model(tmp_path, constraint_entry())
    model = json.loads(path.read_text())
    model["constraints"][0]["rise_constraint"][0][0] += 0.1
    path.write_text(json.dumps(model))
    # the fragment still holds the table that the held-out points were taken on, so the check passes it
    assert check(tmp_path)[0] == []
    fragment = liberty.fragment_path("extracted", CORNER, CELL, tmp_path / "lib")
    liberty.write_fragment(path, kit.read_header(kit.liberty_path(corners.get(CORNER))), fragment, "test")
    assert len(check(tmp_path)[0]) == 1


def test_a_left_out_table_is_not_written_and_must_be_listed(tmp_path):
    reason = "held-out points miss"
    key = checks.constraint_key(CELL, CORNER, {"related_pin": "CLK", "pin": "D", "timing_type": "setup_rising"},
                                "rise_constraint")
    label = constraints.heldout_points(RELATED, CONSTRAINED)[9].label
    entry = constraint_entry((label, "rise_constraint", lambda v: v * 1.2), {"rise_constraint": reason})
    write_model(tmp_path, entry)
    text = liberty.fragment_path("extracted", CORNER, CELL, tmp_path / "lib").read_text()
    assert "fall_constraint" in text and "rise_constraint" not in text
    failures, _ = check(tmp_path)
    assert failures == [f"{key} is left out but not in {tmp_path / 'pending'}"]
    write_model(tmp_path, entry, f"{key}  {reason}\n")
    assert check(tmp_path)[0] == []


@pytest.mark.parametrize("garble", ["no heldout", "a point short", "moved point", "garbled point", "left_out"])
def test_check_refuses_a_missing_or_garbled_heldout_set(tmp_path, garble):
    entry = constraint_entry()
    points = entry["heldout"]["points"]
    if garble == "no heldout":
        del entry["heldout"]
    elif garble == "a point short":
        points.pop()
    elif garble == "moved point":
        points[0]["related"] *= 1.01
    elif garble == "garbled point":
        points[0]["searched"] = 0.3
    path = write_model(tmp_path, entry)
    if garble == "left_out":
        model = json.loads(path.read_text())
        model["constraints"][0]["left_out"] = {"nokit_constraint": "x"}
        path.write_text(json.dumps(model))
    with pytest.raises(checks.CheckError):
        check(tmp_path)


def test_check_refuses_a_fragment_whose_index_differs(tmp_path):
    path = write_model(tmp_path, constraint_entry())
    model = json.loads(path.read_text())
    model["constraints"][0]["index_1"] = [0.01, 2.4, 5.0]
    path.write_text(json.dumps(model))
    with pytest.raises(checks.CheckError, match="index differs"):
        check(tmp_path)


# the first probe of a point of a refined index

def test_a_refined_point_starts_at_the_old_table_moved_by_the_misses_of_its_interval():
    from nuance import model
    middle = math.sqrt(0.01 * 2.5)
    table = model.ConstraintTable(None, "rise_constraint", found=[{}])
    found = table.found[0]
    for i, x in enumerate(RELATED):
        for j, y in enumerate(CONSTRAINED):
            found[model.point_key(x, y)] = (SETUP[i][j], {}, "grid")
    # the held-out points of related interval 0 on the first and last D line missed by +10 and +20 ps
    entries = []
    for y, miss in ((0.01, 0.010), (5.0, 0.020)):
        found[model.point_key(middle, y)] = (constraints.lookup(RELATED, CONSTRAINED, SETUP, middle, y) + miss, {},
                                             "heldout0")
        entries.append({"related": middle, "constrained": y})
    # worked from the index: at the interval's midpoint the parabola is 1, and D 2.5 ns lies 2.49 / 4.99 of the
    # way between the lines
    place = 2.49 / 4.99
    expected = constraints.lookup(RELATED, CONSTRAINED, SETUP, middle, 2.5) + 0.010 + place * 0.010
    guess, step = model.first_probe(table, 0, None, middle, 2.5, "refine", (RELATED, CONSTRAINED, entries))
    assert guess == constraints.ticks(expected) and step == constraints.FIRST_STEP
    # a quarter of the way into the interval (in log slew) the parabola gives 0.75 of the miss
    quarter = 0.01 * (2.5 / 0.01) ** 0.25
    expected = constraints.lookup(RELATED, CONSTRAINED, SETUP, quarter, 0.01) + 0.75 * 0.010
    guess, _ = model.first_probe(table, 0, None, quarter, 0.01, "refine", (RELATED, CONSTRAINED, entries))
    assert guess == constraints.ticks(expected)
