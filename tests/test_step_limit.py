import json
from pathlib import Path

import pytest

from nuance import benches, corners, kit, model, spice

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
