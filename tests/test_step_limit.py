import json
from pathlib import Path

import pytest

from nuance import benches, cells, constraints, corners, kit, model, spice, tables

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlists" / "extracted" / "ss_n40C_1v60"
CELL = "sky130_fd_sc_hd__dfxtp_1"
DFRTP_4 = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "ss_n40C_1v60"
MODELS = ROOT / "models" / "extracted" / CORNER
# halving every tolerance and the guard must move no delay, slew or charge by this much (percent)
BOUND_PCT = 0.15


def tag(halved):
    return "half" if halved else "full"


def control(kind, halved):
    setting = benches.error_control(kind)
    return setting.halved() if halved else setting


def committed(cell_name):
    path = MODELS / f"{cell_name}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; the benches take their capacitances and index from it")
    return json.loads(path.read_text())


def extremes(entry):
    """The fastest input into the largest load and the slowest input into the smallest, on the grid and
    between its points."""
    slews, loads = entry["index_1"], entry["index_2"]
    grid = [("fast", slews[0], loads[-1], {}), ("slow", slews[-1], loads[0], {})]
    unseen = [("fast", slews[0], tables.geometric_midpoint(loads[-2], loads[-1]), {}),
              ("slow", slews[-1], tables.geometric_midpoint(loads[0], loads[1]), {})]
    return grid, unseen


def cell_sweeps(cell_name, halved):
    corner = corners.get(CORNER)
    header = kit.read_header(kit.liberty_path(corner))
    cell = cells.load(cell_name)
    inverter = cells.load(cells.INVERTER)
    stored = committed(cell_name)
    c_inverter = stored["inverter"]["capacitance"]
    pins = {pin["name"]: pin for pin in stored["pins"]}
    arcs = {(arc["related_pin"], arc["pin"]): arc for arc in stored["arcs"] + stored["left_out"]}
    short = cell_name.split("__")[-1]
    made = []
    for number, arc in enumerate(cell["arc"]):
        entry = arcs[(arc["related_pin"], arc["pin"])]
        grid, unseen = extremes(entry)
        c_pin = pins[arc["related_pin"]]["capacitance"]
        # an inv_1 driver cannot work at an input effort whose load is smaller than the pin (RESET_B)
        least = min(effort for effort in model.EFFORTS if effort * c_inverter >= c_pin)
        name = f"{short}_{arc['related_pin']}_{tag(halved)}"
        made += [
            benches.point_sweep(cell, arc, corner, header, NETLISTS, grid, 1, f"grid_{name}", control("grid", halved)),
            benches.point_sweep(cell, arc, corner, header, NETLISTS, unseen, 1, f"heldout_{name}",
                                control("heldout", halved)),
            benches.effort_sweep(cell, arc, corner, header, NETLISTS, inverter, c_inverter, c_pin,
                                 [least, model.EFFORTS[-1]], f"effort_{name}", control("effort", halved)),
            # the driver works hardest at the largest h_in, so its edge into the cell is slowest there
            benches.driven_sweep(cell, arc, corner, header, NETLISTS, inverter, c_inverter, c_pin,
                                 [("large", model.MISMATCH_EFFORTS[-1], least),
                                  ("small", least, model.MISMATCH_EFFORTS[-1])],
                                 f"mismatch_{name}", control("mismatch", halved)),
        ]
    smallest = min(arc["index_2"][0] for arc in arcs.values())
    clock = next(pin for pin in cell["pin"] if pin["name"] == "CLK")
    made.append(benches.capacitance_sweep(cell, clock, corner, header, NETLISTS, model.CAPACITANCE_SLEW_NS,
                                          f"cap_{short}_{tag(halved)}", smallest, control("capacitance", halved)))
    if cell_name == CELL:
        made.append(benches.tau_sweep(inverter, corner, header, NETLISTS, c_inverter,
                                      [model.EFFORTS[0], model.EFFORTS[-1]], f"tau_{tag(halved)}",
                                      control("tau", halved)))
    return [sweep for sweep, _ in made]


def narrow(patch):
    # hold fall at CLK 2.5 ns and D 0.01 ns, searched to 0.2 ps from 20 ps above the committed value, whose
    # first outward step of 40 ps lands 20 ps below it
    entry = next(entry for entry in committed(CELL)["constraints"] if entry["timing_type"] == "hold_rising")
    value = constraints.ticks(entry["fall_constraint"][1][0])
    patch.setattr(constraints, "RESOLUTION", 2)
    patch.setattr(constraints, "predict", lambda *args: constraints.Prediction(
        "first", (), (value + 200) * constraints.WEIGHT, 400))


def hold_benches():
    corner = corners.get(CORNER)
    header = kit.read_header(kit.liberty_path(corner))
    cell = cells.load(CELL)
    spec = next(spec for spec in constraints.load_specs(cell) if spec.timing_type == "hold_rising")
    made = []
    with pytest.MonkeyPatch.context() as patch:
        narrow(patch)
        for halved in (False, True):
            made.append(constraints.constraint_bench(cell, spec, "fall_constraint", corner, header, NETLISTS,
                                                     [2.5], [0.01], 0.0005, f"hold_{tag(halved)}",
                                                     control=control("constraint", halved)))
    return made


def movements(results):
    """Percent change of every delay, slew and charge with the tolerances halved, largest first."""
    moved = []
    for name, points in results.items():
        if "_full" not in name:
            continue
        half = results[name.replace("_full", "_half")]
        for point, values in points.items():
            for key, value in values.items():
                if key[0] in "dsq":
                    other = half[point][key]
                    moved.append((100 * abs(other - value) / abs(value), f"{name} {point} {key}: {value} against "
                                  f"{other}"))
    return sorted(moved, reverse=True)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, jobs):
    for cell_name in (CELL, DFRTP_4):
        if not (NETLISTS / f"{cell_name}.sp").is_file():
            pytest.fail(f"{NETLISTS} holds no netlist of {cell_name}; run make netlists first")
    sweeps = {cell_name: cell_sweeps(cell_name, False) + cell_sweeps(cell_name, True) for cell_name in (CELL, DFRTP_4)}
    hold = hold_benches()
    decks = [bench.deck for bench in hold]
    expected = {bench.deck.name: {} for bench in hold}
    for made in sweeps.values():
        for sweep in made:
            decks += sweep.decks
            expected.update(sweep.expected)
    # halved decks start first because they run longest and would otherwise leave a core idle at the end
    decks.sort(key=lambda deck: "_half" not in deck.name)
    folder = tmp_path_factory.mktemp("halved")
    results, _, hits = spice.run_all(decks, expected, folder / "cache", folder / "runs", jobs)
    assert hits == 0
    by_cell = {cell_name: {deck.name: results[deck.name] for sweep in made for deck in sweep.decks}
               for cell_name, made in sweeps.items()}
    return by_cell, hold, results


# every delay, slew and charge of the benches, with each of the clear's six side states measured
@pytest.mark.parametrize("cell_name, count", [(CELL, 42), (DFRTP_4, 130)])
def test_halved_tolerances_move_every_bench_less_than_the_bound(simulated, cell_name, count):
    by_cell, _, _ = simulated
    moved = movements(by_cell[cell_name])
    assert len(moved) == count
    assert moved[0][0] < BOUND_PCT, moved[0][1]


def test_halved_tolerances_move_a_constraint_value_less_than_the_bound(simulated, monkeypatch):
    _, made, results = simulated
    assert made[0].plans[0].step_s == pytest.approx(2 * made[1].plans[0].step_s)
    assert benches.error_control("constraint").halved().option() in made[1].deck.text
    narrow(monkeypatch)
    vdd = corners.get(CORNER).vdd
    full, half = (constraints.replay(bench, results[bench.deck.name], vdd)[0][(0, 0)] for bench in made)
    assert abs(full - half) < BOUND_PCT / 100 * abs(full), f"{full} ns against {half} ns"


@pytest.mark.parametrize("halved", [False, True])
def test_both_sides_solve_with_the_solver_of_their_bench(halved):
    sweeps = [sweep for cell_name in (CELL, DFRTP_4) for sweep in cell_sweeps(cell_name, halved)]
    decks = [deck for sweep in sweeps for deck in sweep.decks] + [bench.deck for bench in hold_benches()]
    assert sorted({deck.name.split("_")[0] for deck in decks}) == \
        ["cap", "effort", "grid", "heldout", "hold", "mismatch", "tau"]
    for deck in decks:
        prefix = deck.name.split("_")[0]
        kind = {"cap": "capacitance", "hold": "constraint"}.get(prefix, prefix)
        assert spice.requested_solver(deck.text, deck.name) == benches.error_control(kind).solver


def test_movement_is_measured_in_both_directions():
    results = {"grid_x_full": {"p": {"d0": 1.0, "s0": 2.0, "b0": 0.0}},
               "grid_x_half": {"p": {"d0": 1.002, "s0": 1.99, "b0": 1.6}}}
    moved = movements(results)
    assert [round(pct, 6) for pct, _ in moved] == [0.5, 0.2]
    swapped = {"grid_x_full": results["grid_x_half"], "grid_x_half": results["grid_x_full"]}
    assert moved[0][0] > movements(swapped)[1][0]
    with pytest.raises(KeyError):
        movements({"grid_x_full": results["grid_x_full"]})
