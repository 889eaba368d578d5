import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import search_side_by_side as side  # noqa: E402
from nuance import constraints  # noqa: E402

DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
SETUP = "constraint_setup_rising_D_rise_dfxtp_1_tt_025C_1v80"
PULSE = "constraint_min_pulse_width_CLK_rise_dfxtp_1_tt_025C_1v80"
RECOVERY = "constraint_recovery_rising_RESET_B_rise_dfrtp_4_tt_025C_1v80"


def deck(cell, timing_type):
    return {"cell": cell, "corner": "tt_025C_1v80", "timing_type": timing_type, "table": "rise_constraint",
            "state": 0}


def old_point(value, probes, bracket):
    return {"value_ns": value, "probes": probes, "widened": 0, "start_ns": [value - 0.05, value + 0.05],
            "bracket_ns": bracket, "reference_ns": None, "reference_point": None}


def new_point(value, probes, prediction="pair", outward=1, model_steps=0):
    return {"value_ns": value, "probes": probes, "outward": outward, "model_steps": model_steps,
            "prediction": prediction, "start_ns": value, "first_step_ns": 0.005,
            "bracket_ns": [value - 0.001, value], "reference_ns": None, "reference_point": None}


def replay():
    """Two decks of dfxtp_1 (two points and one) and one of dfrtp_4."""
    decks = {SETUP: deck(DFXTP, "setup_rising"), PULSE: deck(DFXTP, "min_pulse_width"),
             RECOVERY: deck(DFRTP, "recovery_rising")}
    costs = {f"old_{SETUP}": 40.04, f"new_{SETUP}": 22.0, f"old_{PULSE}": 12.0, f"new_{PULSE}": 9.0,
             f"old_{RECOVERY}": 30.0, f"new_{RECOVERY}": 33.0}
    replayed = {
        "old": {SETUP: {"c0_0": old_point(0.1, 14, [0.099, 0.1]), "c0_1": old_point(0.2, 13, [0.1992, 0.2])},
                PULSE: {"c0_0": old_point(0.3, 11, [0.2995, 0.3])},
                RECOVERY: {"c0_0": old_point(0.4, 15, [0.3998, 0.4])}},
        "new": {SETUP: {"c0_0": new_point(0.0995, 7, "first", 3, 2), "c0_1": new_point(0.2013, 10)},
                PULSE: {"c0_0": new_point(0.3, 5, "first")},
                RECOVERY: {"c0_0": new_point(0.4002, 16, "axis", 2, 4)}}}
    return decks, costs, replayed


def test_rows_of_each_deck():
    tables = side.table_rows(*replay())
    assert [table["deck"] for table in tables] == sorted([SETUP, PULSE, RECOVERY])
    setup = next(table for table in tables if table["deck"] == SETUP)
    assert setup["cell"] == DFXTP and setup["timing_type"] == "setup_rising"
    assert setup["old"] == {"transients": 27, "mean_transients": 13.5, "largest_transients": 14, "core_seconds": 40.0}
    assert setup["new"] == {"transients": 17, "mean_transients": 8.5, "largest_transients": 10, "core_seconds": 22.0}
    first, second = setup["points"]
    assert first == {"point": "c0_0", "old_ns": 0.1, "new_ns": 0.0995, "difference_ps": -0.5,
                     "old_bracket_ns": [0.099, 0.1], "inside": True, "old_transients": 14, "new_transients": 7,
                     "prediction": "first", "outward": 3, "model_steps": 2}
    # 1.3 ps above the old bracket's passing end
    assert second["difference_ps"] == 1.3 and second["inside"] is False


def test_totals_of_each_cell_and_of_both():
    totals = side.totals(side.table_rows(*replay()))
    assert set(totals) == {DFXTP, DFRTP, "all"}
    assert totals[DFXTP] == {"tables": 2, "points": 3,
                             "old": {"transients": 38, "mean_transients": 12.667, "core_seconds": 52.0},
                             "new": {"transients": 22, "mean_transients": 7.333, "core_seconds": 31.0},
                             "saving_core_seconds": 21.0, "saving_percent": 40.4}
    assert totals[DFRTP]["saving_core_seconds"] == -3.0 and totals[DFRTP]["saving_percent"] == -10.0
    assert totals["all"] == {"tables": 3, "points": 4,
                             "old": {"transients": 53, "mean_transients": 13.25, "core_seconds": 82.0},
                             "new": {"transients": 38, "mean_transients": 9.5, "core_seconds": 64.0},
                             "saving_core_seconds": 18.0, "saving_percent": 22.0}


@pytest.mark.parametrize("value, inside", [
    (0.1009999, True), (0.101, True), (0.1010001, False),
    (0.0980001, True), (0.098, True), (0.0979999, False),
    (0.0995, True),
])
def test_inside_the_old_bracket_widened_by_1_ps(value, inside):
    assert side.inside(value, [0.099, 0.1]) is inside


def test_dense_search_puts_the_module_back():
    resolution, predict = constraints.RESOLUTION, constraints.predict
    with side.dense_search(1234):
        assert constraints.RESOLUTION == side.DENSE_RESOLUTION
        prediction = constraints.predict([(0, 0)], 0, {}, None, False)
        assert constraints.predicted(prediction, {}) == 1234 and prediction.step == side.DENSE_STEP
    assert (constraints.RESOLUTION, constraints.predict) == (resolution, predict)
    with pytest.raises(RuntimeError):
        with side.dense_search():
            raise RuntimeError("stop")
    assert (constraints.RESOLUTION, constraints.predict) == (resolution, predict)
