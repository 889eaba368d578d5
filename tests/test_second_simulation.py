import json
from pathlib import Path

import numpy as np
import pytest

from nuance import benches, corners, effort, spice, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NETLISTS = ROOT / "build" / "netlists" / "extracted" / "ss_n40C_1v60"
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "ss_n40C_1v60"
FO4_CORNERS = ["ss_n40C_1v60", "ss_125C_1v60", "tt_025C_1v80"]


def committed(corner=CORNER):
    return json.loads((ROOT / "models" / "extracted" / corner / f"{CELL}.json").read_text())


def fanout_of_four(corner_name):
    netlist = NETLISTS.parent / corner_name / "sky130_fd_sc_hd__inv_1.sp"
    corner = corners.get(corner_name)
    text = (CASES / "fo4_inv_1.sp").read_text()
    for key, value in {"models": benches.models_path(), "process": corner.process, "netlist": netlist.resolve(),
                       "temp": corner.temp, "options": benches.solver_option("second"), "vdd": corner.vdd,
                       "half": corner.vdd / 2}.items():
        text = text.replace("{{%s}}" % key, str(value))
    return netlist, spice.Deck(f"fo4_{corner_name}", text, corner_name, ["fo4"])


# a corner without its netlist is left out of the batch and fails in its own test
@pytest.fixture(scope="module")
def chains(tmp_path_factory, jobs):
    decks = [deck for netlist, deck in map(fanout_of_four, FO4_CORNERS) if netlist.is_file()]
    folder = tmp_path_factory.mktemp("fo4")
    results, _, _ = spice.run_all(decks, {deck.name: {"fo4": ["rise", "fall"]} for deck in decks},
                                  folder / "cache", folder / "runs", jobs)
    return results


@pytest.mark.parametrize("corner_name", FO4_CORNERS)
def test_fanout_of_four_chain_agrees_with_tau_g_and_p(chains, corner_name):
    netlist, deck = fanout_of_four(corner_name)
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make netlists first")
    results = chains[deck.name]
    model = committed(corner_name)
    inverter, tau = model["inverter"], model["tau_ns"]
    for edge in ("rise", "fall"):
        predicted = tau * (inverter[f"g_{edge}"] * 4 + inverter[f"p_{edge}"])
        simulated = results["fo4"][edge] * 1e9
        # the fall is 64 to 79% of the rise, so 10% catches a swapped edge or a doubled tau
        assert predicted == pytest.approx(simulated, rel=0.10), edge


def grid_delay(arc, table, tau, slew, load):
    """Row model at one load, interpolated linearly in slew between index rows."""
    rows = arc["fit"]["tables"][table]["rows"]
    h = load / arc["fit"]["c_in"]
    values = [float(effort.row_from_record(row)(h, tau)) for row in rows]
    return float(np.interp(slew, arc["index_1"], values))


@pytest.mark.parametrize("corner", ["ss_n40C_1v60", "ss_125C_1v60", "tt_025C_1v80"])
def test_effort_slope_agrees_with_the_ideal_ramp_grid(corner):
    model = committed(corner)
    tau = model["tau_ns"]
    inverter = model["inverter"]
    arc = model["arcs"][0]
    c_in = arc["fit"]["c_in"]
    # CLK rises in both measured edges, so the driver's edge is inv_1's rising output at the same effort
    slews = dict(zip(inverter["h"], inverter["rise_slew_ns"]))
    for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
        slope_effort = model["arcs"][0]["fit"]["effort"][edge]["g"] * tau
        low, high = (grid_delay(arc, table, tau, slews[h], h * c_in) for h in (1, 8))
        slope_grid = (high - low) / 7.0
        # rise and fall slopes differ by about 60%, so 15% catches a swapped edge or a doubled tau
        assert slope_grid == pytest.approx(slope_effort, rel=0.15), (corner, edge, slope_grid, slope_effort)


@pytest.mark.parametrize("corner", ["ss_n40C_1v60", "ss_125C_1v60", "tt_025C_1v80"])
def test_alpha_and_compact_model_agree_with_the_ideal_ramp_grid(corner):
    model = committed(corner)
    tau = model["tau_ns"]
    arc = model["arcs"][0]
    c_in = arc["fit"]["c_in"]
    mapping = effort.slew_map(model["inverter"]["h"], model["inverter"]["rise_slew_ns"])
    slew = {h: mapping.intercept + mapping.slope * h for h in (1, 4, 8)}
    measured = {table: arc["fit"]["tables"][table]["measured"] for table in ("cell_rise", "cell_fall")}

    def grid(table, h_in, h):
        return tables.interpolate(arc["index_1"], arc["index_2"], measured[table], slew[h_in], h * c_in)

    for edge, table, other in (("rise", "cell_rise", "cell_fall"), ("fall", "cell_fall", "cell_rise")):
        fitted = arc["compact"][edge]
        compact = effort.Compact(fitted["g"], fitted["p"], fitted["alpha"], fitted["g_in"])

        # alpha from two driver slews at h = 4 on the ideal-ramp grid, a separate simulation
        alpha_grid = -np.log(grid(table, 8, 4) / grid(table, 1, 4)) / np.log(8)
        assert fitted["alpha"] == pytest.approx(alpha_grid, rel=0.20), (corner, edge, alpha_grid)

        # the other edge grows by 25% or more apart, so 10% catches a swapped edge
        growth = float(compact(8, 8, tau) - compact(1, 1, tau))
        assert growth == pytest.approx(grid(table, 8, 8) - grid(table, 1, 1), rel=0.10), (corner, edge)
        assert growth != pytest.approx(grid(other, 8, 8) - grid(other, 1, 1), rel=0.20), (corner, edge)
