import bisect
import copy
import json
import math

import pytest

from nuance import benches, effort, playback, spice

CORNER = "tt_025C_1v80"
TAU = 0.03
C_IN = 0.002
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.0005, 0.005, 0.05]

# rise and fall rows lie far apart to expose a swapped edge, and fall_transition stays under 40 ps to reach
# the 2 ps floor; cell_rise has the fourth term, so the deck's own evaluation of it is compared with Python's
ROWS = {
    "cell_rise": [{"p": 4.0 + 2.0 * i, "g": 1.0, "c": 0.5, "f": 3.0 - i, "h_s": 4.0, "terms": 4} for i in range(3)],
    "cell_fall": [{"p": 6.0 + 3.0 * i, "g": 2.0, "c": 0.2} for i in range(3)],
    "rise_transition": [{"p": 2.0 + i, "g": 3.0, "c": 0.1} for i in range(3)],
    "fall_transition": [{"p": 0.4 + 0.1 * i, "g": 0.05, "c": 0.0} for i in range(3)],
}
AT_INDEX = ("load 0-1 at slew 1", SLEWS[1], math.sqrt(LOADS[0] * LOADS[1]))
BETWEEN = ("slew 1-2 at load 1", math.sqrt(SLEWS[1] * SLEWS[2]), LOADS[1])


def model_value(name, slew, load):
    i = min(max(bisect.bisect_right(SLEWS, slew) - 1, 0), len(SLEWS) - 2)
    x = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    low, high = (effort.row_from_record(ROWS[name][k])(load / C_IN, TAU) for k in (i, i + 1))
    return float((1 - x) * low + x * high)


def point(label, slew, load, errors=None):
    """A point whose transistor values put the model errors[table] percent off."""
    errors = errors or {}
    measured = {name: model_value(name, slew, load) / (1 + errors.get(name, 0.0) / 100) for name in ROWS}
    return {"label": label, "slew": slew, "load": load, "measured": measured}


def arc(points=None, input_edge=None):
    return {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "index_1": SLEWS, "index_2": LOADS,
            "input_edge": input_edge or {"rise": "rise", "fall": "rise"},
            "fit": {"c_in": C_IN, "tables": {name: {"rows": copy.deepcopy(rows)} for name, rows in ROWS.items()}},
            "heldout": {"points": points or [point(*AT_INDEX), point(*BETWEEN)]}}


def model(arcs=None, left_out=()):
    return {"cell": "sky130_fd_sc_hd__dfxtp_1", "view": "extracted", "corner": {"name": CORNER, "vdd": 1.8},
            "tau_ns": TAU, "arcs": [arc()] if arcs is None else arcs, "left_out": list(left_out)}


def write(tmp_path, data):
    folder = tmp_path / "models" / "extracted" / CORNER
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sky130_fd_sc_hd__dfxtp_1.json").write_text(json.dumps(data))
    return tmp_path / "models"


def play(tmp_path, data):
    decks, expected = playback.decks(data, "test")
    results, _, _ = spice.run_all(decks, expected, tmp_path / "cache", tmp_path / "runs", 1)
    return playback.judge(data, results, "test")


def check(tmp_path, data):
    lines = []
    failures = playback.check(write(tmp_path, data), tmp_path / "cache", tmp_path / "runs", 1, out=lines.append)
    return failures, lines


@pytest.mark.parametrize("input_edge", [{"rise": "rise", "fall": "rise"}, {"rise": "fall", "fall": "rise"}])
def test_played_point_is_the_model_value(tmp_path, input_edge):
    entries = play(tmp_path, model([arc(input_edge=input_edge)]))
    assert len(entries) == 8
    for entry in entries:
        expected = model_value(entry["table"], entry["slew"], entry["load"])
        assert entry["played"] == pytest.approx(expected, rel=1e-3), entry["table"] + " at " + entry["label"]


def test_played_point_follows_uneven_thresholds(tmp_path, monkeypatch):
    uneven = benches.Thresholds(0.4, 0.65, 0.45, 0.6, 0.1, 0.9, 0.1, 0.9)
    monkeypatch.setattr(playback, "thresholds", lambda corner: uneven)
    entries = play(tmp_path, model([arc(input_edge={"rise": "fall", "fall": "rise"})]))
    for entry in entries:
        expected = model_value(entry["table"], entry["slew"], entry["load"])
        assert entry["played"] == pytest.approx(expected, rel=1e-3), entry["table"] + " at " + entry["label"]


def test_input_ramp_follows_input_edge():
    decks, _ = playback.decks(model([arc(input_edge={"rise": "fall", "fall": "rise"})]), "test")
    text = decks[0].text
    assert ".param rise_input_rises=0" in text and ".param fall_input_rises=1" in text
    assert "trig v(in_rise) val=0.9 fall=1" in text and "trig v(in_fall) val=0.9 rise=1" in text


def clear_arc():
    """A clear arc: the output only falls, after a falling input, so it holds cell_fall and fall_transition."""
    one = arc(input_edge={"fall": "fall"})
    one["timing_type"] = "clear"
    one["related_pin"] = "RESET_B"
    one["fit"]["tables"] = {name: one["fit"]["tables"][name] for name in ("cell_fall", "fall_transition")}
    for entry in one["heldout"]["points"]:
        entry["measured"] = {name: entry["measured"][name] for name in ("cell_fall", "fall_transition")}
    return one


def test_clear_arc_plays_its_falling_edge_alone(tmp_path):
    decks, _ = playback.decks(model([clear_arc()]), "test")
    assert "vout_fall" in decks[0].text and "vout_rise" not in decks[0].text
    entries = play(tmp_path, model([clear_arc()]))
    assert sorted({entry["table"] for entry in entries}) == ["cell_fall", "fall_transition"]
    for entry in entries:
        expected = model_value(entry["table"], entry["slew"], entry["load"])
        assert entry["played"] == pytest.approx(expected, rel=1e-3), entry["table"] + " at " + entry["label"]


def test_clear_arc_without_its_falling_rows_fails():
    data = model([clear_arc()])
    del data["arcs"][0]["fit"]["tables"]["fall_transition"]
    with pytest.raises(playback.PlaybackError, match="no rows of fall_transition"):
        playback.decks(data, "test")


@pytest.mark.parametrize("errors, passes", [
    ({"cell_fall": 4.9}, True),
    ({"cell_fall": 5.1}, False),
    ({"rise_transition": -4.9}, True),
    ({"rise_transition": -5.1}, False),
])
def test_five_percent_bound(tmp_path, errors, passes):
    data = model([arc([point(*AT_INDEX), point(*BETWEEN, errors)])])
    failures, lines = check(tmp_path, data)
    assert (failures == []) == passes
    assert lines[-1] == ("0 failed" if passes else "1 failed")


@pytest.mark.parametrize("offset_ps, passes", [(1.9, True), (2.1, False)])
def test_two_picosecond_floor(tmp_path, offset_ps, passes):
    small = point(*AT_INDEX)
    assert small["measured"]["fall_transition"] < 0.04
    small["measured"]["fall_transition"] -= offset_ps * 1e-3
    failures, _ = check(tmp_path, model([arc([small, point(*BETWEEN)])]))
    assert (failures == []) == passes


@pytest.mark.parametrize("smaller, larger", [(2.0, 7.0), (4.0, -6.0)])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_point_is_reported(tmp_path, smaller, larger, reverse):
    points = [point(*AT_INDEX, {"cell_rise": smaller}), point(*BETWEEN, {"cell_rise": larger})]
    data = model([arc(points[::-1] if reverse else points)])
    failures, lines = check(tmp_path, data)
    assert len(failures) == 1 and BETWEEN[0] in failures[0] and f"{larger:+.2f}%" in failures[0]
    assert sum(line.startswith("pass") for line in lines) == 3


def test_left_out_miss_is_reported_but_not_counted(tmp_path):
    missed = dict(arc([point(*AT_INDEX, {"cell_rise": 9.0})]), reason="row model misses")
    failures, lines = check(tmp_path, model(arcs=[], left_out=[missed]))
    assert failures == []
    assert any(line.startswith("miss") and "left out" in line and "cell_rise" in line for line in lines)


def test_no_model_files_fail(tmp_path):
    with pytest.raises(playback.PlaybackError, match="no model files"):
        playback.check(tmp_path, tmp_path / "cache", tmp_path / "runs", 1, out=lambda text: None)


def _drop_heldout(data):
    del data["arcs"][0]["heldout"]


def _empty_heldout(data):
    data["arcs"][0]["heldout"]["points"] = []


def _drop_measured(data):
    del data["arcs"][0]["heldout"]["points"][1]["measured"]["cell_fall"]


def _drop_coefficient(data):
    del data["arcs"][0]["fit"]["tables"]["rise_transition"]["rows"][2]["g"]


def _short_rows(data):
    data["arcs"][0]["fit"]["tables"]["cell_rise"]["rows"].pop()


def _nan_measured(data):
    data["arcs"][0]["heldout"]["points"][0]["measured"]["cell_rise"] = float("nan")


def _infinite_coefficient(data):
    data["arcs"][0]["fit"]["tables"]["cell_fall"]["rows"][0]["p"] = float("inf")


def _nan_load_left_out(data):
    data["left_out"], data["arcs"] = data["arcs"], []
    data["left_out"][0]["heldout"]["points"][0]["load"] = float("nan")


def _no_input_edge(data):
    del data["arcs"][0]["input_edge"]


@pytest.mark.parametrize("garble, message", [
    (_drop_heldout, "no heldout points"),
    (_empty_heldout, "no heldout points"),
    (_drop_measured, "no measured cell_fall"),
    (_drop_coefficient, "no coefficient g"),
    (_short_rows, "needs 3 rows"),
    (_nan_measured, "not a finite number"),
    (_infinite_coefficient, "not a finite number"),
    (_nan_load_left_out, "not a finite number"),
    (_no_input_edge, "input_edge"),
])
def test_garbled_model_file_fails(tmp_path, garble, message):
    data = model()
    garble(data)
    with pytest.raises(playback.PlaybackError, match=message):
        check(tmp_path, data)


def test_missing_result_fails(tmp_path):
    data = model()
    decks, expected = playback.decks(data, "test")
    results, _, _ = spice.run_all(decks, expected, tmp_path / "cache", tmp_path / "runs", 1)
    assert len(playback.judge(data, results, "test")) == 8
    del results[decks[0].name]["p1"]["sfall"]
    with pytest.raises(playback.PlaybackError, match="no result sfall"):
        playback.judge(data, results, "test")


def test_output_outside_its_window_does_not_measure(tmp_path):
    data = model()
    data["arcs"][0]["fit"]["tables"]["cell_fall"]["rows"][1]["p"] = 1e4
    with pytest.raises(spice.SpiceError, match="dfall"):
        check(tmp_path, data)
