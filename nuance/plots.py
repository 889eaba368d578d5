import bisect
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import tables
from .cells import library
from .report import ReportError, arc_edges, arc_source, arcs, field, load_models, number, numbers

EDGES = ("rise", "fall")


def _linear(xs, ys, x, what):
    """Piecewise linear in x, extended from the end intervals."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ReportError(f"{what}: needs two or more points of equal count")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ReportError(f"{what}: the efforts must rise")
    k = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


def driver_slew(path, model, arc, edge, h):
    """Output slew (ns) of the inv_1 driving the related pin at effort h, for the pin edge that fires edge."""
    source = arc_source(path, arc)
    pin_edge = field(arc, source, "input_edge", edge)
    if pin_edge not in EDGES:
        raise ReportError(f"{source}: input_edge.{edge} is {pin_edge!r}, not rise or fall")
    efforts = numbers(model, path, "inverter", "h")
    slews = numbers(model, path, "inverter", f"{pin_edge}_slew_ns")
    return _linear(efforts, slews, h, f"{path}: inverter.{pin_edge}_slew_ns")


def matched_grid(path, model, arc, edge):
    """(h, slew ns, load pF, delay ns) of the measured NLDM grid at each effort bench h and its driver's slew."""
    source = arc_source(path, arc)
    c_in = number(arc, source, "fit", "c_in")
    index_1 = numbers(arc, source, "index_1")
    index_2 = numbers(arc, source, "index_2")
    measured = field(arc, source, "fit", "tables", f"cell_{edge}", "measured")
    points = []
    for h in numbers(arc, source, "fit", "effort", edge, "h"):
        slew = driver_slew(path, model, arc, edge, h)
        load = h * c_in
        try:
            delay = tables.interpolate(index_1, index_2, measured, slew, load)
        except (tables.TableError, TypeError, ValueError) as error:
            raise ReportError(f"{source}: fit.tables.cell_{edge}.measured: {error}") from None
        points.append((h, slew, load, float(delay)))
    return points


def arc_figure(path, model, arc, edge):
    source = arc_source(path, arc)
    cell = field(model, path, "cell")
    corner = field(model, path, "corner", "name")
    command = field(model, path, "generated_by")
    tau = number(model, path, "tau_ns")
    bench_h = numbers(arc, source, "fit", "effort", edge, "h")
    bench_delay = numbers(arc, source, "fit", "effort", edge, "delay_ns")
    if len(bench_h) != len(bench_delay) or not bench_h:
        raise ReportError(f"{source}: fit.effort.{edge}.h and delay_ns differ in length")
    g = number(arc, source, "fit", "effort", edge, "g")
    p = number(arc, source, "fit", "effort", edge, "p")
    grid = matched_grid(path, model, arc, edge)

    figure = Figure(figsize=(7.0, 4.8))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    h = np.linspace(0.0, 1.05 * max(bench_h), 200)
    axes.plot(bench_h, [1000 * delay for delay in bench_delay], "o", label="effort bench")
    axes.plot(h, 1000 * tau * (g * h + p), "-", label=f"effort fit, g = {g:.3f}, p = {p:.2f}")
    axes.plot([point[0] for point in grid], [1000 * point[3] for point in grid], "s", fillstyle="none",
              label="NLDM grid at the driver's slew, load = h * C_in")

    # the compact model is optional in the plot; at h_in = h its correction is a constant factor
    if "compact" in arc:
        cg, cp, alpha, g_in = (number(arc, source, "compact", edge, key) for key in ("g", "p", "alpha", "g_in"))
        axes.plot(h, 1000 * tau * (cg * h + cp) * (cg / g_in) ** alpha, "--",
                  label=f"compact model at h_in = h, alpha = {alpha:+.3f}")

    axes.set_xlim(left=0.0)
    axes.set_xlabel("effort h (load / C_in)")
    axes.set_ylabel("delay (ps)")
    axes.set_title(f"{cell} {arc['related_pin']} to {arc['pin']}, {edge} output, {corner}", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.text(0.01, 0.01, f"made by {command}", fontsize=6, wrap=True)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure


def write(models, out_folder, cells=None):
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in cells or library():
        for path, model in load_models(models, cell):
            corner = field(model, path, "corner", "name")
            for arc, _ in arcs(path, model):
                related = field(arc, path, "related_pin")
                for edge in arc_edges(arc_source(path, arc), arc):
                    target = out_folder / f"{cell}_{related}_{corner}_{edge}.png"

                    # the name carries no view or output pin, so a second arc of the same name is refused
                    if target in paths:
                        raise ReportError(f"{path}: {target.name} would be written twice")
                    arc_figure(path, model, arc, edge).savefig(target, dpi=120)
                    paths.append(target)
    return paths
