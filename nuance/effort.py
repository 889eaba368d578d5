import math
from dataclasses import dataclass

import lmfit
import numpy as np

BOUND_PCT = 5.0
BOUND_NS = 0.002


class FitError(ValueError):
    pass


def _checked(h, values, what):
    h = np.asarray(h, dtype=float)
    values = np.asarray(values, dtype=float)
    if h.shape != values.shape or h.ndim != 1:
        raise FitError(f"{what}: efforts and values differ in shape")
    if not np.all(np.isfinite(h)) or not np.all(np.isfinite(values)):
        raise FitError(f"{what}: a value is not a finite number")
    if np.any(h <= 0) or np.any(values <= 0):
        raise FitError(f"{what}: efforts and values must be positive")
    return h, values


def line_fit(h, delays, what="line"):
    h, delays = _checked(h, delays, what)
    if len(h) < 2 or np.ptp(h) == 0:
        raise FitError(f"{what}: a line needs two distinct efforts")
    slope, intercept = np.polyfit(h, delays, 1)
    return float(slope), float(intercept)


@dataclass
class Tau:
    tau: float
    g_rise: float
    g_fall: float
    p_rise: float
    p_fall: float


def fit_tau(h, rise, fall):
    slope_rise, intercept_rise = line_fit(h, rise, "tau rise")
    slope_fall, intercept_fall = line_fit(h, fall, "tau fall")
    tau = 0.5 * (slope_rise + slope_fall)
    if tau <= 0:
        raise FitError(f"tau: slopes {slope_rise:.4g} and {slope_fall:.4g} give no positive tau")
    return Tau(tau, slope_rise / tau, slope_fall / tau, intercept_rise / tau, intercept_fall / tau)


def fit_effort(h, delays, tau, what="effort"):
    """g and p of one edge, from delay against h at matched effort."""
    slope, intercept = line_fit(h, delays, what)
    return slope / tau, intercept / tau


@dataclass
class Row:
    p: float
    g: float
    c: float
    f: float = 0.0
    h_s: float = None

    @property
    def terms(self):
        return 3 if self.h_s is None else 4

    def __call__(self, h, tau):
        h = np.asarray(h, dtype=float)
        value = self.p + self.g * h + self.c * np.sqrt(h)
        if self.h_s is not None:
            value = value + self.f / (1 + h / self.h_s)
        return tau * value

    def slope(self, h, tau):
        """d(delay)/dh, in the unit of tau."""
        h = np.asarray(h, dtype=float)
        value = self.g + 0.5 * self.c / np.sqrt(h)
        if self.h_s is not None:
            value = value - self.f / self.h_s / (1 + h / self.h_s) ** 2
        return tau * value


# h_s candidates of the fourth term, geometric over an arc's index loads
H_S_COUNT = 12
# points at which a row's slope must stay positive, geometric between its first and last load
SLOPE_POINTS = 2001


def _row_basis(h, values, tau, h_s):
    columns = [np.ones_like(h), h, np.sqrt(h)]
    if h_s is not None:
        columns.append(1 / (1 + h / h_s))
    return tau * np.column_stack(columns) / values[:, None]


def _solve(h, values, tau, h_s):
    solution, *_ = np.linalg.lstsq(_row_basis(h, values, tau, h_s), np.ones_like(h), rcond=None)
    if not np.all(np.isfinite(solution)):
        raise FitError("the least-squares solution is not finite")
    if h_s is None:
        return Row(*map(float, solution))
    return Row(*map(float, solution), h_s=float(h_s))


def worst_pct(row, h, values, tau):
    """The largest |model - measured| / measured of a row, in percent."""
    return float(np.max(np.abs(row(h, tau) / values - 1.0))) * 100.0


def fit_row(h, values, tau, what="row"):
    """d = tau * (p + g*h + c*sqrt(h)), least squares on relative error."""
    h, values = _checked(h, values, what)
    if len(h) < 3:
        raise FitError(f"{what}: the row model needs three loads")
    return _solve(h, values, tau, None)


def h_s_candidates(h_first, h_last, count=H_S_COUNT):
    h_first, h_last = float(h_first), float(h_last)
    if not (0 < h_first < h_last and math.isfinite(h_last)):
        raise FitError(f"h_s candidates need 0 < first < last effort, not {h_first} and {h_last}")
    return [float(value) for value in np.geomspace(h_first, h_last, count)]


def fit_row_four(h, values, tau, candidates, what="row"):
    """The four-term row d = tau * (p + g*h + c*sqrt(h) + f / (1 + h/h_s)) of the h_s with the smallest
    worst relative residual (the first of equals), and that residual in percent."""
    h, values = _checked(h, values, what)
    if len(h) < 5:
        raise FitError(f"{what}: four terms need five loads, so that a residual is left to judge")
    if not candidates:
        raise FitError(f"{what}: no h_s candidates")
    best = None
    for h_s in candidates:
        if not (math.isfinite(h_s) and h_s > 0):
            raise FitError(f"{what}: h_s {h_s} is not a positive finite number")
        row = _solve(h, values, tau, h_s)
        residual = worst_pct(row, h, values, tau)
        if best is None or residual < best[1]:
            best = (row, residual)
    return best


def falling_slope(row, h_first, h_last, tau):
    """The first effort between h_first and h_last where the row's slope is zero or negative, or None."""
    points = np.geomspace(h_first, h_last, SLOPE_POINTS)
    slopes = row.slope(points, tau)
    bad = np.flatnonzero(~(slopes > 0))
    return float(points[bad[0]]) if len(bad) else None


def choose_row(h, values, tau, candidates, what="row", positive_slope=False):
    """The row model of one table row: four terms where they fit better than three, else three.

    With positive_slope, a four-term row whose slope is zero or negative anywhere between its first and
    last load also keeps three terms. Returns the row and a record of the choice."""
    h, values = _checked(h, values, what)
    three = fit_row(h, values, tau, what)
    record = {"worst_pct_three": worst_pct(three, h, values, tau)}
    if len(h) < 5:
        record.update(terms=3, kept="fewer than five loads")
        return three, record
    four, residual = fit_row_four(h, values, tau, candidates, what)
    record["worst_pct_four"] = residual
    if residual > record["worst_pct_three"]:
        record.update(terms=3, kept="four terms fit worse")
        return three, record
    if positive_slope:
        falls = falling_slope(four, h[0], h[-1], tau)
        if falls is not None:
            record.update(terms=3, kept=f"four-term slope not positive at h {falls:.4g}")
            return three, record
    record["terms"] = 4
    return four, record


def row_from_record(record, what="row"):
    """A Row from its model-file record: p, g and c, with f and h_s where it kept four terms."""
    if not isinstance(record, dict):
        raise FitError(f"{what}: not a set of coefficients")
    values = {}
    for key in ("p", "g", "c"):
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{what}: coefficient {key} is {value!r}, not a finite number")
        values[key] = float(value)
    h_s = record.get("h_s")
    if h_s is None:
        if record.get("f", 0.0) not in (0, 0.0):
            raise FitError(f"{what}: f is {record.get('f')!r} with no h_s")
        return Row(**values)
    f = record.get("f")
    for key, value in (("f", f), ("h_s", h_s)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{what}: coefficient {key} is {value!r}, not a finite number")
    if h_s <= 0:
        raise FitError(f"{what}: h_s is {h_s}, not positive")
    return Row(**values, f=float(f), h_s=float(h_s))


def fit_line_row(h, values, tau, what="row"):
    """The straight effort line alone, for comparison with the row model."""
    h, values = _checked(h, values, what)
    basis = tau * np.column_stack([np.ones_like(h), h]) / values[:, None]
    solution, *_ = np.linalg.lstsq(basis, np.ones_like(h), rcond=None)
    return Row(float(solution[0]), float(solution[1]), 0.0)


def allowed(measured, bound_pct=BOUND_PCT, bound_ns=BOUND_NS):
    return max(bound_pct / 100.0 * abs(measured), bound_ns)


def residual(model, measured):
    """Signed error of model against measurement, as a share of the allowed error."""
    return (model - measured) / allowed(measured)


def worst(points):
    """The point with the largest |model - measured| over allowed; points are (label, model, measured)."""
    if not points:
        raise FitError("no points to judge")
    best = None
    for label, model, measured in points:
        if not (math.isfinite(model) and math.isfinite(measured)):
            raise FitError(f"{label}: not a finite number")
        ratio = abs(residual(model, measured))
        if best is None or ratio > best[0]:
            best = (ratio, label, model, measured)
    return best


def error_pct(model, measured):
    return 100.0 * (model - measured) / measured


STATIC_ALPHA = (-0.32, -0.20)


def _positive(value, what, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise FitError(f"{what}: {name} must be a positive finite number")
    return value


def _like(values, shape, what, name):
    """A scalar spread over shape, or an array of exactly that shape; finite and positive."""
    values = np.asarray(values, dtype=float)
    if values.ndim == 0:
        values = np.full(shape, float(values))
    if values.shape != shape:
        raise FitError(f"{what}: {name} and delays differ in shape")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{what}: {name} is not a finite number")
    if np.any(values <= 0):
        raise FitError(f"{what}: {name} must be positive")
    return values


def _fitted(result, names, what):
    if not result.success:
        raise FitError(f"{what}: the fit did not converge ({result.message})")
    values = [float(result.params[name].value) for name in names]
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"{what}: a fitted value is not finite")
    return values


def correction(d0, f, f_in, alpha):
    """d0 * (f / f_in) ** alpha; scalars or numpy arrays."""
    try:
        d0, f, f_in, alpha = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (d0, f, f_in, alpha)))
    except ValueError:
        raise FitError("correction: inputs differ in shape") from None
    if not all(np.all(np.isfinite(x)) for x in (d0, f, f_in, alpha)):
        raise FitError("correction: a value is not a finite number")
    if np.any(d0 <= 0) or np.any(f <= 0) or np.any(f_in <= 0):
        raise FitError("correction: d0 and efforts must be positive")
    result = d0 * (f / f_in) ** alpha
    return float(result) if result.ndim == 0 else result


def fit_alpha(f, f_in, delays, d0, what="alpha"):
    """alpha by lmfit with d0 known (scalar or array like delays), least squares on relative error."""
    f_in, delays = _checked(f_in, delays, what)
    f = _like(f, delays.shape, what, "output effort")
    d0 = _like(d0, delays.shape, what, "d0")

    # alpha is free only where the two efforts differ
    if np.all(f == f_in):
        raise FitError(f"{what}: input and output effort are matched at every point")

    def relative(params):
        return (d0 * (f / f_in) ** params["alpha"].value - delays) / delays

    params = lmfit.Parameters()
    params.add("alpha", value=-0.2)
    result = lmfit.minimize(relative, params, method="leastsq")
    (alpha,) = _fitted(result, ["alpha"], what)
    return alpha


@dataclass
class Compact:
    g: float
    p: float
    alpha: float
    g_in: float

    def __call__(self, h, h_in, tau):
        h = np.asarray(h, dtype=float)
        h_in = np.asarray(h_in, dtype=float)
        f = self.g * h
        return tau * (f + self.p) * (f / (self.g_in * h_in)) ** self.alpha


def fit_compact(h, h_in, delays, tau, g_in, what="compact"):
    """g, p and alpha of one edge by lmfit over points (h, h_in, delay in ns), least squares on relative error."""
    h, delays = _checked(np.ravel(h), np.ravel(delays), what)
    h_in, _ = _checked(np.ravel(h_in), delays, what)
    tau = _positive(tau, what, "tau")
    g_in = _positive(g_in, what, "g_in")
    if len(np.unique(h)) < 2 or len(np.unique(h_in)) < 2:
        raise FitError(f"{what}: the compact model needs two distinct h and two distinct h_in")
    if len(h) < 3:
        raise FitError(f"{what}: the compact model needs three points")

    # start g and p from the straight line through all points
    slope, intercept = line_fit(h, delays, what)
    params = lmfit.Parameters()
    params.add("g", value=slope / tau if slope > 0 else 1.0, min=0.0)
    params.add("p", value=intercept / tau)
    params.add("alpha", value=-0.2)

    def relative(params):
        model = Compact(params["g"].value, params["p"].value, params["alpha"].value, g_in)
        return (model(h, h_in, tau) - delays) / delays

    result = lmfit.minimize(relative, params, method="leastsq")
    g, p, alpha = _fitted(result, ["g", "p", "alpha"], what)
    if g <= 0:
        raise FitError(f"{what}: fitted g is not positive")
    return Compact(g, p, alpha, g_in)


@dataclass
class SlewMap:
    intercept: float
    slope: float

    def effort(self, slew):
        """(slew - intercept) / slope, or None where that is not positive."""
        slew = float(slew)
        if not math.isfinite(slew):
            raise FitError("slew map: the slew is not a finite number")
        if not (math.isfinite(self.slope) and self.slope > 0 and math.isfinite(self.intercept)):
            raise FitError("slew map: the line needs a finite intercept and a positive slope")
        effort = (slew - self.intercept) / self.slope
        return effort if effort > 0 else None


def slew_map(h, slews, what="slew map"):
    """Straight line of a stage's output slew (ns) against its effort h."""
    slope, intercept = line_fit(h, slews, what)
    if slope <= 0:
        raise FitError(f"{what}: the slew does not grow with effort (slope {slope:.4g})")
    return SlewMap(intercept, slope)


def compact_on_grid(compact, mapping, tau, c_in, index_1, index_2, measured, what="compact grid"):
    """The compact model against a measured NLDM delay table (rows are input slews in ns, columns loads in pF).

    A slew that maps to no positive effort puts its whole row outside. The worst point is the one with the
    largest |error %| over the points inside.
    """
    tau = _positive(tau, what, "tau")
    c_in = _positive(c_in, what, "c_in")
    slews = np.asarray(index_1, dtype=float)
    loads = np.asarray(index_2, dtype=float)
    for name, axis in (("index_1", slews), ("index_2", loads)):
        if axis.ndim != 1 or len(axis) == 0:
            raise FitError(f"{what}: {name} must be a list of values")
        if not np.all(np.isfinite(axis)) or np.any(axis <= 0):
            raise FitError(f"{what}: {name} must be positive finite numbers")

    # table shape
    if len(measured) != len(slews) or any(len(row) != len(loads) for row in measured):
        raise FitError(f"{what}: the table is not {len(slews)} x {len(loads)}")
    measured = np.asarray(measured, dtype=float)
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise FitError(f"{what}: measured delays must be positive finite numbers")

    # points inside the slew map
    worst = None
    points = 0
    outside = 0
    for i, slew in enumerate(slews):
        h_in = mapping.effort(slew)
        if h_in is None:
            outside += len(loads)
            continue
        for j, load in enumerate(loads):
            model = float(compact(load / c_in, h_in, tau))
            if not math.isfinite(model):
                raise FitError(f"{what}: the model is not finite at slew {slew:g} ns, load {load:g} pF")
            points += 1
            pct = error_pct(model, measured[i, j])
            if worst is None or abs(pct) > abs(worst["worst_pct"]):
                worst = {"worst_pct": pct, "worst_ns": model - measured[i, j],
                         "slew": float(slew), "load": float(load)}

    if worst is None:
        raise FitError(f"{what}: no slew maps to a positive input effort")
    return {**worst, "points": points, "outside": outside}
