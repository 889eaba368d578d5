import json
from pathlib import Path

import pytest

from nuance import benches, constraints, corners, kit, model, spice

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlists" / "extracted" / "ss_n40C_1v60"
CELL = "sky130_fd_sc_hd__dfxtp_1"
DFRTP_4 = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "ss_n40C_1v60"
MODELS = ROOT / "models" / "extracted" / CORNER
# The first index slew and load give the sharpest input ramp and output edge, where the limit is almost all
# intrinsic term. The clear point checks the load term, where dfxtp_1's rate moved dfrtp_4's fall slew most.
FAST_POINT = (0.01, 0.0005)
CLEAR_POINT = (0.629961, 0.254827)


def tag(scale):
    return f"x{scale:g}".replace(".", "p")


def sweeps(scale):
    corner = corners.get(CORNER)
    header = kit.read_header(kit.liberty_path(corner))
    cell = benches.load_cell(CELL)
    inverter = benches.load_cell(model.INVERTER)
    arc = cell["arc"][0]
    committed = json.loads((MODELS / f"{CELL}.json").read_text())
    c_inverter = committed["inverter"]["capacitance"]
    c_clock = next(pin["capacitance"] for pin in committed["pins"] if pin["name"] == "CLK")
    made = [
        benches.grid_sweep(cell, arc, corner, header, NETLISTS, [0.223607], [0.0005], decks=1,
                           name=f"grid_{tag(scale)}", scale=scale),
        benches.effort_sweep(cell, arc, corner, header, NETLISTS, inverter, c_inverter, c_clock, [1],
                             f"effort_{tag(scale)}", scale),
        benches.tau_sweep(inverter, corner, header, NETLISTS, c_inverter, [1], f"tau_{tag(scale)}", scale),
        benches.capacitance_sweep(cell, cell["pin"][0], corner, header, NETLISTS, model.CAPACITANCE_SLEW_NS,
                                  f"cap_{tag(scale)}", scale),
    ]
    return [sweep for sweep, _ in made]


def movements(results):
    """Percent change of every delay, slew and charge at half the limit, largest first."""
    moved = []
    for name, points in results.items():
        if "_x0p5" in name:
            continue
        half = results[name.replace("_x1", "_x0p5")]
        for point, values in points.items():
            for key, value in values.items():
                if key[0] in "dsq":
                    other = half[point][key]
                    moved.append((100 * abs(other - value) / abs(value), f"{name} {point} {key}: {value} against "
                                  f"{other}"))
    return sorted(moved, reverse=True)


def simulate(decks, expected, folder, jobs):
    # half-limit decks start first because they run longest and would otherwise leave a core idle at the end
    order = sorted(decks, key=lambda deck: "_x0p5" not in deck.name)
    results, _, hits = spice.run_all(order, expected, folder / "cache", folder / "runs", jobs)
    assert hits == 0
    return results


def simulate_sweeps(sweeps, folder, jobs):
    decks, expected = [], {}
    for sweep in sweeps:
        decks += sweep.decks
        expected.update(sweep.expected)
    return simulate(decks, expected, folder, jobs)


def committed_clock(cell_name):
    path = MODELS / f"{cell_name}.json"
    if not path.is_file():
        return None
    pins = json.loads(path.read_text())["pins"]
    return next(pin["capacitance"] for pin in pins if pin["name"] == "CLK")


def narrow(patch):
    # hold fall at CLK 2.5 ns and D 0.01 ns, the point of dfxtp_1 whose boundary moved most with the limit,
    # searched to 0.2 ps from 20 ps either side of the committed value
    committed = json.loads((MODELS / f"{CELL}.json").read_text())
    entry = next(entry for entry in committed["constraints"] if entry["timing_type"] == "hold_rising")
    value = constraints.ticks(entry["fall_constraint"][1][0])
    patch.setattr(constraints, "RESOLUTION", 2)
    patch.setattr(constraints, "INSIDE", 1)
    patch.setattr(constraints, "first_bracket", lambda entry, values: (value - 200, value + 200))


def hold_benches():
    corner = corners.get(CORNER)
    header = kit.read_header(kit.liberty_path(corner))
    cell = benches.load_cell(CELL)
    spec = next(spec for spec in constraints.load_specs(cell) if spec.timing_type == "hold_rising")
    limit = constraints.step_limit_ns
    made = []
    with pytest.MonkeyPatch.context() as patch:
        narrow(patch)
        for scale in (1.0, 0.5):
            patch.setattr(constraints, "step_limit_ns", lambda *ramps, scale=scale: scale * limit(*ramps))
            made.append(constraints.constraint_bench(cell, spec, "fall_constraint", corner, header, NETLISTS,
                                                     [2.5], [0.01], 0.0005, f"hold_x{scale:g}".replace(".", "p")))
    return made


# dfxtp_1 sweeps and the hold search in one batch
@pytest.fixture(scope="module")
def dfxtp_1(tmp_path_factory, jobs):
    if not (NETLISTS / f"{CELL}.sp").is_file():
        pytest.fail(f"{NETLISTS} holds no netlist of {CELL}; run make netlists first")
    made = sweeps(1.0) + sweeps(0.5)
    hold = hold_benches()
    decks = [bench.deck for bench in hold]
    expected = {bench.deck.name: {} for bench in hold}
    for sweep in made:
        decks += sweep.decks
        expected.update(sweep.expected)
    results = simulate(decks, expected, tmp_path_factory.mktemp("dfxtp_1"), jobs)
    swept = {deck.name: results[deck.name] for sweep in made for deck in sweep.decks}
    return swept, hold, results


# a batch of its own, because its cap and effort decks carry the same names (and titles) as those of dfxtp_1
@pytest.fixture(scope="module")
def dfrtp_4(tmp_path_factory, jobs):
    if not (NETLISTS / f"{DFRTP_4}.sp").is_file():
        pytest.fail(f"{NETLISTS} holds no netlist of {DFRTP_4}; run make netlists first")
    if not (MODELS / f"{CELL}.json").is_file():
        pytest.fail(f"{MODELS} holds no model file of {CELL}, whose inv_1 entry drives the effort bench")
    corner = corners.get(CORNER)
    header = kit.read_header(kit.liberty_path(corner))
    cell = benches.load_cell(DFRTP_4)
    inverter = benches.load_cell(model.INVERTER)
    arcs = {arc["timing_type"]: arc for arc in cell["arc"]}
    clock = next(pin for pin in cell["pin"] if pin["name"] == "CLK")
    c_inverter = json.loads((MODELS / f"{CELL}.json").read_text())["inverter"]["capacitance"]
    folder = tmp_path_factory.mktemp("dfrtp_4")

    # the effort bench loads Q with the CLK capacitance, so those decks run first when no model file gives it
    measured = [benches.capacitance_sweep(cell, clock, corner, header, NETLISTS, model.CAPACITANCE_SLEW_NS,
                                          f"cap_{tag(scale)}", scale) for scale in (1.0, 0.5)]
    waiting = [sweep for sweep, _ in measured]
    results = {}
    c_clock = committed_clock(DFRTP_4)
    if c_clock is None:
        results = simulate_sweeps(waiting, folder, jobs)
        waiting = []
        c_clock = model.capacitance(results, "cap_x1", corner.vdd, measured[0][1])["capacitance"]

    # clock to Q, clear and effort
    made = []
    for scale in (1.0, 0.5):
        made += [
            benches.point_sweep(cell, arcs["rising_edge"], corner, header, NETLISTS, [("fast", *FAST_POINT, {})],
                                1, f"grid_clk_{tag(scale)}", scale),
            benches.point_sweep(cell, arcs["clear"], corner, header, NETLISTS,
                                [("fast", *FAST_POINT, {}), ("slow", *CLEAR_POINT, {})], 1,
                                f"grid_clear_{tag(scale)}", scale),
            benches.effort_sweep(cell, arcs["rising_edge"], corner, header, NETLISTS, inverter, c_inverter, c_clock,
                                 [1], f"effort_{tag(scale)}", scale),
        ]
    results.update(simulate_sweeps(waiting + [sweep for sweep, _ in made], folder, jobs))
    return results


def test_half_step_limit_moves_every_bench_less_than_half_a_percent(dfxtp_1):
    swept, _, _ = dfxtp_1
    moved = movements(swept)
    assert moved[0][0] <= 0.5, moved[0][1]
    assert len(moved) >= 14


def test_half_step_limit_moves_every_dfrtp_4_bench_less_than_half_a_percent(dfrtp_4):
    moved = movements(dfrtp_4)
    assert moved[0][0] <= 0.5, moved[0][1]
    assert len(moved) == 18


def test_dfrtp_4_steps_on_its_own_load_term_and_dfxtp_1_on_the_default():
    strong = benches.load_cell(DFRTP_4)
    load = CLEAR_POINT[1]
    assert benches.edge_rate(benches.load_cell(CELL)) == benches.EDGE_NS_PER_PF
    assert benches.edge_rate(strong) == strong["edge_ns_per_pf"] < benches.EDGE_NS_PER_PF
    assert benches.step_limit(1e-9, load, benches.edge_rate(strong)) < benches.step_limit(1e-9, load)
    assert benches.edge_base(benches.load_cell(CELL)) == benches.EDGE_NS
    assert benches.edge_base(strong) == strong["edge_ns"] > benches.EDGE_NS
    # 40 ps at no load doubles the limit at the first index load against dfxtp_1's 20 ps
    assert benches.step_limit(1e-9, 0.0005, benches.edge_rate(strong), benches.edge_base(strong)) == \
        pytest.approx((0.04 + 1.25 * 0.0005) * 1e-9 / 0.6 / 20)
    with pytest.raises(benches.BenchError, match="edge_ns_per_pf"):
        benches.edge_rate({"cell": DFRTP_4, "edge_ns_per_pf": "1.25"})
    with pytest.raises(benches.BenchError, match="edge_ns "):
        benches.edge_base({"cell": DFRTP_4, "edge_ns": 0})


def test_half_step_limit_moves_a_constraint_value_less_than_half_a_percent(dfxtp_1, monkeypatch):
    _, made, results = dfxtp_1
    assert made[0].plans[0].step_s == pytest.approx(2 * made[1].plans[0].step_s)
    narrow(monkeypatch)
    vdd = corners.get(CORNER).vdd
    full, half = (constraints.replay(bench, results[bench.deck.name], vdd)[0][(0, 0)] for bench in made)
    assert abs(full - half) <= 0.005 * abs(full), f"{full} ns against {half} ns"
