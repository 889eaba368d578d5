import copy
import json
import math
import random
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from nuance import benches, cells, effort, liberty, model, spice

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"

VDD = 1.6
PROVENANCE = {"ngspice": "ngspice-45", "netlist_sha256": {"sky130_fd_sc_hd__dfrtp_4": "a" * 64}}


def results(before, after, delay=5e-10, slew=4e-11):
    return {"p0_0": {"d0": delay, "s0": slew, "b0": before, "a0": after}}


def test_rising_edge_from_rail_to_rail_gives_delay_and_slew_in_ns():
    delay, slew = model._edge(results(0.01, 1.59), "deck", "p0_0", 0, True, VDD)
    assert (delay, slew) == pytest.approx((0.5, 0.04))


@pytest.mark.parametrize("before, after, rising", [
    (0.17, 1.59, True),
    (0.01, 1.43, True),
    (1.43, 0.01, False),
    (1.59, 0.17, False),
])
def test_edge_that_misses_a_rail_by_more_than_ten_percent_fails(before, after, rising):
    with pytest.raises(spice.SpiceError, match="not rail to rail"):
        model._edge(results(before, after), "deck", "p0_0", 0, rising, VDD)


def test_edge_just_inside_ten_percent_passes():
    model._edge(results(0.159, 1.441), "deck", "p0_0", 0, True, VDD)
    model._edge(results(1.441, 0.159), "deck", "p0_0", 0, False, VDD)


def test_negative_delay_fails():
    with pytest.raises(spice.SpiceError, match="delay"):
        model._edge(results(0.0, 1.6, delay=-1e-12), "deck", "p0_0", 0, True, VDD)


def line_of(vectors, inputs):
    return benches.timeline(benches.parse_vectors(vectors, inputs))


def test_capacitance_is_charge_over_swing_in_pf():
    line = line_of(["A=0", "A=1 @", "A=0 @"], ["A"])
    charges = {"cap": {"c": {"q0": -3.2e-15, "q1": 3.0e-15}}}
    values = model.capacitance(charges, "cap", VDD, line)
    assert values["rise_capacitance"] == pytest.approx(0.002)
    assert values["fall_capacitance"] == pytest.approx(0.001875)
    assert values["capacitance"] == pytest.approx(0.0019375)


def test_capacitance_needs_both_edges():
    line = line_of(["A=0", "A=1 @"], ["A"])
    with pytest.raises(model.ModelError, match="rising and a falling"):
        model.capacitance({"cap": {"c": {"q0": 3e-15}}}, "cap", VDD, line)


def test_area_comes_from_the_kit_lef():
    assert model.cell_area("sky130_fd_sc_hd__dfxtp_1") == pytest.approx(7.36 * 2.72)
    with pytest.raises(Exception, match="no SIZE"):
        model.cell_area("sky130_fd_sc_hd__nokit_1")


def test_capacitance_bench_reads_a_known_capacitor(tmp_path):
    from nuance import corners, kit
    corner = corners.get("ss_n40C_1v60")
    header = kit.read_header(kit.liberty_path(corner))
    (tmp_path / "probe_cap.sp").write_text(".subckt probe_cap A VGND VPWR\nc1 A VGND 2f\nc2 A VPWR 1f\n.ends\n")
    cell = {"cell": "probe_cap", "ports": ["A", "VGND", "VPWR"],
            "pin": [{"name": "A", "direction": "input", "capacitance": ["A=0", "A=1 @", "A=0 @"]}]}
    sweep, line = benches.capacitance_sweep(cell, cell["pin"][0], corner, header, tmp_path, 0.0793701, "probe_cap",
                                            0.0005)
    results, _, _ = spice.run_all(sweep.decks, sweep.expected, tmp_path / "cache", tmp_path / "runs", 1)
    values = model.capacitance(results, "probe_cap", corner.vdd, line)
    # 2 fF to ground and 1 fF to the supply both take the full swing
    assert values["rise_capacitance"] == pytest.approx(0.003, rel=0.005)
    assert values["fall_capacitance"] == pytest.approx(0.003, rel=0.005)


def clear_line():
    cell = cells.load("sky130_fd_sc_hd__dfrtp_4")
    (arc,) = [arc for arc in cell["arc"] if arc["timing_type"] == "clear"]
    return benches.timeline(benches.parse_vectors(arc["vectors"], benches.inputs_of(cell)))


def falls(delays, slews):
    """Results of one point at which every measured edge is a full output fall, times in ns."""
    values = {}
    for index, (delay, slew) in enumerate(zip(delays, slews)):
        values.update({f"d{index}": delay * 1e-9, f"s{index}": slew * 1e-9, f"b{index}": 1.59, f"a{index}": 0.01})
    return {"p0": values}


def bare_job(**attributes):
    # __init__ is skipped because it reads the kit, and absorb and _effort_edges need only these
    job = model.Job.__new__(model.Job)
    job.corner = SimpleNamespace(name="ss_n40C_1v60", vdd=VDD)
    job.results = {}
    job.__dict__.update(attributes)
    return job


# the slower delay and the slower transition come from different side states
SIDE_STATES = [((0.62, 0.55, 0.60, 0.58, 0.57, 0.59), (0.071, 0.080, 0.075, 0.078, 0.083, 0.074)),
               ((0.59, 0.57, 0.58, 0.60, 0.55, 0.62), (0.074, 0.083, 0.078, 0.075, 0.080, 0.071))]


@pytest.mark.parametrize("delays, slews", SIDE_STATES)
def test_absorb_keeps_the_slower_side_state_of_each_table(delays, slews):
    sweep = benches.Sweep(points={"p0": {"deck": "clear_0", "slew": 0.1, "load": 0.01}})
    work = model.ArcWork({"related_pin": "RESET_B", "pin": "Q"}, [0.1], [0.01], sweeps={"grid": (sweep, clear_line())})
    job = bare_job(arcs=[work])
    job.absorb({"clear_0": falls(delays, slews)})
    values = work.measured[model.Job.point_key(0.1, 0.01)]
    assert set(values) == {"cell_fall", "fall_transition", "states"}
    assert values["cell_fall"] == pytest.approx(0.62)
    assert values["fall_transition"] == pytest.approx(0.083)
    assert values["states"]["cell_fall"] == pytest.approx(list(delays))
    assert values["states"]["fall_transition"] == pytest.approx(list(slews))


@pytest.mark.parametrize("delays, slews", SIDE_STATES)
def test_effort_edges_keep_the_slower_side_state(delays, slews):
    sweep = benches.Sweep(decks=[spice.Deck("effort_0", "", "ss_n40C_1v60", ["p0"])],
                          points={"p0": {"h": 2.0, "h_in": 4.0}})
    job = bare_job(results={"effort_0": falls(delays, slews)})
    curves = job._effort_edges(sweep, clear_line())
    assert list(curves) == [False]
    h, found_delays, found_slews, h_in = curves[False]
    assert (h, h_in) == ([2.0], [4.0])
    assert found_delays == pytest.approx([0.62]) and found_slews == pytest.approx([0.083])


def test_clear_arc_has_one_input_edge_and_six_side_states():
    line = clear_line()
    assert model.input_edges(line, "RESET_B:Q") == {"fall": "fall"}
    assert model.side_states(line) == {"fall": ["CLK=0 D=1", "CLK=1 D=1, Q written at the CLK edge",
                                                "CLK=1 D=0, Q written at the CLK edge", "CLK=0 D=0",
                                                "CLK=1 D=1, Q held at the CLK edge",
                                                "CLK=1 D=0, Q held at the CLK edge"]}


@pytest.mark.parametrize("vectors", [
    ["A=0 B=1", "A=1 @Y=0", "B=0", "A=0 @Y=0"],
    ["A=1 B=1", "A=0 @Y=0", "B=0", "A=1 @Y=0"],
])
def test_output_fall_after_a_rising_and_a_falling_input_fails(vectors):
    with pytest.raises(model.ModelError, match="both a rising and a falling"):
        model.input_edges(line_of(vectors, ["A", "B"]), "A:Y")


def test_rebuild_of_an_arc_the_cell_lacks_is_refused(tmp_path):
    with pytest.raises(model.InputError, match="has no arc D:Q"):
        model.Job("extracted", "ss_n40C_1v60", "sky130_fd_sc_hd__dfrtp_4", tmp_path, ["D:Q"])


def test_rebuild_of_one_arc_runs_its_related_pin_and_no_constraint(tmp_path):
    job = model.Job("extracted", "ss_n40C_1v60", "sky130_fd_sc_hd__dfxtp_1", tmp_path, ["CLK:Q"])
    assert [pin["name"] for pin in job.measured_pins] == ["CLK"]
    names = [deck.name for deck in job.first_decks()]
    assert not job.benches and not any(name.startswith("constraint") for name in names)
    assert not any(name.startswith("cap_D") for name in names)
    whole = model.Job("extracted", "ss_n40C_1v60", "sky130_fd_sc_hd__dfxtp_1", tmp_path)
    assert [pin["name"] for pin in whole.measured_pins] == ["CLK", "D"]


def test_rebuild_of_the_constraints_runs_only_the_constraint_decks(tmp_path):
    alone = model.Job("extracted", "ss_n40C_1v60", "sky130_fd_sc_hd__dfrtp_4", tmp_path, [model.CONSTRAINTS])
    decks = alone.first_decks()
    assert decks and all(deck.name.startswith("constraint") for deck in decks)
    assert not alone.arcs and not alone.measured_pins and alone.second_decks() == []
    whole = model.Job("extracted", "ss_n40C_1v60", "sky130_fd_sc_hd__dfrtp_4", tmp_path)
    whole.first_decks()
    assert [deck.text for deck in decks] == [bench.deck.text for bench in whole.benches]


def test_constraints_beside_an_arc_are_refused(tmp_path):
    with pytest.raises(model.InputError, match="has no arc constraints"):
        model.Job("extracted", "ss_n40C_1v60", "sky130_fd_sc_hd__dfrtp_4", tmp_path, ["CLK:Q", model.CONSTRAINTS])


def constraint_job(provenance):
    job = model.Job.__new__(model.Job)
    job.constraints_only = True
    job.provenance = lambda: provenance
    job.build_constraints = lambda: [{"timing_type": "setup_rising"}]
    return job


def test_rebuild_of_the_constraints_keeps_the_arcs():
    existing = committed_file()
    rebuilt = constraint_job(PROVENANCE).rebuild(existing, "cmd --arc constraints")
    assert rebuilt["constraints"] == [{"timing_type": "setup_rising"}]
    assert rebuilt["rebuilt_by"] == ["cmd --arc constraints"]
    assert rebuilt["arcs"] == existing["arcs"] and rebuilt["pins"] == existing["pins"]
    assert existing["constraints"] == ["kept as it is"]


def test_constraints_rebuilt_from_another_netlist_carry_its_provenance():
    other = dict(PROVENANCE, netlist_sha256={"sky130_fd_sc_hd__dfrtp_4": "b" * 64})
    rebuilt = constraint_job(other).rebuild(committed_file(), "cmd --arc constraints")
    assert rebuilt["constraints"] == [{"timing_type": "setup_rising", "provenance": other}]
    assert rebuilt["provenance"] == PROVENANCE


def test_rebuild_without_a_model_file_fails(tmp_path):
    with pytest.raises(model.InputError, match="no model file to rebuild CLK:Q into"):
        model.characterise("extracted", ["ss_n40C_1v60"], "sky130_fd_sc_hd__dfrtp_4", tmp_path, tmp_path / "models",
                           tmp_path / "cache", tmp_path / "runs", 1, "test", lambda corner: "test", only=["CLK:Q"])


def built_arc(related, timing_type, last_load, ratio=0.5):
    return {"pin": "Q", "related_pin": related, "timing_type": timing_type, "index_2": [0.001, last_load],
            "fit": {"tables": {"cell_fall": {"worst": {"ratio": ratio, "error_pct": 6.0 * ratio, "slew": 5.0,
                                                       "load": last_load}}}},
            "heldout": {"worst": {}, "rounds": 0}}


def rebuilding_job(monkeypatch, tau_ns, new_arc, provenance=PROVENANCE):
    job = model.Job.__new__(model.Job)
    job.constraints_only = False
    job.cell = cells.load("sky130_fd_sc_hd__dfrtp_4")
    job.corner = SimpleNamespace(name="ss_n40C_1v60")
    job.arcs = [model.ArcWork(arc, [], []) for arc in job.cell["arc"] if arc["related_pin"] == "CLK"]
    job.caps = {"inverter": {"capacitance": 0.0022}, "CLK": {"capacitance": 0.0021, "rise_capacitance": 0.0021,
                                                             "fall_capacitance": 0.0021}}
    job.tau_sweep = (None, None)
    job._effort_edges = lambda sweep, line: {True: ([1], [1], [1], [1]), False: ([1], [1], [1], [1])}
    monkeypatch.setattr(model.effort, "fit_tau", lambda *curves: SimpleNamespace(tau=tau_ns))
    job.build_arc = lambda work, tau: copy.deepcopy(new_arc)
    job.provenance = lambda: provenance
    return job


def committed_file():
    return {"provenance": PROVENANCE, "tau_ns": 0.036, "pins": [{"name": "CLK", "direction": "input", "capacitance": 0.0019},
                                      {"name": "RESET_B", "direction": "input", "capacitance": 0.0036},
                                      {"name": "Q", "direction": "output", "function": "IQ", "max_capacitance": 0.9}],
            "arcs": [built_arc("CLK", "rising_edge", 0.9)], "constraints": ["kept as it is"],
            "left_out": [dict(built_arc("RESET_B", "clear", 0.9, ratio=2.0), reason="row model misses")]}


def test_rebuild_replaces_only_its_arc_and_related_pin(monkeypatch):
    existing = committed_file()
    new = built_arc("CLK", "rising_edge", 0.5)
    rebuilt = rebuilding_job(monkeypatch, 0.036, new).rebuild(existing, "cmd --arc CLK:Q")
    assert rebuilt["arcs"] == [new] and rebuilt["left_out"] == existing["left_out"]
    assert rebuilt["constraints"] == ["kept as it is"] and rebuilt["rebuilt_by"] == ["cmd --arc CLK:Q"]
    pins = {pin["name"]: pin for pin in rebuilt["pins"]}
    assert pins["CLK"]["capacitance"] == 0.0021 and pins["RESET_B"]["capacitance"] == 0.0036
    # the clear still reaches 0.9 pF, the rebuilt arc 0.5 pF, and the output takes the lesser
    assert pins["Q"]["max_capacitance"] == 0.5
    assert existing["arcs"][0]["index_2"][-1] == 0.9 and "rebuilt_by" not in existing


def test_arc_rebuilt_with_another_simulator_carries_its_provenance(monkeypatch):
    other = dict(PROVENANCE, ngspice="ngspice-44")
    rebuilt = rebuilding_job(monkeypatch, 0.036, built_arc("CLK", "rising_edge", 0.5), other).rebuild(
        committed_file(), "cmd --arc CLK:Q")
    assert rebuilt["arcs"][0]["provenance"] == other and rebuilt["provenance"] == PROVENANCE
    assert "provenance" not in rebuilt["left_out"][0]


def test_rebuilt_arc_that_misses_is_left_out_in_cell_order(monkeypatch):
    missed = built_arc("CLK", "rising_edge", 0.9, ratio=1.01)
    rebuilt = rebuilding_job(monkeypatch, 0.036, missed).rebuild(committed_file(), "cmd")
    assert rebuilt["arcs"] == []
    assert [entry["related_pin"] for entry in rebuilt["left_out"]] == ["CLK", "RESET_B"]
    assert rebuilt["left_out"][0]["reason"].startswith("row model misses: cell_fall +6.1%")


@pytest.mark.parametrize("tau_ns", [0.036 * (1 + 2e-6), 0.036 * (1 - 2e-6)])
def test_rebuild_with_another_tau_is_refused(monkeypatch, tau_ns):
    with pytest.raises(model.ModelError, match="characterise the whole cell"):
        rebuilding_job(monkeypatch, tau_ns, built_arc("CLK", "rising_edge", 0.5)).rebuild(committed_file(), "cmd")


def test_rebuild_within_the_tau_tolerance_goes_on(monkeypatch):
    rebuilding_job(monkeypatch, 0.036 * (1 + 5e-7), built_arc("CLK", "rising_edge", 0.5)).rebuild(committed_file(),
                                                                                                 "cmd")


SLOPE_LOADS = [0.001, 0.006, 0.02, 0.05]


def test_slope_report_by_hand():
    measured = [[0.1, 0.2, 0.3, 0.36]]
    written = [[0.1, 0.2, 0.31, 0.36]]
    report = model.slope_report(SLOPE_LOADS, [0.01], measured, written, "case")
    first, second = report["rows"][0]["intervals"]
    # 0.1 ns over 14 fF measured against 0.11 ns written, then 0.06 against 0.05 ns over 30 fF
    assert (first["measured"], first["fitted"]) == pytest.approx((0.1 / 0.014, 0.11 / 0.014))
    assert first["difference_pct"] == pytest.approx(10.0)
    assert second["difference_pct"] == pytest.approx(-100 / 6)
    assert report["worst"]["loads"] == [0.02, 0.05]


def test_slope_report_worst_in_either_order():
    measured = [[0.1, 0.2, 0.3, 0.36], [0.1, 0.2, 0.3, 0.36]]
    small = [0.1, 0.2, 0.301, 0.361]
    large = [0.1, 0.2, 0.35, 0.41]
    for rows, slew in (([small, large], 1.0), ([large, small], 0.01)):
        report = model.slope_report(SLOPE_LOADS, [0.01, 1.0], measured, rows, "case")
        assert report["worst"]["slew"] == slew
        assert report["worst"]["difference_pct"] == pytest.approx(50.0)


def test_slope_report_starts_at_six_ff():
    just_below = model.slope_report([0.001, 0.00599, 0.02, 0.05], [0.01], [[0.1, 0.2, 0.3, 0.36]],
                                    [[0.1, 0.2, 0.3, 0.36]], "case")
    at = model.slope_report([0.001, 0.006, 0.02, 0.05], [0.01], [[0.1, 0.2, 0.3, 0.36]],
                            [[0.1, 0.2, 0.3, 0.36]], "case")
    assert [item["loads"][0] for item in just_below["rows"][0]["intervals"]] == [0.02]
    assert [item["loads"][0] for item in at["rows"][0]["intervals"]] == [0.006, 0.02]


@pytest.mark.parametrize("loads, measured, match", [
    ([0.001, 0.006, 0.02, 0.05], [[0.1, 0.2, 0.2, 0.36]], "does not rise"),
    ([0.001, 0.002, 0.003, 0.005], [[0.1, 0.2, 0.3, 0.36]], "no index interval"),
])
def test_slope_report_refuses_a_flat_row_or_no_interval(loads, measured, match):
    with pytest.raises(model.ModelError, match=match):
        model.slope_report(loads, [0.01], measured, measured, "case")


def nudged(value):
    """A fit input one unit in the last place up, as another host's kernels might leave it."""
    if isinstance(value, (list, tuple, np.ndarray)):
        return [nudged(item) for item in value]
    if isinstance(value, float) and value != 0.0:
        return math.nextafter(value, math.inf)
    return value


FITS = ("fit_tau", "fit_effort", "choose_row", "fit_compact", "slew_map")


def test_last_place_move_of_the_fit_inputs_writes_the_same_model_file(tmp_path, jobs, monkeypatch):
    # the sample's cache holds every deck of dfxtp_1 at tt_025C_1v80 after make sample, so no ngspice run is repeated
    cache = next((folder for folder in (ROOT / "build" / "sample" / "cache", ROOT / "build" / "cache")
                  if folder.is_dir()), tmp_path / "cache")
    coefficients = []
    fits = {name: getattr(effort, name) for name in FITS}

    def build(folder, move):
        def wrapped(name):
            def fit(*arguments, **options):
                found = fits[name](*[nudged(argument) for argument in arguments] if move else arguments, **options)
                if name == "choose_row":
                    coefficients.append((found[0].p, found[0].g, found[0].c, found[0].f))
                return found
            return fit

        for name in FITS:
            monkeypatch.setattr(model.effort, name, wrapped(name))
        written, _ = model.characterise("extracted", ["tt_025C_1v80"], CELL, ROOT / "build" / "netlists" / "extracted",
                                        tmp_path / folder, cache, tmp_path / "runs", jobs, "test",
                                        lambda name: "test", out=lambda text: None)
        return written[0][0].read_text()

    plain = build("plain", False)
    first = list(coefficients)
    coefficients.clear()
    assert build("moved", True) == plain
    assert len(coefficients) == len(first) and coefficients != first


def test_rounded_table_values_give_the_same_liberty_text():
    generator = random.Random(17)
    values = [generator.uniform(-1, 1) * 10 ** generator.randint(-4, 2) for _ in range(20000)]
    # ties of the seventh digit, where rounding twice at different digits would move the text
    values += [1.2345675, 0.00012345665, 9.9999995, 1.0000005e-3]
    assert all(liberty.number(liberty.significant(value)) == liberty.number(value) for value in values)


def test_fitted_numbers_keep_counts_words_and_none():
    data = {"terms": 4, "kept": "four terms fit worse", "h_s": None, "flag": True,
            "values": [0.123456789, 12345.6789], "nested": {"g": 1.0000000499}}
    assert model.to_digits(data) == {"terms": 4, "kept": "four terms fit worse", "h_s": None, "flag": True,
                                     "values": [0.1234568, 12345.68], "nested": {"g": 1.0}}
    assert model.to_digits(0.123456789, model.COEFFICIENT_DIGITS) == 0.123456789
    assert model.to_digits(0.1234567891, model.COEFFICIENT_DIGITS) == 0.123456789


def test_a_model_file_keeps_short_lists_on_one_line_and_reads_back_whole():
    value = {"index_1": [0.01, 0.5], "rows": [[round(0.001 * k, 6) for k in range(40)] for _ in range(3)],
             "points": [{"label": "related 0-1", "searched": {"rise_constraint": 0.1}}], "empty": [], "name": "x"}
    text = model.model_text(value)
    assert json.loads(text) == value and text.endswith("}\n")
    lines = text.splitlines()
    # the rows are each too long for one line with the others, so each takes its own
    assert ' "index_1": [0.01, 0.5],' in lines and all(len(line) <= model.LINE + 8 for line in lines)
    assert sum(line.strip().startswith("[0.0, 0.001") for line in lines) == 3
    assert model.model_text([1, 2]) == "[1, 2]\n"


def test_row_between_is_linear_in_slew_between_the_rows_around_it():
    rows = [effort.Row(1.0, 2.0, 0.0), effort.Row(3.0, 1.0, 0.0), effort.Row(5.0, 0.5, 4.0)]
    slews = [0.01, 0.1, 1.0]
    # from the row formula with tau 0.01 ns and h 4: the rows give 0.09, 0.07 and 0.15 ns
    assert model.row_between(rows, slews, 0.1, 4.0, 0.01) == pytest.approx(0.07)
    assert model.row_between(rows, slews, 0.055, 4.0, 0.01) == pytest.approx(0.08)
    # in the last interval, a quarter of the way from 0.1 to 1.0 ns
    assert model.row_between(rows, slews, 0.325, 4.0, 0.01) == pytest.approx(0.09)
