import json
from pathlib import Path

import pytest

from nuance import effort, plots, report

CELL = "sky130_fd_sc_hd__dfxtp_1"
CASE = Path(__file__).parent / "cases" / "report_dfxtp_1.json"
CONSTRAINTS = Path(__file__).parent / "cases" / "model_dfxtp_1_constraints.json"
CONSTRAINT_RUN = {"constraint_decks": 6, "constraint_core_seconds": 435.9,
                  "constraint_deck_seconds": {"constraint_setup_rising_D_rise_dfxtp_1_ss_n40C_1v60": 98.6, "constraint_setup_rising_D_fall_dfxtp_1_ss_n40C_1v60": 104.2, "constraint_hold_rising_D_rise_dfxtp_1_ss_n40C_1v60": 93.1, "constraint_hold_rising_D_fall_dfxtp_1_ss_n40C_1v60": 95.7, "constraint_min_pulse_width_CLK_rise_dfxtp_1_ss_n40C_1v60": 21.4, "constraint_min_pulse_width_CLK_fall_dfxtp_1_ss_n40C_1v60": 22.9}}
SECOND = "python -m nuance characterise --view extracted --corner ss_n40C_1v60 --cell sky130_fd_sc_hd__dfxtp_1"
RECORD = "python -m nuance characterise --corner tt_025C_1v80 ss_n40C_1v60 --jobs 8"


def case():
    return json.loads(CASE.read_text())


def second_corner():
    model = case()
    model["corner"]["name"] = "ss_n40C_1v60"
    model["generated_by"] = SECOND
    model["arcs"][0]["compact"]["rise"]["alpha"] = -0.35
    return model


def tree(tmp_path, models, record=False, record_keys=None):
    for model in models:
        folder = tmp_path / "models" / "extracted" / model["corner"]["name"]
        folder.mkdir(parents=True)
        (folder / f"{CELL}.json").write_text(json.dumps(model))
    build = tmp_path / "build"
    (build / "signoff" / "extracted").mkdir(parents=True)
    (build / "signoff" / "extracted" / "report.json").write_text(json.dumps(
        {"version": "1.6c", "name": "extracted", "verdict": "OPEN",
         "figures": {"kit_median_error_tt_025C_1v80_extracted_pct": 5.46}}))
    if record:
        (build / "records").mkdir()
        (build / "records" / f"{CELL}.extracted.json").write_text(json.dumps(
            {"command": RECORD, "corners": ["tt_025C_1v80", "ss_n40C_1v60"], "decks": 16, "cache_hits": 2,
             "core_seconds": 700.5, "jobs": 8, "ngspice": "ngspice-45", **(record_keys or {})}))
    return tmp_path / "models", build


def with_constraints(model):
    model["constraints"] = json.loads(CONSTRAINTS.read_text())["constraints"]
    return model


def section(text, heading):
    start = text.index(f"## {heading}\n")
    end = text.find("\n## ", start + 1)
    return text[start:end if end > 0 else len(text)]


def test_report_shows_new_figures_and_their_runs(tmp_path):
    text = report.cell_report(CELL, *tree(tmp_path, [case(), second_corner()], record=True))
    made = case()["generated_by"]

    correction = section(text, "Input-transition correction")
    assert effort.STATIC_ALPHA == (-0.32, -0.20)
    assert "section 1.5.4" in correction and "against -0.32 to -0.20 |" in correction
    assert "| tt_025C_1v80 | CLK to Q | rise | rise | -0.260 | 1.128 | 12.89 | 1.168 | -0.40% | inside |" in correction
    assert "| tt_025C_1v80 | CLK to Q | fall | rise | -0.140 | 0.758 | 13.79 | 1.168 | +0.60% | above |" in correction
    assert "| ss_n40C_1v60 | CLK to Q | rise | rise | -0.350 |" in correction and correction.count("below |") == 1

    grid = section(text, "Compact model on the NLDM grid")
    assert "| tt_025C_1v80 | CLK to Q | rise | +140.33% (+693.20 ps) | 1.5 | 0.0005 | 48 | 8 | 15.66 | 25.74 |" in grid
    assert "| tt_025C_1v80 | CLK to Q | fall | +56.63% (+588.07 ps) | 1.5 | 0.162058 | 48 | 8 |" in grid

    between = section(text, "Interpolation between index points")
    assert ("| tt_025C_1v80 | CLK to Q | cell_fall | -2.20% (-10.44 ps) | slew 5-6 at load 1 | 0.987985 "
            "| 0.00131045 | 5% (23.73 ps) | yes |") in between
    assert "| fall_transition | +6.10% (+1.25 ps) | slew 5-6 at load 1 | 0.987985 | 0.00131045 | 2 ps | yes |" in between
    assert "| tt_025C_1v80 | CLK to Q | none | 0.038194 | 1 | yes |" in between
    block = between[between.index("```\ntt_025C_1v80, 24 errors"):]
    counts = [int(line.split()[-1]) for line in block.splitlines()[2:8]]
    assert counts == [13, 4, 3, 2, 1, 1]

    for part in (correction, grid, between):
        assert f"- tt_025C_1v80 from `{made}`" in part and f"- ss_n40C_1v60 from `{SECOND}`" in part
        assert f"`{RECORD}`" in part


@pytest.mark.parametrize("keys, name", [
    (("compact", "fall", "alpha"), "compact.fall.alpha"),
    (("compact", "rise", "bench", "worst_pct"), "compact.rise.bench.worst_pct"),
    (("compact", "rise", "grid", "outside"), "compact.rise.grid.outside"),
    (("heldout", "added"), "heldout.added.index_1"),
    (("heldout", "points", 2, "liberty", "cell_fall"), "heldout.points.2.liberty.cell_fall"),
])
def test_missing_field_names_file_and_field(tmp_path, keys, name):
    model = case()
    parent = model["arcs"][0]
    for key in keys[:-1]:
        parent = parent[key]
    del parent[keys[-1]]
    models, build = tree(tmp_path, [model])
    with pytest.raises(report.ReportError, match=f"{CELL}.json: CLK to Q: no {name}$"):
        report.cell_report(CELL, models, build)


def test_missing_command_fails(tmp_path):
    model = case()
    del model["generated_by"]
    with pytest.raises(report.ReportError, match="tt_025C_1v80/.*json: no generated_by"):
        report.cell_report(CELL, *tree(tmp_path, [model]))


def test_histogram_bins_hold_their_lower_edge():
    errors = [0.0, -0.3, 0.4999, 0.5, -0.9999, -1.0, 2.0, 2.5, -2.9999, 2.1, 4.9999, 5.0, -12.0]
    assert report.histogram(errors) == [3, 2, 1, 4, 1, 2]
    assert report.histogram_labels() == ["below 0.5%", "0.5 to 1%", "1 to 2%", "2 to 3%", "3 to 5%", "5% and above"]


def test_plots_one_png_per_corner_and_edge(tmp_path):
    models, build = tree(tmp_path, [case(), second_corner()])
    paths = plots.write(models, tmp_path / "plots")
    assert sorted(path.name for path in paths) == sorted(
        f"{CELL}_CLK_{corner}_{edge}.png" for corner in ("tt_025C_1v80", "ss_n40C_1v60") for edge in ("rise", "fall"))
    assert all(path.read_bytes().startswith(b"\x89PNG") for path in paths)


def test_matched_grid_point_by_hand():
    model = case()
    arc = model["arcs"][0]
    inverter = model["inverter"]
    h = 6

    # the fall output is fired by a rising CLK, so the driver's rising slew applies
    assert arc["input_edge"]["fall"] == "rise"
    slew = inverter["rise_slew_ns"][inverter["h"].index(h)]
    load = h * arc["fit"]["c_in"]
    slews, loads, table = arc["index_1"], arc["index_2"], arc["fit"]["tables"]["cell_fall"]["measured"]
    i = max(k for k, value in enumerate(slews[:-1]) if value <= slew)
    j = max(k for k, value in enumerate(loads[:-1]) if value <= load)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    expected = ((1 - x) * (1 - y) * table[i][j] + x * (1 - y) * table[i + 1][j]
                + (1 - x) * y * table[i][j + 1] + x * y * table[i + 1][j + 1])

    points = {point[0]: point for point in plots.matched_grid(CASE, model, arc, "fall")}
    assert points[h][1:] == pytest.approx((slew, load, expected), rel=1e-12)
    assert abs(expected - 0.3905) < 0.0005
    assert plots.driver_slew(CASE, model, arc, "fall", 3) == pytest.approx(
        0.5 * (inverter["rise_slew_ns"][1] + inverter["rise_slew_ns"][2]))


def test_plot_without_input_edge_fails(tmp_path):
    model = case()
    del model["arcs"][0]["input_edge"]
    models, build = tree(tmp_path, [model])
    with pytest.raises(report.ReportError, match="CLK to Q: no input_edge.rise"):
        plots.write(models, tmp_path / "plots")


def test_model_without_constraints_says_so(tmp_path):
    text = report.cell_report(CELL, *tree(tmp_path, [case()]))
    assert section(text, "Constraints").strip().endswith("No constraints are characterised at tt_025C_1v80.")


# the extremes sit at (0.3 ns, 0.5 ns) and (1.5 ns, 0.1 ns), least first and then greatest first
@pytest.mark.parametrize("first, second", [(-0.2, 0.4), (0.4, -0.2)])
def test_constraint_extremes_and_their_points(tmp_path, first, second):
    model = with_constraints(second_corner())
    setup = model["constraints"][0]
    values = [[0.05, 0.07, 0.11, 0.16], [0.03, 0.06, first, 0.13], [0.01, second, 0.08, 0.12]]
    setup["rise_constraint"] = values
    text = report.cell_report(CELL, *tree(tmp_path, [case(), model], record=True, record_keys=CONSTRAINT_RUN))
    part = section(text, "Constraints")
    least, greatest = sorted([(first, "0.3, 0.5"), (second, "1.5, 0.1")])
    assert (f"| ss_n40C_1v60 | D | CLK | setup_rising | rise_constraint | {least[0]:g} | {least[1]} "
            f"| {greatest[0]:g} | {greatest[1]} | 124 | 98.6 |") in part
    assert "| ss_n40C_1v60 | D | CLK | hold_rising | fall_constraint | -0.414 | 0.01, 1.5 | 0.094 | 1.5, 0.01 " \
           "| 122 | 95.7 |" in part
    assert "| ss_n40C_1v60 | CLK | CLK | min_pulse_width | rise_constraint | 0.262 | 0.01 | 0.577 | 1.5 " \
           "| 33 | 21.4 |" in part
    assert "| ss_n40C_1v60 | 6 | 564 | 435.9 |" in part
    assert "No constraints are characterised at tt_025C_1v80." in part
    assert f"(`{RECORD}`, recorded in" in part and "ran 6 constraint decks in 435.9 core-seconds." in part


@pytest.mark.parametrize("missing", ["constraint_core_seconds", "constraint_decks", "constraint_deck_seconds"])
def test_record_without_constraint_cost_fails(tmp_path, missing):
    keys = {key: value for key, value in CONSTRAINT_RUN.items() if key != missing}
    models, build = tree(tmp_path, [with_constraints(case())], record=True, record_keys=keys)
    with pytest.raises(report.ReportError, match=f"{CELL}.extracted.json: no {missing}\\b"):
        report.cell_report(CELL, models, build)


def test_constraints_without_a_record_fail(tmp_path):
    with pytest.raises(report.ReportError, match="no run record"):
        report.cell_report(CELL, *tree(tmp_path, [with_constraints(case())]))


def test_constraint_without_probes_fails(tmp_path):
    model = with_constraints(case())
    del model["constraints"][1]["search"]["fall_constraint"]["probes"]
    models, build = tree(tmp_path, [model], record=True, record_keys=CONSTRAINT_RUN)
    with pytest.raises(report.ReportError,
                       match="constraint CLK to D .hold_rising.: no search.fall_constraint.probes$"):
        report.cell_report(CELL, models, build)


def comparison(tmp_path, model, inside=True):
    rows = model["constraints"][0]["rise_constraint"]
    model["constraints"][0]["search"]["rise_constraint"]["states"] = [{"values": rows}]
    points = [{"point": "c0_0", "old_ns": rows[0][0] - 0.0004, "new_ns": rows[0][0], "difference_ps": 0.4,
               "old_bracket_ns": [rows[0][0] - 0.0008, rows[0][0] - 0.0004], "inside": True,
               "old_transients": 14, "new_transients": 12},
              {"point": "c1_1", "old_ns": rows[1][1] - 0.0017, "new_ns": rows[1][1] - 0.0021, "difference_ps": -0.4,
               "old_bracket_ns": [rows[1][1] - 0.0027, rows[1][1] - 0.0017], "inside": inside,
               "old_transients": 13, "new_transients": 9}]
    record = {"generated_by": "python tools/search_side_by_side.py --old 6879725 --jobs 4", "cell": CELL,
              "old": "6879725", "jobs": 4, "ngspice": "ngspice-45", "wall_seconds": 10.0, "core_seconds": 90.0,
              "tables": [{"deck": "constraint_setup_rising_D_rise_dfxtp_1_ss_n40C_1v60", "corner": "ss_n40C_1v60",
                          "timing_type": "setup_rising", "table": "rise_constraint", "state": 0, "points": points,
                          "old": {"transients": 27, "mean_transients": 13.5, "largest_transients": 14,
                                  "core_seconds": 50.0},
                          "new": {"transients": 21, "mean_transients": 10.5, "largest_transients": 12,
                                  "core_seconds": 40.0}}]}
    out = tmp_path / "reports"
    out.mkdir()
    (out / "constraint_search.json").write_text(json.dumps(record))
    return out


@pytest.mark.parametrize("inside", [True, False])
def test_side_by_side_section_and_the_values_the_step_limit_moved(tmp_path, inside):
    model = with_constraints(second_corner())
    out = comparison(tmp_path, model, inside)
    models, build = tree(tmp_path, [case(), model], record=True, record_keys=CONSTRAINT_RUN)
    part = section(report.cell_report(CELL, models, build, out), "Constraint search, side by side")
    assert ("| ss_n40C_1v60 | setup_rising | rise_constraint | 0 | 13.5, 14 | 10.5, 12 | 50.0 | 40.0 "
            f"| +0.4 / -0.4 | {2 if inside else 1} of 2 |") in part
    assert "ran 27 transients (13.50 a point) in 50.0 core-seconds, and the present search 21 (10.50 a point)" in part
    assert ("Every present value lies inside" in part) is inside
    if not inside:
        assert "1 present values lie outside the bisection's final bracket widened by 1 ps: " \
               "constraint_setup_rising_D_rise_dfxtp_1_ss_n40C_1v60 c1_1." in part
    # c0_0 did not move; c1_1 moved by 2.1 ps, at CLK 0.3 ns and D 0.1 ns
    assert "1 of 2 searched values moved" in part
    assert "| ss_n40C_1v60 | setup_rising | rise_constraint | 0 | 0.3, 0.1 |" in part and "| +2.1 |" in part


def test_side_by_side_of_a_table_no_model_holds_fails(tmp_path):
    model = with_constraints(second_corner())
    out = comparison(tmp_path, model)
    record = json.loads((out / "constraint_search.json").read_text())
    record["tables"][0]["corner"] = "ss_125C_1v60"
    (out / "constraint_search.json").write_text(json.dumps(record))
    models, build = tree(tmp_path, [case(), model], record=True, record_keys=CONSTRAINT_RUN)
    with pytest.raises(report.ReportError, match="no model file holds setup_rising at ss_125C_1v60"):
        report.cell_report(CELL, models, build, out)


def test_side_by_side_of_another_cell_is_left_out(tmp_path):
    model = with_constraints(second_corner())
    out = comparison(tmp_path, model)
    record = json.loads((out / "constraint_search.json").read_text())
    record["cell"] = "sky130_fd_sc_hd__dfrtp_4"
    (out / "constraint_search.json").write_text(json.dumps(record))
    models, build = tree(tmp_path, [case(), model], record=True, record_keys=CONSTRAINT_RUN)
    assert "side by side" not in report.cell_report(CELL, models, build, out)
