import copy
import json
from pathlib import Path

import pytest

from nuance import benches, constraints, corners, kit, spice

CELL = "sky130_fd_sc_hd__dfxtp_1"
CASE = Path(__file__).parent / "cases" / "constraint_setup_rise_ss_n40C_1v60.json"


def boundary_search(threshold, low, high, pulse=False):
    search = constraints.Search(low, high, pulse)
    offsets = []
    while not search.done:
        offsets.append(search.offset())
        search.record(offsets[-1] >= threshold)
    return search, offsets


def test_search_ends_on_the_pass_side_within_one_step():
    search, offsets = boundary_search(0.3141, -2.0, 2.0)
    assert offsets[:2] == [-2.0, 2.0]
    assert len(offsets) == 2 + constraints.STEPS
    assert 0.3141 <= search.result < 0.3141 + 4.0 / 2 ** constraints.STEPS
    assert search.widened == 0


@pytest.mark.parametrize("threshold, widened, first_new_end", [(-0.8, 1, -1.0), (1.9, 2, 1.5), (-2.5, 2, -1.0)])
def test_search_widens_toward_the_missing_outcome(threshold, widened, first_new_end):
    search, offsets = boundary_search(threshold, 0.0, 0.5)
    assert search.widened == widened and not search.failed
    assert offsets[2] == first_new_end
    assert threshold <= search.result < threshold + 2 ** widened * 0.5 / 2 ** constraints.STEPS + 1e-12


@pytest.mark.parametrize("threshold", [-10.0, 10.0])
def test_bracket_whose_ends_agree_widens_twice_and_fails(threshold):
    search, offsets = boundary_search(threshold, 0.0, 0.5)
    assert search.failed and search.widened == constraints.WIDENINGS
    assert len(offsets) == 2 + constraints.WIDENINGS
    with pytest.raises(constraints.ConstraintError, match="no result"):
        search.result


def test_pulse_bracket_narrows_toward_zero():
    search, offsets = boundary_search(0.004, 0.02, 2.0, pulse=True)
    assert offsets[2] == 0.005 and offsets[3] == 0.00125
    assert all(offset > 0 for offset in offsets)
    assert 0.004 <= search.result


def test_a_smaller_offset_that_passes_against_a_larger_that_fails_is_refused():
    search = constraints.Search(0.0, 1.0)
    search.record(True)
    with pytest.raises(constraints.ConstraintError, match="passes and the larger"):
        search.record(False)


def test_start_brackets():
    assert constraints.start_bracket(None, False) == (-2.0, 2.0)
    assert constraints.start_bracket(0.3, False) == pytest.approx((-0.2, 0.8))
    assert constraints.start_bracket(None, True) == (constraints.PULSE_FLOOR_NS, 2.0)
    assert constraints.start_bracket(0.3, True) == (constraints.PULSE_FLOOR_NS, 0.8)


def test_walk_steps_to_a_neighbour():
    order = constraints.walk(3, 3)
    assert sorted(order) == [(i, j) for i in range(3) for j in range(3)]
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(order, order[1:]))


def cell_with(edit):
    cell = benches.load_cell(CELL)
    cell = copy.deepcopy(cell)
    edit(cell["constraint"])
    return cell


def test_dfxtp_1_constraints_read():
    specs = constraints.load_specs(benches.load_cell(CELL))
    assert [(spec.timing_type, sorted(spec.tables)) for spec in specs] == [
        ("setup_rising", ["fall_constraint", "rise_constraint"]),
        ("hold_rising", ["fall_constraint", "rise_constraint"]),
        ("min_pulse_width", ["fall_constraint", "rise_constraint"])]
    hold = specs[1].tables["rise_constraint"][0]
    assert (hold.first.pin, hold.second.pin, hold.second.level, hold.output, hold.rising) == ("CLK", "D", 1, "Q",
                                                                                                False)
    # a pulse must store either value
    assert [[state.rising for state in specs[2].tables[table]] for table in constraints.TABLES] == [[True, False]] * 2


@pytest.mark.parametrize("first, second", [(0.31, 0.42), (0.42, 0.31)])
def test_worst_state_is_the_greatest_offset(first, second):
    values, states = constraints.worst([[first, -0.2], [second, -0.1]])
    assert values == [max(first, second), -0.1]
    assert states == [0 if first > second else 1, 1]
    rows, states = constraints.worst([[[first, 0.5], [0.0, -0.3]], [[second, 0.4], [0.1, -0.3]]])
    assert rows == [[max(first, second), 0.5], [0.1, -0.3]]
    assert states == [[0 if first > second else 1, 0], [1, 0]]


def test_worst_of_no_state_fails():
    with pytest.raises(constraints.ConstraintError, match="no state"):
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
    (lambda entries: entries[0].update(mode="removal"), "does not measure"),
    (lambda entries: entries[0].update(timing_type="setup_sideways"), "unknown timing_type"),
    (lambda entries: entries[2].update(mode="flop"), "goes with mode pulse"),
    (lambda entries: [entries[0].pop(table) for table in constraints.TABLES], "no rise_constraint"),
])
def test_garbled_constraint_descriptions_fail(edit, message):
    with pytest.raises(constraints.ConstraintError, match=message):
        constraints.load_specs(cell_with(edit))


def bench_for(timing_type, table, index_1=(0.01, 2.5, 5.0), index_2=(0.01, 2.5, 5.0)):
    corner = corners.get("ss_n40C_1v60")
    cell = benches.load_cell(CELL)
    spec = next(spec for spec in constraints.load_specs(cell) if spec.timing_type == timing_type)
    header = kit.read_header(kit.liberty_path(corner))
    netlists = Path("build") / "netlists" / "extracted" / corner.name
    return constraints.constraint_bench(cell, spec, table, corner, header, netlists, list(index_1),
                                        [] if spec.pulse else list(index_2), 0.0005, f"t_{timing_type}_{table}")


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
    assert constraints.reference_offset(1.67e-11, 1.67e-11) == pytest.approx(2e-9)
    assert constraints.reference_offset(8.33e-9, 8.33e-9) == pytest.approx(8.43e-9)


def recorded():
    data = json.loads(CASE.read_text())
    return data["results"]


def test_replay_of_a_recorded_deck():
    bench = bench_for("setup_rising", "rise_constraint")
    values, facts = constraints.replay(bench, recorded(), 1.6)
    table = constraints.table_values(bench, values)
    assert len(table) == 3 and all(len(row) == 3 for row in table)
    # setup shrinks as the clock slows and grows as D slows
    assert table[0][0] > table[2][0] and table[0][2] > table[0][0]
    # probes that left Q at the old value are outcomes
    unmoved = [name for point in recorded().values() for name in point if name.startswith("x")
               and "d" + name[1:] not in point]
    assert unmoved
    first = recorded()["c0_0"]
    assert first["x0"] == pytest.approx(-2e-9) and "d0" not in first and first["v0"] == 0.0
    assert first["l0"] < 0.1 * 1.6


def altered(change):
    results = copy.deepcopy(recorded())
    change(results)
    return results


def push_out(results, scale):
    point = results["c0_0"]
    k = next(k for k in range(20) if point.get(f"v{k}") == 1.0)
    point[f"d{k}"] = point["dr"] * scale


def probe_count(point):
    return len([name for name in point if name.startswith("x") and name[1:].isdigit()])


@pytest.mark.parametrize("change, message", [
    (lambda results: results["c0_0"].update(v3=1.0 - results["c0_0"]["v3"]), "the deck says"),
    (lambda results: results["c0_0"].update(x4=results["c0_0"]["x4"] + 1e-12), "ran at"),
    (lambda results: results["c1_1"].pop("res"), "no res"),
    (lambda results: results["c1_1"].update(res=float("nan")), "res is not a number"),
    (lambda results: results["c2_2"].pop("l5"), "no l5"),
    (lambda results: results["c0_1"].update(nobracket=2.0), "no change of outcome"),
    (lambda results: results["c0_0"].update({f"x{probe_count(results['c0_0'])}": 0.0}), "past the end"),
    (lambda results: results["c0_0"].update(e3=2.1e-8), "over 20 ns"),
    (lambda results: results["c0_0"].update(p2=0.9), "prefix left"),
    (lambda results: results["c0_0"].update(widened=1.0), "widened"),
    (lambda results: push_out(results, 1.1001), "the deck says pass, the criterion says"),
    (lambda results: results["c0_0"].update(dr=0.0), "reference delay_ns is 0"),
])
def test_replay_fails_on_altered_output(change, message):
    results = altered(change)
    bench = bench_for("setup_rising", "rise_constraint")
    with pytest.raises(constraints.ConstraintError, match=message) as failed:
        constraints.replay(bench, results, 1.6)
    assert failed.value.deck is bench.deck


def test_push_out_just_inside_ten_percent_keeps_the_pass():
    results = altered(lambda results: push_out(results, 1.0999))
    constraints.replay(bench_for("setup_rising", "rise_constraint"), results, 1.6)


def test_garbled_measure_line_fails():
    text = "nw c0_0 x0 = -2E-09\nnw c0_0 l0 = \nnw c0_0 p0 = 1.6\n"
    with pytest.raises(spice.SpiceError, match="did not measure"):
        spice.parse_output(text, "deck.sp", {})
    with pytest.raises(spice.SpiceError, match="unparsed"):
        spice.parse_output("nw c0_0 x0 -2E-09\n", "deck.sp", {})


def test_deck_that_finds_no_change_of_outcome_fails_with_its_path(tmp_path, monkeypatch):
    # a 10 ps bracket a nanosecond short of the setup time stays short after both widenings
    monkeypatch.setattr(constraints, "start_bracket", lambda previous, pulse: (-1.0, -0.99))
    bench = bench_for("setup_rising", "rise_constraint", [0.01], [0.01])
    results, _, _ = spice.run_deck(bench.deck, tmp_path / "cache", tmp_path / "runs", {})
    assert results["c0_0"]["nobracket"] == 2.0
    assert [results["c0_0"][f"v{k}"] for k in range(4)] == [0.0] * 4
    with pytest.raises(constraints.ConstraintError, match="no change of outcome after 2 widenings"):
        constraints.replay(bench, results, 1.6)


def edge_times(tmp_path, timing_type, table, x, ramp_1, ramp_2, start, crossings):
    """50 % crossings of the bench's own sources, simulated without the cell."""
    cell = benches.load_cell(CELL)
    spec = next(spec for spec in constraints.load_specs(cell) if spec.timing_type == timing_type)
    text, _ = constraints.sources(spec, spec.tables[table][0], benches.inputs_of(cell))
    t1 = start + max(ramp_1 / 2, ramp_2 / 2 - x)
    measures = [f"meas tran {name} when v({node})=0.8 cross={cross}" for name, (node, cross) in crossings.items()]
    echoes = [f'echo "nw e {name} = $&{name}"' for name in crossings]
    deck = "\n".join([
        f"* edges {timing_type} {table}",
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
