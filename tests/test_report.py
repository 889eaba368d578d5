import copy
import json
from pathlib import Path

import pytest

from nuance import effort, names, plots, report
from nuance.model import slope_report

CELL = "sky130_fd_sc_hd__dfxtp_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
STATES = ["CLK=0 D=1", "CLK=1 D=1"]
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


def tree(tmp_path, models, record=False, record_keys=None, library=(CELL,), absent=()):
    for model in models:
        folder = tmp_path / "models" / "extracted" / model["corner"]["name"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{model['cell']}.json").write_text(json.dumps(model))
    build = tmp_path / "build"
    (build / "signoff" / "extracted").mkdir(parents=True)
    items = ([{"name": "tt_025C_1v80/opensta", "status": "pass"}]
             + [{"name": f"{cell}/tt_025C_1v80/{check}", "status": "pass"}
                for cell in library for check in ("pins", "tables")]
             + [{"name": f"{cell}/tt_025C_1v80/present", "status": "fail"} for cell in absent])
    (build / "signoff" / "extracted" / "report.json").write_text(json.dumps(
        {"version": "1.6c", "name": "extracted", "verdict": "OPEN",
         "figures": {"kit_median_error_tt_025C_1v80_extracted_pct": 5.46},
         "checks": {"liberty": {"items": items}}}))
    if record:
        (build / "records").mkdir()
        for cell in dict.fromkeys(model["cell"] for model in models):
            (build / "records" / f"{cell}.extracted.json").write_text(json.dumps(
                {"command": RECORD, "corners": ["tt_025C_1v80", "ss_n40C_1v60"], "decks": 16, "cache_hits": 2,
                 "core_seconds": 700.5, "jobs": 8, "ngspice": "ngspice-45", **(record_keys or {})}))
    return tmp_path / "models", build


def clear_arc():
    """The case's CLK to Q arc cut down to a RESET_B clear: fall tables only, no effort of 1 and two side
    states, the second 5% faster everywhere."""
    arc = copy.deepcopy(case()["arcs"][0])
    arc.update(related_pin="RESET_B", timing_type="clear", timing_sense="positive_unate", input_edge={"fall": "fall"})
    for name in ("cell_rise", "rise_transition"):
        del arc[name], arc["fit"]["tables"][name], arc["heldout"]["worst"][name]
        for point in arc["heldout"]["points"]:
            del point["measured"][name], point["liberty"][name]
    del arc["fit"]["effort"]["rise"], arc["compact"]["rise"]
    arc["compact"]["fall"]["driver_edge"] = "fall"
    fall = arc["fit"]["effort"]["fall"]
    for key in ("h", "delay_ns", "slew_ns"):
        fall[key] = fall[key][1:]
    bench = arc["compact"]["fall"]["bench"]
    kept = [k for k, effort_in in enumerate(bench["h_in"]) if effort_in >= 2]
    for key in ("h", "h_in", "delay_ns"):
        bench[key] = [bench[key][k] for k in kept]
    arc["fit"]["side_states"] = {"states": {"fall": STATES}, "written": "the greater value of the states at each point"}
    for name in ("cell_fall", "fall_transition"):
        table = arc["fit"]["tables"][name]["measured"]
        arc["fit"]["tables"][name]["states_measured"] = [copy.deepcopy(table),
                                                         [[0.95 * value for value in row] for row in table]]
    return arc


def dfrtp_4():
    model = case()
    model["cell"] = DFRTP
    digests = model["provenance"]["netlist_sha256"]
    digests[DFRTP] = digests.pop(CELL)
    model["generated_by"] = f"python -m nuance characterise --view extracted --corner tt_025C_1v80 --cell {DFRTP}"
    model["arcs"].append(clear_arc())
    return model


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
    assert ("| tt_025C_1v80 | CLK to Q | rise | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.260 | 1.128 | 12.89 | 1.168 "
            "| -0.40% | inside |") in correction
    assert ("| tt_025C_1v80 | CLK to Q | fall | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.140 | 0.758 | 13.79 | 1.168 "
            "| +0.60% | above |") in correction
    assert "| ss_n40C_1v60 | CLK to Q | rise | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.350 |" in correction
    assert correction.count("below |") == 1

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

    sources = section(text, "Sources")
    assert f"| extracted | tt_025C_1v80 | C only | `{made}` |" in sources
    assert f"| extracted | ss_n40C_1v60 | C only | `{SECOND}` |" in sources
    assert (f"- the run record `{tmp_path / 'build' / 'records' / f'{CELL}.extracted.json'}` of the last "
            f"characterisation of the cell, `{RECORD}` (ngspice-45), for the run cost") in sources
    for part in (correction, grid, between):
        assert made not in part and SECOND not in part and RECORD not in part


def test_each_run_is_listed_once(tmp_path):
    out = comparison(tmp_path)
    models, build = tree(tmp_path, [case(), with_constraints(second_corner())], record=True,
                         record_keys=CONSTRAINT_RUN)
    text = report.cell_report(CELL, models, build, out)
    for command in (case()["generated_by"], SECOND, RECORD, SIDE_COMMAND):
        assert text.count(f"`{command}`") == 1, command
        assert f"`{command}`" in section(text, "Sources")
    for path in (build / "signoff" / "extracted" / "report.json", build / "records" / f"{CELL}.extracted.json",
                 out / "constraint_search.json"):
        assert text.count(f"`{path}`") == 1, path
    assert "These figures come from the following runs." not in text
    assert "- the run record" in section(text, "Sources") and "the cost of the constraint decks" in text
    assert "The last characterisation of the cell (Sources) ran 6 constraint decks" in section(text, "Constraints")
    assert "in one run (Sources)." in section(text, "Constraint search, side by side")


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
    paths = plots.write(models, tmp_path / "plots", cells=(CELL,))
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
        plots.write(models, tmp_path / "plots", cells=(CELL,))


def test_model_without_constraints_says_so(tmp_path):
    text = report.cell_report(CELL, *tree(tmp_path, [case()]))
    assert section(text, "Constraints").strip().endswith("This cell has no constraint tables in these model files.")


def test_cell_without_constraint_tables_or_search_record(tmp_path):
    out = comparison(tmp_path)
    models, build = tree(tmp_path, [dfrtp_4()], record=True, library=(CELL, DFRTP))
    text = report.cell_report(DFRTP, models, build, out)
    assert section(text, "Constraints") == ("## Constraints\n\n"
                                            "This cell has no constraint tables in these model files.\n")
    assert "side by side" not in text


def test_arc_with_one_output_edge(tmp_path):
    models, build = tree(tmp_path, [dfrtp_4()], library=(CELL, DFRTP))
    text = report.cell_report(DFRTP, models, build)
    note = ("The RESET_B to Q arc (clear) moves Q one way only and holds the fall tables alone "
            "(cell_fall and fall_transition).")
    assert text.count(note) == 1 and text.count(" reads none") == 1

    assert "| tt_025C_1v80 | RESET_B to Q | 2.037 | none | none | 0.743 | 13.93 | 2, 4, 6, 8 |" in text
    assert "| tt_025C_1v80 | CLK to Q | 2.037 | 1.106 | 13.02 | 0.743 | 13.93 | 1, 2, 4, 6, 8 |" in text
    correction = section(text, "Input-transition correction")
    assert "| tt_025C_1v80 | RESET_B to Q | fall | fall | 12 | 1, 2, 4, 8 | 2, 4, 8 | -0.140 |" in correction
    assert "| tt_025C_1v80 | CLK to Q | rise | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.260 |" in correction
    for heading in ("Input-transition correction", "Compact model on the NLDM grid", "Row-model residuals",
                    "Interpolation between index points"):
        part = section(text, heading)
        assert "RESET_B to Q | fall" in part or "RESET_B to Q | cell_fall" in part
        assert "RESET_B to Q | rise" not in part and "RESET_B to Q | cell_rise" not in part
        assert "RESET_B to Q | rise_transition" not in part
    assert "tt_025C_1v80, 36 errors" in text


def test_left_out_arc_gives_its_reason(tmp_path):
    model = dfrtp_4()
    model["left_out"] = [model["arcs"].pop()]
    model["left_out"][0]["reason"] = "row model misses: fall_transition +10.6% at slew 1.5 ns, load 0.171484 pF"
    models, build = tree(tmp_path, [model], library=(CELL, DFRTP))
    part = section(report.cell_report(DFRTP, models, build), "Interpolation between index points")
    assert "| tt_025C_1v80 | RESET_B to Q | row model misses: fall_transition +10.6% at slew 1.5 ns" in part
    assert "| tt_025C_1v80 | RESET_B to Q | cell_fall | -2.20% (-10.44 ps) |" in part and "| left out |" in part


# state 1 is 5% faster, except at three points where state 0 is 10%, 30% and 5% faster
@pytest.mark.parametrize("swap", [False, True])
def test_side_state_counts_and_largest_difference(tmp_path, swap):
    model = dfrtp_4()
    table = model["arcs"][1]["fit"]["tables"]["cell_fall"]
    written = table["measured"]
    first, second = table["states_measured"]
    for (row, column), ratio in {(1, 2): 1.1, (4, 5): 1.3, (6, 7): 1.05}.items():
        first[row][column] = written[row][column] / ratio
        second[row][column] = written[row][column]
    if swap:
        table["states_measured"] = [second, first]
    models, build = tree(tmp_path, [model], library=(CELL, DFRTP))
    part = section(report.cell_report(DFRTP, models, build), "Side states")
    counts = [f"3 ({STATES[0]})", f"53 ({STATES[1]})"] if swap else [f"53 ({STATES[0]})", f"3 ({STATES[1]})"]
    slower = STATES[0] if swap else STATES[1]
    difference = (written[4][5] - written[4][5] / 1.3) * 1000
    assert (f"| tt_025C_1v80 | RESET_B to Q | cell_fall | {', '.join(counts)} | +30.00% ({difference:+.2f} ps) "
            f"| {model['arcs'][1]['index_1'][4]:g} | {model['arcs'][1]['index_2'][5]:g} | {slower} |") in part
    assert f"| tt_025C_1v80 | RESET_B to Q | fall_transition | 56 ({STATES[0]}), 0 ({STATES[1]}) | +5.26% " in part
    assert "CLK to Q" not in part


def drop_states(arc):
    del arc["fit"]["tables"]["cell_fall"]["states_measured"]


def one_state(arc):
    arc["fit"]["tables"]["fall_transition"]["states_measured"].pop()


def faster_written(arc):
    arc["fit"]["tables"]["cell_fall"]["measured"][2][3] *= 0.9


def rise_states(arc):
    arc["fit"]["side_states"]["states"]["rise"] = STATES


@pytest.mark.parametrize("garble, message", [
    (drop_states, "RESET_B to Q: no fit.tables.cell_fall.states_measured$"),
    (one_state, "fit.tables.fall_transition.states_measured does not hold 2 tables"),
    (faster_written, "fit.tables.cell_fall.measured at slew 0.0531329 ns, load 0.00900162 pF is not the greater"),
    (rise_states, "fit.side_states.states.rise is given, but the arc holds no rise tables"),
])
def test_garbled_side_states_fail(tmp_path, garble, message):
    model = dfrtp_4()
    garble(model["arcs"][1])
    models, build = tree(tmp_path, [model], library=(CELL, DFRTP))
    with pytest.raises(report.ReportError, match=message):
        report.cell_report(DFRTP, models, build)


def test_half_pair_fails(tmp_path):
    model = dfrtp_4()
    del model["arcs"][1]["fall_transition"]
    models, build = tree(tmp_path, [model], library=(CELL, DFRTP))
    with pytest.raises(report.ReportError, match="RESET_B to Q: has cell_fall but no fall_transition"):
        report.cell_report(DFRTP, models, build)


def four_terms(model):
    """The case as the four-term fit writes it: every row at the fourth h_s candidate, worst residuals rising with
    the slew, and the slopes of the delay tables."""
    for arc in model["arcs"] + model["left_out"]:
        h = [load / arc["fit"]["c_in"] for load in arc["index_2"]]
        candidates = effort.h_s_candidates(h[0], h[-1])
        arc["fit"]["h_s_candidates"] = candidates
        for name, table in arc["fit"]["tables"].items():
            for i, row in enumerate(table["rows"]):
                row.update(f=-0.2, h_s=candidates[3], terms=4, worst_pct_three=0.5 + 0.1 * i,
                           worst_pct_four=0.05 + 0.01 * i)
            if name in names.DELAY:
                table["slopes"] = slope_report(arc["index_2"], arc["index_1"], table["measured"], arc[name])
    return model


def three_terms(row, reason, three, four):
    row.update(f=0.0, h_s=None, terms=3, kept=reason, worst_pct_three=three, worst_pct_four=four)


def test_four_term_columns_and_rows_that_keep_three(tmp_path):
    model = four_terms(case())
    tables = model["arcs"][0]["fit"]["tables"]
    three_terms(tables["cell_rise"]["rows"][5], "four-term slope not positive at h 3.162", 1.0, 0.1)
    three_terms(tables["cell_fall"]["rows"][2], "four terms fit worse", 0.9, 1.1)
    text = report.cell_report(CELL, *tree(tmp_path, [model]))

    part = section(text, "Row-model residuals")
    assert "d = tau * (p + g * h + c * sqrt(h) + f / (1 + h / h_s))" in part
    assert "| tt_025C_1v80 | CLK to Q | cell_rise | 6 of 7 | 1.100% | 1.000% | +0.17% (+1.28 ps) | 0.122474 " in part
    assert "| tt_025C_1v80 | CLK to Q | cell_fall | 6 of 7 | 1.100% | 0.900% | +0.64% (+3.46 ps) |" in part
    assert "| tt_025C_1v80 | CLK to Q | rise_transition | 7 of 7 | 1.100% | 0.110% | -0.51% (-1.35 ps) |" in part
    assert "| tt_025C_1v80 | CLK to Q | fall_transition | 7 of 7 | 1.100% | 0.110% |" in part
    listed = part[part.index("These rows keep three terms."):]
    assert listed.count("| tt_025C_1v80 |") == 2
    assert "| tt_025C_1v80 | CLK to Q | cell_rise | 0.650743 | 1.000% | 0.100% " \
           "| four-term slope not positive at h 3.162 |" in listed
    assert "| tt_025C_1v80 | CLK to Q | cell_fall | 0.0531329 | 0.900% | 1.100% | four terms fit worse |" in listed
    assert "No row" not in part and "not recorded" not in part

    slopes = section(text, "Slope against load")
    assert "at least 6 fF" in slopes and "reads Rgate" in slopes
    assert "| tt_025C_1v80 | CLK to Q | cell_rise | -1.69% | 1.5 | 0.0235923 to 0.038194 | 7.434 | 7.562 | yes |" \
        in slopes
    assert "| tt_025C_1v80 | CLK to Q | cell_fall | +6.07% | 0.650743 | 0.038194 to 0.0618331 | 3.312 | 3.123 | yes |" \
        in slopes
    assert "transition" not in slopes and "hold no slopes" not in slopes


def test_older_files_keep_three_terms_and_have_no_slopes(tmp_path):
    text = report.cell_report(CELL, *tree(tmp_path, [case(), four_terms(second_corner())]))
    part = section(text, "Row-model residuals")
    assert ("| tt_025C_1v80 | CLK to Q | cell_rise | 0 of 7 | not recorded | not recorded | +0.17% (+1.28 ps) "
            "| 0.122474 | 0.0618331 | yes |") in part
    assert "| ss_n40C_1v60 | CLK to Q | cell_rise | 7 of 7 | 1.100% | 0.110% |" in part
    assert "No row of the files written with four terms keeps three terms." in part
    assert "The model files of tt_025C_1v80 were written before the fourth term." in part

    slopes = section(text, "Slope against load")
    assert "| ss_n40C_1v60 | CLK to Q | cell_fall | +6.07% |" in slopes and "tt_025C_1v80 |" not in slopes
    assert slopes.endswith("The model files of tt_025C_1v80 hold no slopes, because they were written before the "
                           "fourth term.\n")

    text = report.cell_report(CELL, *tree(tmp_path / "older", [case()]))
    assert section(text, "Slope against load") == ("## Slope against load\n\nThe model files of tt_025C_1v80 hold "
                                                   "no slopes, because they were written before the fourth term.\n")
    assert "These rows keep three terms" not in text and "No row" not in text


# row 2 of cell_rise is 9% low over its first interval and 8% high over its last, or the other way round
@pytest.mark.parametrize("low_first", [True, False])
def test_slope_worst_is_the_largest_difference(tmp_path, low_first):
    model = four_terms(case())
    slopes = model["arcs"][0]["fit"]["tables"]["cell_rise"]["slopes"]
    intervals = slopes["rows"][2]["intervals"]
    low, high = (0, -1) if low_first else (-1, 0)
    for position, fitted in ((low, 6.37), (high, 7.56)):
        intervals[position].update(fitted=fitted, measured=7.0, difference_pct=100.0 * (fitted / 7.0 - 1.0))
    slopes["worst"] = {"slew": slopes["rows"][2]["slew"], **intervals[low]}
    loads = intervals[low]["loads"]
    text = report.cell_report(CELL, *tree(tmp_path, [model]))
    assert (f"| tt_025C_1v80 | CLK to Q | cell_rise | -9.00% | 0.0531329 | {loads[0]:g} to {loads[1]:g} | 6.370 "
            f"| 7.000 | yes |") in section(text, "Slope against load")
    assert "No row keeps three terms." in section(text, "Row-model residuals")


def test_row_of_four_loads_keeps_three_terms_without_a_four_term_residual():
    arc = four_terms(case())["arcs"][0]
    arc["index_2"] = arc["index_2"][:4]
    for row in arc["fit"]["tables"]["cell_rise"]["rows"]:
        three_terms(row, "fewer than five loads", 0.3, None)
        del row["worst_pct_four"]
    rows = report.row_terms(arc, "case", "cell_rise", True)
    assert [(row["terms"], row["three"], row["four"], row["reason"]) for row in rows] == \
        [(3, 0.3, None, "fewer than five loads")] * 7


def slopes_of(model, name="cell_rise"):
    return model["arcs"][0]["fit"]["tables"][name]["slopes"]


def rows_of(model, name):
    return model["arcs"][0]["fit"]["tables"][name]["rows"]


def no_slopes(model):
    del model["arcs"][0]["fit"]["tables"]["cell_fall"]["slopes"]


def text_difference(model):
    slopes_of(model)["rows"][1]["intervals"][0]["difference_pct"] = "-0.4%"


def moved_fitted(model):
    slopes_of(model)["rows"][1]["intervals"][0]["fitted"] *= 1.01


def smaller_worst(model):
    interval = slopes_of(model)["rows"][0]["intervals"][0]
    slopes_of(model)["worst"] = {"slew": slopes_of(model)["rows"][0]["slew"], **interval}


def no_terms(model):
    del rows_of(model, "rise_transition")[6]["terms"]


def text_terms(model):
    rows_of(model, "cell_fall")[3]["terms"] = "4"


def empty_residual(model):
    rows_of(model, "fall_transition")[2]["worst_pct_three"] = None


def foreign_h_s(model):
    rows_of(model, "cell_rise")[0]["h_s"] *= 1.5


def three_with_h_s(model):
    rows_of(model, "cell_fall")[4].update(terms=3, kept="four terms fit worse")


def three_without_reason(model):
    three_terms(rows_of(model, "cell_fall")[4], None, 0.9, 1.1)


@pytest.mark.parametrize("garble, message", [
    (no_slopes, "no fit.tables.cell_fall.slopes$"),
    (text_difference, "fit.tables.cell_rise.slopes.rows.1.intervals.0.difference_pct is not a finite number"),
    (moved_fitted, r"fit.tables.cell_rise.slopes.rows.1.intervals.0.difference_pct is not 100 \* \(fitted / "
                   r"measured - 1\)"),
    (smaller_worst, "fit.tables.cell_rise.slopes.worst is not the largest difference of its rows"),
    (no_terms, "no fit.tables.rise_transition.rows.6.terms$"),
    (text_terms, "fit.tables.cell_fall.rows.3.terms is '4', not 3 or 4"),
    (empty_residual, "fit.tables.fall_transition.rows.2.worst_pct_three is empty"),
    (foreign_h_s, "fit.tables.cell_rise.rows.0.h_s is .*, not one of fit.h_s_candidates"),
    (three_with_h_s, "fit.tables.cell_fall.rows.4 keeps three terms but gives an h_s"),
    (three_without_reason, "fit.tables.cell_fall.rows.4.kept is empty$"),
])
def test_garbled_four_term_file_fails(tmp_path, garble, message):
    model = four_terms(case())
    garble(model)
    models, build = tree(tmp_path, [model])
    with pytest.raises(report.ReportError, match=f"{CELL}.json: CLK to Q: {message}"):
        report.cell_report(CELL, models, build)


@pytest.mark.parametrize("keys", [{}, {"every_deck_core_seconds": 2210.4}])
def test_cost_of_the_whole_work(tmp_path, keys):
    models, build = tree(tmp_path, [case()], record=True, record_keys=keys)
    part = section(report.cell_report(CELL, models, build), "Run cost")
    assert "The last characterisation of this cell (Sources) ran 16 decks" in part
    assert "in 700.5 core-seconds on 8 workers." in part
    if keys:
        assert "Those core-seconds (core_seconds) count only the decks that the command simulated." in part
        assert "took 2210.4 core-seconds when it ran (every_deck_core_seconds)" in part
    else:
        assert "The record holds no every_deck_core_seconds, so the cost of the whole work" in part


def test_kit_median_names_the_cells_of_the_library(tmp_path):
    models, build = tree(tmp_path, [case(), dfrtp_4()], library=(CELL, DFRTP))
    part = section(report.cell_report(DFRTP, models, build), "Kit median")
    assert "every cell of the merged library at that corner" in part
    assert f"| tt_025C_1v80 | {CELL}, {DFRTP} |" in part and "do not cover it" not in part

    models, build = tree(tmp_path / "older", [case(), dfrtp_4()], absent=(DFRTP,))
    part = section(report.cell_report(DFRTP, models, build), "Kit median")
    assert f"| tt_025C_1v80 | {CELL} |" in part
    assert f"{DFRTP} was not in the merged library at tt_025C_1v80, so the medians there do not cover it." in part


def test_plots_of_the_default_cells(tmp_path):
    models, build = tree(tmp_path, [case(), dfrtp_4()])
    paths = plots.write(models, tmp_path / "plots")
    assert sorted(path.name for path in paths) == sorted(
        [f"{CELL}_CLK_tt_025C_1v80_{edge}.png" for edge in ("rise", "fall")]
        + [f"{DFRTP}_CLK_tt_025C_1v80_{edge}.png" for edge in ("rise", "fall")]
        + [f"{DFRTP}_RESET_B_tt_025C_1v80_fall.png"])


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
    # the held-out figures are those stored with the fixture's tables, on which its held-out points lie with their
    # failing ends 0.1 ps below, so the worst lies where the bound is least
    assert (f"| ss_n40C_1v60 | D | CLK | setup_rising | rise_constraint | 3x4 | {least[0]:g} | {least[1]} "
            f"| {greatest[0]:g} | {greatest[1]} | +0.10 | 2.00 | 124 | 98.6 |") in part
    assert "| ss_n40C_1v60 | D | CLK | hold_rising | fall_constraint | 3x4 | -0.414 | 0.01, 1.5 | 0.094 " \
           "| 1.5, 0.01 | +0.10 | 2.00 | 122 | 95.7 |" in part
    assert "| ss_n40C_1v60 | CLK | CLK | min_pulse_width | rise_constraint | 3 | 0.262 | 0.01 | 0.577 | 1.5 " \
           "| +0.10 | 13.53 | 33 | 21.4 |" in part
    assert "| ss_n40C_1v60 | 6 | 564 | 435.9 |" in part
    assert "No constraints are characterised at tt_025C_1v80." in part
    assert "The last characterisation of the cell (Sources) ran 6 constraint decks, which took 435.9 core-seconds " \
           "when each" in part


def test_constraints_rebuilt_alone_take_the_record_of_that_rebuild(tmp_path):
    model = with_constraints(case())
    model["rebuilt_by"] = [RECORD + " --arc constraints"]
    models, build = tree(tmp_path, [model], record=True, record_keys=CONSTRAINT_RUN)
    with pytest.raises(report.ReportError, match="no run record of the rebuild of the constraints"):
        report.cell_report(CELL, models, build)
    rebuild = dict(CONSTRAINT_RUN, command=RECORD + " --arc constraints", arcs=["CLK:Q"],
                   constraint_deck_seconds={name: 2 * seconds for name, seconds in
                                            CONSTRAINT_RUN["constraint_deck_seconds"].items()},
                   constraint_core_seconds=2 * CONSTRAINT_RUN["constraint_core_seconds"])
    path = build / "records" / f"{CELL}.extracted.arcs.json"
    path.write_text(json.dumps(rebuild))
    with pytest.raises(report.ReportError, match="not of the constraints alone"):
        report.cell_report(CELL, models, build)
    path.write_text(json.dumps(dict(rebuild, arcs=["constraints"])))
    text = report.cell_report(CELL, models, build)
    part = section(text, "Constraints")
    assert "| tt_025C_1v80 | 6 | 564 | 871.8 |" in part
    assert "The last rebuild of the constraint tables alone (Sources) ran 6 constraint decks" in part
    sources = section(text, "Sources")
    assert (f"- the run record `{path}` of the last rebuild of the constraint tables alone, "
            f"`{RECORD} --arc constraints`, for the cost of the constraint decks") in sources
    assert f"`{RECORD}` (ngspice-45), for the run cost\n" in sources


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


SIDE_DECK = "constraint_setup_rising_D_rise_dfxtp_1_ss_n40C_1v60"
SIDE_COMMAND = "python tools/search_side_by_side.py --old 9d5539f --jobs 4 --keep-new build/cache --dense"


def side_point(point, old_ns, new_ns, bracket_ns, inside=True):
    return {"point": point, "old_ns": old_ns, "new_ns": new_ns, "difference_ps": round((new_ns - old_ns) * 1e3, 2),
            "old_bracket_ns": bracket_ns, "inside": inside, "old_transients": 14, "new_transients": 8,
            "prediction": "pair", "outward": 1, "model_steps": 2}


def side_record():
    """Two decks, one of each cell; the dfxtp_1 deck's c1_1 lies 0.9 ps above the old bracket."""
    points = [side_point("c0_0", 0.1214, 0.1211, [0.12109375, 0.1214]),
              side_point("c1_1", -0.0410, -0.0392, [-0.0410, -0.0401])]
    other = [side_point("c0_0", 0.2, 0.2003, [0.1995, 0.2])]
    tables = [{"deck": SIDE_DECK, "cell": CELL, "corner": "ss_n40C_1v60", "timing_type": "setup_rising",
               "table": "rise_constraint", "state": 0, "points": points,
               "old": {"transients": 28, "mean_transients": 14.0, "largest_transients": 14, "core_seconds": 50.0},
               "new": {"transients": 17, "mean_transients": 8.5, "largest_transients": 9, "core_seconds": 31.5}},
              {"deck": "constraint_recovery_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60", "cell": DFRTP,
               "corner": "ss_n40C_1v60", "timing_type": "recovery_rising", "table": "rise_constraint", "state": 0,
               "points": other,
               "old": {"transients": 15, "mean_transients": 15.0, "largest_transients": 15, "core_seconds": 30.0},
               "new": {"transients": 10, "mean_transients": 10.0, "largest_transients": 10, "core_seconds": 20.0}}]
    def group(tables, points, old, new, saving, percent):
        return {"tables": tables, "points": points,
                "old": {"transients": old[0], "mean_transients": old[1], "core_seconds": old[2]},
                "new": {"transients": new[0], "mean_transients": new[1], "core_seconds": new[2]},
                "saving_core_seconds": saving, "saving_percent": percent}

    totals = {CELL: group(1, 2, (28, 14.0, 50.0), (17, 8.5, 31.5), 18.5, 37.0),
              DFRTP: group(1, 1, (15, 15.0, 30.0), (10, 10.0, 20.0), 10.0, 33.3),
              "all": group(2, 3, (43, 14.333, 80.0), (27, 9.0, 51.5), 28.5, 35.6)}
    dense = {"corner": "ss_n40C_1v60", "resolution_ps": 0.2, "first_step_ps": 1.0, "decks": 2, "core_seconds": 12.4,
             "wall_seconds": 7.0,
             "points": [{"cell": CELL, "deck": SIDE_DECK, "point": "c0_0", "dense_ns": 0.1209,
                         "dense_bracket_ns": [0.1207, 0.1209], "old_ns": 0.1214, "new_ns": 0.1211,
                         "old_above_ps": 0.5, "new_above_ps": 0.2, "transients": 5, "core_seconds": 6.1,
                         "reference_ns": None, "table_reference_ns": None},
                        {"cell": CELL, "deck": SIDE_DECK, "point": "c1_1", "dense_ns": -0.0405,
                         "dense_bracket_ns": [-0.0407, -0.0405], "old_ns": -0.0410, "new_ns": -0.0392,
                         "old_above_ps": -0.5, "new_above_ps": 1.3, "transients": 6, "core_seconds": 6.3,
                         "reference_ns": 0.4512, "table_reference_ns": 0.4510}],
             "not_cut": [{"cell": CELL, "deck": SIDE_DECK, "point": "c2_2",
                          "reason": "the reference probe needs a 20.100 ns transient, over 20 ns"}],
             "failed": []}
    return {"generated_by": SIDE_COMMAND, "old": "9d5539f", "cells": [CELL, DFRTP],
            "corners": ["ss_n40C_1v60", "ss_125C_1v60", "tt_025C_1v80"], "deck_pattern": None, "jobs": 4,
            "ngspice": "ngspice-45", "wall_seconds": 40.0, "core_seconds": 131.5, "tables": tables, "totals": totals,
            "dense": dense}


def comparison(tmp_path, record=None):
    out = tmp_path / "reports"
    out.mkdir()
    (out / "constraint_search.json").write_text(json.dumps(side_record() if record is None else record))
    return out


def side_by_side(tmp_path, record=None):
    out = comparison(tmp_path, record)
    models, build = tree(tmp_path, [case(), with_constraints(second_corner())], record=True,
                         record_keys=CONSTRAINT_RUN)
    return section(report.cell_report(CELL, models, build, out), "Constraint search, side by side")


def test_side_by_side_rows_totals_and_dense_check(tmp_path):
    part = side_by_side(tmp_path)
    assert "in one run (Sources)." in part and "dfxtp_1 and dfrtp_4 at ss_n40C_1v60" in part
    assert f"| {SIDE_DECK} | 14.00, 14 | 8.50, 9 | 50.0 | 31.5 | 1.80 | yes |" in part
    assert "dfrtp_4_ss_n40C" not in part.split("| cells |")[0]
    assert "Every present value of this cell lies inside." in part
    assert "| dfxtp_1 | 1 | 2 | 14.00 | 8.50 | 50.0 | 31.5 | 18.5 (37.0 %) |" in part
    assert "| all | 2 | 3 | 14.33 | 9.00 | 80.0 | 51.5 | 28.5 (35.6 %) |" in part
    assert "The 2 decks ran in a second pool after the side-by-side decks and took 12.4 " in part
    assert f"| {SIDE_DECK} | c0_0 | 0.1209 | +0.50 | +0.20 | yes |  | 5 |" in part
    assert f"| {SIDE_DECK} | c1_1 | -0.0405 | -0.50 | +1.30 | **no** | +0.20 | 6 |" in part
    assert f"1 of 2 points of this cell have both values in the band. The points outside it are {SIDE_DECK} c1_1." \
        in part
    assert f"could not be cut out alone: {SIDE_DECK} c2_2 (the reference probe needs a 20.100 ns" in part


def test_value_just_outside_the_widened_bracket_is_reported(tmp_path):
    record = side_record()
    point = record["tables"][0]["points"][1]
    point["new_ns"] = -0.0401 + 0.0010002
    point["difference_ps"] = round((point["new_ns"] - point["old_ns"]) * 1e3, 2)
    point["inside"] = False
    part = side_by_side(tmp_path, record)
    assert f"| {SIDE_DECK} | 14.00, 14 | 8.50, 9 | 50.0 | 31.5 | 1.90 | **no** |" in part
    assert f"1 of 2 present values of this cell lie outside: {SIDE_DECK} c1_1 (+1.90 ps)." in part


def test_inside_widened_at_its_edges():
    assert report.inside_widened(0.1014, [0.099, 0.1004])
    assert report.inside_widened(0.098, [0.099, 0.1004])
    assert not report.inside_widened(0.10141, [0.099, 0.1004])
    assert not report.inside_widened(0.09799, [0.099, 0.1004])


def test_dense_check_not_run_says_so(tmp_path):
    record = side_record()
    record["dense"] = None
    part = side_by_side(tmp_path, record)
    assert part.rstrip().endswith("The dense check was not run for this record.")


def drop_tables(record):
    del record["tables"]


def flip_inside(record):
    record["tables"][0]["points"][1]["inside"] = False


def text_mean(record):
    record["tables"][0]["new"]["mean_transients"] = "8.5"


def wrong_difference(record):
    record["tables"][0]["points"][0]["difference_ps"] = 3.0


def drop_totals(record):
    del record["totals"]["all"]


def drop_dense(record):
    del record["dense"]


def dense_without_distance(record):
    del record["dense"]["points"][0]["new_above_ps"]


@pytest.mark.parametrize("garble, message", [
    (drop_tables, "no tables$"),
    (flip_inside, "c1_1: inside is False, but -0.0392 ns and the bracket"),
    (text_mean, "new.mean_transients is not a finite number"),
    (wrong_difference, "c0_0: difference_ps 3 is not new_ns minus old_ns"),
    (drop_totals, "no totals.all$"),
    (drop_dense, "no dense$"),
    (dense_without_distance, "dense .* c0_0: no new_above_ps$"),
])
def test_garbled_side_by_side_record_fails(tmp_path, garble, message):
    record = side_record()
    garble(record)
    with pytest.raises(report.ReportError, match=message):
        side_by_side(tmp_path, record)


def test_unreadable_or_missing_side_by_side_record_fails(tmp_path):
    models, build = tree(tmp_path, [case(), with_constraints(second_corner())], record=True,
                         record_keys=CONSTRAINT_RUN)
    out = tmp_path / "reports"
    out.mkdir()
    with pytest.raises(report.ReportError, match="constraint_search.json: no side-by-side record"):
        report.cell_report(CELL, models, build, out)
    (out / "constraint_search.json").write_text('{"old": "9d5539f", "tables": [')
    with pytest.raises(report.ReportError, match="constraint_search.json: Expecting value"):
        report.cell_report(CELL, models, build, out)


def test_side_by_side_of_other_cells_says_so(tmp_path):
    record = side_record()
    record["cells"] = [DFRTP]
    part = side_by_side(tmp_path, record)
    assert "does not cover this cell, so its constraint search was not compared." in part


def test_sources_give_the_provenance_of_each_model_file(tmp_path):
    text = section(report.cell_report(CELL, *tree(tmp_path, [case()])), "Sources")
    row = next(line for line in text.splitlines() if line.startswith("| tt_025C_1v80 | ngspice-45"))
    assert row.split(" | ")[2:] == ["1.0.493", "ac0b1a249c42", "934a28e7c3a2", "8e4de3bcf597 |"]
    assert "built again from other inputs" not in text


def test_arc_built_from_other_inputs_is_named(tmp_path):
    model = case()
    model["arcs"][0]["provenance"] = dict(model["provenance"], ngspice="ngspice-44")
    text = section(report.cell_report(CELL, *tree(tmp_path, [model])), "Sources")
    assert "carry their own provenance: CLK to Q rising_edge at tt_025C_1v80." in text


@pytest.mark.parametrize("garble", [lambda model: model.pop("provenance"),
                                    lambda model: model["provenance"]["netlist_sha256"].pop(CELL),
                                    lambda model: model["provenance"]["pdk"].pop("models_sha256")])
def test_model_file_without_provenance_fails(tmp_path, garble):
    model = case()
    garble(model)
    with pytest.raises(report.ReportError, match="provenance"):
        report.cell_report(CELL, *tree(tmp_path, [model]))
