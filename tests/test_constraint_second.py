import json
from dataclasses import dataclass
from pathlib import Path

import pytest

from nuance import benches, constraints, corners, criteria, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfxtp_1"

# slews are taken from 20 % to 80 % of the swing
RAMP_PER_SLEW = 1 / 0.6
MARGIN_NS = 0.010
LOAD_PF = 0.0005
MARGIN_SHARE = 0.02
PLACED_NS = 0.001


@dataclass(frozen=True)
class Point:
    name: str
    timing_type: str
    table: str
    row: int
    column: int | None
    template: str
    # the decks place their clock edge and prefix around these offsets
    reference_ns: float
    edges: tuple
    output: str | None
    corner: str = "ss_n40C_1v60"
    # the five points where an independent bench found the cell short of the push-out limit run at the
    # bench's own load with half of its step limit, and must pass at the table value itself
    at_value: bool = False


POINTS = {point.name: point for point in (
    Point("setup", "setup_rising", "rise_constraint", 0, 1, "constraint_second_setup.sp", 4.0,
          ("D=1", "CLK=1"), "Q=1"),
    Point("hold", "hold_rising", "fall_constraint", 1, 0, "constraint_second_hold.sp", 4.0,
          ("CLK=1", "D=0"), "Q=1"),
    Point("pulse", "min_pulse_width", "fall_constraint", 0, None, "constraint_second_pulse.sp", 3.0,
          ("CLK=0", "CLK=1"), None),
    Point("setup_fall_ss_2p5_5", "setup_rising", "fall_constraint", 1, 2, "constraint_second_setup.sp", 4.0,
          ("D=0", "CLK=1"), "Q=0", at_value=True),
    Point("setup_fall_ss_5_2p5", "setup_rising", "fall_constraint", 2, 1, "constraint_second_setup.sp", 4.0,
          ("D=0", "CLK=1"), "Q=0", at_value=True),
    Point("setup_fall_tt_0p5_1p5", "setup_rising", "fall_constraint", 1, 2, "constraint_second_setup.sp", 4.0,
          ("D=0", "CLK=1"), "Q=0", "tt_025C_1v80", True),
    Point("setup_fall_tt_1p5_0p5", "setup_rising", "fall_constraint", 2, 1, "constraint_second_setup.sp", 4.0,
          ("D=0", "CLK=1"), "Q=0", "tt_025C_1v80", True),
    Point("low_pulse_tt_0p5", "min_pulse_width", "fall_constraint", 1, None, "constraint_second_pulse.sp", 3.0,
          ("CLK=0", "CLK=1"), None, "tt_025C_1v80", True),
)}
# the two ss_n40C_1v60 points stay short of the limit by a fraction of a ps, as signoff/pending lists them
SHORT = ("setup_fall_ss_2p5_5", "setup_fall_ss_5_2p5")
FIVE = [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason="nuance:constraints:second-bench"))
        if name in SHORT else name for name, point in POINTS.items() if point.at_value]


def netlist(point):
    return ROOT / "build" / "netlists" / "extracted" / point.corner / f"{CELL}.sp"


def model_path(point):
    return ROOT / "models" / "extracted" / point.corner / f"{CELL}.json"


@dataclass
class Run:
    offset_ns: float
    before_v: float
    level_v: float
    placed_ns: float
    delay_ns: float | None


@dataclass
class Simulated:
    point: Point
    value_ns: float
    margin_ns: float
    vdd: float
    mode: str
    rising: bool
    runs: dict


def committed(point):
    model = json.loads(model_path(point).read_text())
    entry = next(entry for entry in model["constraints"] if entry["timing_type"] == point.timing_type)
    search = entry["search"][point.table]
    clock_slew = entry["index_1"][point.row]
    worst = search["worst_state"][point.row]
    if point.column is None:
        value = entry[point.table][point.row]
        data_slew = clock_slew
    else:
        value = entry[point.table][point.row][point.column]
        data_slew = entry["index_2"][point.column]
        worst = worst[point.column]
    state = search["states"][worst]
    stored = state["values"][point.row] if point.column is None else state["values"][point.row][point.column]
    assert stored == value, f"{point.timing_type} {point.table}: worst state holds {stored}, table {value}"
    return entry["mode"], value, clock_slew, data_slew, state


def render(template, values):
    text = (CASES / template).read_text()
    for key, value in values.items():
        text = text.replace("{{%s}}" % key, str(value))
    assert "{{" not in text, f"{template}: unfilled field"
    return text


def bench(point):
    if not netlist(point).is_file():
        pytest.fail(f"{netlist(point)} is missing; run make netlists first")
    corner = corners.get(point.corner)
    mode, value, clock_slew, data_slew, state = committed(point)
    assert tuple(state["edges"]) == point.edges, state["edges"]

    # the pulse deck takes its data state from the model, the others fix theirs
    output = state["output"] if point.output is None else point.output
    assert state["output"] == output, state["output"]
    new = int(output.partition("=")[2])
    assert f"D={1 - new}" in state["prefix"][0].split(), state["prefix"]

    clock_ramp, data_ramp = clock_slew * RAMP_PER_SLEW, data_slew * RAMP_PER_SLEW
    margin = max(MARGIN_NS, MARGIN_SHARE * abs(value))
    reference = max(point.reference_ns, (clock_ramp + data_ramp) / 2 + 0.5)
    offsets = {"reference": reference, "above": value + margin, "below": value - margin}
    if point.at_value:
        offsets["value"] = value
    if point.timing_type == "setup_rising":
        offsets["wrong"] = -abs(value)
    elif point.timing_type == "hold_rising":
        offsets["wrong"] = -(abs(value) + 1.0)
    labels = {name: f"{offset * 1e-9:.6g}" for name, offset in offsets.items()}
    assert len(set(labels.values())) == len(labels), labels

    # the clock edge comes after the prefix and the earliest D edge, and the stop after the clock ramp
    clock_at = max(11.0, 4.5 + max(offsets.values()) + data_ramp / 2, 4.5 + clock_ramp / 2)
    stop = max(15.0, clock_at + clock_ramp / 2 + 2.5)
    if point.at_value:
        step_ps = constraints.step_limit_ns(clock_ramp, data_ramp, LOAD_PF) * 1e3 / 2
        load = f"{LOAD_PF * 1e3:g}f"
    else:
        step_ps, load = 4.0, "1f"
    text = render(point.template, {
        "models": benches.models_path(), "process": corner.process, "netlist": netlist(point).resolve(),
        "temp": corner.temp, "vdd": corner.vdd, "half": corner.vdd / 2,
        "clock_ramp": f"{clock_ramp * 1e-9:.6g}", "data_ramp": f"{data_ramp * 1e-9:.6g}",
        "old": "{vdd}" if new == 0 else "0", "new": "{vdd}" if new == 1 else "0",
        "edge": "rise" if new else "fall", "beyond": ">" if new else "<",
        "clock_at": f"{clock_at:.6g}n", "stop": f"{stop:.6g}n", "end": f"{stop - 0.01:.6g}n",
        "step": f"{step_ps:.6g}p", "load": load, "offsets": " ".join(labels.values())})
    deck = spice.Deck(f"constraint_second_{point.name}", text, point.corner, list(labels.values()))
    return deck, labels, Simulated(point, value, margin, corner.vdd, mode, bool(new), {})


def read_runs(result, labels, results):
    for name, label in labels.items():
        found = results[label]
        delay = found.get("delay")
        result.runs[name] = Run(float(label) * 1e9, found["before"], found["level"], found["placed"] * 1e9,
                                None if delay is None else delay * 1e9)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, jobs):
    folder = tmp_path_factory.mktemp("second")
    made = {name: bench(point) for name, point in POINTS.items()}
    decks = [deck for deck, _, _ in made.values()]
    expected = {deck.name: {label: ["before", "level", "placed"] for label in labels.values()}
                for deck, labels, _ in made.values()}
    results, _, _ = spice.run_all(decks, expected, folder / "cache", folder / "runs", jobs)
    done = {}
    for name, (deck, labels, result) in made.items():
        read_runs(result, labels, results[deck.name])
        done[name] = result
    return done.__getitem__


def reference_of(result):
    if result.mode == "pulse":
        return criteria.Reference()
    return criteria.Reference(delay_ns=result.runs["reference"].delay_ns)


def verdict(result, name):
    run = result.runs[name]
    probe = criteria.Probe(offset_ns=run.offset_ns, level_v=run.level_v, delay_ns=run.delay_ns)
    return criteria.judge(result.mode, probe, reference_of(result), result.vdd, result.rising)


def check_stimulus(result, name):
    run = result.runs[name]
    old_rail = 0.0 if result.rising else result.vdd
    assert abs(run.before_v - old_rail) <= criteria.LOW * result.vdd, \
        f"{name}: the prefix left Q at {run.before_v:.3f} V"
    assert abs(run.placed_ns - run.offset_ns) <= PLACED_NS, \
        f"{name}: the edges lie {run.placed_ns:.4f} ns apart, not {run.offset_ns:.4f} ns"


@pytest.mark.parametrize("name", list(POINTS))
def test_reference_moves_q(simulated, name):
    result = simulated(name)
    check_stimulus(result, "reference")
    run = result.runs["reference"]
    if result.mode == "flop":
        assert run.delay_ns is not None and run.delay_ns > 0, f"Q ends at {run.level_v:.3f} V"
    outcome = verdict(result, "reference")
    assert outcome.passed, outcome.reason


@pytest.mark.parametrize("name", list(POINTS))
def test_value_plus_margin_passes(simulated, name):
    result = simulated(name)
    check_stimulus(result, "above")
    outcome = verdict(result, "above")
    assert outcome.passed, f"{result.value_ns:g} + {result.margin_ns:.4f} ns: {outcome.reason}"


@pytest.mark.parametrize("name", list(POINTS))
def test_value_minus_margin_fails(simulated, name):
    result = simulated(name)
    check_stimulus(result, "below")
    outcome = verdict(result, "below")
    assert not outcome.passed, f"{result.value_ns:g} - {result.margin_ns:.4f} ns: {outcome.reason}"


# a swapped edge or sense would store the new value here
@pytest.mark.parametrize("name", ["setup", "hold"])
def test_constrained_edge_on_the_wrong_side_fails(simulated, name):
    result = simulated(name)
    check_stimulus(result, "wrong")
    outcome = verdict(result, "wrong")
    assert not outcome.passed, f"{result.runs['wrong'].offset_ns:g} ns: {outcome.reason}"


# the written value itself, with half of the bench's step limit and at its load
@pytest.mark.parametrize("name", FIVE)
def test_written_value_passes_with_the_step_limit_halved(simulated, name):
    result = simulated(name)
    check_stimulus(result, "value")
    outcome = verdict(result, "value")
    assert outcome.passed, f"{result.value_ns:g} ns: {outcome.reason}"
