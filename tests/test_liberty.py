import copy
import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nuance import checks, corners, kit, liberty, names
from test_dcalc import NETLIST

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = CASES / "model_dfxtp_1.json"
PATCH = ROOT / "tests" / "faults" / "swap_rise_fall_dfxtp_1.patch"
DFF = "sky130_fd_sc_hd__dfxtp_1"
VIEW = "extracted"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PARTNER = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
           "rise_transition": "fall_transition", "fall_transition": "rise_transition"}


def command(corner):
    return f"python -m nuance liberty --view {VIEW} --corner {corner}"


@pytest.fixture(scope="session")
def headers():
    return {name: kit.read_header(kit.liberty_path(corners.get(name))) for name in corners.BUILT}


def base_model():
    return json.loads(MODEL.read_text())


def model_at(corner_name, model=None):
    """The synthetic model moved to another corner (the tables stay as they are)."""
    model = copy.deepcopy(model or base_model())
    corner = corners.get(corner_name)
    model["corner"] = dataclasses.asdict(corner)
    model["generated_by"] = model["generated_by"].replace("ss_n40C_1v60", corner_name)
    return model


def save(model, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(model, indent=1))
    return path


def write(tmp_path, headers, corner="ss_n40C_1v60", model=None):
    model = model_at(corner, model)
    model_path = save(model, tmp_path / "models" / VIEW / corner / f"{model['cell']}.json")
    out = liberty.fragment_path(VIEW, corner, model["cell"], tmp_path / "lib")
    return liberty.write_fragment(model_path, headers[corner], out, command(corner))


def q_timing(group, related="CLK"):
    pin = group.get_group("pin", "Q")
    return [t for t in pin.get_groups("timing") if str(t["related_pin"]).strip('"') == related]


def table(timing, name):
    groups = timing.get_groups(name)
    assert len(groups) == 1, name
    return groups[0]


def assert_table(group, template, indices, shape):
    """Checks the template, indices and shape of a written table and returns its values."""
    assert str(group.args[0]).strip('"') == template
    for position, index in enumerate(indices, 1):
        np.testing.assert_allclose(group.get_array(f"index_{position}").flatten(), index, rtol=1e-6)
    values = group.get_array("values")
    assert values.shape == shape
    return values


def test_fragment_path():
    path = liberty.fragment_path(VIEW, "ss_n40C_1v60", DFF, "lib")
    assert path == Path("lib") / VIEW / "ss_n40C_1v60" / f"{DFF}.lib"
    assert liberty.fragment_path(VIEW, corners.get("ss_125C_1v60"), DFF, "lib").parent.name == "ss_125C_1v60"


def test_fragment_first_line_names_command(tmp_path, headers):
    path = write(tmp_path, headers)
    first = path.read_text().splitlines()[0]
    assert first == f"/* written by: {command('ss_n40C_1v60')} */"


@pytest.mark.parametrize("corner", corners.BUILT)
def test_fragment_tables_equal_model(tmp_path, headers, corner):
    model = base_model()
    path = write(tmp_path, headers, corner)
    cell = liberty.read_library(path)
    assert cell.group_name == "cell" and str(cell.args[0]).strip('"') == DFF
    (arc,) = model["arcs"]
    (timing,) = q_timing(cell)
    assert timing["timing_type"] == "rising_edge"
    assert timing["timing_sense"] == "non_unate"
    for name in TABLES:
        group = table(timing, name)
        values = assert_table(group, "nuance_delay_7x7", (arc["index_1"], arc["index_2"]), (7, 7))
        # the table holds its own model table ...
        np.testing.assert_allclose(values, np.array(arc[name]), rtol=1e-6, atol=0)
        # ... and not its partner, which differs (so a rise/fall swap is caught)
        partner = np.array(arc[PARTNER[name]])
        assert not np.allclose(values, partner, rtol=1e-3, atol=0), f"{name} looks like {PARTNER[name]}"


def test_fragment_contents(tmp_path, headers):
    model = base_model()
    cell = liberty.read_library(write(tmp_path, headers))
    assert cell["area"] == pytest.approx(model["area"], rel=1e-7)

    pg = {str(g.args[0]).strip('"'): g for g in cell.get_groups("pg_pin")}
    assert set(pg) == {"VPWR", "VGND", "VPB", "VNB"}
    kinds = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    for name, group in pg.items():
        assert group["pg_type"] == kinds[name]
        assert group["voltage_name"] == name
    assert pg["VPWR"]["related_bias_pin"] == "VPB"
    assert pg["VGND"]["related_bias_pin"] == "VNB"

    pins = {p["name"]: p for p in model["pins"]}
    signal = {str(g.args[0]).strip('"'): g for g in cell.get_groups("pin")}
    assert set(signal) == set(pins)
    for name, group in signal.items():
        assert group["direction"] == pins[name]["direction"]
        assert group["related_power_pin"] == "VPWR"
        assert group["related_ground_pin"] == "VGND"
        if pins[name]["direction"] == "input":
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                assert group[key] == pytest.approx(pins[name][key], rel=1e-7)
    assert str(signal["CLK"]["clock"]) == "true"
    assert signal["D"]["clock"] is None
    assert signal["Q"]["function"] == "IQ"
    assert signal["Q"]["max_capacitance"] == pytest.approx(0.263224, rel=1e-7)

    ff = cell.get_group("ff")
    assert [str(a).strip('"') for a in ff.args] == ["IQ", "IQ_N"]
    assert ff["clocked_on"] == "CLK"
    assert ff["next_state"] == "D"


def test_numbers_have_seven_significant_digits():
    assert liberty.number(0.123456789) == "0.1234568"
    assert liberty.number(1234567.89) == "1234568"
    assert liberty.number(-0.0) == "0"
    with pytest.raises(liberty.LibertyError):
        liberty.number(float("nan"))


def test_latch_cell_is_written(tmp_path, headers):
    model = base_model()
    model["cell"] = "sky130_fd_sc_hd__dlxtp_1"
    del model["ff"]
    model["latch"] = {"variables": ["IQ", "IQ_N"], "enable": "GATE", "data_in": "D"}
    for pin in model["pins"]:
        if pin["name"] == "CLK":
            pin["name"] = "GATE"
            del pin["clock"]
    model["arcs"][0].update(related_pin="GATE", timing_type="combinational", timing_sense="positive_unate")
    cell = liberty.read_library(write(tmp_path, headers, model=model))
    latch = cell.get_group("latch")
    assert latch["enable"] == "GATE" and latch["data_in"] == "D"
    assert not cell.get_groups("ff")


def test_other_time_unit_fails(tmp_path):
    header = kit.read_header(CASES / "liberty_header_1ps.lib")
    assert header.attributes["time_unit"] == "1ps"
    out = tmp_path / "out.lib"
    with pytest.raises(liberty.LibertyError, match="time_unit"):
        liberty.write_fragment(MODEL, header, out, "test")
    assert not out.exists()
    with pytest.raises(liberty.LibertyError, match="time_unit"):
        liberty.write_header(header, corners.get("ss_n40C_1v60"), ["nuance_delay_7x7"])


def test_other_load_unit_fails(tmp_path, headers):
    header = dataclasses.replace(headers["ss_n40C_1v60"], capacitive_load_unit=(1.0, "ff"))
    with pytest.raises(liberty.LibertyError, match="capacitive_load_unit"):
        liberty.write_fragment(MODEL, header, tmp_path / "out.lib", "test")


def test_header_of_another_kit_table_fails(tmp_path, headers):
    with pytest.raises(liberty.LibertyError, match="kit table"):
        liberty.write_fragment(MODEL, headers["ss_125C_1v60"], tmp_path / "out.lib", "test")


@pytest.mark.parametrize("missing", TABLES)
def test_missing_table_fails(tmp_path, headers, missing):
    model = base_model()
    del model["arcs"][0][missing]
    with pytest.raises(liberty.LibertyError, match=missing):
        write(tmp_path, headers, model=model)
    assert not liberty.fragment_path(VIEW, "ss_n40C_1v60", DFF, tmp_path / "lib").exists()


def with_clear_arc(model):
    """The synthetic model with a RESET_B clear arc that holds only the fall pair."""
    model["pins"].insert(2, {"name": "RESET_B", "direction": "input", "capacitance": 0.0017})
    clear = copy.deepcopy(model["arcs"][0])
    clear.update(related_pin="RESET_B", timing_type="clear", timing_sense="positive_unate")
    del clear["cell_rise"], clear["rise_transition"]
    model["arcs"].append(clear)
    return model


def test_clear_arc_writes_the_fall_pair_only(tmp_path, headers):
    model = with_clear_arc(base_model())
    path = write(tmp_path, headers, model=model)
    (timing,) = q_timing(liberty.read_library(path), "RESET_B")
    assert timing["timing_type"] == "clear" and timing["timing_sense"] == "positive_unate"
    assert [group.group_name for group in timing.groups] == ["cell_fall", "fall_transition"]
    for name in ("cell_fall", "fall_transition"):
        np.testing.assert_allclose(table(timing, name).get_array("values"), model["arcs"][1][name], rtol=1e-6)
    found = checks.fragment_tables(path, {("RESET_B", "Q", "clear")})
    assert set(found[("RESET_B", "Q", "clear")]) == {"index", "cell_fall", "fall_transition"}


@pytest.mark.parametrize("missing", ["cell_fall", "fall_transition"])
def test_clear_arc_with_half_a_pair_fails(tmp_path, headers, missing):
    model = with_clear_arc(base_model())
    del model["arcs"][1][missing]
    with pytest.raises(liberty.LibertyError, match=f"RESET_B -> Q .clear.*no {missing}"):
        write(tmp_path, headers, model=model)
    assert not liberty.fragment_path(VIEW, "ss_n40C_1v60", DFF, tmp_path / "lib").exists()


def test_ragged_table_fails(tmp_path, headers):
    model = base_model()
    model["arcs"][0]["cell_rise"][3].pop()
    with pytest.raises(liberty.LibertyError, match="cell_rise is not 7x7"):
        write(tmp_path, headers, model=model)


def test_garbled_model_fails(tmp_path, headers):
    path = CASES / "liberty_garbled_model.json"
    with pytest.raises(liberty.LibertyError, match="not valid JSON") as caught:
        liberty.write_fragment(path, headers["ss_n40C_1v60"], tmp_path / "out.lib", "test")
    assert str(path) in str(caught.value)
    assert not (tmp_path / "out.lib").exists()


def test_missing_model_fails(tmp_path, headers):
    with pytest.raises(liberty.LibertyError, match="not found"):
        liberty.write_fragment(tmp_path / "nosuch.json", headers["ss_n40C_1v60"], tmp_path / "out.lib", "test")


def test_left_out_arcs_are_absent(tmp_path, headers):
    model = base_model()
    kept = model["arcs"][0]
    dropped = copy.deepcopy(kept)
    dropped.update(timing_type="falling_edge")
    del dropped["cell_fall"]  # a left-out arc need not be complete
    model["arcs"].append(dropped)
    model["left_out"] = [{"pin": "Q", "related_pin": "CLK", "timing_type": "falling_edge",
                          "reason": "test: fit did not converge"}]
    cell = liberty.read_library(write(tmp_path, headers, model=model))
    timings = q_timing(cell)
    assert [t["timing_type"] for t in timings] == ["rising_edge"]
    assert "falling_edge" not in liberty.fragment_path(VIEW, "ss_n40C_1v60", DFF, tmp_path / "lib").read_text()


def test_only_arc_left_out(tmp_path, headers):
    model = base_model()
    model["left_out"] = [{"pin": "Q", "related_pin": "CLK", "reason": "test"}]
    path = write(tmp_path, headers, model=model)
    cell = liberty.read_library(path)
    assert q_timing(cell) == []
    assert "cell_rise" not in path.read_text()


def merged(tmp_path, headers, corner):
    write(tmp_path, headers, corner)
    out = liberty.merged_path(VIEW, corner, tmp_path / "build" / "lib")
    return liberty.merge(VIEW, corner, tmp_path / "lib", out, command=command(corner))


def test_merged_path():
    assert liberty.merged_path(VIEW, "ss_125C_1v60") == Path("build/lib/extracted/ss_125C_1v60/nuance_ss_125C_1v60.lib")


@pytest.mark.parametrize("corner", corners.BUILT)
def test_merged_library(tmp_path, headers, corner):
    path = merged(tmp_path, headers, corner)
    assert path == tmp_path / "build" / "lib" / VIEW / corner / f"nuance_{corner}.lib"
    assert path.read_text().splitlines()[0] == f"/* written by: {command(corner)} */"
    library = liberty.read_library(path)
    assert library.group_name == "library"
    assert str(library.args[0]).strip('"') == f"nuance_{corner}"
    c = corners.get(corner)
    header = headers[corner]
    assert library["time_unit"] == "1ns"
    assert library["delay_model"] == "table_lookup"
    assert library.get_attributes("capacitive_load_unit") == [[1.0, "pf"]]
    for key in kit.HEADER_ATTRIBUTES:
        if key.endswith(("_pct_rise", "_pct_fall")) or key in ("slew_derate_from_library", "default_max_transition"):
            assert library[key] == pytest.approx(header.number(key)), key
    assert library["nom_temperature"] == pytest.approx(c.temp)
    assert library["nom_voltage"] == pytest.approx(c.vdd)
    assert library["default_operating_conditions"] == corner
    conditions = library.get_group("operating_conditions", corner)
    assert conditions["temperature"] == pytest.approx(c.temp)
    assert conditions["voltage"] == pytest.approx(c.vdd)
    maps = {str(name).strip('"'): value for name, value in library.get_attributes("voltage_map")}
    assert maps == {"VPWR": c.vdd, "VPB": c.vdd, "VGND": 0.0, "VNB": 0.0}
    (template,) = library.get_groups("lu_table_template")
    assert template.args[0] == "nuance_delay_7x7"
    assert template["variable_1"] == "input_net_transition"
    assert template["variable_2"] == "total_output_net_capacitance"
    assert len(template.get_array("index_1").flatten()) == 7
    assert len(template.get_array("index_2").flatten()) == 7
    (cell,) = library.get_groups("cell")
    (timing,) = q_timing(cell)
    np.testing.assert_allclose(table(timing, "cell_rise").get_array("values"),
                               base_model()["arcs"][0]["cell_rise"], rtol=1e-6)


def test_125C_header_has_own_temperature(headers):
    library = liberty.write_header(headers["ss_125C_1v60"], "ss_125C_1v60", ["nuance_delay_7x7"])
    assert library["nom_temperature"] == "125"
    assert library.get_group("operating_conditions", "ss_125C_1v60")["temperature"] == "125"
    assert "100C" not in str(library)
    assert str(library.args[0]) == '"nuance_ss_125C_1v60"'


def test_header_templates_follow_sizes(headers):
    library = liberty.write_header(headers["ss_n40C_1v60"], "ss_n40C_1v60",
                                   ["nuance_delay_7x7", "nuance_delay_5x3"])
    sizes = {str(t.args[0]).strip('"'): (len(t.get_array("index_1").flatten()), len(t.get_array("index_2").flatten()))
             for t in library.get_groups("lu_table_template")}
    assert sizes == {"nuance_delay_7x7": (7, 7), "nuance_delay_5x3": (5, 3)}
    with pytest.raises(liberty.LibertyError):
        liberty.write_header(headers["ss_n40C_1v60"], "ss_n40C_1v60", ["del_1_7_7"])


def test_merge_missing_folder_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no fragment folder"):
        liberty.merge(VIEW, "ss_n40C_1v60", tmp_path / "lib", tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()


def test_merge_empty_folder_fails(tmp_path):
    (tmp_path / "lib" / VIEW / "ss_n40C_1v60").mkdir(parents=True)
    with pytest.raises(liberty.LibertyError, match="no fragments"):
        liberty.merge(VIEW, "ss_n40C_1v60", tmp_path / "lib", tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()


def test_merge_unparsable_fragment_fails(tmp_path, headers):
    write(tmp_path, headers)
    bad = liberty.fragment_path(VIEW, "ss_n40C_1v60", "sky130_fd_sc_hd__dfxtp_2", tmp_path / "lib")
    shutil.copy(CASES / "liberty_fragment_garbled.lib", bad)
    with pytest.raises(liberty.LibertyError, match="does not parse") as caught:
        liberty.merge(VIEW, "ss_n40C_1v60", tmp_path / "lib", tmp_path / "out.lib")
    assert str(bad) in str(caught.value)
    assert not (tmp_path / "out.lib").exists()


def test_merge_fragment_named_after_another_cell_fails(tmp_path, headers):
    path = write(tmp_path, headers)
    path.rename(path.with_name("sky130_fd_sc_hd__dfxtp_2.lib"))
    with pytest.raises(liberty.LibertyError, match="holds cell"):
        liberty.merge(VIEW, "ss_n40C_1v60", tmp_path / "lib", tmp_path / "out.lib")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def test_fault_patch_applies_to_writer():
    patch = tool("patch")
    assert PATCH.read_text().splitlines()[0].lower().startswith("deliberate test bug")
    run = subprocess.run([patch, "-p1", "--dry-run", "-i", str(PATCH)], cwd=ROOT,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "nuance/liberty.py" in run.stdout
    assert "offset" not in run.stdout and "fuzz" not in run.stdout.lower(), run.stdout


def test_fault_patch_swaps_dfxtp_1_only(tmp_path, headers):
    patch = tool("patch")
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "nuance", tree / "nuance", ignore=shutil.ignore_patterns("__pycache__"))
    run = subprocess.run([patch, "-p1", "-i", str(PATCH)], cwd=tree,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr

    other = base_model()
    other["cell"] = "sky130_fd_sc_hd__dfxtp_2"
    models = {DFF: save(base_model(), tmp_path / f"{DFF}.json"),
              "sky130_fd_sc_hd__dfxtp_2": save(other, tmp_path / "sky130_fd_sc_hd__dfxtp_2.json")}
    kit_path = headers["ss_n40C_1v60"].path
    for cell, model_path in models.items():
        out = tmp_path / "out" / f"{cell}.lib"
        script = ("import sys\n"
                  "from nuance import kit, liberty\n"
                  "assert liberty.__file__.startswith(sys.argv[4]), liberty.__file__\n"
                  "liberty.write_fragment(sys.argv[1], kit.read_header(sys.argv[2]), sys.argv[3], 'fault test')\n")
        env = dict(os.environ, PYTHONPATH=str(tree))
        run = subprocess.run([sys.executable, "-c", script, str(model_path), kit_path, str(out), str(tree)],
                             cwd=tmp_path, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        assert run.returncode == 0, run.stdout + run.stderr
        (timing,) = q_timing(liberty.read_library(out))
        arc = base_model()["arcs"][0]
        for name in TABLES:
            values = table(timing, name).get_array("values")
            expected = arc[PARTNER[name]] if cell == DFF else arc[name]
            np.testing.assert_allclose(values, expected, rtol=1e-6, err_msg=f"{cell} {name}")


CONSTRAINT_MODEL = CASES / "model_dfxtp_1_constraints.json"
CONSTRAINT_TYPES = ("setup_rising", "hold_rising")


def constraint_model():
    return json.loads(CONSTRAINT_MODEL.read_text())


def constraint_timing(cell, pin, timing_type):
    groups = [t for t in cell.get_group("pin", pin).get_groups("timing")
              if str(t["timing_type"]).strip('"') == timing_type]
    assert len(groups) == 1, timing_type
    return groups[0]


def test_constraint_case_is_marked_constructed():
    model = constraint_model()
    assert "constructed" in model["note"] and "not simulated" in model["note"]
    base = base_model()
    assert {key: value for key, value in model.items() if key not in ("note", "constraints")} == base


def test_constraint_groups_are_written(tmp_path, headers):
    model = constraint_model()
    entries = {entry["timing_type"]: entry for entry in model["constraints"]}
    cell = liberty.read_library(write(tmp_path, headers, model=model))

    for timing_type in CONSTRAINT_TYPES:
        entry = entries[timing_type]
        timing = constraint_timing(cell, "D", timing_type)
        assert timing["related_pin"] == "CLK"
        assert timing["timing_sense"] is None
        for name in names.CONSTRAINT_TABLES:
            group = table(timing, name)
            values = assert_table(group, "nuance_constraint_3x4", (entry["index_1"], entry["index_2"]), (3, 4))
            np.testing.assert_allclose(values, entry[name], rtol=1e-6, atol=0)

    entry = entries["min_pulse_width"]
    timing = constraint_timing(cell, "CLK", "min_pulse_width")
    assert timing["related_pin"] == "CLK"
    assert timing["timing_sense"] is None
    for name in names.CONSTRAINT_TABLES:
        group = table(timing, name)
        assert group.get("index_2") is None
        values = assert_table(group, "nuance_pulse_3", (entry["index_1"],), (1, 3))
        np.testing.assert_allclose(values, [entry[name]], rtol=1e-6, atol=0)

    (arc,) = q_timing(cell)
    assert arc["timing_type"] == "rising_edge"


def test_constraint_with_one_table_writes_that_table(tmp_path, headers):
    model = constraint_model()
    model["left_out_constraints"] = [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_falling",
                                      "reason": "test"}]
    del model["constraints"][0]["fall_constraint"]
    cell = liberty.read_library(write(tmp_path, headers, model=model))
    timing = constraint_timing(cell, "D", "setup_rising")
    assert timing.get_groups("fall_constraint") == []
    np.testing.assert_allclose(table(timing, "rise_constraint").get_array("values"),
                               model["constraints"][0]["rise_constraint"], rtol=1e-6)


def garble(model, fault):
    setup, hold, pulse = model["constraints"]
    if fault == "transposed":
        setup["rise_constraint"] = [list(column) for column in zip(*setup["rise_constraint"])]
    elif fault == "short":
        setup["fall_constraint"][1].pop()
    elif fault == "short pulse":
        pulse["rise_constraint"].pop()
    elif fault == "nan":
        hold["rise_constraint"][2][1] = float("nan")
    elif fault == "bool":
        hold["fall_constraint"][0][0] = True
    elif fault == "negative pulse":
        pulse["fall_constraint"][1] = -0.27
    elif fault == "unknown timing type":
        setup["timing_type"] = "setup_rise"
    elif fault == "unknown pin":
        hold["pin"] = "DE"
    elif fault == "unknown related pin":
        setup["related_pin"] = "GATE"
    elif fault == "no table":
        del pulse["rise_constraint"], pulse["fall_constraint"]
    elif fault == "no index_2":
        del setup["index_2"]
    return model


@pytest.mark.parametrize("fault, named, message", [
    ("transposed", "CLK -> D (setup_rising)", "rise_constraint is not 3x4"),
    ("short", "CLK -> D (setup_rising)", "fall_constraint is not 3x4"),
    ("short pulse", "CLK -> CLK (min_pulse_width)", "rise_constraint is not 3 values"),
    ("nan", "CLK -> D (hold_rising)", "rise_constraint holds nan, not a finite number"),
    ("bool", "CLK -> D (hold_rising)", "fall_constraint holds True, not a finite number"),
    ("negative pulse", "CLK -> CLK (min_pulse_width)", "a pulse width must be positive"),
    ("unknown timing type", "CLK -> D (setup_rise)", "is not a constraint type"),
    ("unknown pin", "CLK -> DE (hold_rising)", "pin DE is not a pin of the cell"),
    ("unknown related pin", "GATE -> D (setup_rising)", "related_pin GATE is not a pin of the cell"),
    ("no table", "CLK -> CLK (min_pulse_width)", "neither rise_constraint nor fall_constraint"),
    ("no index_2", "CLK -> D (setup_rising)", "index_2 is not a list"),
])
def test_bad_constraint_fails(tmp_path, headers, fault, named, message):
    with pytest.raises(liberty.LibertyError) as caught:
        write(tmp_path, headers, model=garble(constraint_model(), fault))
    text = str(caught.value)
    assert str(tmp_path / "models" / VIEW) in text and f"constraint {named}" in text and message in text, text
    assert not liberty.fragment_path(VIEW, "ss_n40C_1v60", DFF, tmp_path / "lib").exists()


def test_delay_arc_with_constraint_table_fails(tmp_path, headers):
    model = base_model()
    model["arcs"][0]["rise_constraint"] = model["arcs"][0]["cell_rise"]
    with pytest.raises(liberty.LibertyError, match="CLK -> Q .rising_edge. holds a constraint table"):
        write(tmp_path, headers, model=model)


def constraint_library(tmp_path, headers, corner="ss_n40C_1v60"):
    write(tmp_path, headers, corner, model=constraint_model())
    out = liberty.merged_path(VIEW, corner, tmp_path / "build" / "lib")
    return liberty.merge(VIEW, corner, tmp_path / "lib", out, command=command(corner))


def test_merge_writes_three_template_kinds(tmp_path, headers):
    library = liberty.read_library(constraint_library(tmp_path, headers))
    templates = {str(t.args[0]).strip('"'): t for t in library.get_groups("lu_table_template")}
    assert set(templates) == {"nuance_delay_7x7", "nuance_constraint_3x4", "nuance_pulse_3"}
    expected = {"nuance_delay_7x7": (("input_net_transition", "total_output_net_capacitance"), (7, 7)),
                "nuance_constraint_3x4": (("related_pin_transition", "constrained_pin_transition"), (3, 4)),
                "nuance_pulse_3": (("related_pin_transition",), (3,))}
    for name, (variables, sizes) in expected.items():
        template = templates[name]
        assert tuple(template[f"variable_{i + 1}"] for i in range(len(variables))) == variables
        assert template["variable_3"] is None
        keys = [key for key in ("index_1", "index_2") if template.get(key) is not None]
        assert tuple(len(template.get_array(key).flatten()) for key in keys) == sizes


@pytest.mark.parametrize("template, fault", [
    ("nuance_constraint_3x5", "do not fit"),
    ("nuance_pulse_4", "do not fit"),
    ("nuance_pulse_3x4", "unknown template"),
    ("nuance_delay_3x4", "uses the delay template"),
])
def test_merge_refuses_a_template_that_does_not_fit(tmp_path, headers, template, fault):
    path = write(tmp_path, headers, model=constraint_model())
    old = "nuance_pulse_3" if template.startswith("nuance_pulse") else "nuance_constraint_3x4"
    path.write_text(path.read_text().replace(f'("{old}")', f'("{template}")', 1))
    with pytest.raises(liberty.LibertyError, match=fault):
        liberty.merge(VIEW, "ss_n40C_1v60", tmp_path / "lib", tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()


def test_header_refuses_unknown_constraint_templates(headers):
    for name in ("nuance_constraint_3", "nuance_pulse_3x3", "nuance_pulse_0", "nuance_hold_3x3"):
        with pytest.raises(liberty.LibertyError, match="unknown template"):
            liberty.write_header(headers["ss_n40C_1v60"], "ss_n40C_1v60", [name])


STA_SCRIPT = """read_liberty {{{library}}}
report_lib_cell nuance_ss_n40C_1v60/{cell}
read_verilog {{{netlist}}}
link_design top
create_clock -name clk -period 5 [get_ports clk]
set_clock_transition {clock_slew} [get_clocks clk]
set_input_transition {data_slew} [get_ports d]
set_input_delay 1 -clock clk [get_ports d]
report_checks -path_delay max -rise_to [get_pins u1/D] -digits 4
report_checks -path_delay max -fall_to [get_pins u1/D] -digits 4
report_checks -path_delay min -rise_to [get_pins u1/D] -digits 4
report_checks -path_delay min -fall_to [get_pins u1/D] -digits 4
report_check_types -min_pulse_width -verbose -digits 4
"""



def test_opensta_reads_constraints_without_warning(tmp_path, headers):
    sta = tool("sta")
    library = constraint_library(tmp_path, headers)
    netlist = tmp_path / "top.v"
    netlist.write_text(NETLIST)
    script = tmp_path / "constraints.tcl"
    # index point 1 of the clock slew and 2 of the data slew, so a swapped axis reads another entry
    script.write_text(STA_SCRIPT.format(library=library, cell=DFF, netlist=netlist, clock_slew=0.3, data_slew=0.5))
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Error" not in output and "Warning" not in output, output

    arcs = output[output.index("Timing arcs"):output.index("Startpoint")]
    for kind in ("width", "setup", "hold", "Reg Clk to Q"):
        assert f"\n  {kind}\n" in arcs, arcs

    entries = {entry["timing_type"]: entry for entry in constraint_model()["constraints"]}
    setup = [-float(value) for value in re.findall(r"^\s*(\S+)\s+\S+\s+library setup time$", output, re.M)]
    hold = [float(value) for value in re.findall(r"^\s*(\S+)\s+\S+\s+library hold time$", output, re.M)]
    assert setup == pytest.approx([entries["setup_rising"][name][1][2] for name in names.CONSTRAINT_TABLES],
                                  abs=1e-4), output
    assert hold == pytest.approx([entries["hold_rising"][name][1][2] for name in names.CONSTRAINT_TABLES],
                                 abs=1e-4), output
    (width,) = re.findall(r"^\s*(\S+)\s+required pulse width \(high\)$", output, re.M)
    assert float(width) == pytest.approx(entries["min_pulse_width"]["rise_constraint"][1], abs=1e-4), output
