import json
from dataclasses import dataclass
from pathlib import Path

import pytest

from nuance import benches, cells, corners, criteria, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
LIBRARY = "sky130_fd_sc_hd__"

# slews are taken from 20 % to 80 % of the swing
RAMP_PER_SLEW = 1 / 0.6
MARGIN_NS = 0.010
LOAD_PF = 0.0005
MARGIN_SHARE = 0.02
PLACED_NS = 0.001
SLEW_MATCH_NS = 1e-6

# tools/error_control.py looks for the boundary above a written value in 0.25 ps steps up to 3 ps; the test
# itself runs only the value
STEP_PS = 0.25
STEPS = 12


@dataclass(frozen=True)
class Point:
    name: str
    timing_type: str
    table: str
    # index_1 holds the CLK slew and index_2 the D slew (ns); a pulse width has only the first
    clock_slew: float
    data_slew: float | None
    template: str
    # the decks place their clock edge and prefix around these offsets
    reference_ns: float
    edges: tuple
    output: str | None
    corner: str = "ss_n40C_1v60"
    # points where an independent bench found the cell short of the push-out limit run at the bench's own
    # load with half of its tolerances, and must pass at the table value itself
    at_value: bool = False
    cell: str = DFXTP


POINTS = {point.name: point for point in (
    Point("setup", "setup_rising", "rise_constraint", 0.01, 2.5, "constraint_second_setup.sp", 4.0,
          ("D=1", "CLK=1"), "Q=1"),
    Point("hold", "hold_rising", "fall_constraint", 2.5, 0.01, "constraint_second_hold.sp", 4.0,
          ("CLK=1", "D=0"), "Q=1"),
    Point("pulse", "min_pulse_width", "fall_constraint", 0.01, None, "constraint_second_pulse.sp", 3.0,
          ("CLK=0", "CLK=1"), None),
    Point("setup_fall_ss_2p5_5", "setup_rising", "fall_constraint", 2.5, 5.0, "constraint_second_setup.sp", 4.0,
          ("D=0", "CLK=1"), "Q=0", at_value=True),
    Point("setup_fall_ss_5_2p5", "setup_rising", "fall_constraint", 5.0, 2.5, "constraint_second_setup.sp", 4.0,
          ("D=0", "CLK=1"), "Q=0", at_value=True),
    Point("setup_fall_tt_0p5_1p5", "setup_rising", "fall_constraint", 0.5, 1.5, "constraint_second_setup.sp", 4.0,
          ("D=0", "CLK=1"), "Q=0", "tt_025C_1v80", True),
    Point("setup_fall_tt_1p5_0p5", "setup_rising", "fall_constraint", 1.5, 0.5, "constraint_second_setup.sp", 4.0,
          ("D=0", "CLK=1"), "Q=0", "tt_025C_1v80", True),
    Point("low_pulse_tt_0p5", "min_pulse_width", "fall_constraint", 0.5, None, "constraint_second_pulse.sp", 3.0,
          ("CLK=0", "CLK=1"), None, "tt_025C_1v80", True),
    Point("setup_fall_ss125_0p01_2p5", "setup_rising", "fall_constraint", 0.01, 2.5, "constraint_second_setup.sp",
          4.0, ("D=0", "CLK=1"), "Q=0", "ss_125C_1v60", True),
    Point("hold_fall_ss125_0p01_2p5", "hold_rising", "fall_constraint", 0.01, 2.5, "constraint_second_hold.sp", 4.0,
          ("CLK=1", "D=0"), "Q=1", "ss_125C_1v60", True),
    Point("setup_fall_ss_5_0p01", "setup_rising", "fall_constraint", 5.0, 0.01, "constraint_second_setup.sp", 4.0,
          ("D=0", "CLK=1"), "Q=0", at_value=True),
    Point("hold_fall_ss_0p01_2p5", "hold_rising", "fall_constraint", 0.01, 2.5, "constraint_second_hold.sp", 4.0,
          ("CLK=1", "D=0"), "Q=1", at_value=True),
    Point("dfrtp_4_setup_fall_tt_0p5_0p5", "setup_rising", "fall_constraint", 0.5, 0.5, "constraint_second_setup.sp",
          4.0, ("D=0", "CLK=1"), "Q=0", "tt_025C_1v80", True, DFRTP),
    Point("dfrtp_4_setup_fall_ss125_2p5_2p5", "setup_rising", "fall_constraint", 2.5, 2.5,
          "constraint_second_setup.sp", 4.0, ("D=0", "CLK=1"), "Q=0", "ss_125C_1v60", True, DFRTP),
    Point("dfrtp_4_setup_fall_ss_2p5_2p5", "setup_rising", "fall_constraint", 2.5, 2.5, "constraint_second_setup.sp",
          4.0, ("D=0", "CLK=1"), "Q=0", at_value=True, cell=DFRTP),
    Point("dfrtp_4_hold_rise_ss_0p01_2p5", "hold_rising", "rise_constraint", 0.01, 2.5, "constraint_second_hold.sp",
          4.0, ("CLK=1", "D=1"), "Q=0", at_value=True, cell=DFRTP),
    Point("dfrtp_4_setup_fall_ss_2p5_5", "setup_rising", "fall_constraint", 2.5, 5.0, "constraint_second_setup.sp",
          4.0, ("D=0", "CLK=1"), "Q=0", at_value=True, cell=DFRTP),
    Point("dfrtp_4_setup_fall_ss125_2p5_5", "setup_rising", "fall_constraint", 2.5, 5.0,
          "constraint_second_setup.sp", 4.0, ("D=0", "CLK=1"), "Q=0", "ss_125C_1v60", True, DFRTP),
)}
# short of the push-out limit at the written value of the committed tables
SHORT = ("dfrtp_4_setup_fall_ss125_2p5_2p5", "dfrtp_4_setup_fall_ss_2p5_2p5", "dfrtp_4_setup_fall_ss125_2p5_5")
AT_VALUE = [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason="nuance:constraints:second-bench"))
            if name in SHORT else name for name, point in POINTS.items() if point.at_value]
# a setup value below zero is its own wrong side, so only these two points probe it
WRONG_SIDE = ("setup", "hold")


def netlist(point):
    return ROOT / "build" / "netlists" / "extracted" / point.corner / f"{point.cell}.sp"


def model_path(point):
    return ROOT / "models" / "extracted" / point.corner / f"{point.cell}.json"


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


def nearest(index, slew, axis):
    number = min(range(len(index)), key=lambda place: abs(index[place] - slew))
    assert abs(index[number] - slew) <= SLEW_MATCH_NS, f"{axis} {index} holds no slew of {slew:g} ns"
    return number


def committed(point):
    model = json.loads(model_path(point).read_text())
    entry = next(entry for entry in model["constraints"] if entry["timing_type"] == point.timing_type)
    assert entry["related_pin"] == "CLK", f"{point.timing_type}: index_1 is the slew of {entry['related_pin']}"
    search = entry["search"][point.table]
    row = nearest(entry["index_1"], point.clock_slew, "index_1")
    clock_slew = entry["index_1"][row]
    worst = search["worst_state"][row]
    if point.data_slew is None:
        value = entry[point.table][row]
        data_slew = clock_slew
    else:
        column = nearest(entry["index_2"], point.data_slew, "index_2")
        value = entry[point.table][row][column]
        data_slew = entry["index_2"][column]
        worst = worst[column]
    state = search["states"][worst]
    stored = state["values"][row] if point.data_slew is None else state["values"][row][column]
    assert stored == value, f"{point.timing_type} {point.table}: worst state holds {stored}, table {value}"
    return entry["mode"], value, clock_slew, data_slew, state, search["load_pf"]


def held(cell, state):
    """Sources for the inputs other than CLK and D, at their level in the first vector of the prefix."""
    first = dict(token.split("=") for token in state["prefix"][0].split())
    moved = {token.partition("=")[0] for vector in [*state["prefix"][1:], *state["edges"]]
             for token in vector.split()}
    lines = []
    for pin in benches.inputs_of(cell):
        if pin in ("CLK", "D"):
            continue
        assert pin in first and pin not in moved, f"{pin} is not held in {state['prefix']}, {state['edges']}"
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {'{vdd}' if first[pin] == '1' else '0'}")
    return "\n".join(lines) or "* CLK and D are the only inputs"


def render(template, values):
    text = (CASES / template).read_text()
    for key, value in values.items():
        text = text.replace("{{%s}}" % key, str(value))
    assert "{{" not in text, f"{template}: unfilled field"
    return text


def step_name(step):
    return f"step_{step}"


def bench(point, scan=False):
    if not netlist(point).is_file():
        pytest.fail(f"{netlist(point)} is missing; run make netlists first")
    corner = corners.get(point.corner)
    cell = cells.load(point.cell)
    mode, value, clock_slew, data_slew, state, load_pf = committed(point)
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
    scanned = {}
    if point.at_value:
        scanned["value"] = value
        if scan:
            scanned.update({step_name(step): value + step * STEP_PS * 1e-3 for step in range(1, STEPS + 1)})
    offsets.update(scanned)
    if point.name in WRONG_SIDE:
        offsets["wrong"] = -abs(value) if point.timing_type == "setup_rising" else -(abs(value) + 1.0)
    labels = {name: f"{offset * 1e-9:.6g}" for name, offset in offsets.items()}
    assert len(set(labels.values())) == len(labels), labels
    for name in scanned:
        assert abs(float(labels[name]) * 1e9 - offsets[name]) <= 1e-7, f"{name}: {labels[name]} for {offsets[name]}"

    # the clock edge comes after the prefix and the earliest D edge, and the stop after the clock ramp
    if point.template == "constraint_second_hold.sp":
        # D moves to the value to store at 5.05 ns and Q is read at 7.5 ns, both before the clock edge
        clock_at = max(10.0, 5.6 + data_ramp / 2 - min(offsets.values()), 7.6 + clock_ramp / 2)
        stop = max(15.0, clock_at + clock_ramp / 2 + 2.5, clock_at + max(offsets.values()) + 0.5)
    else:
        clock_at = max(11.0, 4.5 + max(offsets.values()) + data_ramp / 2, 4.5 + clock_ramp / 2)
        stop = max(15.0, clock_at + clock_ramp / 2 + 2.5)
    if point.at_value:
        assert load_pf == LOAD_PF, f"the bench loads Q with {load_pf:g} pF"
        control = benches.error_control("constraint").halved().check(LOAD_PF, corner.vdd, point.name)
        options, step, load = control.option(), f"{control.guard * 1e12:.6g}p", f"{LOAD_PF * 1e3:g}f"
    else:
        options, step, load = benches.solver_option("second"), "4p", "1f"
    text = render(point.template, {
        "cell": point.cell.removeprefix(LIBRARY), "models": benches.models_path(), "process": corner.process,
        "netlist": netlist(point).resolve(), "temp": corner.temp, "options": options, "vdd": corner.vdd,
        "half": corner.vdd / 2, "held": held(cell, state), "instance": benches._instance(cell),
        "clock_ramp": f"{clock_ramp * 1e-9:.6g}", "data_ramp": f"{data_ramp * 1e-9:.6g}",
        "old": "{vdd}" if new == 0 else "0", "new": "{vdd}" if new == 1 else "0",
        "edge": "rise" if new else "fall", "release": "fall" if new else "rise", "beyond": ">" if new else "<",
        "clock_at": f"{clock_at:.6g}n", "stop": f"{stop:.6g}n", "end": f"{stop - 0.01:.6g}n",
        "step": step, "load": load, "offsets": " ".join(labels.values())})
    deck = spice.Deck(f"constraint_second_{point.name}", text, point.corner, list(labels.values()))
    return deck, labels, Simulated(point, value, margin, corner.vdd, mode, bool(new), {})


def read_runs(result, labels, results):
    for name, label in labels.items():
        found = results[label]
        delay = found.get("delay")
        result.runs[name] = Run(float(label) * 1e9, found["before"], found["level"], found["placed"] * 1e9,
                                None if delay is None else delay * 1e9)


def simulate(folder, jobs, scan=False):
    """Every point, one deck each; returns the results by name and the core-seconds of the runs."""
    made = {name: bench(point, scan) for name, point in POINTS.items()}
    decks = [deck for deck, _, _ in made.values()]
    expected = {deck.name: {label: ["before", "level", "placed"] for label in labels.values()}
                for deck, labels, _ in made.values()}
    results, seconds, _ = spice.run_all(decks, expected, Path(folder) / "cache", Path(folder) / "runs", jobs)
    done = {}
    for name, (deck, labels, result) in made.items():
        read_runs(result, labels, results[deck.name])
        done[name] = result
    return done, seconds


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, jobs):
    done, _ = simulate(tmp_path_factory.mktemp("second"), jobs)
    return done.__getitem__


def reference_of(result):
    if result.mode == "pulse":
        return criteria.Reference()
    return criteria.Reference(delay_ns=result.runs["reference"].delay_ns)


def verdict(result, name):
    run = result.runs[name]
    probe = criteria.Probe(offset_ns=run.offset_ns, level_v=run.level_v, delay_ns=run.delay_ns)
    return criteria.judge(result.mode, probe, reference_of(result), result.vdd, result.rising)


def boundary_ps(result):
    """The smallest step above the written value (ps) at which the point passes, or None up to STEPS steps."""
    for step in range(1, STEPS + 1):
        if verdict(result, step_name(step)).passed:
            return step * STEP_PS
    return None


def shortfall(result):
    if step_name(1) not in result.runs:
        return "the steps above it are run by tools/error_control.py second"
    above = boundary_ps(result)
    if above is None:
        return f"still failing {STEPS * STEP_PS:g} ps above the value"
    return f"passes {above:g} ps above the value, so short by up to {above:g} ps"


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
@pytest.mark.parametrize("name", WRONG_SIDE)
def test_constrained_edge_on_the_wrong_side_fails(simulated, name):
    result = simulated(name)
    check_stimulus(result, "wrong")
    outcome = verdict(result, "wrong")
    assert not outcome.passed, f"{result.runs['wrong'].offset_ns:g} ns: {outcome.reason}"


# the written value itself, with half of the bench's tolerances and at its load
@pytest.mark.parametrize("name", AT_VALUE)
def test_written_value_passes_with_the_tolerances_halved(simulated, name):
    result = simulated(name)
    check_stimulus(result, "value")
    outcome = verdict(result, "value")
    assert outcome.passed, f"{result.value_ns:g} ns: {outcome.reason}, {shortfall(result)}"
