import copy
import json
from pathlib import Path

import pytest

from nuance import checks, effort, names

TAU = 0.03
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.0005, 0.005, 0.05]
C_IN = 0.002


def model_file(tmp_path, measured_scale=None, left_out=False, held=names.TABLES):
    rows = [{"p": 15.0 + i, "g": 1.2, "c": 0.8} for i in range(len(SLEWS))]
    tables = {}
    arc = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
           "index_1": SLEWS, "index_2": LOADS, "fit": {"c_in": C_IN, "tables": tables}}
    for name in held:
        values = [[float(effort.Row(**row)(load / C_IN, TAU)) for load in LOADS] for row in rows]
        arc[name] = values
        tables[name] = {"measured": copy.deepcopy(values), "rows": rows}
    if measured_scale:
        name, i, j, scale = measured_scale
        tables[name]["measured"][i][j] = arc[name][i][j] * scale
    model = {"cell": "sky130_fd_sc_hd__dfxtp_1", "corner": {"name": "ss_n40C_1v60"}, "tau_ns": TAU,
             "arcs": [] if left_out else [arc], "left_out": [dict(arc, reason="test")] if left_out else []}
    folder = tmp_path / "models" / "extracted" / "ss_n40C_1v60"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd__dfxtp_1.json").write_text(json.dumps(model))
    pending = tmp_path / "pending"
    pending.write_text("# none\n")
    return tmp_path / "models", pending


def test_exact_fit_passes(tmp_path):
    models, pending = model_file(tmp_path)
    assert checks.fits(models, pending, out=lambda text: None) == []


def test_residual_just_past_five_percent_fails(tmp_path):
    # the written entry is the model; measured 1/1.051 of it puts the model 5.1% high
    models, pending = model_file(tmp_path, ("cell_fall", 2, 2, 1 / 1.051))
    failures = checks.fits(models, pending, out=lambda text: None)
    assert len(failures) == 1 and "cell_fall" in failures[0] and "1.0 ns" in failures[0]


def test_residual_just_inside_five_percent_passes(tmp_path):
    models, pending = model_file(tmp_path, ("rise_transition", 2, 2, 1 / 1.049))
    assert checks.fits(models, pending, out=lambda text: None) == []


def test_left_out_arc_must_be_listed(tmp_path):
    models, pending = model_file(tmp_path, left_out=True)
    assert checks.fits(models, pending, out=lambda text: None)
    pending.write_text("nuance:arc:sky130_fd_sc_hd__dfxtp_1/ss_n40C_1v60/CLK-Q  misses\n")
    assert checks.fits(models, pending, out=lambda text: None) == []


def test_table_that_is_not_its_row_model_fails(tmp_path):
    models, pending = model_file(tmp_path)
    path = next(models.rglob("*.json"))
    model = json.loads(path.read_text())
    model["arcs"][0]["cell_rise"][1][1] *= 1.01
    path.write_text(json.dumps(model))
    with pytest.raises(checks.CheckError, match="row model gives"):
        checks.fits(models, pending, out=lambda text: None)


def test_garbled_or_missing_inputs_fail(tmp_path):
    models, pending = model_file(tmp_path)
    with pytest.raises(checks.CheckError, match="pending"):
        checks.fits(models, tmp_path / "absent", out=lambda text: None)
    with pytest.raises(checks.CheckError, match="no model files"):
        checks.fits(tmp_path / "empty", pending, out=lambda text: None)
    path = next(models.rglob("*.json"))
    path.write_text("{ not json")
    with pytest.raises(checks.CheckError):
        checks.fits(models, pending, out=lambda text: None)
    path.write_text(json.dumps({"cell": "x", "corner": {"name": "c"}, "tau_ns": 1, "arcs": [{"pin": "Q"}],
                                "left_out": []}))
    with pytest.raises(checks.CheckError, match="missing"):
        checks.fits(models, pending, out=lambda text: None)


@pytest.mark.parametrize("row, accuracy", [
    ("extracted:arcs:sky130_fd_sc_hd__dfxtp_1/ss_n40C_1v60  misses", True),
    ("extracted:reference  misses", True),
    ("extracted:reference:ss_n40C_1v60  tool: the median is not computed", True),
    ("nuance:unseen  misses", True),
    ("nuance:unseen:sky130_fd_sc_hd__dfxtp_1  misses", True),
    ("nuance:paths:met1  misses", True),
    ("nuance:kit-median  misses", True),
    ("extracted:liberty:sky130_fd_sc_hd__dfrtp_4/ss_n40C_1v60/present  not built", False),
    ("extracted:liberty:tt_025C_1v80/present  left out", False),
    ("nuance:unseenx  another row", False),
    ("nuance:checks:paths  not built", False),
    ("nuance:checks:unseen  the check exists now", True),
    ("nuance:checks:playback  the check exists now", True),
    ("nuance:checks:fits  a check that exists cannot be pending", True),
    ("nuance:checks:arcs  signoff's own check", True),
    ("nuance:arc:sky130_fd_sc_hd__dfxtp_1/ss_n40C_1v60/CLK-Q  left out", False),
])
def test_pending_gate(tmp_path, row, accuracy):
    path = tmp_path / "pending"
    path.write_text("# list\n\n" + row + "\n")
    assert bool(checks.pending_gate(path, out=lambda text: None)) == accuracy


def test_pending_row_without_reason_or_file_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("nuance:alpha\n")
    with pytest.raises(checks.CheckError, match="no reason"):
        checks.pending_gate(path, out=lambda text: None)
    with pytest.raises(checks.CheckError, match="not found"):
        checks.pending_gate(tmp_path / "absent", out=lambda text: None)


CONSTRAINT_CASE = Path(__file__).parent / "cases" / "model_dfxtp_1_constraints.json"
CONSTRAINTS = json.loads(CONSTRAINT_CASE.read_text())["constraints"]


def with_constraints(models, constraints):
    path = next(models.rglob("*.json"))
    model = json.loads(path.read_text())
    model["constraints"] = constraints
    model["left_out_constraints"] = []
    path.write_text(json.dumps(model))
    return path


def test_constraints_leave_the_fit_check_alone(tmp_path):
    models, pending = model_file(tmp_path)
    with_constraints(models, CONSTRAINTS)
    lines = []
    assert checks.fits(models, pending, out=lines.append) == []
    assert len([line for line in lines if line.startswith("pass")]) == len(names.TABLES)


@pytest.mark.parametrize("constraints, message", [
    ({"pin": "D"}, "constraints is not a list"),
    (["setup_rising"], "constraint 0 is not an object"),
    ([CONSTRAINTS[0], {key: value for key, value in CONSTRAINTS[1].items() if key != "mode"}],
     "constraint 1 has no mode"),
    ([dict(CONSTRAINTS[2], related_pin=None)], "constraint 0 has no related_pin"),
])
def test_garbled_constraint_entry_fails_with_the_file(tmp_path, constraints, message):
    models, pending = model_file(tmp_path)
    path = with_constraints(models, constraints)
    with pytest.raises(checks.CheckError, match=message) as caught:
        checks.fits(models, pending, out=lambda text: None)
    assert str(caught.value).startswith(f"{path}: ")


FALL_PAIR = ("cell_fall", "fall_transition")


def test_fit_check_judges_only_the_tables_an_arc_holds(tmp_path):
    models, pending = model_file(tmp_path, held=FALL_PAIR)
    lines = []
    assert checks.fits(models, pending, out=lines.append) == []
    judged = [line for line in lines if line.startswith("pass")]
    assert len(judged) == 2 and all("fall" in line for line in judged)


def test_held_tables_of_a_clear_arc_and_of_half_a_pair():
    arc = {"pin": "Q", "related_pin": "RESET_B", "cell_fall": [[0.4]], "fall_transition": [[0.1]]}
    assert checks.held_tables(arc, "dfrtp_4.json") == list(FALL_PAIR)
    del arc["fall_transition"]
    with pytest.raises(checks.CheckError, match="dfrtp_4.json: RESET_B to Q: has cell_fall but no fall_transition"):
        checks.held_tables(arc, "dfrtp_4.json")


def clear_fragment(tmp_path, held):
    """A one-cell fragment whose RESET_B clear arc holds the given 2x2 tables."""
    body = ""
    for name, values in held.items():
        rows = ", ".join(f'"{row[0]}, {row[1]}"' for row in values)
        body += (f'      {name} ("nuance_delay_2x2") {{\n        index_1 ("0.01, 0.1");\n'
                 f'        index_2 ("0.001, 0.01");\n        values ({rows});\n      }}\n')
    path = tmp_path / "sky130_fd_sc_hd__dfrtp_4.lib"
    path.write_text('cell ("sky130_fd_sc_hd__dfrtp_4") {\n  pin ("Q") {\n    timing () {\n'
                    '      related_pin : "RESET_B";\n      timing_type : "clear";\n'
                    '      timing_sense : "positive_unate";\n' + body + "    }\n  }\n}\n")
    return path


def test_fragment_with_the_fall_pair_only_reads(tmp_path):
    held = {"cell_fall": [[0.2, 0.3], [0.4, 0.5]], "fall_transition": [[0.05, 0.08], [0.06, 0.09]]}
    entry = checks.fragment_tables(clear_fragment(tmp_path, held), {("RESET_B", "Q", "clear")})
    assert entry == {("RESET_B", "Q", "clear"): {"index": ([0.01, 0.1], [0.001, 0.01]), **held}}


def test_fragment_without_a_delay_table_fails(tmp_path):
    path = clear_fragment(tmp_path, {})
    with pytest.raises(checks.CheckError, match="RESET_B to Q has no delay table"):
        checks.fragment_tables(path, {("RESET_B", "Q", "clear")})
