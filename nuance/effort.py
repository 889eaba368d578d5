import math
from dataclasses import dataclass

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
