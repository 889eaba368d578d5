import json
from dataclasses import dataclass
from pathlib import Path

import pytest

from nuance import benches, corners, criteria, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "ss_n40C_1v60"
NETLIST = ROOT / "build" / "netlists" / "extracted" / CORNER / f"{CELL}.sp"
MODEL = ROOT / "models" / "extracted" / CORNER / f"{CELL}.json"

# slews are taken from 20 % to 80 % of the swing
RAMP_PER_SLEW = 1 / 0.6
MARGIN_NS = 0.010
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


POINTS = {point.name: point for point in (
    Point("setup", "setup_rising", "rise_constraint", 0, 1, "constraint_second_setup.sp", 4.0,
          ("D=1", "CLK=1"), "Q=1"),
    Point("hold", "hold_rising", "fall_constraint", 1, 0, "constraint_second_hold.sp", 4.0,
          ("CLK=1", "D=0"), "Q=1"),
    Point("pulse", "min_pulse_width", "fall_constraint", 0, None, "constraint_second_pulse.sp", 3.0,
          ("CLK=0", "CLK=1"), None),
)}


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
    model = json.loads(MODEL.read_text())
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


def simulate(point, folder):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists first")
    corner = corners.get(CORNER)
    mode, value, clock_slew, data_slew, state = committed(point)
    assert tuple(state["edges"]) == point.edges, state["edges"]

    # the pulse deck takes its data state from the model, the others fix theirs
    output = state["output"] if point.output is None else point.output
    assert state["output"] == output, state["output"]
    new = int(output.partition("=")[2])
    assert f"D={1 - new}" in state["prefix"][0].split(), state["prefix"]

    margin = max(MARGIN_NS, MARGIN_SHARE * abs(value))
    offsets = {"reference": point.reference_ns, "above": value + margin, "below": value - margin}
    if point.timing_type == "setup_rising":
        offsets["wrong"] = -abs(value)
    elif point.timing_type == "hold_rising":
        offsets["wrong"] = -(abs(value) + 1.0)
    labels = {name: f"{offset * 1e-9:.6g}" for name, offset in offsets.items()}
    assert len(set(labels.values())) == len(labels), labels

    text = render(point.template, {
        "models": benches.models_path(), "process": corner.process, "netlist": NETLIST.resolve(),
        "temp": corner.temp, "vdd": corner.vdd, "half": corner.vdd / 2,
        "clock_ramp": f"{clock_slew * RAMP_PER_SLEW * 1e-9:.6g}",
        "data_ramp": f"{data_slew * RAMP_PER_SLEW * 1e-9:.6g}",
        "old": "{vdd}" if new == 0 else "0", "new": "{vdd}" if new == 1 else "0",
        "offsets": " ".join(labels.values())})
    deck = spice.Deck(f"constraint_second_{point.name}", text, CORNER, list(labels.values()))
    expected = {label: ["before", "level", "placed"] for label in labels.values()}
    results, _, _ = spice.run_deck(deck, folder / "cache", folder / "runs", expected)

    runs = {}
    for name, label in labels.items():
        found = results[label]
        delay = found.get("delay")
        runs[name] = Run(float(label) * 1e9, found["before"], found["level"], found["placed"] * 1e9,
                         None if delay is None else delay * 1e9)
    return Simulated(point, value, margin, corner.vdd, mode, bool(new), runs)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    done = {}

    def get(name):
        if name not in done:
            done[name] = simulate(POINTS[name], tmp_path_factory.mktemp(name))
        return done[name]

    return get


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
