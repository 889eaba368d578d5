import json
from pathlib import Path

import numpy as np
import pytest

from nuance import effort

CASES = Path(__file__).parent / "cases"


def test_tau_from_rise_and_fall_slopes():
    h = [1, 2, 4, 6, 8]
    rise = [0.010 * (1.2 * x + 1.1) for x in h]
    fall = [0.010 * (0.8 * x + 0.7) for x in h]
    tau = effort.fit_tau(h, rise, fall)
    assert tau.tau == pytest.approx(0.010)
    assert (tau.g_rise, tau.g_fall) == pytest.approx((1.2, 0.8))
    assert (tau.p_rise, tau.p_fall) == pytest.approx((1.1, 0.7))


def test_effort_line_gives_g_and_p():
    g, p = effort.fit_effort([1, 2, 4, 8], [0.02 * (1.4 * x + 15) for x in [1, 2, 4, 8]], 0.02)
    assert (g, p) == pytest.approx((1.4, 15))


@pytest.mark.parametrize("h, values", [
    ([1, 2, 3], [0.1, float("nan"), 0.3]),
    ([1, 2, 3], [0.1, 0.2]),
    ([1, 2, 3], [0.1, -0.2, 0.3]),
    ([1, 1, 1], [0.1, 0.2, 0.3]),
])
def test_bad_points_fail(h, values):
    with pytest.raises(effort.FitError):
        effort.fit_effort(h, values, 0.01)


def test_row_model_recovers_its_own_coefficients():
    h = np.geomspace(0.3, 150, 7)
    values = 0.03 * (15 + 1.2 * h + 0.9 * np.sqrt(h))
    row = effort.fit_row(h, values, 0.03)
    assert (row.p, row.g, row.c) == pytest.approx((15, 1.2, 0.9), rel=1e-9)


def recorded_rows():
    data = json.loads((CASES / "rows_dfxtp_1.json").read_text())
    return [(row["what"], row["h"], row["measured"], data["tau_ns"][row["corner"]]) for row in data["rows"]]


@pytest.mark.parametrize("what, h, measured, tau", recorded_rows())
def test_row_model_fits_recorded_rows(what, h, measured, tau):
    row = effort.fit_row(h, measured, tau, what)
    ratio, *_ = effort.worst([(k, float(row(x, tau)), y) for k, (x, y) in enumerate(zip(h, measured))])
    assert ratio <= 1.0, what


@pytest.mark.xfail(strict=True, reason="on dfxtp_1 the straight line fits every recorded row within 2.7%, so "
                   "the miss of R1 (dlclkp_4 and edfxtp_1 rows) does not show on this cell")
def test_straight_line_misses_a_recorded_row_that_the_row_model_fits():
    data = json.loads((CASES / "rows_dfxtp_1.json").read_text())
    missed = []
    for row in data["rows"]:
        tau = data["tau_ns"][row["corner"]]
        line = effort.fit_line_row(row["h"], row["measured"], tau)
        ratio, *_ = effort.worst([(k, float(line(x, tau)), y) for k, (x, y) in enumerate(zip(row["h"], row["measured"]))])
        if ratio > 1.0:
            missed.append(row["what"])
    assert missed


def test_bound_is_five_percent_or_two_ps():
    assert effort.allowed(1.0) == pytest.approx(0.05)
    assert effort.allowed(0.01) == pytest.approx(0.002)
    assert abs(effort.residual(1.051, 1.0)) > 1.0
    assert abs(effort.residual(1.049, 1.0)) < 1.0
    assert abs(effort.residual(0.0321, 0.030)) > 1.0
    assert abs(effort.residual(0.0319, 0.030)) < 1.0


def test_worst_is_picked_in_either_order():
    small = ("a", 1.01, 1.0)
    large = ("b", 1.03, 1.0)
    assert effort.worst([small, large])[1] == "b"
    assert effort.worst([large, small])[1] == "b"
    with pytest.raises(effort.FitError):
        effort.worst([])
    with pytest.raises(effort.FitError):
        effort.worst([("c", float("nan"), 1.0)])


def test_straight_line_misses_a_row_whose_slope_falls_with_load():
    # delay against load bends over a 500 to 1 load range, which a straight line cannot follow
    tau = 0.02
    loads = np.geomspace(0.5, 260, 7)
    h = loads / 1.5
    delays = tau * (9 + 0.3 * h + 9.0 * np.sqrt(h))
    line = effort.fit_line_row(h, delays, tau)
    row = effort.fit_row(h, delays, tau)
    line_ratio, *_ = effort.worst([(k, float(line(x, tau)), y) for k, (x, y) in enumerate(zip(h, delays))])
    row_ratio, *_ = effort.worst([(k, float(row(x, tau)), y) for k, (x, y) in enumerate(zip(h, delays))])
    assert line_ratio > 1.0
    assert row_ratio < 0.01


LOADS_H = [0.3, 0.845181, 2.381102, 6.708204, 18.898816, 53.24305, 150.0]


def test_four_terms_recover_an_input_limited_part():
    tau = 0.02
    candidates = effort.h_s_candidates(LOADS_H[0], LOADS_H[-1])
    h_s = candidates[4]
    h = np.array(LOADS_H)
    values = tau * (12 + 0.6 * h + 1.5 * np.sqrt(h) + 4.0 / (1 + h / h_s))
    row, record = effort.choose_row(h, values, tau, candidates, positive_slope=True)
    assert record["terms"] == 4
    assert row.h_s == h_s
    assert (row.p, row.g, row.c, row.f) == pytest.approx((12, 0.6, 1.5, 4.0), rel=1e-3)
    assert record["worst_pct_four"] < 0.1 < record["worst_pct_three"]


def test_four_terms_never_worsen_a_recorded_row():
    data = json.loads((CASES / "rows_dfxtp_1.json").read_text())
    for row in data["rows"]:
        tau = data["tau_ns"][row["corner"]]
        h = row["h"]
        kept, record = effort.choose_row(h, row["measured"], tau, effort.h_s_candidates(h[0], h[-1]), row["what"])
        assert effort.worst_pct(kept, np.array(h), np.array(row["measured"]), tau) \
            <= record["worst_pct_three"] + 1e-12, row["what"]


def test_four_terms_that_fit_worse_keep_three():
    # a three-term row with scatter, where the four-term least squares leaves a larger worst residual
    values = [0.212052, 0.245294, 0.279202, 0.385450, 0.564752, 1.009208, 2.168029]
    row, record = effort.choose_row(LOADS_H, values, 0.02, effort.h_s_candidates(LOADS_H[0], LOADS_H[-1]))
    assert record["worst_pct_four"] > record["worst_pct_three"]
    assert (record["terms"], row.h_s, record["kept"]) == (3, None, "four terms fit worse")


def _two_candidates(first, second):
    tau = 0.02
    h = np.array(LOADS_H)
    values = tau * (12 + 0.6 * h + 1.5 * np.sqrt(h) + 4.0 / (1 + h / 2.0))
    return effort.fit_row_four(h, values, tau, [first, second])


def test_h_s_of_the_smaller_worst_residual_in_either_order():
    row, residual = _two_candidates(2.0, 40.0)
    assert row.h_s == 2.0 and residual < 1e-9
    row, residual = _two_candidates(40.0, 2.0)
    assert row.h_s == 2.0 and residual < 1e-9


def test_a_four_term_slope_just_below_zero_keeps_three_terms():
    tau = 0.02
    h = np.array(LOADS_H)
    candidates = effort.h_s_candidates(h[0], h[-1])
    h_s = candidates[0]
    # slope at the first load is g - f / (4 h_s), so f = 1.2 sits at zero there
    kept = {}
    for f in (1.188, 1.212):
        values = tau * (5 + 1.0 * h + f / (1 + h / h_s))
        row, record = effort.choose_row(h, values, tau, candidates, "slope case", positive_slope=True)
        kept[f] = record["terms"]
        if record["terms"] == 3:
            assert record["kept"].startswith("four-term slope not positive")
    assert kept == {1.188: 4, 1.212: 3}
    row, record = effort.choose_row(h, tau * (5 + 1.0 * h + 1.212 / (1 + h / h_s)), tau, candidates)
    assert record["terms"] == 4


def test_fewer_than_five_loads_keep_three_terms():
    h = LOADS_H[:4]
    values = [0.03 * (15 + 1.2 * x + 0.9 * np.sqrt(x)) for x in h]
    row, record = effort.choose_row(h, values, 0.03, effort.h_s_candidates(h[0], h[-1]))
    assert (record["terms"], row.h_s) == (3, None)
    with pytest.raises(effort.FitError, match="five loads"):
        effort.fit_row_four(h, values, 0.03, [1.0])


@pytest.mark.parametrize("bad", [0.0, -0.2, None, float("nan")])
def test_a_row_with_a_bad_value_is_refused_by_name(bad):
    values = [0.21, 0.24, 0.28, 0.38, 0.56, 1.0, 2.1]
    values[3] = bad
    what = "sky130_fd_sc_hd__dfrtp_4 RESET_B:Q fall_transition ss_n40C_1v60 slew 5.0"
    with pytest.raises(effort.FitError, match="RESET_B:Q fall_transition ss_n40C_1v60 slew 5.0"):
        effort.choose_row(LOADS_H, values, 0.02, effort.h_s_candidates(LOADS_H[0], LOADS_H[-1]), what)


def test_a_row_with_a_missing_value_is_refused_by_name():
    what = "sky130_fd_sc_hd__dfxtp_1 CLK:Q cell_rise tt_025C_1v80 slew 0.01"
    with pytest.raises(effort.FitError, match="CLK:Q cell_rise tt_025C_1v80 slew 0.01"):
        effort.choose_row(LOADS_H, [0.21, 0.24, 0.28, 0.38, 0.56, 1.0], 0.02, [1.0], what)


def test_row_record_round_trip_and_refusals():
    row = effort.Row(1.0, 2.0, 3.0, 4.0, 5.0)
    record = {"p": 1.0, "g": 2.0, "c": 3.0, "f": 4.0, "h_s": 5.0}
    assert float(effort.row_from_record(record)(7.0, 0.01)) == pytest.approx(float(row(7.0, 0.01)))
    # hand value: 0.01 * (1 + 14 + 3 sqrt(7) + 4 / 2.4)
    assert float(row(7.0, 0.01)) == pytest.approx(0.01 * (15 + 3 * 7 ** 0.5 + 4 / 2.4))
    assert effort.row_from_record({"p": 1.0, "g": 2.0, "c": 3.0, "f": 0.0, "h_s": None}).terms == 3
    for broken in ({"p": 1.0, "g": 2.0}, {**record, "h_s": -1.0}, {**record, "f": None},
                   {"p": 1.0, "g": 2.0, "c": 3.0, "f": 0.5, "h_s": None}):
        with pytest.raises(effort.FitError):
            effort.row_from_record(broken)


# rows whose measurements moved by less than 0.05 % between the Sparse and the KLU build
H_S_FLIP = json.loads((CASES / "rows_h_s_flip.json").read_text())["rows"]


def fitted_values(case, measured):
    h = [load / case["c_in"] for load in case["loads"]]
    candidates = effort.h_s_candidates(h[0], h[-1])
    row, _ = effort.choose_row(h, measured, case["tau_ns"], candidates, positive_slope=case["delay"])
    return [float(value) for value in row(h, case["tau_ns"])], row.h_s


@pytest.mark.parametrize("case", H_S_FLIP, ids=lambda case: f"{case['corner']}-{case['table']}")
def test_recorded_rows_differ_by_less_than_the_half_tolerance_bound(case):
    measured = case["measured"]
    assert max(abs(k / s - 1) for s, k in zip(measured["sparse"], measured["klu"])) < 0.0005


@pytest.mark.xfail(strict=True, reason="nuance:fit:h_s-choice")
@pytest.mark.parametrize("case", H_S_FLIP, ids=lambda case: f"{case['corner']}-{case['table']}")
def test_row_fit_moves_its_written_values_no_more_than_the_bound(case):
    # the written row may move by no more than the 0.15 % bound of the benches when its measurements move by
    # less than 0.05 %; the h_s of the least worst residual jumps between two candidates here
    sparse, _ = fitted_values(case, case["measured"]["sparse"])
    klu, _ = fitted_values(case, case["measured"]["klu"])
    assert max(abs(k / s - 1) for s, k in zip(sparse, klu)) <= 0.0015
