import numpy as np
import pytest

from nuance import effort

TABLE_4B = {2: 4.24, 3: 4.77, 4: 5.18, 6: 5.83, 8: 6.34}


def test_table_4b():
    for f_in, delay in TABLE_4B.items():
        assert effort.correction(5.18, 4, f_in, -0.29) == pytest.approx(delay, abs=0.01)
    alpha = effort.fit_alpha(4, list(TABLE_4B), list(TABLE_4B.values()), 5.18)
    assert alpha == pytest.approx(-0.29, abs=0.01)


@pytest.mark.parametrize("g, p, alpha, g_in, tau", [
    (1.3, 15.0, -0.12, 1.19, 0.036),
    (2.1, 4.5, -0.25, 0.9, 0.02),
])
def test_compact_fit_recovers_its_coefficients(g, p, alpha, g_in, tau):
    h, h_in = (grid.ravel() for grid in np.meshgrid([1, 2, 4, 8], [1, 2, 4, 8]))
    delays = tau * (g * h + p) * (g * h / (g_in * h_in)) ** alpha
    compact = effort.fit_compact(h, h_in, delays, tau, g_in)
    assert (compact.g, compact.p, compact.alpha) == pytest.approx((g, p, alpha), abs=1e-4)
    assert compact.g_in == g_in


def grid_points():
    h, h_in = (grid.ravel() for grid in np.meshgrid([1.0, 2, 4, 8], [1.0, 2, 4, 8]))
    return h, h_in, 0.036 * (1.3 * h + 15) * (1.3 * h / (1.19 * h_in)) ** -0.12


def nan_delay():
    h, h_in, delays = grid_points()
    delays[3] = np.nan
    effort.fit_compact(h, h_in, delays, 0.036, 1.19)


def negative_effort():
    h, h_in, delays = grid_points()
    h_in[5] = -2.0
    effort.fit_compact(h, h_in, delays, 0.036, 1.19)


def shape_mismatch():
    h, h_in, delays = grid_points()
    effort.fit_compact(h, h_in[:-1], delays, 0.036, 1.19)


def single_input_effort():
    h, h_in, delays = grid_points()
    effort.fit_compact(h, np.full_like(h_in, 2.0), delays, 0.036, 1.19)


def short_table_row():
    measured = [[0.04, 0.05, 0.06], [0.05, 0.06], [0.06, 0.07, 0.08]]
    effort.compact_on_grid(COMPACT, MAPPING, 0.01, 0.001, SLEWS, LOADS, measured)


def nan_alpha_delay():
    effort.fit_alpha(4, [2, 3, 8], [4.24, np.nan, 6.34], 5.18)


@pytest.mark.parametrize("call", [nan_delay, negative_effort, shape_mismatch, single_input_effort,
                                  short_table_row, nan_alpha_delay])
def test_garbled_input_fails(call):
    with pytest.raises(effort.FitError):
        call()


# slews map to h_in 1, 2 and 4, loads to h 1, 2 and 4
COMPACT = effort.Compact(g=2.0, p=2.0, alpha=-0.5, g_in=2.0)
MAPPING = effort.SlewMap(intercept=0.02, slope=0.01)
SLEWS = [0.03, 0.04, 0.06]
LOADS = [0.001, 0.002, 0.004]


def test_compact_grid_worst_point_by_hand():
    # at h = 4, h_in = 1 the model is 0.01 * (2*4 + 2) * 4 ** -0.5 = 0.05 ns against 0.04 measured
    measured = [[0.041, 0.043, 0.040],
                [0.057, 0.061, 0.071],
                [0.081, 0.085, 0.102]]
    result = effort.compact_on_grid(COMPACT, MAPPING, 0.01, 0.001, SLEWS, LOADS, measured)
    assert result["worst_pct"] == pytest.approx(25.0)
    assert result["worst_ns"] == pytest.approx(0.010)
    assert (result["slew"], result["load"]) == (0.03, 0.004)
    assert (result["points"], result["outside"]) == (9, 0)


@pytest.mark.parametrize("first, last, pct, slew, load", [
    (0.032, 0.110, 25.0, 0.03, 0.001),
    (0.038, 0.125, -20.0, 0.06, 0.004),
])
def test_compact_grid_worst_point_in_either_order(first, last, pct, slew, load):
    measured = [[first, 0.043, 0.051],
                [0.057, 0.061, 0.071],
                [0.081, 0.085, last]]
    result = effort.compact_on_grid(COMPACT, MAPPING, 0.01, 0.001, SLEWS, LOADS, measured)
    assert result["worst_pct"] == pytest.approx(pct)
    assert (result["slew"], result["load"]) == (slew, load)


def test_compact_grid_counts_slews_outside_the_map():
    measured = [[0.041, 0.043, 0.051],
                [0.057, 0.061, 0.071],
                [0.081, 0.085, 0.102]]
    shifted = effort.SlewMap(intercept=0.035, slope=0.01)
    result = effort.compact_on_grid(COMPACT, shifted, 0.01, 0.001, SLEWS, LOADS, measured)
    assert (result["points"], result["outside"]) == (6, 3)
    assert result["slew"] in (0.04, 0.06)

    with pytest.raises(effort.FitError):
        effort.compact_on_grid(COMPACT, effort.SlewMap(intercept=0.1, slope=0.01), 0.01, 0.001, SLEWS, LOADS,
                               measured)


def test_slew_map_effort_near_the_intercept():
    mapping = effort.slew_map([1, 2, 4, 8], [0.02 + 0.01 * h for h in [1, 2, 4, 8]])
    assert (mapping.intercept, mapping.slope) == pytest.approx((0.02, 0.01))
    assert 0 < mapping.effort(0.0201) < 0.02
    assert mapping.effort(0.0199) is None
