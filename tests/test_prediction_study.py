import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import prediction_study  # noqa: E402
from nuance import constraints  # noqa: E402


def table(values, index_1, index_2=None, corner="ss_n40C_1v60", timing_type="setup_rising", pin="D"):
    return {"cell": "flop", "corner": corner, "timing_type": timing_type, "pin": pin, "table": "rise_constraint",
            "state": 0, "index_1": index_1, "index_2": index_2, "full": 1.0, "values": values}


def test_fit_class_finds_the_plane_and_curvature_of_a_built_table():
    # f(r) + g(c) with slopes that halve along every line
    f, g = [0.0, 2.0, 3.0], [0.0, -4.0, -6.0]
    values = [[f[i] + g[j] for j in range(3)] for i in range(3)]
    plane, curvature = prediction_study.fit_class([table(values, [0.0, 1.0, 2.0], [0.0, 1.0, 2.0])])
    assert plane == pytest.approx([-1 / 6, 1.5, -3.0])
    assert curvature == pytest.approx(0.5)


def test_interpolation_off_the_grid_in_the_last_interval_and_beyond():
    index = [0.0, 1.0, 3.0]
    values = [[0.0, 1.0, 2.0], [3.0, 5.0, 8.0], [13.0, 21.0, 34.0]]
    # halfway along index_1, a quarter along index_2
    assert prediction_study.interpolate(index, index, values, 2.0, 1.5) == pytest.approx(15.0)
    assert prediction_study.interpolate(index, index, values, 4.0, 0.0) == pytest.approx(18.0)
    assert prediction_study.interpolate(index, None, [0.0, 3.0, 13.0], 2.0) == pytest.approx(8.0)


def test_errors_of_a_line_point_by_hand():
    index = [0.0, 1.0, 3.0]
    here = table([1.0, 2.0, 2.6], index, corner="ss_n40C_1v60", timing_type="min_pulse_width", pin="CLK")
    other = table([0.5, 1.0, 1.2], index, corner="ss_125C_1v60", timing_type="min_pulse_width", pin="CLK")
    start = constraints.StartClass((0.0, 1.0, 0.0), 0.25)
    rows = prediction_study.study([here, other], {prediction_study.key(here): start}, {})
    row = next(row for row in rows if row["corner"] == "ss_n40C_1v60" and row["point"] == "c2_0")
    errors = {name: entry and entry["error_ps"] for name, entry in row["candidates"].items()}

    # walk 2 * 2.0 - 1.0, class 2.0 + 0.25 * (2 / 1) * (2.0 - 1.0), other corner 2 * 1.2 through (0.5, 1) and (1, 2)
    assert row["kind"] == "line"
    assert errors == pytest.approx({"walk": 400.0, "class": -100.0, "class, other corners": None,
                                    "other corner": -200.0, "other data edge": None})


def model_file(values):
    entry = {"timing_type": "setup_rising", "pin": "D", "index_1": [0.01, 2.5, 5.0], "index_2": [0.01, 2.5, 5.0],
             "search": {"rise_constraint": {"states": [{"values": values}]}}}
    return {"cell": "flop", "constraints": [entry]}


GOOD = [[0.1, 0.2, 0.3], [0.0, 0.1, 0.2], [-0.1, 0.0, 0.1]]


@pytest.mark.parametrize("files, message", [
    ({}, "no model file"),
    ({"ss_n40C_1v60/flop.json": {"cell": "flop"}}, "no constraint table"),
    ({"ss_n40C_1v60/flop.json": model_file([[0.1, "fast", 0.3]] + GOOD[1:])}, "values must be 3 rows of 3 numbers"),
    ({"ss_n40C_1v60/flop.json": model_file(GOOD[:2])}, "values must be"),
    ({"ss_n40C_1v60/flop.json": model_file(GOOD), "ss_125C_1v60/other.json": {**model_file(GOOD), "cell": "other"}},
     "no model file of flop at ss_125C_1v60"),
])
def test_missing_or_garbled_model_files_are_refused(tmp_path, files, message):
    for name, model in files.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(json.dumps(model))
    with pytest.raises(prediction_study.StudyError, match=message):
        prediction_study.recorded_tables(tmp_path)


@pytest.mark.skipif(not prediction_study.MODELS.is_dir() or not constraints.START_FILE.is_file(),
                    reason="reads the repository's model files and decks/constraint_start.toml")
def test_committed_start_file_holds_classes_of_the_recorded_tables():
    classes = constraints.load_start()
    recorded = {prediction_study.key(found) for found in prediction_study.recorded_tables()}
    assert set(classes) <= recorded
