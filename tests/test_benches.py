import pytest

from nuance import benches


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


def test_step_limit_follows_the_faster_edge():
    slow_ramp = 8.3e-9
    assert benches.step_limit(slow_ramp, 0.0005) < 3e-12
    assert benches.step_limit(slow_ramp, 0.263) == pytest.approx(50e-12)
    assert benches.step_limit(16.7e-12, 0.263) == pytest.approx(16.7e-12 / 4)
    assert benches.step_limit(1e-15, 0.0) == pytest.approx(1e-12)


def test_unfilled_template_field_fails():
    with pytest.raises(benches.BenchError, match="unfilled"):
        benches.render("grid.sp", {"title": "x"})


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="no cell description"):
        benches.load_cell("sky130_fd_sc_hd__nokit_1", tmp_path)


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
    cell = benches.load_cell("sky130_fd_sc_hd__dfrtp_4")
    (arc,) = [arc for arc in cell["arc"] if arc["timing_type"] == "clear"]
    line = benches.timeline(benches.parse_vectors(arc["vectors"], benches.inputs_of(cell)))
    assert [(edge.pin, edge.rising, edge.target) for edge in line.measured] == [("RESET_B", False, ("Q", 0))] * 2
    assert [edge.state for edge in line.measured] == ["CLK=0 D=1", "CLK=1 D=1"]


def test_settle_rate_of_a_cell_and_the_default():
    cell = benches.load_cell("sky130_fd_sc_hd__dfrtp_4")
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
    cell = benches.load_cell("sky130_fd_sc_hd__dfrtp_4")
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
