import pytest

from nuance import benches, cells


def test_vectors_parse_and_mark_the_measured_edge():
    steps = benches.parse_vectors(["CLK=0 D=0", "CLK=1", "D=1", "CLK=0", "CLK=1 @Q=1"], ["CLK", "D"])
    assert [step.measured for step in steps] == [False, False, False, False, True]
    assert steps[-1].target == ("Q", 1)


@pytest.mark.parametrize("vectors, message", [
    (["CLK=0"], "every input"),
    (["CLK=0 D=0", "CLK=2"], "0 or 1"),
    (["CLK=0 D=0", "E=1"], "not an input"),
    (["CLK=0 D=0", "CLK=1 D=1 @Q=1"], "exactly one input"),
    (["CLK=0 D=0", "CLK=0 @Q=1"], "exactly one input"),
    (["CLK=0 D=0 @"], "only sets levels"),
])
def test_bad_vectors_fail(vectors, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.parse_vectors(vectors, ["CLK", "D"])


def test_timeline_places_measured_edges_after_a_settle():
    steps = benches.parse_vectors(["CLK=0 D=1", "CLK=1 @Q=1", "CLK=0", "CLK=1 @Q=1"], ["CLK", "D"])
    line = benches.timeline(steps)
    ramp, settle = 1e-9, 10e-9
    first, second = line.measured
    assert first.start.value(ramp, settle) == pytest.approx(1e-9 + settle)
    assert first.end.value(ramp, settle) == pytest.approx(1e-9 + settle + ramp + settle)
    assert second.start.value(ramp, settle) > first.end.value(ramp, settle) + settle
    clock = line.waves["CLK"]
    times = [time.value(ramp, settle) for time, _ in clock]
    assert times == sorted(times)


SETTINGS = """
[capacitance]
solver = "klu"
chgtol = 1e-17
trtol = 0.05
guard_ps = 50
[grid]
solver = "klu"
chgtol = 1e-17
trtol = 0.05
guard_ps = 50
[heldout]
solver = "klu"
chgtol = 1e-17
trtol = 0.05
guard_ps = 50
[tau]
solver = "klu"
chgtol = 1e-17
trtol = 0.05
guard_ps = 50
[effort]
solver = "klu"
chgtol = 1e-17
trtol = 0.05
guard_ps = 50
[mismatch]
solver = "klu"
chgtol = 1e-17
trtol = 0.05
guard_ps = 50
[constraint]
solver = "klu"
chgtol = 1e-17
trtol = 0.1
guard_ps = 50
[playback]
solver = "klu"
[second]
solver = "sparse"
"""


def settings_file(tmp_path, text=SETTINGS):
    path = tmp_path / "error_control.toml"
    path.write_text(text)
    return path


def test_error_control_reads_every_bench_kind(tmp_path):
    settings = benches.read_error_control(settings_file(tmp_path))
    assert sorted(settings) == sorted(benches.BENCH_KINDS)
    assert settings["grid"].option() == ".option klu chgtol=1e-17 trtol=0.05"
    assert settings["grid"].halved().solver == "klu"
    assert settings["constraint"].trtol == 0.1
    assert settings["grid"].guard == pytest.approx(50e-12)
    half = settings["grid"].halved()
    assert (half.chgtol, half.trtol, half.guard) == pytest.approx((5e-18, 0.025, 25e-12))


def test_committed_error_control_reads():
    settings = benches.read_error_control()
    assert all(entry.source == str(benches.ERROR_CONTROL) for entry in settings.values())


# 0.5 fF at 1.6 V holds 8e-16 C
@pytest.mark.parametrize("chgtol, passes", [(7.99e-16, True), (8.01e-16, False)])
def test_charge_tolerance_must_lie_below_the_smallest_load(tmp_path, chgtol, passes):
    control = benches.ErrorControl(chgtol, 0.05, 50e-12, "klu", "settings.toml")
    if passes:
        assert control.check(0.0005, 1.6, "grid_x") is control
    else:
        with pytest.raises(benches.BenchError, match=r"settings.toml: chgtol .* not below the 8e-16 C .* grid_x"):
            control.check(0.0005, 1.6, "grid_x")


@pytest.mark.parametrize("key, value", [("chgtol", "0"), ("trtol", "-0.05"), ("guard_ps", '"50"'),
                                        ("trtol", "true"), ("chgtol", "nan"), ("guard_ps", "inf")])
def test_garbled_setting_is_refused_with_its_file(tmp_path, key, value):
    text = SETTINGS.replace(f"[grid]\nsolver = \"klu\"\nchgtol = 1e-17\ntrtol = 0.05\nguard_ps = 50",
                            "[grid]\nsolver = \"klu\"\n" + "\n".join(f"{name} = {value if name == key else default}"
                                                    for name, default in (("chgtol", "1e-17"), ("trtol", "0.05"),
                                                                          ("guard_ps", "50"))))
    path = settings_file(tmp_path, text)
    with pytest.raises(benches.BenchError, match=rf"{path}: \[grid\] {key} is"):
        benches.read_error_control(path)


@pytest.mark.parametrize("text, message", [
    (SETTINGS.replace("[tau]", "[taus]"), r"no \[tau\]"),
    (SETTINGS.replace('[grid]\nsolver = "klu"', '[grid]'), r"\[grid\] solver is None"),
    (SETTINGS.replace('[grid]\nsolver = "klu"', '[grid]\nsolver = "nosolver"'), r"\[grid\] solver is 'nosolver'"),
    (SETTINGS.replace('[playback]\nsolver = "klu"', '[playback]\nsolver = "klu"\ntrtol = 0.1'), "unknown keys trtol"),
    (SETTINGS.replace("[second]", "[seconds]"), r"no \[second\]"),
    (SETTINGS + "[grid2]\nchgtol = 1e-17\ntrtol = 0.05\nguard_ps = 50\n", "unknown bench kinds grid2"),
    (SETTINGS.replace("guard_ps = 50\n[heldout]", "guard_ps = 50\nreltol = 1e-4\n[heldout]"), "unknown keys reltol"),
    ("[grid\n", "error_control.toml"),
])
def test_garbled_settings_file_is_refused(tmp_path, text, message):
    path = settings_file(tmp_path, text)
    with pytest.raises(benches.BenchError, match=message):
        benches.read_error_control(path)
    with pytest.raises(benches.BenchError, match=message):
        benches.solver_option("playback", path)


def test_solver_only_kinds_name_their_solver(tmp_path):
    path = settings_file(tmp_path)
    assert benches.solver_option("playback", path) == ".option klu"
    assert benches.solver_option("second", path) == ".option sparse"
    with pytest.raises(benches.BenchError, match="grid is not a solver-only deck kind"):
        benches.solver_option("grid", path)


def test_missing_settings_file_is_refused(tmp_path):
    with pytest.raises(benches.BenchError, match="missing.toml"):
        benches.read_error_control(tmp_path / "missing.toml")


def test_unfilled_template_field_fails():
    with pytest.raises(benches.BenchError, match="unfilled"):
        benches.render("grid.sp", {"title": "x"})


class Header:
    path = "kit.lib"

    def __init__(self, **values):
        self.values = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
                       "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
                       "slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
                       "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80, **values}

    def number(self, name):
        return float(self.values[name])


def test_thresholds_are_read_as_fractions():
    thresholds = benches.Thresholds.from_header(Header())
    assert (thresholds.lower_rise, thresholds.upper_rise) == (0.2, 0.8)


def test_unequal_rise_and_fall_slew_thresholds_fail():
    with pytest.raises(benches.BenchError, match="differ"):
        benches.Thresholds.from_header(Header(slew_lower_threshold_pct_fall=10))


def test_clear_arc_edges_carry_their_side_states():
    cell = cells.load("sky130_fd_sc_hd__dfrtp_4")
    (arc,) = [arc for arc in cell["arc"] if arc["timing_type"] == "clear"]
    line = benches.timeline(benches.parse_vectors(arc["vectors"], benches.inputs_of(cell)))
    assert [(edge.pin, edge.rising, edge.target) for edge in line.measured] == [("RESET_B", False, ("Q", 0))] * 6
    assert [edge.state for edge in line.measured] == STATES


# the clear's CLK-high states are named by the history of the CLK edge too, which the levels do not tell
STATES = ["CLK=0 D=1", "CLK=1 D=1, Q written at the CLK edge", "CLK=1 D=0, Q written at the CLK edge", "CLK=0 D=0",
          "CLK=1 D=1, Q held at the CLK edge", "CLK=1 D=0, Q held at the CLK edge"]


@pytest.mark.parametrize("vectors, message", [
    (["CLK=0 D=0", "CLK=1 # after reset"], "only a measured vector"),
    (["CLK=0 D=0", "CLK=1 @Q=1 # "], "empty note"),
])
def test_a_note_stands_only_on_a_measured_vector(vectors, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.parse_vectors(vectors, ["CLK", "D"])


def test_a_note_names_the_side_state_and_moves_no_edge():
    plain = benches.timeline(benches.parse_vectors(["CLK=0 D=0", "D=1", "CLK=1 @Q=1"], ["CLK", "D"]))
    noted = benches.timeline(benches.parse_vectors(["CLK=0 D=0", "D=1", "CLK=1 @Q=1 # D set"], ["CLK", "D"]))
    assert [edge.state for edge in noted.measured] == ["D=1, D set"]
    assert plain.waves == noted.waves and plain.stop == noted.stop


def test_settle_rate_of_a_cell_and_the_default():
    cell = cells.load("sky130_fd_sc_hd__dfrtp_4")
    assert benches.settle_rate(cell) == cell["settle_ns_per_pf"] != benches.SETTLE_NS_PER_PF
    assert benches.settle_rate({"cell": "sky130_fd_sc_hd__dfxtp_1"}) == benches.SETTLE_NS_PER_PF
    assert benches.settle_rate({"cell": "sky130_fd_sc_hd__dfxtp_1", "settle_ns_per_pf": 1e-6}) == 1e-6


@pytest.mark.parametrize("rate", [0, 0.0, -15.0, "15", True, float("nan"), float("inf")])
def test_settle_rate_that_is_not_a_positive_number_fails(rate):
    with pytest.raises(benches.BenchError, match="settle_ns_per_pf"):
        benches.settle_rate({"cell": "sky130_fd_sc_hd__dfrtp_4", "settle_ns_per_pf": rate})
    with pytest.raises(benches.BenchError, match="settle_ns "):
        benches.settle_base({"cell": "sky130_fd_sc_hd__dfrtp_4", "settle_ns": rate})


def test_settle_of_a_cell_at_a_load():
    cell = cells.load("sky130_fd_sc_hd__dfrtp_4")
    assert benches.settle_base({"cell": "sky130_fd_sc_hd__dfxtp_1"}) == benches.SETTLE_NS
    # 2.5 ns and 20 ns/pF at the last ss_n40C_1v60 index load
    assert benches.cell_settle(cell, 0.886546) == pytest.approx((2.5 + 20.0 * 0.886546) * 1e-9)
    assert benches.cell_settle({"cell": "sky130_fd_sc_hd__dfxtp_1"}, 0.1) == pytest.approx(5.5e-9)


def test_input_effort_out_of_reach_of_inv_1_is_left_out():
    pairs = [("h1", 1, 1), ("h2", 2, 2), ("h4", 4, 4), ("h8", 8, 8)]
    # a pin just within one inv_1 input keeps h_in = 1, and just past it loses it
    assert benches.reachable(pairs, 0.002, 0.002, "pin") == pairs
    assert benches.reachable(pairs, 0.002, 0.0020001, "pin") == pairs[1:]
    assert benches.reachable(pairs, 0.002, 0.016, "pin") == pairs[3:]
    with pytest.raises(benches.BenchError, match="out of reach"):
        benches.reachable(pairs, 0.002, 0.0160001, "pin")


def grid_and_constraint_keys(control):
    from pathlib import Path
    from nuance import constraints, corners, kit, spice
    corner = corners.get("ss_n40C_1v60")
    header = kit.read_header(kit.liberty_path(corner))
    netlists = Path(__file__).resolve().parent.parent / "build" / "netlists" / "extracted" / corner.name
    if not (netlists / "sky130_fd_sc_hd__dfxtp_1.sp").is_file():
        pytest.fail(f"{netlists} holds no dfxtp_1 netlist; run make netlists first")
    cell = cells.load("sky130_fd_sc_hd__dfxtp_1")
    sweep, _ = benches.grid_sweep(cell, cell["arc"][0], corner, header, netlists, [0.01], [0.0005], decks=1,
                                  name="grid_keys", control=control)
    spec = constraints.load_specs(cell)[0]
    table = next(iter(spec.tables))
    bench = constraints.constraint_bench(cell, spec, table, corner, header, netlists, [0.01], [0.01], 0.0005,
                                         "constraint_keys", control=control)
    assert control.option() in sweep.decks[0].text and control.option() in bench.deck.text
    return spice.cache_key(sweep.decks[0]), spice.cache_key(bench.deck)


@pytest.mark.parametrize("changed", [
    benches.ErrorControl(2e-17, 0.05, 50e-12, "klu"), benches.ErrorControl(1e-17, 0.1, 50e-12, "klu"),
    benches.ErrorControl(1e-17, 0.05, 25e-12, "klu"), benches.ErrorControl(1e-17, 0.05, 50e-12, "sparse")])
def test_changed_error_control_misses_the_cache(changed):
    same = grid_and_constraint_keys(benches.ErrorControl(1e-17, 0.05, 50e-12, "klu"))
    assert grid_and_constraint_keys(benches.ErrorControl(1e-17, 0.05, 50e-12, "klu")) == same
    keys = grid_and_constraint_keys(changed)
    assert keys[0] != same[0] and keys[1] != same[1]
