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

    def __call__(self, h, tau):
        h = np.asarray(h, dtype=float)
        return tau * (self.p + self.g * h + self.c * np.sqrt(h))


def fit_row(h, values, tau, what="row"):
    """d = tau * (p + g*h + c*sqrt(h)), least squares on relative error."""
    h, values = _checked(h, values, what)
    if len(h) < 3:
        raise FitError(f"{what}: the row model needs three loads")
    basis = tau * np.column_stack([np.ones_like(h), h, np.sqrt(h)]) / values[:, None]
    solution, *_ = np.linalg.lstsq(basis, np.ones_like(h), rcond=None)
    return Row(*map(float, solution))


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
