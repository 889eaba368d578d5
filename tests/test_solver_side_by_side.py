import argparse
import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import solver_side_by_side as side  # noqa: E402

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
MODEL = {
    "cell": CELL, "tau_ns": 0.0216,
    "inverter": {"cell": "sky130_fd_sc_hd__inv_1", "capacitance": 0.00242, "g_rise": 1.17, "h": [1, 2],
                 "rise_ns": [0.0467, 0.0719]},
    "pins": [{"name": "CLK", "direction": "input", "capacitance": 0.00204, "rise_capacitance": 0.00204,
              "fall_capacitance": 0.00204},
             {"name": "Q", "direction": "output", "max_capacitance": 0.162}],
    "arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
              "index_1": [0.01, 0.5], "index_2": [0.0005, 0.009],
              "cell_rise": [[0.3, 0.4], [0.5, 0.6]], "cell_fall": [[0.3, 0.4], [0.5, 0.6]],
              "rise_transition": [[0.03, 0.1], [0.05, 0.12]], "fall_transition": [[0.02, 0.05], [0.04, 0.07]],
              "heldout": {"points": [{"label": "load 0-1 at slew 0", "slew": 0.01, "load": 0.002,
                                      "measured": {"cell_rise": 0.35, "rise_transition": 0.06}}]},
              "fit": {"h_s_candidates": [1.0, 2.0],
                      "effort": {"rise": {"h": [1, 8], "delay_ns": [0.2, 0.5], "slew_ns": [0.03, 0.1]}},
                      "tables": {"cell_rise": {"measured": [[0.301, 0.399], [0.5, 0.6]],
                                               "rows": [{"terms": 4, "h_s": 1.0}, {"terms": 3, "h_s": None}]}}}}],
    "constraints": [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                     "index_1": [0.01, 0.5], "index_2": [0.01, 0.5],
                     "search": {"rise_constraint": {"probes": 20}},
                     "rise_constraint": [[0.0737, 0.1837], [0.0007, 0.0984]]},
                    {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "index_1": [0.01, 0.5],
                     "search": {"rise_constraint": {"probes": 9}}, "rise_constraint": [0.1542, 0.2819]}],
}
MODEL_PATH = Path("models") / side.VIEW / CORNER / f"{CELL}.json"


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(side, "FOLDER", tmp_path)
    monkeypatch.setattr(side, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(side, "CELLS", (CELL,))
    monkeypatch.setattr(side, "CORNERS", (CORNER,))
    for solver in side.SOLVERS:
        write(tmp_path / solver / MODEL_PATH, MODEL)
    return tmp_path


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def klu_model(folder, change):
    model = copy.deepcopy(MODEL)
    change(model)
    write(folder / "klu" / MODEL_PATH, model)


def table(found, name):
    return next(row for row in found["tables"] if row["table"] == name)


@pytest.mark.parametrize("first, second, largest, point", [
    (1.0005, 0.999, -0.1, {"index_1": 0.5, "index_2": 0.0005}),
    (0.999, 1.0005, -0.1, {"index_1": 0.01, "index_2": 0.009}),
])
def test_largest_change_in_either_order(folder, first, second, largest, point):
    def change(model):
        model["arcs"][0]["cell_rise"][0][1] *= first
        model["arcs"][0]["cell_rise"][1][0] *= second

    klu_model(folder, change)
    row = table(side.compare_models(), "CLK to Q cell_rise")
    assert row["largest_percent"] == pytest.approx(largest) and row["point"] == point


def test_only_changes_past_the_bound_are_listed(folder):
    def change(model):
        model["arcs"][0]["rise_transition"][1][1] *= 1.00151
        model["arcs"][0]["rise_transition"][0][0] *= 1.00149
        model["arcs"][0]["heldout"]["points"][0]["measured"]["cell_rise"] *= 0.99849

    klu_model(folder, change)
    past = side.compare_models()["past_bound"]
    assert [(row["table"], row["point"].get("index_1")) for row in past] == [
        ("CLK to Q rise_transition", 0.5), ("CLK to Q held-out cell_rise", None)]
    assert past[0]["sparse"] == 0.12 and past[0]["change_percent"] == pytest.approx(0.151)


def test_constraint_moves_past_1_ps_are_flagged(folder):
    def change(model):
        model["constraints"][0]["rise_constraint"][1][0] += 0.00101
        model["constraints"][1]["rise_constraint"][1] -= 0.00099
        model["constraints"][0]["search"]["rise_constraint"]["probes"] = 23

    klu_model(folder, change)
    found = side.compare_models()
    assert found["constraint_values"] == 6
    assert [(move["timing_type"], move["point"], move["change_ps"], move["past_resolution"])
            for move in found["moved"]] == [("setup_rising", {"index_1": 0.5, "index_2": 0.01}, 1.01, True),
                                            ("min_pulse_width", {"index_1": 0.5}, -0.99, False)]
    assert found["probes"] == [{"cell": CELL, "corner": CORNER, "sparse": 29, "klu": 32}]


def test_cost_ratio(folder):
    decks = {"sparse": [("grid_CLK_Q_dfxtp_1_tt_025C_1v80_0", 30.0), ("cap_inv_1_A_tt_025C_1v80", 6.0)],
             "klu": [("grid_CLK_Q_dfxtp_1_tt_025C_1v80_0", 20.0), ("cap_inv_1_A_tt_025C_1v80", 4.0),
                     ("refine1_CLK_Q_dfxtp_1_tt_025C_1v80", 2.0)]}
    for solver, entries in decks.items():
        for number, (deck, seconds) in enumerate(entries):
            write(folder / solver / "build" / "cache" / f"{number}.json",
                  {"deck": deck, "corner": CORNER, "core_seconds": seconds, "results": {}})
    costs = side.cost_table({solver: side.cache_entries(solver) for solver in side.SOLVERS})
    grid = next(row for row in costs["rows"] if row["kind"] == "grid")
    assert grid["ratio"] == 1.5 and grid["decks"] == {"sparse": 1, "klu": 1}
    assert costs["total"] == {"decks": {"sparse": 2, "klu": 3}, "core_seconds": {"sparse": 36.0, "klu": 26.0},
                              "ratio": 1.385}
    assert [row["cell"] for row in costs["cells"]] == ["dfxtp_1", "shared"]
    assert costs["one_side_only"] == {"sparse": [], "klu": ["refine1_CLK_Q_dfxtp_1_tt_025C_1v80"]}


def test_model_on_one_side_only_fails(folder):
    (folder / "klu" / MODEL_PATH).unlink()
    with pytest.raises(SystemExit, match=r"sparse/models/.*dfxtp_1\.json: on the Sparse side only"):
        side.compare_models()


def test_garbled_model_fails(folder):
    (folder / "klu" / MODEL_PATH).write_text('{"cell": ')
    with pytest.raises(SystemExit, match=r"klu/models/.*dfxtp_1\.json: not readable as JSON"):
        side.compare_models()


def test_table_of_another_shape_fails(folder):
    klu_model(folder, lambda model: model["arcs"][0]["cell_fall"].append([0.7, 0.8]))
    with pytest.raises(SystemExit, match=r"cell_fall of CLK to Q is 2x2 on the Sparse side and 3x2 on the KLU side"):
        side.compare_models()


def test_row_that_takes_another_h_s_is_listed_with_its_changes(folder):
    def change(model):
        arc = model["arcs"][0]
        arc["fit"]["tables"]["cell_rise"]["rows"][0]["h_s"] = 2.0
        arc["fit"]["tables"]["cell_rise"]["measured"][0][1] = 0.399 * 1.0001
        arc["cell_rise"][0][0] = 0.3 * 1.01

    klu_model(folder, change)
    found = side.compare_models()
    assert [(row["table"], row["slew"]) for row in found["fit_changes"]] == [("CLK to Q cell_rise", 0.01)]
    row = found["fit_changes"][0]
    assert row["written_percent"] == pytest.approx(1.0) and row["measured_percent"] == pytest.approx(0.01)
    assert table(found, "CLK to Q cell_rise measured")["largest_percent"] == pytest.approx(0.01)
    assert table(found, "CLK to Q effort bench rise delay_ns")["largest_percent"] == 0.0


def test_arc_without_its_fit_fails(folder):
    klu_model(folder, lambda model: model["arcs"][0].pop("fit"))
    with pytest.raises(SystemExit, match="fitted tables of CLK to Q differs between the sides"):
        side.compare_models()


def test_compare_writes_both_reports(folder, monkeypatch):
    write(folder / "run.json", {"command": "tools/solver_side_by_side.py run --jobs 4", "jobs_each": 4,
                                "wall_seconds": 100.0, "failed": []})
    for solver, seconds in (("sparse", 90.0), ("klu", 70.0)):
        write(folder / solver / "build" / "records" / f"{CELL}.{side.VIEW}.json",
              {"ngspice": "ngspice-45 : Circuit level simulation program", "wall_seconds": seconds, "decks": 2,
               "cache_hits": 1, "core_seconds": seconds})
        write(folder / solver / "build" / "cache" / "a.json",
              {"deck": "tau_inv_1_tt_025C_1v80", "corner": CORNER, "core_seconds": seconds, "results": {}})
    write(folder / "playback.json", {"command": "tools/solver_side_by_side.py playback --jobs 2", "jobs": 2,
                                     "solvers": {"sparse": {"decks": 6, "core_seconds": 3.0},
                                                 "klu": {"decks": 6, "core_seconds": 2.0}},
                                     "largest": {"percent": 0.01, "deck": "playback_x", "point": "p0",
                                                 "value": "d0", "sparse": 1.0, "klu": 1.0001}})
    monkeypatch.setattr(side, "committed_against",
                        lambda commit: [{"cell": CELL, "corner": CORNER, "differs_in": ["rebuilt_by"]}])
    side.compare(argparse.Namespace(main="c983632"))
    record = json.loads((folder / "reports" / "solver.json").read_text())
    assert record["cost"]["total"]["ratio"] == pytest.approx(90 / 70, abs=1e-3)
    text = (folder / "reports" / "solver.md").read_text()
    assert "KLU build took 70 s" in text and "favours Sparse" in text and "ngspice-45." in text
    assert "compare --main c983632" in text and "apart from the rebuilt_by note" in text
    assert "6 decks took 3.0 core-seconds with Sparse and 6 took 2.0 with KLU (1.500)" in text


def test_committed_files_are_read_from_the_commit(folder):
    # the first committed dfxtp_1 model file, once equal and once with one value moved
    relative = f"models/{side.VIEW}/{CORNER}/{CELL}.json"
    committed = json.loads(subprocess.run(["git", "show", f"HEAD:{relative}"], cwd=side.ROOT, capture_output=True,
                                          text=True, check=True).stdout)
    for solver in side.SOLVERS:
        write(folder / solver / MODEL_PATH, committed)
    assert [row["differs_in"] for row in side.committed_against("HEAD")] == [[]]
    committed["tau_ns"] *= 1.001
    committed["arcs"][0]["fit"]["tables"]["cell_rise"]["measured"][0][0] *= 1.0001
    write(folder / "sparse" / MODEL_PATH, committed)
    row = side.committed_against("HEAD")[0]
    assert row["differs_in"] == ["arcs", "tau_ns"] and (row["numbers_moved"], row["measured_moved"]) == (2, 1)
    assert row["largest_relative"] == pytest.approx(0.001 / 1.001) and row["largest_at"] == ["tau_ns"]
    committed["arcs"][0]["pin"] = "QN"
    write(folder / "sparse" / MODEL_PATH, committed)
    with pytest.raises(SystemExit, match="differ in more than numbers"):
        side.committed_against("HEAD")
    with pytest.raises(SystemExit, match="nocommit"):
        side.committed_against("nocommit")
