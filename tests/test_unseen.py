import json
from pathlib import Path

import pytest

from nuance import checks, corners, kit, liberty, tables

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "ss_n40C_1v60"
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
BASE = {"cell_rise": [[0.50, 0.60, 1.40], [0.52, 0.63, 1.45], [0.70, 0.85, 1.70]],
        "cell_fall": [[0.45, 0.52, 1.00], [0.47, 0.55, 1.04], [0.60, 0.70, 1.25]],
        "rise_transition": [[0.04, 0.12, 0.95], [0.05, 0.13, 0.96], [0.09, 0.17, 1.00]],
        "fall_transition": [[0.03, 0.07, 0.50], [0.04, 0.08, 0.51], [0.08, 0.12, 0.55]]}


def write_case(tmp_path, scales=(), left_out=False, pending="", constraints=(), clear=False):
    """Model file and fragment of one arc whose held-out values equal the table but for the scaled points."""
    points = tables.heldout_points(SLEWS, LOADS)
    entries = []
    for point in points:
        measured = {name: tables.interpolate(SLEWS, LOADS, values, point.slew, point.load)
                    for name, values in BASE.items()}
        entries.append({"label": point.label, "slew": point.slew, "load": point.load, "measured": measured})
    for number, name, factor in scales:
        entries[number]["measured"][name] *= factor
    arc = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
           "index_1": SLEWS, "index_2": LOADS, **BASE, "heldout": {"points": entries}}
    if clear:
        arc.update(related_pin="RESET_B", timing_type="clear", timing_sense="positive_unate")
        del arc["cell_rise"], arc["rise_transition"]
    model = {"cell": CELL, "view": "extracted", "corner": {"name": CORNER, "kit_table": CORNER}, "area": 20.0,
             "tau_ns": 0.036,
             "pins": [{"name": "CLK", "direction": "input", "clock": True, "capacitance": 0.0019},
                      {"name": "D", "direction": "input", "capacitance": 0.0017},
                      {"name": "RESET_B", "direction": "input", "capacitance": 0.0018},
                      {"name": "Q", "direction": "output", "function": "IQ"}],
             "pg_pins": [{"name": "VGND", "pg_type": "primary_ground"}, {"name": "VPWR", "pg_type": "primary_power"}],
             "ff": {"variables": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D"},
             "arcs": [] if left_out else [arc], "left_out": [dict(arc, reason="test")] if left_out else [],
             "constraints": list(constraints)}
    path = tmp_path / "models" / "extracted" / CORNER / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(model))
    header = kit.read_header(kit.liberty_path(corners.get(CORNER)))
    liberty.write_fragment(path, header, liberty.fragment_path("extracted", CORNER, CELL, tmp_path / "lib"), "test")
    (tmp_path / "pending").write_text(pending or "# none\n")
    return path


CONSTRAINT_CASE = Path(__file__).parent / "cases" / "model_dfxtp_1_constraints.json"
CONSTRAINTS = json.loads(CONSTRAINT_CASE.read_text())["constraints"]


def run(tmp_path):
    lines = []
    failures = checks.unseen(tmp_path / "models", tmp_path / "lib", tmp_path / "pending", out=lines.append)
    return failures, lines


def test_points_on_the_table_pass(tmp_path):
    write_case(tmp_path)
    failures, lines = run(tmp_path)
    assert failures == [] and len([line for line in lines if line.startswith("pass")]) == 4


def test_a_point_just_past_the_bound_fails_and_names_arc_edge_corner_and_point(tmp_path):
    # the Liberty value is 5.1% above ngspice at point 3
    write_case(tmp_path, [(3, "cell_fall", 1 / 1.051)])
    failures, _ = run(tmp_path)
    label = tables.heldout_points(SLEWS, LOADS)[3].label
    assert len(failures) == 1
    assert all(part in failures[0] for part in ("CLK to Q", "cell_fall", CORNER, label, "+5.10%"))


def test_a_point_just_inside_the_bound_passes(tmp_path):
    write_case(tmp_path, [(3, "cell_fall", 1 / 1.049)])
    assert run(tmp_path)[0] == []


@pytest.mark.parametrize("offset, fails", [(0.0019, False), (0.0021, True)])
def test_two_picosecond_floor(tmp_path, offset, fails):
    # fall_transition is about 40 ps at point 0, so 1.9 ps is over 5% and passes only by the 2 ps floor
    point = tables.heldout_points(SLEWS, LOADS)[0]
    value = tables.interpolate(SLEWS, LOADS, BASE["fall_transition"], point.slew, point.load)
    assert 0.05 * (value - offset) < 0.002
    write_case(tmp_path, [(0, "fall_transition", (value - offset) / value)])
    assert bool(run(tmp_path)[0]) == fails


@pytest.mark.parametrize("first, second", [(2, 7), (7, 2)])
def test_worst_is_the_larger_error_in_either_order(tmp_path, first, second):
    write_case(tmp_path, [(first, "cell_rise", 1.06), (second, "cell_rise", 1.03)])
    failures, _ = run(tmp_path)
    label = tables.heldout_points(SLEWS, LOADS)[first].label
    assert len(failures) == 1 and label in failures[0]


@pytest.mark.parametrize("garble", ["no measured table", "not a number", "point missing", "no heldout", "moved"])
def test_missing_or_garbled_measurement_fails(tmp_path, garble):
    path = write_case(tmp_path)
    model = json.loads(path.read_text())
    arc = model["arcs"][0]
    if garble == "no measured table":
        del arc["heldout"]["points"][5]["measured"]["fall_transition"]
    elif garble == "not a number":
        arc["heldout"]["points"][5]["measured"]["cell_rise"] = "nan"
    elif garble == "point missing":
        del arc["heldout"]["points"][5]
    elif garble == "no heldout":
        del arc["heldout"]
    else:
        arc["heldout"]["points"][5]["load"] *= 1.01
    path.write_text(json.dumps(model))
    with pytest.raises(checks.CheckError):
        run(tmp_path)


def test_missing_fragment_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "lib" / "extracted" / CORNER / f"{CELL}.lib").unlink()
    with pytest.raises(checks.CheckError, match="no fragment"):
        run(tmp_path)


def test_left_out_arc_must_be_listed_and_absent_from_the_fragment(tmp_path):
    write_case(tmp_path, left_out=True)
    assert run(tmp_path)[0]
    (tmp_path / "pending").write_text(f"nuance:arc:{CELL}/{CORNER}/CLK-Q  misses\n")
    assert run(tmp_path)[0] == []


def test_constraint_groups_are_not_taken_as_arcs(tmp_path):
    write_case(tmp_path, [(3, "cell_fall", 1 / 1.051)], constraints=CONSTRAINTS)
    text = (tmp_path / "lib" / "extracted" / CORNER / f"{CELL}.lib").read_text()
    assert all(f'timing_type : "{entry["timing_type"]}"' in text for entry in CONSTRAINTS)
    failures, lines = run(tmp_path)
    assert len(failures) == 1 and "cell_fall" in failures[0]
    judged = [line for line in lines if line.startswith(("pass", "FAIL")) and "CLK to Q" in line]
    assert len(judged) == 4
    # each constraint table is judged on its own held-out points, which lie on the fixture's tables
    held = [line for line in lines if line.startswith("pass") and "_constraint" in line]
    assert len(held) == 6 and not any("CLK to Q" in line for line in held)


def fragment_of(tmp_path):
    return tmp_path / "lib" / "extracted" / CORNER / f"{CELL}.lib"


def test_clear_arc_is_judged_on_its_fall_pair(tmp_path):
    write_case(tmp_path, [(3, "fall_transition", 1 / 1.051)], clear=True)
    failures, lines = run(tmp_path)
    judged = [line for line in lines if line.startswith(("pass", "FAIL"))]
    assert [line.split()[5] for line in judged] == ["cell_fall", "fall_transition"]
    assert len(failures) == 1 and "RESET_B to Q fall_transition" in failures[0]


def test_clear_arc_fragment_with_half_a_pair_fails(tmp_path):
    write_case(tmp_path, clear=True)
    cell = liberty.read_library(fragment_of(tmp_path))
    (timing,) = cell.get_group("pin", "Q").get_groups("timing")
    timing.groups = [group for group in timing.groups if group.group_name != "fall_transition"]
    fragment_of(tmp_path).write_text(str(cell) + "\n")
    with pytest.raises(checks.CheckError, match="holds cell_fall, .* holds cell_fall, fall_transition"):
        run(tmp_path)


@pytest.mark.parametrize("clear", [True, False])
def test_fragment_tables_that_differ_from_the_model_fail(tmp_path, clear):
    # the model file gains or loses the rise pair after its fragment is written
    path = write_case(tmp_path, clear=clear)
    model = json.loads(path.read_text())
    arc = model["arcs"][0]
    for name in ("cell_rise", "rise_transition"):
        if clear:
            arc[name] = BASE[name]
        else:
            del arc[name]
    path.write_text(json.dumps(model))
    with pytest.raises(checks.CheckError, match="holds"):
        run(tmp_path)
