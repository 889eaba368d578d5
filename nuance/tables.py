import bisect
import math
from dataclasses import dataclass

from . import effort, names

# an arc's index gains points in at most this many rounds before the arc is left out
REFINE_ROUNDS = 3


class TableError(ValueError):
    pass


def arc_tables(arc, what="arc"):
    """The delay tables that an arc holds, in the order of names.TABLES.

    A clear or preset arc moves its output one way only, so it holds one edge's pair."""
    held = []
    for pair in names.PAIRS.values():
        present = [arc.get(name) is not None for name in pair]
        if any(present) and not all(present):
            missing = pair[present.index(False)]
            raise TableError(f"{what}: has {pair[present.index(True)]} but no {missing}")
        if all(present):
            held += pair
    if not held:
        raise TableError(f"{what}: holds no delay table")
    return [name for name in names.TABLES if name in held]


def slower(values, what="side states"):
    """The greatest of the side states' values at one point and its position in the list (the first of
    equals): a Liberty arc without `when` must hold its slowest side state."""
    if not values:
        raise TableError(f"{what}: no value")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise TableError(f"{what}: {value!r} is not a positive number")
    position = max(range(len(values)), key=lambda k: (values[k], -k))
    return float(values[position]), position


def _axis(values, what):
    values = [float(value) for value in values]
    if len(values) < 2:
        raise TableError(f"{what}: an axis needs two values")
    if not all(math.isfinite(value) for value in values):
        raise TableError(f"{what}: an axis value is not a finite number")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise TableError(f"{what}: axis values must rise")
    return values


def _interval(axis, value):
    """Lower index of the interval holding value; the end intervals also serve outside the axis."""
    return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)


def interpolate(index_1, index_2, values, slew, load):
    """Bilinear value at (slew, load), with linear extrapolation from the end intervals, as OpenSTA does."""
    slews, loads = _axis(index_1, "index_1"), _axis(index_2, "index_2")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise TableError(f"values are not {len(slews)}x{len(loads)}")
    for value in (slew, load):
        if not math.isfinite(value):
            raise TableError(f"point ({slew}, {load}) is not finite")
    i, j = _interval(slews, slew), _interval(loads, load)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * values[i][j] + x * (1 - y) * values[i + 1][j]
            + (1 - x) * y * values[i][j + 1] + x * y * values[i + 1][j + 1])


def interpolate_line(index_1, values, slew):
    """Linear value at slew, with linear extrapolation from the end intervals, as OpenSTA reads a table of one
    index."""
    slews = _axis(index_1, "index_1")
    if len(values) != len(slews):
        raise TableError(f"{len(values)} values for {len(slews)} index points")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise TableError(f"values {values} are not all finite numbers")
    if not math.isfinite(slew):
        raise TableError(f"point {slew} is not finite")
    i = _interval(slews, slew)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    return (1 - x) * values[i] + x * values[i + 1]


@dataclass(frozen=True)
class Point:
    """A held-out point: on line `line` of one axis (the position of its index value), at the midpoint of
    `interval` of the other (axis "index_1" or "index_2"), or at the centre of a cell (axis "cell", interval the
    pair of intervals, line None)."""
    label: str
    slew: float
    load: float
    axis: str
    interval: int | tuple
    line: int | None = None


def _middle(values):
    return values[(len(values) - 1) // 2]


def geometric_midpoint(low, high):
    return math.sqrt(low * high)


def heldout_points(index_1, index_2):
    """The unseen points of one table: the midpoint of every interval of each axis on every line of the other,
    the centre of every cell, and a point 3/4 into each last interval. Midpoints are geometric."""
    slews, loads = _axis(index_1, "index_1"), _axis(index_2, "index_2")
    points = []
    for i in range(len(slews)):
        for j in range(len(loads) - 1):
            points.append(Point(f"load {j}-{j + 1} at slew {i}", slews[i],
                                geometric_midpoint(loads[j], loads[j + 1]), "index_2", j, i))
    for j in range(len(loads)):
        for i in range(len(slews) - 1):
            points.append(Point(f"slew {i}-{i + 1} at load {j}", geometric_midpoint(slews[i], slews[i + 1]),
                                loads[j], "index_1", i, j))
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            points.append(Point(f"slew {i}-{i + 1}, load {j}-{j + 1}", geometric_midpoint(slews[i], slews[i + 1]),
                                geometric_midpoint(loads[j], loads[j + 1]), "cell", (i, j)))
    last = len(loads) - 2
    points.append(Point(f"load 3/4 of {last}-{last + 1} at slew {(len(slews) - 1) // 2}", _middle(slews),
                        loads[last] + 0.75 * (loads[last + 1] - loads[last]), "index_2", last,
                        (len(slews) - 1) // 2))
    last = len(slews) - 2
    points.append(Point(f"slew 3/4 of {last}-{last + 1} at load {(len(loads) - 1) // 2}",
                        slews[last] + 0.75 * (slews[last + 1] - slews[last]), _middle(loads), "index_1", last,
                        (len(loads) - 1) // 2))
    return points


def judge(points, tables, index_1, index_2, measured):
    """Held-out errors of every table.

    points are Point; tables maps a table name to its values; measured maps a point label to
    {table name: ngspice value}. Returns one entry per point and the worst of each table."""
    entries = []
    judged = {name: [] for name in tables}
    for point in points:
        values = measured.get(point.label)
        if values is None:
            raise TableError(f"no measurement at {point.label}")
        entry = {"label": point.label, "slew": point.slew, "load": point.load, "axis": point.axis,
                 "interval": point.interval, "line": point.line, "measured": {}, "liberty": {}}
        for name, table in tables.items():
            if name not in values:
                raise TableError(f"{point.label}: no measured {name}")
            value = float(values[name])
            if not math.isfinite(value) or value <= 0:
                raise TableError(f"{point.label}: measured {name} is {values[name]}")
            liberty = interpolate(index_1, index_2, table, point.slew, point.load)
            entry["measured"][name] = value
            entry["liberty"][name] = liberty
            judged[name].append((point, liberty, value))
        entries.append(entry)
    worst = {}
    for name, items in judged.items():
        ratio, point, liberty, value = effort.worst([(point, liberty, value) for point, liberty, value in items])
        worst[name] = {"ratio": ratio, "label": point.label, "slew": point.slew, "load": point.load,
                       "axis": point.axis, "interval": point.interval, "liberty": liberty, "measured": value,
                       "error_pct": effort.error_pct(liberty, value), "error_ns": liberty - value}
    return entries, worst


def judge_model(entries, played):
    """The row model against ngspice at every held-out point: stores each point's model value and returns the
    worst point of each table. played maps a point label to {table name: model value}."""
    worst = {}
    for entry in entries:
        values = played.get(entry["label"])
        if not isinstance(values, dict):
            raise TableError(f"no model value at {entry['label']}")
        entry["model"] = {}
        for name, measured in entry["measured"].items():
            value = values.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TableError(f"{entry['label']}: model {name} is {value!r}")
            entry["model"][name] = float(value)
            ratio = abs(effort.residual(value, measured))
            if name not in worst or ratio > worst[name]["ratio"]:
                worst[name] = {"ratio": ratio, "label": entry["label"], "slew": entry["slew"], "load": entry["load"],
                               "model": float(value), "measured": measured,
                               "error_pct": effort.error_pct(value, measured), "error_ns": value - measured}
    return worst


def misses(entries):
    """(axis, interval) of every held-out point outside 5% or 2 ps in any table, read bilinearly or from the row
    model where judge_model has stored its value. A cell's centre gives an interval of each axis, but not where
    a point on one of the cell's own edges missed: that line's miss already splits its interval, and the cell's
    halves are judged again."""
    lines = set()
    cells = set()
    for entry in entries:
        for name, value in entry["measured"].items():
            written = [entry["liberty"][name]] + ([entry["model"][name]] if "model" in entry else [])
            if any(abs(effort.residual(estimate, value)) > 1.0 for estimate in written):
                if entry["axis"] == "cell":
                    cells.add(tuple(entry["interval"]))
                else:
                    lines.add((entry["axis"], entry["interval"], entry["line"]))
    missed = {(axis, interval) for axis, interval, _ in lines}
    for i, j in cells:
        edges = {("index_1", i, j), ("index_1", i, j + 1), ("index_2", j, i), ("index_2", j, i + 1)}
        if not edges & lines:
            missed.update({("index_1", i), ("index_2", j)})
    return sorted(missed)


def refine(index_1, index_2, missed):
    """The index with the geometric midpoint of every missed interval added."""
    axes = {"index_1": list(index_1), "index_2": list(index_2)}
    added = {"index_1": [], "index_2": []}
    for axis, interval in missed:
        values = axes[axis]
        if not 0 <= interval < len(values) - 1:
            raise TableError(f"{axis} has no interval {interval}")
        added[axis].append(geometric_midpoint(values[interval], values[interval + 1]))
    for axis in axes:
        axes[axis] = sorted(set(axes[axis]) | set(added[axis]))
    return axes["index_1"], axes["index_2"], added
