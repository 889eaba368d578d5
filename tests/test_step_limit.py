import json
from pathlib import Path

import pytest

from nuance import benches, constraints, corners, kit, model, spice

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlists" / "extracted" / "ss_n40C_1v60"
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "ss_n40C_1v60"


def sweeps(scale):
    corner = corners.get(CORNER)
    header = kit.read_header(kit.liberty_path(corner))
    cell = benches.load_cell(CELL)
    inverter = benches.load_cell(model.INVERTER)
    arc = cell["arc"][0]
    committed = json.loads((ROOT / "models" / "extracted" / CORNER / f"{CELL}.json").read_text())
    c_inverter = committed["inverter"]["capacitance"]
    c_clock = next(pin["capacitance"] for pin in committed["pins"] if pin["name"] == "CLK")
    tag = f"x{scale:g}".replace(".", "p")
    made = [
        benches.grid_sweep(cell, arc, corner, header, NETLISTS, [0.223607], [0.0005], decks=1,
                           name=f"grid_{tag}", scale=scale),
        benches.effort_sweep(cell, arc, corner, header, NETLISTS, inverter, c_inverter, c_clock, [1],
                             f"effort_{tag}", scale),
        benches.tau_sweep(inverter, corner, header, NETLISTS, c_inverter, [1], f"tau_{tag}", scale),
        benches.capacitance_sweep(cell, cell["pin"][0], corner, header, NETLISTS, model.CAPACITANCE_SLEW_NS,
                                  f"cap_{tag}", scale),
    ]
    return [sweep for sweep, _ in made]


def test_half_step_limit_moves_every_bench_less_than_half_a_percent(tmp_path):
    if not (NETLISTS / f"{CELL}.sp").is_file():
        pytest.fail(f"{NETLISTS} holds no netlist of {CELL}; run make netlists first")
    decks, expected = [], {}
    for scale in (1.0, 0.5):
        for sweep in sweeps(scale):
            decks += sweep.decks
            expected.update(sweep.expected)
    results, _, hits = spice.run_all(decks, expected, tmp_path / "cache", tmp_path / "runs", 4)
    assert hits == 0
    compared = 0
    for name, points in results.items():
        if "_x0p5" in name:
            continue
        half = results[name.replace("_x1", "_x0p5")]
        for point, values in points.items():
            for key, value in values.items():
                if key[0] in "dsq":
                    other = half[point][key]
                    assert abs(other - value) <= 0.005 * abs(value), f"{name} {point} {key}: {value} against {other}"
                    compared += 1
    assert compared >= 14


def test_half_step_limit_moves_a_constraint_value_less_than_half_a_percent(tmp_path, monkeypatch):
    # hold fall at CLK 2.5 ns and D 0.01 ns, the point of dfxtp_1 whose boundary moved most with the limit,
    # searched to 0.2 ps from 20 ps either side of the committed value
    if not (NETLISTS / f"{CELL}.sp").is_file():
        pytest.fail(f"{NETLISTS} holds no netlist of {CELL}; run make netlists first")
    committed = json.loads((ROOT / "models" / "extracted" / CORNER / f"{CELL}.json").read_text())
    entry = next(entry for entry in committed["constraints"] if entry["timing_type"] == "hold_rising")
    value = constraints.ticks(entry["fall_constraint"][1][0])
    corner = corners.get(CORNER)
    header = kit.read_header(kit.liberty_path(corner))
    cell = benches.load_cell(CELL)
    spec = next(spec for spec in constraints.load_specs(cell) if spec.timing_type == "hold_rising")
    monkeypatch.setattr(constraints, "RESOLUTION", 2)
    monkeypatch.setattr(constraints, "INSIDE", 1)
    monkeypatch.setattr(constraints, "first_bracket", lambda entry, values: (value - 200, value + 200))
    limit = constraints.step_limit_ns
    made = []
    for scale in (1.0, 0.5):
        monkeypatch.setattr(constraints, "step_limit_ns", lambda *ramps, scale=scale: scale * limit(*ramps))
        made.append(constraints.constraint_bench(cell, spec, "fall_constraint", corner, header, NETLISTS, [2.5],
                                                 [0.01], 0.0005, f"hold_x{scale:g}".replace(".", "p")))
    assert made[0].plans[0].step_s == pytest.approx(2 * made[1].plans[0].step_s)
    results, _, hits = spice.run_all([bench.deck for bench in made], {bench.deck.name: {} for bench in made},
                                     tmp_path / "cache", tmp_path / "runs", 2)
    assert hits == 0
    full, half = (constraints.replay(bench, results[bench.deck.name], corner.vdd)[0][(0, 0)] for bench in made)
    assert abs(full - half) <= 0.005 * abs(full), f"{full} ns against {half} ns"
