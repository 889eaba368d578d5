import math

import pytest

from nuance import names, tables

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
# every corner of every cell differs, so a swapped axis or a transposed table shows
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 11.0],
          [7.0, 13.0, 29.0]]


def by_hand(i, j, x, y):
    """Bilinear value inside cell (i, j) at fractions x of the slew interval and y of the load interval."""
    return ((1 - x) * (1 - y) * VALUES[i][j] + x * (1 - y) * VALUES[i + 1][j]
            + (1 - x) * y * VALUES[i][j + 1] + x * y * VALUES[i + 1][j + 1])


def test_grid_points_return_the_entries():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert tables.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j])


def test_off_the_grid_in_both_axes():
    # 0.03 ns is 2/9 of the first slew interval, 0.004 pF a third of the first load interval
    value = tables.interpolate(SLEWS, LOADS, VALUES, 0.03, 0.004)
    assert value == pytest.approx(by_hand(0, 0, 2 / 9, 1 / 3))
    assert value == pytest.approx(1.0 + 2 / 9 * 2.0 + 1 / 3 * 1.0 + 2 / 27 * 1.0)
    assert value != pytest.approx(tables.interpolate(SLEWS, LOADS, [list(row) for row in zip(*VALUES)], 0.03, 0.004))


def test_last_interval_of_both_axes():
    slew, load = 0.1 + 0.75 * 0.9, 0.01 + 0.25 * 0.09
    assert tables.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(by_hand(1, 1, 0.75, 0.25))
    assert by_hand(1, 1, 0.75, 0.25) == pytest.approx(14.375)


def test_outside_the_axes_extrapolates_from_the_end_intervals():
    assert tables.interpolate(SLEWS, LOADS, VALUES, 1.9, 0.1) == pytest.approx(2 * 29.0 - 11.0)
    assert tables.interpolate(SLEWS, LOADS, VALUES, 0.01, 0.0) == pytest.approx(1.0 - 1 / 9)


@pytest.mark.parametrize("index_1, values", [
    ([0.01, 0.1], VALUES),
    ([0.01, 0.1, 0.1], VALUES),
    ([0.01, math.nan, 1.0], VALUES),
    (SLEWS, [[1.0, 2.0], [3.0, 5.0], [7.0, 13.0]]),
])
def test_garbled_table_fails(index_1, values):
    with pytest.raises(tables.TableError):
        tables.interpolate(index_1, LOADS, values, 0.05, 0.005)


def test_heldout_points_of_a_seven_by_seven_index():
    slews = [0.01 * 2.8 ** k for k in range(7)]
    loads = [0.0005 * 2.8 ** k for k in range(7)]
    points = tables.heldout_points(slews, loads)
    assert len(points) == 7 * 6 + 7 * 6 + 6 * 6 + 2
    along_loads = [point for point in points if point.axis == "index_2"]
    assert {point.slew for point in along_loads} == set(slews)
    first = along_loads[0]
    assert first.load == pytest.approx(math.sqrt(loads[0] * loads[1]))
    assert first.load not in loads and first.slew in slews
    along_slews = [point for point in points if point.axis == "index_1"]
    assert {point.load for point in along_slews} == set(loads)
    cells = [point for point in points if point.axis == "cell"]
    assert {point.interval for point in cells} == {(i, j) for i in range(6) for j in range(6)}
    inner = next(point for point in cells if point.interval == (4, 2))
    assert (inner.slew, inner.load) == (pytest.approx(math.sqrt(slews[4] * slews[5])),
                                        pytest.approx(math.sqrt(loads[2] * loads[3])))
    last_load = points[-2]
    assert last_load.load == pytest.approx(loads[5] + 0.75 * (loads[6] - loads[5]))
    assert (last_load.slew, last_load.interval) == (slews[3], 5)
    last_slew = points[-1]
    assert last_slew.slew == pytest.approx(slews[5] + 0.75 * (slews[6] - slews[5]))
    assert (last_slew.load, last_slew.axis) == (loads[3], "index_1")
    assert len({point.label for point in points}) == len(points)


def test_a_missed_cell_centre_splits_an_interval_of_each_axis():
    points = tables.heldout_points(SLEWS, LOADS)
    cell = next(point for point in points if point.axis == "cell" and point.interval == (1, 0))
    missed = tables.judge(points, {"cell_rise": VALUES}, SLEWS, LOADS, measured_at(points, (cell.label, 1.1)))
    assert tables.misses(missed[0]) == [("index_1", 1), ("index_2", 0)]
    # a model file stores the pair as a list
    stored = [dict(entry, interval=list(entry["interval"])) if entry["axis"] == "cell" else entry
              for entry in missed[0]]
    assert tables.misses(stored) == [("index_1", 1), ("index_2", 0)]


def measured_at(points, scale=None):
    """Measured values equal to the interpolated table, one point scaled."""
    measured = {}
    for point in points:
        value = tables.interpolate(SLEWS, LOADS, VALUES, point.slew, point.load)
        measured[point.label] = {"cell_rise": value}
    if scale:
        label, factor = scale
        measured[label]["cell_rise"] *= factor
    return measured


def test_judge_bound_just_inside_and_just_past():
    points = tables.heldout_points(SLEWS, LOADS)
    label = points[4].label
    inside = tables.judge(points, {"cell_rise": VALUES}, SLEWS, LOADS, measured_at(points, (label, 1 / 1.049)))
    past = tables.judge(points, {"cell_rise": VALUES}, SLEWS, LOADS, measured_at(points, (label, 1 / 1.051)))
    assert inside[1]["cell_rise"]["ratio"] < 1.0 and tables.misses(inside[0]) == []
    assert past[1]["cell_rise"]["ratio"] > 1.0 and past[1]["cell_rise"]["label"] == label
    assert tables.misses(past[0]) == [(points[4].axis, points[4].interval)]


@pytest.mark.parametrize("order", [(0, 5), (5, 0)])
def test_judge_picks_the_larger_error_in_either_order(order):
    points = tables.heldout_points(SLEWS, LOADS)
    small, large = points[order[0]].label, points[order[1]].label
    measured = measured_at(points, (small, 1.02))
    measured[large]["cell_rise"] *= 1.04
    _, worst = tables.judge(points, {"cell_rise": VALUES}, SLEWS, LOADS, measured)
    assert worst["cell_rise"]["label"] == large


@pytest.mark.parametrize("garble", ["missing point", "missing table", "nan", "negative"])
def test_judge_refuses_a_missing_or_garbled_measurement(garble):
    points = tables.heldout_points(SLEWS, LOADS)
    measured = measured_at(points)
    label = points[2].label
    if garble == "missing point":
        del measured[label]
    elif garble == "missing table":
        measured[label] = {"cell_fall": 1.0}
    else:
        measured[label]["cell_rise"] = math.nan if garble == "nan" else -1.0
    with pytest.raises(tables.TableError):
        tables.judge(points, {"cell_rise": VALUES}, SLEWS, LOADS, measured)


def test_two_picosecond_floor_on_small_values():
    small = [[0.01, 0.01, 0.01]] * 3
    points = tables.heldout_points(SLEWS, LOADS)
    measured = {point.label: {"cell_rise": 0.01} for point in points}
    measured[points[0].label]["cell_rise"] = 0.0119
    assert tables.misses(tables.judge(points, {"cell_rise": small}, SLEWS, LOADS, measured)[0]) == []
    measured[points[0].label]["cell_rise"] = 0.0121
    assert tables.misses(tables.judge(points, {"cell_rise": small}, SLEWS, LOADS, measured)[0]) != []


@pytest.mark.parametrize("line", ["index_1", "index_2"])
@pytest.mark.parametrize("own_edge", [True, False])
def test_a_missed_cell_centre_adds_nothing_more_beside_a_miss_on_its_own_edge_only(line, own_edge):
    points = tables.heldout_points(SLEWS, LOADS)
    cell = next(point for point in points if point.axis == "cell" and point.interval == (1, 0))
    # a line point in the cell's own interval of one axis: on a line that bounds the cell, or on one that does not
    interval = 1 if line == "index_1" else 0
    if line == "index_1":
        at = LOADS[1] if own_edge else LOADS[2]
        other = next(p for p in points if p.axis == line and p.interval == interval and p.load == at)
    else:
        at = SLEWS[2] if own_edge else SLEWS[0]
        other = next(p for p in points if p.axis == line and p.interval == interval and p.slew == at)
    measured = measured_at(points, (cell.label, 1.1))
    measured[other.label]["cell_rise"] *= 1.1
    entries, _ = tables.judge(points, {"cell_rise": VALUES}, SLEWS, LOADS, measured)
    expected = [(line, interval)] if own_edge else [("index_1", 1), ("index_2", 0)]
    assert tables.misses(entries) == expected


def test_refine_adds_the_midpoint_of_each_missed_interval():
    slews, loads, added = tables.refine(SLEWS, LOADS, [("index_2", 1), ("index_1", 0)])
    assert added == {"index_1": [pytest.approx(math.sqrt(0.001))], "index_2": [pytest.approx(math.sqrt(0.001))]}
    assert slews == [0.01, pytest.approx(0.0316228, rel=1e-5), 0.1, 1.0]
    assert loads == [0.001, 0.01, pytest.approx(0.0316228, rel=1e-5), 0.1]
    with pytest.raises(tables.TableError):
        tables.refine(SLEWS, LOADS, [("index_2", 2)])


FULL = {name: VALUES for name in names.TABLES}


@pytest.mark.parametrize("kept, held", [
    (names.TABLES, list(names.TABLES)),
    (("cell_fall", "fall_transition"), ["cell_fall", "fall_transition"]),
    (("rise_transition", "cell_rise"), ["cell_rise", "rise_transition"]),
])
def test_arc_tables_are_whole_pairs_in_table_order(kept, held):
    arc = {name: FULL[name] for name in kept}
    assert tables.arc_tables(arc) == held


@pytest.mark.parametrize("missing", names.TABLES)
def test_half_a_pair_fails(missing):
    arc = {name: values for name, values in FULL.items() if name != missing}
    with pytest.raises(tables.TableError, match=f"no {missing}"):
        tables.arc_tables(arc, "RESET_B to Q")


def test_arc_without_a_delay_table_fails():
    with pytest.raises(tables.TableError, match="no delay table"):
        tables.arc_tables({"cell_rise": None, "rise_transition": None, "index_1": SLEWS})


@pytest.mark.parametrize("values, expected", [
    ([0.41, 0.43], (0.43, 1)),
    ([0.43, 0.41], (0.43, 0)),
    ([0.43, 0.43], (0.43, 0)),
    ([1e-12], (1e-12, 0)),
])
def test_slower_picks_the_greater_value_and_the_first_of_equals(values, expected):
    assert tables.slower(values) == expected


@pytest.mark.parametrize("values", [[], [0.4, math.nan], [0.4, 0.0], [-0.4], [0.4, math.inf], [True, 0.4],
                                    ["0.4"]])
def test_slower_refuses_a_missing_or_garbled_value(values):
    with pytest.raises(tables.TableError):
        tables.slower(values, "RESET_B to Q cell_fall")


@pytest.mark.parametrize("order", [(0, 3), (3, 0)])
def test_judge_model_stores_each_value_and_picks_the_worst_in_either_order(order):
    points = tables.heldout_points(SLEWS, LOADS)
    entries, _ = tables.judge(points, {"cell_rise": VALUES}, SLEWS, LOADS, measured_at(points))
    played = {entry["label"]: {"cell_rise": entry["measured"]["cell_rise"]} for entry in entries}
    small, large = entries[order[0]]["label"], entries[order[1]]["label"]
    played[small]["cell_rise"] *= 1.03
    played[large]["cell_rise"] *= 1.06
    worst = tables.judge_model(entries, played)
    assert worst["cell_rise"]["label"] == large and worst["cell_rise"]["ratio"] == pytest.approx(1.2)
    assert entries[order[1]]["model"]["cell_rise"] == played[large]["cell_rise"]
    # the table holds there, the row model does not, and the point's interval is refined
    assert entries[order[1]]["axis"] != "cell"
    assert tables.misses(entries) == [(entries[order[1]]["axis"], entries[order[1]]["interval"])]


@pytest.mark.parametrize("garble", ["missing point", "missing table", "nan"])
def test_judge_model_refuses_a_missing_or_garbled_value(garble):
    points = tables.heldout_points(SLEWS, LOADS)
    entries, _ = tables.judge(points, {"cell_rise": VALUES}, SLEWS, LOADS, measured_at(points))
    played = {entry["label"]: {"cell_rise": entry["measured"]["cell_rise"]} for entry in entries}
    label = entries[2]["label"]
    if garble == "missing point":
        del played[label]
    elif garble == "missing table":
        played[label] = {"cell_fall": 1.0}
    else:
        played[label]["cell_rise"] = math.nan
    with pytest.raises(tables.TableError):
        tables.judge_model(entries, played)
