import copy
import json
import math
from pathlib import Path

import pytest

from nuance import benches, cells, constraints, corners, criteria, kit, names, spice
from nuance.constraints import ConstraintError, Prediction, Search, StartClass

CELL = "sky130_fd_sc_hd__dfxtp_1"
CASES = Path(__file__).parent / "cases"
CASE = CASES / "constraint_setup_rise_ss_n40C_1v60.json"
BISECTION = CASES / "constraint_setup_rise_ss_n40C_1v60_bisection.json"
REFERENCE = 5000
LIMIT = constraints.push_limit(REFERENCE)
WEIGHT = constraints.WEIGHT


def timed(delay, moved_from):
    """A flop whose CLK to Q at offset x is delay(x), rounded to whole ticks, and whose Q does not move below
    `moved_from`."""
    def outcome(x):
        if x < moved_from:
            return False, None
        value = round(delay(x))
        return value <= LIMIT, value
    return outcome


def push_out(metastable, point_10):
    """A flop that stores only past `metastable` (ticks), CLK to Q growing as 1/(x - metastable) toward it,
    with its 10 % push-out at `point_10`."""
    scale = 0.1 * REFERENCE * (point_10 - metastable)

    def outcome(x):
        if x <= metastable:
            return False, None
        delay = round(REFERENCE + scale / (x - metastable))
        return delay <= 1.1 * REFERENCE, delay

    return outcome


def exponential(moved_from):
    # d = d0 + exp(q - x/s) with s = 30 ps and the 10 % point at 200 ps
    return timed(lambda x: REFERENCE + 500 * math.exp((2000 - x) / 300), moved_from)


# a shoulder 80 ps high over a 1/x rise, falling through its inflection at 200 ps
SHOULDER = timed(lambda x: REFERENCE + 400 * (1 - math.tanh((x - 2000) / 150)) + 2e5 / (x - 800), 801)
CONCAVE = timed(lambda x: 6500 - 1000 * ((x - 1000) / 1000) ** 2, 1000)
FLAT = timed(lambda x: REFERENCE, 2000)


def step_at(boundary):
    def outcome(x):
        return x >= boundary, None
    return outcome


def run(search, outcome):
    offsets = []
    while not search.done:
        offsets.append(search.offset())
        search.record(*outcome(offsets[-1]))
    return offsets


def stepped(centre, step=constraints.ROUGH_STEP, floor=-200000, high_limit=200000):
    return Search(centre, step, floor, high_limit, model=True, reference=REFERENCE)


# step rule on stand-in curves

@pytest.mark.parametrize("outcome, centre, root, written, transients", [
    pytest.param(exponential(1000), 1800, 2000, 2005, 6, id="exponential"),
    pytest.param(push_out(1000, 1763), 1800, 1763, 1766, 6, id="hyperbola"),
    pytest.param(SHOULDER, 2300, 2024, 2031, 6, id="shoulder"),
    pytest.param(exponential(1800), 2100, 2000, 2005, 7, id="no-q-edge-20ps-below"),
    pytest.param(exponential(1000), 12000, 2000, 2006, 10, id="1ns-high"),
    pytest.param(exponential(1000), -8000, 2000, 2004, 12, id="1ns-low"),
    pytest.param(CONCAVE, 1800, 2000, 2004, 5, id="concave"),
    pytest.param(FLAT, 2300, 2000, 2000, 8, id="flat"),
])
def test_step_rule_on_a_stand_in_curve(outcome, centre, root, written, transients):
    assert outcome(root)[0] and not outcome(root - 1)[0]
    search = stepped(centre)
    offsets = run(search, outcome)
    assert search.result == written and root <= written <= root + constraints.RESOLUTION
    assert len(offsets) == transients


def test_a_concave_curve_falls_back_to_the_secant():
    offsets = run(stepped(1800), CONCAVE)
    assert offsets[:3] == [1800, 2200, 1985]
    probes = [(x, CONCAVE(x)[1]) for x in (1800, 1985, 2200)]
    assert constraints.exponential_root(probes, LIMIT) is None
    root = constraints.secant_root(probes[1:], LIMIT)
    assert offsets[3] == math.floor(root + constraints.AIM + 0.5) == 2004


def test_equal_delays_on_one_side_fall_back_to_halving():
    search = stepped(2300)
    offsets = run(search, FLAT)
    # 2300 and 2100 pass with the same delay and 1900 has no Q edge, so no secant can be taken
    assert offsets[:4] == [2300, 1900, 2100, (1900 + 2100) // 2]
    assert search.model_steps == 0


def test_a_root_more_than_the_bracket_width_outside_it_is_not_believed():
    search = stepped(1300, step=100)
    for x, passed, delay in [(1300, True, 5000), (1200, True, 5197), (1000, False, None), (1100, True, 5297)]:
        assert search.offset() == x
        search.record(passed, delay)
    # the passing delays bend down, so the fit fails, and the secant through 1100 and 1200 puts the root
    # 103 ticks below a bracket 100 wide
    assert constraints.exponential_root([(1100, 5297), (1200, 5197), (1300, 5000)], LIMIT) is None
    assert constraints.secant_root([(1100, 5297), (1200, 5197)], LIMIT) == 897
    assert search.offset() == (1000 + 1100) // 2


def test_no_delay_anywhere_bisects_to_the_boundary():
    search = stepped(0)
    offsets = run(search, step_at(-7321))
    assert offsets[5:7] == [-12400, (-12400 - 6000) // 2]
    assert search.model_steps == 0 and -7321 <= search.result <= -7321 + constraints.RESOLUTION


@pytest.mark.parametrize("probes, picked", [
    pytest.param([(150, 3), (190, 2), (320, 1), (360, 0)], [(150, 3), (190, 2), (320, 1)], id="low-side-nearer"),
    pytest.param([(140, 3), (180, 2), (310, 1), (350, 0)], [(180, 2), (310, 1), (350, 0)], id="high-side-nearer"),
    pytest.param([(150, 3), (190, 2), (310, 1), (350, 0)], [(190, 2), (310, 1), (350, 0)], id="tie"),
])
def test_nearest_three_probes_to_the_bracket(probes, picked):
    assert constraints.nearest(probes, 200, 300) == picked
    assert constraints.nearest(list(reversed(probes)), 200, 300) == picked


def exact(x):
    return 4000 + math.exp(8 - x / 300)


def test_exponential_root_of_an_exact_exponential():
    root = constraints.exponential_root([(x, exact(x)) for x in (0, 150, 450)], 5000)
    assert abs(root - 300 * (8 - math.log(1000))) < 0.01


@pytest.mark.parametrize("probes, limit", [
    pytest.param([(0, 5000), (150, 5000), (450, 4000)], 4500, id="level-start"),
    pytest.param([(0, 4000), (150, 4500), (450, 5000)], 4500, id="rising"),
    pytest.param([(0, 6000), (150, 5900), (450, 5000)], 5500, id="concave"),
    pytest.param([(x, exact(x)) for x in (0, 150, 450)], 3999, id="limit-below-the-floor"),
    # exp(a*t) - 1 at the low end of the search for 1/s keeps about five digits, which can put a
    # straight line on the convex side
    pytest.param([(1800, 5900), (2005, 5490), (2200, 5100)], 5500, id="straight"),
])
def test_exponential_root_refuses_a_curve_it_cannot_fit(probes, limit):
    assert constraints.exponential_root(probes, limit) is None


@pytest.mark.parametrize("passed", [False, True])
def test_no_change_of_outcome_fails_after_twelve_outward_steps(passed):
    search = Search(0, 400, -10 ** 7, 10 ** 7)
    offsets = run(search, lambda x: (passed, None))
    assert search.failure == "nobracket" and search.outward == constraints.OUTWARD == 12
    assert offsets[-1] == (-1 if passed else 1) * 400 * (2 ** 12 - 1) and len(offsets) == 13
    with pytest.raises(ConstraintError, match="no result"):
        search.result


def test_a_pulse_search_stays_on_its_floor():
    search = Search(1000, 400, constraints.PULSE_FLOOR, 60000)
    offsets = run(search, step_at(3))
    assert offsets == [1000, 600, constraints.PULSE_FLOOR] and search.failure == "limit"


def test_pulse_and_removal_bisect():
    assert not criteria.MODES["pulse"].stepped and not criteria.MODES["removal"].stepped
    assert criteria.MODES["flop"].stepped and criteria.MODES["latch"].stepped
    search = Search(10100, 400, 200, 60000)
    offsets = run(search, step_at(4918))
    assert offsets[:6] == [10100, 9700, 8900, 7300, 4100, 5700]
    assert 4918 <= search.result <= 4928


def test_empty_limits_no_step_and_a_model_search_without_reference_are_refused():
    with pytest.raises(ConstraintError, match="empty"):
        stepped(10, floor=10, high_limit=10)
    with pytest.raises(ConstraintError, match="not a step"):
        stepped(10, step=0)
    with pytest.raises(ConstraintError, match="reference"):
        Search(0, 400, -100, 100, model=True)


def test_recording_past_the_end_fails():
    search = stepped(0)
    run(search, step_at(50))
    with pytest.raises(ConstraintError, match="after the search ended"):
        search.record(True, REFERENCE)


# stop limit

def test_probe_stop_follows_the_edges():
    # a setup offset of 1 ns with 16.7 ps ramps: the second edge's 50 % point plus the 2 ns window
    assert constraints.probe_stop(10000, 167, 167, 25000) == 25000 + 84 + 10000 + 20000
    # slow ramps: the second ramp's end plus the settle
    assert constraints.probe_stop(10000, 83333, 83333, 25000) == 25000 + 41667 + 10000 + 83333 / 2 + 3000
    # a reference after the related edge leaves its far edge out
    assert constraints.probe_stop(90000, 167, 167, 25000, far_edge=False) == 25000 + 84 + 20000


@pytest.mark.parametrize("start, fits", [(179916 - 100, True), (179916 + 10, False)])
def test_no_offset_over_the_twenty_nanosecond_limit(start, fits):
    # the least stop of 167-tick ramps is the start, the half ramp and the 2 ns window
    if not fits:
        with pytest.raises(ConstraintError, match="no offset fits"):
            constraints.offset_limits(167, 167, start, False, "t")
        return
    low, high = constraints.offset_limits(167, 167, start, False, "t")
    assert constraints.probe_stop(high, 167, 167, start) <= 200000 < constraints.probe_stop(high + 1, 167, 167, start)
    assert constraints.probe_stop(low, 167, 167, start) <= 200000 < constraints.probe_stop(low - 1, 167, 167, start)


@pytest.mark.parametrize("start, fits", [(79333, True), (79344, False)])
def test_a_reference_probe_that_would_need_25_001_ns_fails(start, fits):
    # the reference of a 5 ns row is 8.43 ns out and ends 17.07 ns after the prefix
    spec = next(spec for spec in constraints.load_specs(cells.load(CELL)) if spec.timing_type == "setup_rising")
    if fits:
        constraints.plan(spec, [5.0], [5.0], 1 / 0.6, start, 5e-11, "t")
        return
    with pytest.raises(ConstraintError, match="reference probe needs a 25.001 ns transient"):
        constraints.plan(spec, [5.0], [5.0], 1 / 0.6, start, 5e-11, "t")


@pytest.mark.parametrize("name, stop, fails", [("3", 20.001e-9, True), ("r", 20.001e-9, False),
                                               ("r", 25.001e-9, True)])
def test_replay_refuses_a_probe_over_its_limit(name, stop, fails):
    results = altered(lambda results: results["c0_0"].update({f"e{name}": stop}))
    bench = bench_for("setup_rising", "rise_constraint")
    if not fails:
        constraints.replay(bench, results, 1.6)
        return
    with pytest.raises(ConstraintError, match=f"probe {name} needs a {stop * 1e9:.3f} ns transient"):
        constraints.replay(bench, results, 1.6)


def test_outward_steps_at_the_offset_limit():
    bench = bench_for("setup_rising", "rise_constraint")
    entry = bench.plans[-1]
    high = entry.high_limit
    stops = [constraints.probe_stop(x, entry.ramp_1, entry.ramp_2, bench.start) * constraints.TICK_NS
             for x in (high, high + 1)]
    assert stops[0] <= constraints.STOP_LIMIT_NS < stops[1]
    search = stepped(high - 401, floor=entry.floor, high_limit=high)
    offsets = run(search, lambda x: (False, None))
    # 40 ps up lands a tick inside the limit, the next 80 ps are cut to it and the step after would repeat it
    assert offsets == [high - 401, high - 1, high]
    assert search.failure == "limit" and search.outward == 2


def test_low_pulse_near_the_stop_limit():
    # ss_n40C_1v60 writes a 4.81 ns low pulse at a 5 ns slew, over the 4 ns bench clock period
    bench = bench_for("min_pulse_width", "fall_constraint", (0.01, 2.5, 5.0), state=1)
    last = bench.plans[-1]
    assert (last.i, last.j) == (2, 0) and last.prediction.kind == "line"
    centre, step = constraints.first_start(last, {"c0_0": 4918, "c1_0": 28300})
    stops = []

    def stored_from(boundary):
        def outcome(x):
            stops.append(constraints.probe_stop(x, last.ramp_1, last.ramp_2, bench.start))
            return x >= boundary, None
        return outcome

    search = Search(centre, step, last.floor, last.high_limit)
    run(search, stored_from(48066))
    assert 48066 <= search.result <= 48076
    assert max(stops) * constraints.TICK_NS <= constraints.STOP_LIMIT_NS

    # a boundary past the last offset that fits fails there, without a probe over the limit
    stops.clear()
    search = Search(centre, step, last.floor, last.high_limit)
    run(search, stored_from(70000))
    assert search.failure == "limit" and last.high_limit < 70000
    assert max(stops) * constraints.TICK_NS <= constraints.STOP_LIMIT_NS
    assert f"if c > {last.high_limit}" in bench.deck.text


# plan

def test_walk_steps_to_a_neighbour():
    order = constraints.walk(3, 3)
    assert sorted(order) == [(i, j) for i in range(3) for j in range(3)]
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(order, order[1:]))


RAMPS = {(i, j): ((0.02, 3.0, 8.0)[i], (0.02, 4.0, 6.0)[j]) for i in range(3) for j in range(3)}


def test_predictions_without_a_start_class():
    order = constraints.walk(3, 3)
    made = [constraints.predict(order, number, RAMPS) for number in range(9)]
    assert [prediction.kind for prediction in made] == ["first", "axis", "line", "axis", "pair", "pair", "line",
                                                        "pair", "pair"]
    assert made[0] == Prediction("first", (), 0, constraints.ROUGH_STEP)
    assert made[1] == Prediction("axis", ((WEIGHT, (0, 0)),), 0, constraints.ROUGH_STEP)
    assert made[2] == Prediction("line", ((2 * WEIGHT, (0, 1)), (-WEIGHT, (0, 0))), 0, constraints.ROUGH_STEP)
    assert made[4] == Prediction("pair", ((WEIGHT, (1, 2)), (WEIGHT, (0, 1)), (-WEIGHT, (0, 2))), 0,
                                 constraints.FIRST_STEP)
    assert made[7].terms == ((WEIGHT, (2, 0)), (WEIGHT, (1, 1)), (-WEIGHT, (1, 0)))
    # a pulse width starts at 1.01 ns
    assert constraints.predict([(0, 0)], 0, RAMPS, pulse=True).constant == 10100 * WEIGHT
    # every pair and line of a table that is a plane is exact
    plane = {constraints.point_name(i, j): 300 * i - 70 * j + 11 for i in range(3) for j in range(3)}
    for point, prediction in zip(order, made):
        if prediction.kind in ("pair", "line"):
            assert constraints.predicted(prediction, plane) == plane[constraints.point_name(*point)]


def test_predictions_with_a_start_class():
    start = StartClass((0.1, 0.2, -0.05), 0.5)
    order = constraints.walk(3, 3)
    first, axis, line, across, pair = (constraints.predict(order, number, RAMPS, start) for number in range(5))
    # 0.1 + 0.2 * 0.02 - 0.05 * 0.02 = 0.103 ns
    assert first == Prediction("first", (), 1030 * WEIGHT, constraints.ROUGH_STEP)
    assert constraints.predicted(first, {}) == 1030
    # -0.05 * (4.0 - 0.02) = -0.199 ns along the D ramp
    assert axis == Prediction("axis", ((WEIGHT, (0, 0)),), -1990 * WEIGHT, constraints.ROUGH_STEP)
    # half of the last slope over 2 ns of ramp after 3.98 ns: 0.25126 of the last step, 16466 / 65536
    assert line == Prediction("line", ((WEIGHT + 16466, (0, 1)), (-16466, (0, 0))), 0, constraints.ROUGH_STEP)
    assert constraints.predicted(line, {"c0_0": 1030, "c0_1": -960}) == -1460
    # 0.2 * (3.0 - 0.02) = 0.596 ns along the CLK ramp
    assert across == Prediction("axis", ((WEIGHT, (0, 2)),), 5960 * WEIGHT, constraints.ROUGH_STEP)
    assert pair.kind == "pair" and pair.constant == 0


@pytest.mark.parametrize("value, rounded", [(7, 8), (-8, -7)])
def test_a_prediction_half_a_tick_off_rounds_up(value, rounded):
    half = Prediction("axis", ((WEIGHT, (0, 0)),), WEIGHT // 2, constraints.ROUGH_STEP)
    assert constraints.predicted(half, {"c0_0": value}) == rounded
    text = bench_for("setup_rising", "rise_constraint").deck.text
    assert f"let c = floor((0 + {WEIGHT}*v1_2 + {WEIGHT}*v0_1 - {WEIGHT}*v0_2)/{WEIGHT} + 0.5)" in text


@pytest.mark.parametrize("text, message", [
    pytest.param(None, "No such file", id="missing"),
    pytest.param("[[class]\n", "start.toml: Expected ']]'", id="garbled"),
    pytest.param('[[class]]\ntiming_type = "setup_rising"\npin = "D"\ntable = "rise_constraint"\ncurvature = 0.5\n',
                 "class 0: needs timing_type, pin, table, a plane", id="no-plane"),
])
def test_unreadable_start_classes_fail(tmp_path, text, message):
    path = tmp_path / "start.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ConstraintError, match=message):
        constraints.load_start(path)


def test_a_setup_point_takes_its_own_reference_and_a_hold_row_shares_one():
    # the D edge of setup comes before CLK and lies inside the reference probe, so each point probes its own
    setup = bench_for("setup_rising", "rise_constraint")
    assert len({entry.line for entry in setup.plans}) == 9 and all(entry.reference_here for entry in setup.plans)
    assert all(setup.deck.text.count(f"nw {entry.name} xr") == 1 for entry in setup.plans)
    # the far D edge of hold comes after CLK and the reference probe leaves it out
    hold = bench_for("hold_rising", "rise_constraint")
    lines = {}
    for entry in hold.plans:
        lines.setdefault(entry.line, set()).add(entry.i)
    assert all(len(rows) == 1 for rows in lines.values()) and len(lines) == 3
    here = [entry.name for entry in hold.plans if entry.reference_here]
    assert here == ["c0_0", "c1_2", "c2_0"]
    assert hold.deck.text.count("nw c0_0 xr") == 1 and "nw c0_1 xr" not in hold.deck.text


@pytest.mark.parametrize("mode, related_first, key", [
    ("flop", False, ("point", 1, 2)), ("flop", True, ("row", 1)),
    ("latch", False, ("column", 2)), ("latch", True, ("point", 1, 2)),
    ("gate_enable", False, ("point", 1, 2)), ("gate_hold", True, ("row", 1)),
    ("removal", True, None), ("pulse", False, None)])
def test_a_reference_is_shared_only_along_the_edge_that_comes_second(mode, related_first, key):
    assert criteria.MODES[mode].reference_line(1, 2, related_first) == key


def test_a_latch_reference_is_never_shared_across_data_ramps():
    latch = criteria.MODES["latch"]
    assert latch.shared_along == "index_1" and latch.timed_from == "constrained"
    spec = constraints.Spec("D", "GATE_N", "setup_rising", "latch", {})
    plans = constraints.plan(spec, [0.01, 0.5, 1.5], [0.01, 0.5, 1.5], 1 / 0.6, 25000, 5e-11, "latch")
    for first in plans:
        for second in plans:
            assert (first.line == second.line) == (first.j == second.j)


def test_pulse_tables_have_no_reference():
    bench = bench_for("min_pulse_width", "rise_constraint", (0.01, 2.5, 5.0))
    assert all(entry.line is None for entry in bench.plans)
    assert "xr" not in bench.deck.text


# cell descriptions

def cell_with(edit):
    cell = copy.deepcopy(cells.load(CELL))
    edit(cell["constraint"])
    return cell


def test_dfxtp_1_constraints_read():
    specs = constraints.load_specs(cells.load(CELL))
    assert [(spec.timing_type, sorted(spec.tables)) for spec in specs] == [
        ("setup_rising", ["fall_constraint", "rise_constraint"]),
        ("hold_rising", ["fall_constraint", "rise_constraint"]),
        ("min_pulse_width", ["fall_constraint", "rise_constraint"])]
    hold = specs[1].tables["rise_constraint"][0]
    assert (hold.first.pin, hold.second.pin, hold.second.level, hold.output, hold.rising) == ("CLK", "D", 1, "Q",
                                                                                                False)
    # a pulse must store either value
    assert [[state.rising for state in specs[2].tables[table]] for table in names.CONSTRAINT_TABLES] == [[True, False]] * 2


@pytest.mark.parametrize("first, second", [(0.31, 0.42), (0.42, 0.31)])
def test_worst_state_is_the_greatest_offset(first, second):
    values, states = constraints.worst([[first, -0.2], [second, -0.1]])
    assert values == [max(first, second), -0.1]
    assert states == [0 if first > second else 1, 1]
    rows, states = constraints.worst([[[first, 0.5], [0.0, -0.3]], [[second, 0.4], [0.1, -0.3]]])
    assert rows == [[max(first, second), 0.5], [0.1, -0.3]]
    assert states == [[0 if first > second else 1, 0], [1, 0]]


def test_worst_of_no_state_fails():
    with pytest.raises(ConstraintError, match="no state"):
        constraints.worst([])


@pytest.mark.parametrize("edit, message", [
    (lambda entries: entries[0]["rise_constraint"].update(edges=["CLK=1", "D=1"]), "in the order"),
    (lambda entries: entries[1]["rise_constraint"].update(edges=["D=1", "CLK=1"]), "in the order"),
    (lambda entries: entries[0]["rise_constraint"].update(edges=["D=0", "CLK=1"]), "already 0"),
    (lambda entries: entries[0]["rise_constraint"].update(output="D=1"), "must be OUTPUT"),
    (lambda entries: entries[0]["rise_constraint"].update(output="Q=x"), "must be OUTPUT"),
    (lambda entries: entries[0]["rise_constraint"].update(edges=["D=1"]), "two edges"),
    (lambda entries: entries[2]["rise_constraint"][1].update(output="Q=2"), "must be OUTPUT"),
    (lambda entries: entries[2].update(rise_constraint=[]), "no state"),
    (lambda entries: entries[2].update(rise_constraint=["CLK=1"]), "a state is a table"),
    (lambda entries: entries[0].update(mode="glitch"), "unknown mode"),
    (lambda entries: entries[0].update(mode="removal"), "does not suit mode removal"),
    (lambda entries: entries[0].update(mode="gate_enable"), "does not measure"),
    (lambda entries: entries[0].update(mode="latch"), "does not measure"),
    (lambda entries: entries[0].update(timing_type="setup_sideways"), "unknown timing_type"),
    (lambda entries: entries[2].update(mode="flop"), "goes with mode pulse"),
    (lambda entries: [entries[0].pop(table) for table in names.CONSTRAINT_TABLES], "no rise_constraint"),
])
def test_garbled_constraint_descriptions_fail(edit, message):
    with pytest.raises(ConstraintError, match=message):
        constraints.load_specs(cell_with(edit))


# decks

def bench_for(timing_type, table, index_1=(0.01, 2.5, 5.0), index_2=(0.01, 2.5, 5.0), state=0, cell_name=CELL,
              pin=None, classes=None):
    corner = corners.get("ss_n40C_1v60")
    cell = cells.load(cell_name)
    spec = next(spec for spec in constraints.load_specs(cell)
                if spec.timing_type == timing_type and pin in (None, spec.pin))
    header = kit.read_header(kit.liberty_path(corner))
    netlists = Path("build") / "netlists" / "extracted" / corner.name
    edge = table.split("_")[0] + (f"_s{state}" if len(spec.tables[table]) > 1 else "")
    short = cell_name.split("__")[-1]
    name = f"constraint_{timing_type}_{spec.pin}_{edge}_{short}_ss_n40C_1v60"
    return constraints.constraint_bench(cell, spec, table, corner, header, netlists, list(index_1),
                                        [] if spec.pulse else list(index_2), 0.0005, name, state, classes=classes)


def test_deck_places_the_edges():
    setup = bench_for("setup_rising", "rise_constraint").deck.text
    assert "vd d 0 pwl(0 0 {t1 - r1/2} 0 {t1 + r1/2} {vdd})" in setup
    assert "{t1 + x - r2/2} 0 {t1 + x + r2/2} {vdd})" in setup
    hold = bench_for("hold_rising", "rise_constraint").deck.text
    assert "{t1 + x - r2/2} 0 {t1 + x + r2/2} {vdd})" in hold.split("vd d 0")[1].splitlines()[0]
    pulse = bench_for("min_pulse_width", "fall_constraint").deck.text
    assert "{vdd*(0.5 - min(x, r1)/(2*r1))}" in pulse
    for text in (setup, hold, pulse):
        assert text.count("* point ") == (3 if text is pulse else 9)
        assert "set num_threads=1" in text


def test_reference_offset_is_large_at_every_slew():
    fast = bench_for("setup_rising", "rise_constraint", (0.01,), (0.01,))
    assert fast.plans[0].reference_offset == constraints.REFERENCE_FLOOR
    # a setup point's own ramps set its offset
    bench = bench_for("setup_rising", "rise_constraint")
    offsets = {(entry.i, entry.j): entry.reference_offset for entry in bench.plans}
    assert offsets[(0, 0)] == constraints.REFERENCE_FLOOR
    assert offsets[(0, 1)] == math.ceil((167 + 41667) / 2) + constraints.REFERENCE_GAP
    assert offsets[(2, 2)] == 83333 + constraints.REFERENCE_GAP
    # the slowest D ramp of a hold row sets the row's offset
    hold = bench_for("hold_rising", "rise_constraint")
    offsets = {entry.i: entry.reference_offset for entry in hold.plans}
    assert offsets[0] == math.ceil((167 + 83333) / 2) + constraints.REFERENCE_GAP


def moved_start(load=constraints.load_start):
    # stands in for load_start, whose own reader the default keeps
    classes = load()
    key = ("setup_rising", "D", "rise_constraint")
    plane = classes[key].plane
    classes[key] = StartClass((plane[0] + 0.001,) + plane[1:], classes[key].curvature)
    return classes


@pytest.mark.parametrize("name, value", [("FIRST_STEP", 60), ("ROUGH_STEP", 300), ("AIM", 4), ("POOR", 3),
                                         ("RESOLUTION", 20), ("OUTWARD", 11), ("load_start", moved_start)])
def test_a_changed_step_rule_misses_the_cache(monkeypatch, name, value):
    before = spice.cache_key(bench_for("setup_rising", "rise_constraint").deck)
    monkeypatch.setattr(constraints, name, value)
    assert spice.cache_key(bench_for("setup_rising", "rise_constraint").deck) != before


# replay of a recorded deck

def recorded():
    return json.loads(CASE.read_text())["results"]


def altered(change):
    results = copy.deepcopy(recorded())
    change(results)
    return results


def test_replay_of_a_recorded_deck():
    bench = bench_for("setup_rising", "rise_constraint")
    values, facts = constraints.replay(bench, recorded(), 1.6)
    table = constraints.table_values(bench, values)
    assert len(table) == 3 and all(len(row) == 3 for row in table)
    # setup shrinks as the clock slows and grows as D slows
    assert table[0][0] > table[2][0] and table[0][2] > table[0][0]
    # probes that left Q at the old value are outcomes
    first = recorded()["c0_1"]
    assert first["x0"] == 628.1 and "d0" not in first and first["v0"] == 0.0
    assert first["l0"] < 0.1 * 1.6
    # every setup point is served by its own reference probe
    assert all(facts[point]["reference_point"] == constraints.point_name(*point) for point in facts)
    assert len({facts[point]["reference_ns"] for point in facts}) > 1
    assert [facts[(0, j)]["prediction"] for j in range(3)] == ["first", "axis", "line"]
    assert [facts[(i, 1)]["prediction"] for i in (1, 2)] == ["pair", "pair"]
    assert [facts[(0, 0)][name] for name in ("outward", "model_steps")] == [2, 2]
    assert all(fact["model_steps"] > 0 for fact in facts.values())
    assert sum(facts[point]["probes"] for point in facts) == \
        sum(1 for point in recorded().values() for name in point if name[0] == "x")


def test_recorded_values_lie_inside_the_bisection_brackets():
    bench = bench_for("setup_rising", "rise_constraint")
    values, _ = constraints.replay(bench, recorded(), 1.6)
    old = json.loads(BISECTION.read_text())["results"]
    for (i, j), value in values.items():
        point = old[constraints.point_name(i, j)]
        assert point["low"] * 1e9 - 0.001 - 1e-9 <= value <= point["res"] * 1e9 + 0.001 + 1e-9, (i, j)


def verdict_flipped(results):
    point = results["c1_1"]
    k = max(int(name[1:]) for name in point if name[0] == "v" and name[1:].isdigit())
    point[f"v{k}"] = 1.0 - point[f"v{k}"]


def delay_pushed(results, scale):
    # the first probe of c1_2 passes 29 ps above the written value, behind three nearer passing probes, so it
    # feeds no model step and only its verdict can change
    point = results["c1_2"]
    assert point["v0"] == 1.0 and [point[f"v{k}"] for k in (1, 2, 3)] == [1.0] * 3
    point["d0"] = math.floor(point["dr"] * 10 * scale) / 10


def probe_count(point):
    return len([name for name in point if name.startswith("x") and name[1:].isdigit()])


@pytest.mark.parametrize("change, message", [
    (verdict_flipped, "the deck says"),
    (lambda results: results["c0_0"].update(x4=results["c0_0"]["x4"] + 0.1), "ran at"),
    (lambda results: results["c0_0"].update(x4=results["c0_0"]["x4"] + 0.05), "whole tick"),
    (lambda results: results["c0_0"].update(xr=results["c0_0"]["xr"] + 0.1), "reference ran at"),
    (lambda results: results["c1_1"].pop("res"), "no res"),
    (lambda results: results["c1_1"].update(res=float("nan")), "res is not a number"),
    (lambda results: results["c1_1"].update(res=results["c1_1"]["res"] + 0.1), "ends on"),
    (lambda results: results["c1_1"].update(low=results["c1_1"]["low"] - 0.1), "ends on"),
    (lambda results: results["c2_2"].pop("l4"), "no l4"),
    (lambda results: results["c0_1"].update(nobracket=2.0), "the deck stops"),
    (lambda results: results["c0_0"].update({f"x{probe_count(results['c0_0'])}": 0.0}), "past the end"),
    (lambda results: results["c0_0"].update(p2=0.9), "prefix left"),
    (lambda results: results["c0_0"].update(outward=3.0), "took 3 outward steps, the search 2"),
    (lambda results: results["c0_0"].update(model=1.0), "took 1 model steps, the search 2"),
    (lambda results: delay_pushed(results, 1.1001), "the deck says pass, the criterion says"),
    (lambda results: results["c0_0"].update(dr=0.0), "reference delay_ns is 0"),
    (lambda results: results["c1_2"].pop("dr"), "no dr"),
    (lambda results: results["c1_2"].update(unmoved=1.0), "did not move"),
])
def test_replay_fails_on_altered_output(change, message):
    results = altered(change)
    bench = bench_for("setup_rising", "rise_constraint")
    with pytest.raises(ConstraintError, match=message) as failed:
        constraints.replay(bench, results, 1.6)
    assert failed.value.deck is bench.deck


def test_push_out_just_inside_ten_percent_keeps_the_pass():
    results = altered(lambda results: delay_pushed(results, 1.0999))
    constraints.replay(bench_for("setup_rising", "rise_constraint"), results, 1.6)


def test_garbled_measure_line_fails():
    text = "nw c0_0 x0 = -2000\nnw c0_0 l0 = \nnw c0_0 p0 = 1.6\n"
    with pytest.raises(spice.SpiceError, match="did not measure"):
        spice.parse_output(text, "deck.sp", {})
    with pytest.raises(spice.SpiceError, match="unparsed"):
        spice.parse_output("nw c0_0 x0 -2000\n", "deck.sp", {})


def test_rerun_of_the_recorded_deck_repeats_it(tmp_path):
    # the ss_n40C_1v60 setup rise table again in ngspice: the same probes as recorded, and every value
    # inside the bisection search's final bracket widened by 1 ps
    bench = bench_for("setup_rising", "rise_constraint")
    assert bench.deck.name == json.loads(CASE.read_text())["deck"]
    results, _, _ = spice.run_deck(bench.deck, tmp_path / "cache", tmp_path / "runs", {})
    assert results == recorded()
    values, _ = constraints.replay(bench, results, 1.6)
    old = json.loads(BISECTION.read_text())["results"]
    for (i, j), value in values.items():
        point = old[constraints.point_name(i, j)]
        assert point["low"] * 1e9 - 0.001 - 1e-9 <= value <= point["res"] * 1e9 + 0.001 + 1e-9, (i, j)


def test_deck_that_finds_no_change_of_outcome_fails(tmp_path, monkeypatch):
    # a first probe two nanoseconds short of the setup time, allowed one outward step of 5 ps, stays short
    monkeypatch.setattr(constraints, "OUTWARD", 1)
    monkeypatch.setattr(constraints, "predict", lambda *args: Prediction("first", (), -20000 * WEIGHT, 50))
    bench = bench_for("setup_rising", "rise_constraint", [0.01], [0.01])
    results, _, _ = spice.run_deck(bench.deck, tmp_path / "cache", tmp_path / "runs", {})
    assert results["c0_0"]["nobracket"] == 1.0
    assert [results["c0_0"][f"x{k}"] for k in range(2)] == [-2000.0, -1995.0] and "x2" not in results["c0_0"]
    assert [results["c0_0"][f"v{k}"] for k in range(2)] == [0.0] * 2
    with pytest.raises(ConstraintError, match="no change of outcome after 1 outward steps") as failed:
        constraints.replay(bench, results, 1.6)
    assert failed.value.deck is bench.deck


def edge_times(tmp_path, timing_type, table, x, ramp_1, ramp_2, start, crossings):
    """50 % crossings of the bench's own sources, simulated without the cell."""
    cell = cells.load(CELL)
    spec = next(spec for spec in constraints.load_specs(cell) if spec.timing_type == timing_type)
    text, _ = constraints.sources(spec, spec.tables[table][0], benches.inputs_of(cell))
    t1 = start + max(ramp_1 / 2, ramp_2 / 2 - x)
    measures = [f"meas tran {name} when v({node})=0.8 cross={cross}" for name, (node, cross) in crossings.items()]
    echoes = [f'echo "nw e {name} = $&{name}"' for name in crossings]
    deck = "\n".join([
        f"* edges {timing_type} {table}", benches.solver_option("second"),
        f".param vdd=1.6 x={x}n t1={t1}n r1={ramp_1}n r2={ramp_2}n",
        text, "rclk clk 0 1k", "rd d 0 1k",
        ".control", "set num_threads=1", f"tran 1p {t1 + abs(x) + ramp_1 + ramp_2 + 1}n 0 2p",
        *measures, *echoes, ".endc", ".end"])
    results, _, _ = spice.run_deck(spice.Deck(f"edges_{timing_type}", deck, "ss_n40C_1v60", ["e"]),
                                   tmp_path / "cache", tmp_path / "runs", {"e": list(crossings)})
    return {name: value * 1e9 for name, value in results["e"].items()}


@pytest.mark.parametrize("width, ramp", [(0.3, 0.0167), (2.0, 8.33), (0.05, 0.5)])
def test_pulse_source_is_as_wide_as_asked_at_half_swing(tmp_path, width, ramp):
    # a width under the full ramp makes a triangle that stops short of the rail; the prefix clock
    # pulse makes the first two crossings
    times = edge_times(tmp_path, "min_pulse_width", "rise_constraint", width, ramp, ramp, 4.0,
                       {"up": ("clk", 3), "down": ("clk", 4)})
    assert times["down"] - times["up"] == pytest.approx(width, abs=1e-3)


@pytest.mark.parametrize("x", [0.35, -0.6])
def test_setup_source_places_d_before_the_clock_by_the_offset(tmp_path, x):
    times = edge_times(tmp_path, "setup_rising", "rise_constraint", x, 4.2, 1.7, 2.5,
                       {"clock": ("clk", 3), "data": ("d", 1)})
    assert times["clock"] - times["data"] == pytest.approx(x, abs=1e-3)


@pytest.mark.parametrize("x", [0.35, -0.6])
def test_hold_source_places_d_after_the_clock_by_the_offset(tmp_path, x):
    # the prefix moves D once before the measured clock edge
    times = edge_times(tmp_path, "hold_rising", "rise_constraint", x, 1.7, 4.2, 3.5,
                       {"clock": ("clk", 3), "data": ("d", 2)})
    assert times["data"] - times["clock"] == pytest.approx(x, abs=1e-3)


def test_recorded_tables_as_sharp_boundaries():
    # the tables that the bisection wrote, each value standing in as a sharp boundary with no timed delay
    recorded_tables = json.loads((CASES / "constraint_tables_bisection.json").read_text())["tables"]
    cell = cells.load(CELL)
    specs = {spec.timing_type: spec for spec in constraints.load_specs(cell)}
    transients = []
    for table in recorded_tables:
        corner = corners.get(table["corner"])
        header = kit.read_header(kit.liberty_path(corner))
        spec = specs[table["timing_type"]]
        bench = constraints.constraint_bench(cell, spec, table["table"], corner, header, Path("build"),
                                             table["index_1"], table["index_2"] or [], 0.0005, "t", table["state"])
        done = {}
        for entry in bench.plans:
            value = table["values_ns"][entry.i] if spec.pulse else table["values_ns"][entry.i][entry.j]
            boundary = constraints.ticks(value)
            search = Search(*constraints.first_start(entry, done), entry.floor, entry.high_limit)
            transients.append(len(run(search, step_at(boundary))))
            assert boundary <= search.result <= boundary + constraints.RESOLUTION, (table["timing_type"], entry.name)
            done[entry.name] = search.result
    print(f"{sum(transients) / len(transients):.2f} transients a point")
    assert len(transients) == 12 * 9 + 12 * 3
    assert sum(transients) == 1338


def test_a_resolution_of_one_tick_is_refused(monkeypatch):
    monkeypatch.setattr(constraints, "RESOLUTION", 1)
    with pytest.raises(ConstraintError, match="no room"):
        bench_for("setup_rising", "rise_constraint", (0.01,), (0.01,))


# clear release of dfrtp_4

DFRTP_4 = "sky130_fd_sc_hd__dfrtp_4"
REMOVAL = CASES / "constraint_removal_rise_ss_n40C_1v60.json"
VDD = 1.6


def clear_release(recovery, removal):
    """Q of a flop with D = 1 and Q = 0 against s, the RESET_B release after the CLK edge (ticks).

    A release `recovery` ticks or more before CLK stores 1 with CLK to Q within 10 % of the reference, a later one
    before CLK stores 1 late, one from CLK up to `removal` glitches Q above 10 % of VDD and back, and a later one
    leaves Q low. Returns (end level, peak, delay in ticks or None)."""
    def outcome(s):
        if s < 0:
            return VDD, VDD, round(REFERENCE * (1 + 0.1 * recovery / -s))
        if s < removal:
            return 0.0, VDD * (0.5 - 0.4 * s / removal), None
        return 0.0, 0.01, None
    return outcome


def test_removal_search_does_not_return_the_recovery_boundary_with_its_sign_flipped():
    outcome = clear_release(recovery=3000, removal=1200)

    # recovery: RESET_B first, the offset runs to the CLK edge, so s = -x
    recovery = stepped(0)
    while not recovery.done:
        x = recovery.offset()
        level, _, delay = outcome(-x)
        probe = criteria.Probe(x * constraints.TICK_NS, level, None if delay is None else delay * constraints.TICK_NS)
        passed = criteria.passes("flop", probe, criteria.Reference(REFERENCE * constraints.TICK_NS), VDD, True)
        recovery.record(passed, delay)

    # removal: CLK first, the offset runs to the RESET_B release, so s = x
    removal = Search(0, constraints.ROUGH_STEP, -200000, 200000)
    while not removal.done:
        x = removal.offset()
        level, peak, _ = outcome(x)
        probe = criteria.Probe(x * constraints.TICK_NS, level, high_v=peak)
        removal.record(criteria.passes("removal", probe, criteria.Reference(), VDD, False))

    assert not recovery.failure and not removal.failure
    assert 3000 <= recovery.result <= 3000 + constraints.RESOLUTION
    assert 1200 <= removal.result <= 1200 + constraints.RESOLUTION
    # the recovery boundary, 0.30 ns before CLK, is -3000 on the removal axis
    assert abs(removal.result + recovery.result) > 1000


@pytest.mark.parametrize("offset, peak, passed", [(1199, 0.10003 * VDD, False), (1200, 0.01, True),
                                                   (0, 0.5 * VDD, False), (-3000, VDD, False)])
def test_removal_fails_a_glitch_that_returns_low(offset, peak, passed):
    # a probe whose Q ends low but passed 10 % of VDD on the way is a failed probe
    probe = criteria.Probe(offset * constraints.TICK_NS, 0.0 if offset >= 0 else VDD, high_v=peak)
    assert criteria.passes("removal", probe, criteria.Reference(), VDD, False) is passed


def test_dfrtp_4_constraints_read():
    specs = constraints.load_specs(cells.load(DFRTP_4))
    assert [(spec.timing_type, spec.pin, spec.mode, sorted(spec.tables)) for spec in specs] == [
        ("setup_rising", "D", "flop", ["fall_constraint", "rise_constraint"]),
        ("hold_rising", "D", "flop", ["fall_constraint", "rise_constraint"]),
        ("recovery_rising", "RESET_B", "flop", ["rise_constraint"]),
        ("removal_rising", "RESET_B", "removal", ["rise_constraint"]),
        ("min_pulse_width", "CLK", "pulse", ["fall_constraint", "rise_constraint"]),
        ("min_pulse_width", "RESET_B", "pulse", ["fall_constraint"])]
    recovery, removal = specs[2].tables["rise_constraint"][0], specs[3].tables["rise_constraint"][0]
    assert (recovery.first.pin, recovery.second.pin, recovery.rising) == ("RESET_B", "CLK", True)
    assert (removal.first.pin, removal.second.pin, removal.rising) == ("CLK", "RESET_B", False)
    # the clear pulse is searched in the clear arc's six side states: the CLK edge that is high holds Q at 1 in
    # the second and fourth, and writes it from 0 in the last two
    pulses = specs[5].tables["fall_constraint"]
    assert [state.prefix for state in pulses] == [
        ["CLK=0 D=1 RESET_B=1", "CLK=1", "CLK=0"], ["CLK=0 D=1 RESET_B=1", "CLK=1", "CLK=0", "CLK=1"],
        ["CLK=0 D=1 RESET_B=1", "CLK=1", "CLK=0", "D=0"], ["CLK=0 D=1 RESET_B=1", "CLK=1", "CLK=0", "CLK=1", "D=0"],
        ["CLK=0 D=0 RESET_B=1", "CLK=1", "CLK=0", "D=1", "CLK=1"],
        ["CLK=0 D=0 RESET_B=1", "CLK=1", "CLK=0", "D=1", "CLK=1", "D=0"]]
    assert all(step.split()[0] != "RESET_B=0" for spec in specs[:2] for states in spec.tables.values()
               for state in states for step in state.prefix)


def removal_bench(index_1=(0.01, 2.5, 5.0), index_2=(0.01, 2.5, 5.0)):
    return bench_for("removal_rising", "rise_constraint", index_1, index_2, cell_name=DFRTP_4)


def test_removal_deck_prints_the_peak_and_starts_from_q_low():
    bench = removal_bench()
    text = bench.deck.text
    assert "meas tran top max v(q) from=" in text and "let top = 0" in text
    assert "if top < 0.16" in text
    assert 'echo "nw c0_0 h$&k = $&top"' in text
    assert "vreset_b reset_b 0 pwl(" in text and "{t1 + x - r2/2} 0 {t1 + x + r2/2} {vdd})" in text
    assert all(entry.line is None for entry in bench.plans)
    assert "let top = 0" not in bench_for("setup_rising", "rise_constraint").deck.text


def recorded_removal():
    return json.loads(REMOVAL.read_text())["results"]


def test_replay_of_a_recorded_removal_deck():
    bench = removal_bench()
    assert bench.deck.name == json.loads(REMOVAL.read_text())["deck"]
    values, facts = constraints.replay(bench, recorded_removal(), VDD)
    table = constraints.table_values(bench, values)
    assert len(table) == 3 and all(len(row) == 3 for row in table)
    points = recorded_removal().values()
    # failed probes where Q rose to the rail and where it glitched and came back low
    probes = [(point[f"l{k}"], point[f"h{k}"], point[f"v{k}"]) for point in points
              for k in range(probe_count(point))]
    assert any(level > 0.9 * VDD and not passed for level, _, passed in probes)
    assert any(level < 0.1 * VDD and peak >= 0.1 * VDD and not passed for level, peak, passed in probes)
    assert all(fact["reference_point"] is None for fact in facts.values())
    # a removal probe only stores or does not, so the search bisects inside the bracket
    assert all(fact["model_steps"] == 0 for fact in facts.values())
    assert [facts[(0, j)]["outward"] for j in range(3)] == [3, 3, 3]


def removal_passes_a_glitch(results):
    for point in results.values():
        for k in range(probe_count(point)):
            if point[f"l{k}"] < 0.1 * VDD <= point[f"h{k}"]:
                point[f"h{k}"] = 0.05 * VDD
                return
    raise AssertionError("no glitch recorded")


@pytest.mark.parametrize("change, message", [
    (lambda results: results["c0_0"].pop("h1"), "no h1"),
    (lambda results: results["c0_0"].update(h1="low"), "h1 is not a number"),
    (removal_passes_a_glitch, "the deck says fail, the criterion says"),
    (lambda results: results["c0_0"].update(p0=VDD), "prefix left"),
])
def test_replay_of_a_removal_deck_fails_on_altered_output(change, message):
    results = copy.deepcopy(recorded_removal())
    change(results)
    bench = removal_bench()
    with pytest.raises(ConstraintError, match=message) as failed:
        constraints.replay(bench, results, VDD)
    assert failed.value.deck is bench.deck


def first_probe(results, passed):
    for name, point in results.items():
        for k in range(probe_count(point)):
            if point[f"v{k}"] == float(passed):
                return point, k
    raise AssertionError("no such probe recorded")


def test_removal_replay_forgives_a_peak_within_print_precision_of_its_bound():
    results = copy.deepcopy(recorded_removal())
    point, k = first_probe(results, True)
    point[f"h{k}"] = 0.1 * VDD + 0.5 * constraints.PRINTED * VDD
    constraints.replay(removal_bench(), results, VDD)


def test_removal_replay_refuses_a_peak_just_past_print_precision_of_its_bound():
    results = copy.deepcopy(recorded_removal())
    point, k = first_probe(results, True)
    point[f"h{k}"] = 0.1 * VDD + 1.5 * constraints.PRINTED * VDD
    with pytest.raises(ConstraintError, match="the deck says pass, the criterion says Q peaks"):
        constraints.replay(removal_bench(), results, VDD)


def test_removal_replay_judges_the_peak_and_not_the_end_level():
    # a level at its bound does not excuse a verdict that the peak contradicts
    results = copy.deepcopy(recorded_removal())
    point, k = first_probe(results, False)
    point[f"v{k}"], point[f"l{k}"] = 1.0, 0.1 * VDD
    with pytest.raises(ConstraintError, match="the deck says pass, the criterion says Q peaks"):
        constraints.replay(removal_bench(), results, VDD)


def test_garbled_peak_line_fails():
    with pytest.raises(spice.SpiceError, match="h3 did not measure"):
        spice.parse_output("nw c0_0 x3 = 562.5\nnw c0_0 h3 = 0.0136.2\n", "deck.sp", {})


# the committed tables against each other

MODELS = Path(__file__).resolve().parent.parent / "models" / "extracted"
PAIRED = [("setup_rising", "hold_rising", "rise_constraint"), ("setup_rising", "hold_rising", "fall_constraint"),
          ("recovery_rising", "removal_rising", "rise_constraint")]


@pytest.mark.parametrize("path", sorted(MODELS.glob("*/*.json")), ids=lambda path: f"{path.parent.name}-{path.stem}")
def test_no_offset_passes_both_sides_of_a_committed_window(path):
    # an edge that passed both the early and the late check would store the new value and keep the old one
    entries = {entry["timing_type"]: entry for entry in json.loads(path.read_text()).get("constraints", [])}
    checked = 0
    for early, late, table in PAIRED:
        if early not in entries or late not in entries:
            continue
        # refinement adds index points to each timing group on its own, so the two meet at the points they share
        first, second = entries[early], entries[late]
        for i, x in enumerate(first["index_1"]):
            for j, y in enumerate(first["index_2"]):
                if x not in second["index_1"] or y not in second["index_2"]:
                    continue
                before = first[table][i][j]
                after = second[table][second["index_1"].index(x)][second["index_2"].index(y)]
                assert before + after > 0, (early, late, table, x, y, before, after)
                checked += 1
    assert checked or not entries
