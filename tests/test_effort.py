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
