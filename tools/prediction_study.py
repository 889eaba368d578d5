"""Predictions of the constraint search's first probes, studied offline on the recorded tables.

Fits the start classes that the search reads from decks/constraint_start.toml: for each (timing_type, pin, table),
the least-squares plane of the offsets in the related and constrained full ramps (ns), and the share of a line's
last slope that its next step repeats. Scores them, and the rules that would need another deck's table, against
every recorded point.

    .venv/bin/python tools/prediction_study.py --write decks/constraint_start.toml
    .venv/bin/python tools/prediction_study.py --report reports/prediction_study.md --json reports/prediction_study.json
"""
import argparse
import bisect
import json
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nuance import benches, cells, constraints, corners, kit  # noqa: E402

MODELS = ROOT / "models" / "extracted"
BISECTION = ROOT / "tests" / "cases" / "constraint_tables_bisection.json"

CANDIDATES = ("walk", "class", "class, other corners", "other corner", "other data edge")
KINDS = ("first", "pair", "line", "axis")
OTHER_EDGE = {"rise_constraint": "fall_constraint", "fall_constraint": "rise_constraint"}


class StudyError(RuntimeError):
    pass


def full_ramp(corner):
    """The full ramp of a unit slew at a corner, from the kit header's slew thresholds."""
    header = kit.read_header(kit.liberty_path(corners.get(corner)))
    thresholds = benches.Thresholds.from_header(header)
    return 1.0 / (thresholds.upper_rise - thresholds.lower_rise)


def reference_corner(corner):
    """The corner whose table stands in for this corner's before it is built."""
    return "ss_125C_1v60" if corner == "ss_n40C_1v60" else "ss_n40C_1v60"


# reading

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def checked_index(index, where):
    if (not isinstance(index, list) or len(index) < 2 or not all(map(is_number, index))
            or any(b <= a for a, b in zip(index, index[1:]))):
        raise StudyError(f"{where}: an index must be two or more increasing numbers")
    return index


def checked_values(values, index_1, index_2, where):
    rows = len(index_1)
    if index_2 is None:
        good = isinstance(values, list) and len(values) == rows and all(map(is_number, values))
        shape = f"{rows} numbers"
    else:
        good = (isinstance(values, list) and len(values) == rows
                and all(isinstance(row, list) and len(row) == len(index_2) and all(map(is_number, row))
                        for row in values))
        shape = f"{rows} rows of {len(index_2)} numbers"
    if not good:
        raise StudyError(f"{where}: values must be {shape}")
    return values


def table_entry(cell, corner, timing_type, pin, table, state, index_1, index_2, values, fulls, where):
    index_1 = checked_index(index_1, where)
    index_2 = None if index_2 is None else checked_index(index_2, where)
    if corner not in fulls:
        try:
            fulls[corner] = full_ramp(corner)
        except ValueError as error:
            raise StudyError(f"{where}: {error}") from None
    return {"cell": cell, "corner": corner, "timing_type": timing_type, "pin": pin, "table": table, "state": state,
            "index_1": index_1, "index_2": index_2, "full": fulls[corner],
            "values": checked_values(values, index_1, index_2, where)}


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: not JSON ({error})") from None


def recorded_tables(models=MODELS):
    """Every searched state of every constraint table in the model files under `models`."""
    tables = []
    fulls = {}
    found = set()
    paths = sorted(Path(models).glob("*/*.json"))
    if not paths:
        raise StudyError(f"{models}: no model file")
    for path in paths:
        model = read_json(path)
        corner = path.parent.name
        try:
            cell = model["cell"]
            before = len(tables)
            for entry in model.get("constraints", []):
                for table, search in entry["search"].items():
                    for state, found_state in enumerate(search["states"]):
                        where = f"{path}: {entry['timing_type']} {entry['pin']} {table} state {state}"
                        tables.append(table_entry(cell, corner, entry["timing_type"], entry["pin"], table, state,
                                                  entry["index_1"], entry.get("index_2"), found_state["values"],
                                                  fulls, where))
        except KeyError as error:
            raise StudyError(f"{path}: no {error.args[0]}") from None
        except (TypeError, AttributeError):
            raise StudyError(f"{path}: constraints must be a list of tables with their searches") from None
        if len(tables) == before:
            raise StudyError(f"{path}: no constraint table")
        found.add((cell, corner))
    for cell in sorted({cell for cell, _ in found}):
        for corner in sorted({corner for _, corner in found}):
            if (cell, corner) not in found:
                raise StudyError(f"{models}: no model file of {cell} at {corner}")
    return tables


def bisection_tables(path=BISECTION):
    """The tables that the bisection search wrote, with the pins of the cell that they belong to, and the
    commit that they were taken from."""
    data = read_json(path)
    match = re.search(r"of (\S+) in the model files of commit (\w+)", data.get("note", ""))
    if not match:
        raise StudyError(f"{path}: the note names no cell and commit")
    cell, commit = match.groups()
    try:
        specs = constraints.load_specs(cells.load(cell))
    except (benches.BenchError, constraints.ConstraintError) as error:
        raise StudyError(f"{path}: {error}") from None
    pins = {}
    for spec in specs:
        pins.setdefault(spec.timing_type, set()).add(spec.pin)
    tables = []
    fulls = {}
    try:
        for number, entry in enumerate(data["tables"]):
            where = f"{path}: table {number}"
            if len(pins.get(entry["timing_type"], ())) != 1:
                raise StudyError(f"{where}: {cell} has no single pin for {entry['timing_type']}")
            tables.append(table_entry(cell, entry["corner"], entry["timing_type"], *pins[entry["timing_type"]],
                                      entry["table"], entry["state"], entry["index_1"], entry.get("index_2"),
                                      entry["values_ns"], fulls, where))
    except KeyError as error:
        raise StudyError(f"{path}: no {error.args[0]}") from None
    if not tables:
        raise StudyError(f"{path}: no constraint table")
    return tables, commit


# start classes

def key(table):
    return table["timing_type"], table["pin"], table["table"]


def points(table):
    """(i, j), (related ramp, constrained ramp) in ns and the offset in ns of each point of a table."""
    out = []
    if table["index_2"] is None:
        for i, value in enumerate(table["values"]):
            ramp = table["index_1"][i] * table["full"]
            out.append(((i, 0), (ramp, ramp), value))
        return out
    for i, row in enumerate(table["values"]):
        for j, value in enumerate(row):
            out.append(((i, j), (table["index_1"][i] * table["full"], table["index_2"][j] * table["full"]), value))
    return out


def lines(table):
    """The three-point lines of a table along each index, as lists of (ramp along the line, offset)."""
    grid = {point: (ramps, value) for point, ramps, value in points(table)}
    rows = len(table["index_1"])
    columns = 1 if table["index_2"] is None else len(table["index_2"])
    out = []
    for i in range(rows):
        if columns > 2:
            out.append([(grid[(i, j)][0][1], grid[(i, j)][1]) for j in range(columns)])
    for j in range(columns):
        if rows > 2:
            out.append([(grid[(i, j)][0][0], grid[(i, j)][1]) for i in range(rows)])
    return out


def fit_class(tables):
    """The plane (a, k_related, k_constrained) and the curvature of one class of tables."""
    design, offsets = [], []
    for table in tables:
        for _, (related, constrained), value in points(table):
            pulse = table["index_2"] is None
            design.append([1.0, related, 0.0 if pulse else constrained])
            offsets.append(value)
    design = np.array(design)
    if not np.any(design[:, 2]):
        design = design[:, :2]
    plane, *_ = np.linalg.lstsq(design, np.array(offsets), rcond=None)
    plane = list(plane) + [0.0] * (3 - len(plane))
    product = square = 0.0
    for table in tables:
        for line in lines(table):
            for (r0, v0), (r1, v1), (r2, v2) in zip(line, line[1:], line[2:]):
                first = (v1 - v0) / (r1 - r0)
                second = (v2 - v1) / (r2 - r1)
                product += first * second
                square += first * first
    curvature = product / square if square else 1.0
    return [float(value) for value in plane], float(curvature)


def fit_classes(tables):
    classes = {}
    for table in tables:
        classes.setdefault(key(table), []).append(table)
    return {name: fit_class(members) for name, members in sorted(classes.items())}


def start_classes(fits):
    """The fitted classes as the search reads them back from the start file, at its six digits."""
    return {name: constraints.StartClass(tuple(float(f"{value:.6g}") for value in plane), float(f"{curvature:.6g}"))
            for name, (plane, curvature) in fits.items()}


def start_file(classes, source):
    lines_out = ["# Generated by tools/prediction_study.py; do not edit. Start classes of the constraint search:",
                 "# the least-squares plane of the offsets (ns) in the related and constrained full ramps (ns), and",
                 "# the share of a line's last slope that its next step repeats.",
                 f"# Fitted on {source}.", ""]
    for (timing_type, pin, table), (plane, curvature) in classes.items():
        lines_out += ["[[class]]", f'timing_type = "{timing_type}"', f'pin = "{pin}"', f'table = "{table}"',
                      f"plane = [{', '.join(f'{value:.6g}' for value in plane)}]", f"curvature = {curvature:.6g}", ""]
    return "\n".join(lines_out)


# tables of other decks

def interpolate(index_1, index_2, values, x, y=None):
    """values at (x, y), bilinear inside the grid and linear beyond it from the outer interval. A table with
    no index_2 is a list along index_1."""
    def interval(index, at):
        k = min(max(bisect.bisect_right(index, at) - 1, 0), len(index) - 2)
        return k, (at - index[k]) / (index[k + 1] - index[k])

    i, t = interval(index_1, x)
    if index_2 is None:
        return (1 - t) * values[i] + t * values[i + 1]
    j, u = interval(index_2, y)
    return ((1 - t) * ((1 - u) * values[i][j] + u * values[i][j + 1])
            + t * ((1 - u) * values[i + 1][j] + u * values[i + 1][j + 1]))


def projected(other, table):
    """The other table's offsets (ns) at this table's points, both taken in full ramps."""
    index_1 = [value * other["full"] for value in other["index_1"]]
    index_2 = None if other["index_2"] is None else [value * other["full"] for value in other["index_2"]]
    return {point: interpolate(index_1, index_2, other["values"], *ramps[:1 if index_2 is None else 2])
            for point, ramps, _ in points(table)}


def shifted(done, point, recorded, other):
    """The other table's value at `point` moved onto the finished points `done`: by the last one's difference
    when it is alone, else by the least-squares line recorded = offset + scale * other."""
    if not done:
        return other[point]
    # equal other values leave the scale undetermined
    if len(done) == 1 or len({other[finished] for finished in done}) == 1:
        last = done[-1]
        return other[point] + recorded[last] - other[last]
    design = np.array([[1.0, other[finished]] for finished in done])
    (offset, scale), *_ = np.linalg.lstsq(design, np.array([recorded[finished] for finished in done]), rcond=None)
    return float(offset + scale * other[point])


# scoring

def study(tables, classes, held_out):
    """Every point of `tables` with its kind, recorded offset (ns) and each candidate's prediction and error, or
    None where the candidate has nothing to go on. classes are the start classes of all model files, held_out
    those fitted without each corner. The tables of other decks are looked up among `tables`."""
    found = {(table["cell"], table["corner"], *key(table), table["state"]): table for table in tables}
    out = []
    for table in tables:
        cell, corner, state = table["cell"], table["corner"], table["state"]
        timing_type, pin, name = key(table)
        pulse = table["index_2"] is None
        others = {"other corner": found.get((cell, reference_corner(corner), timing_type, pin, name, state)),
                  "other data edge": found.get((cell, corner, timing_type, pin, OTHER_EDGE.get(name), state))}
        projections = {candidate: projected(other, table) for candidate, other in others.items() if other}
        starts = {"class": classes.get(key(table)), "class, other corners": held_out.get(corner, {}).get(key(table))}

        grid = points(table)
        ramps = {point: ramp for point, ramp, _ in grid}
        recorded = {point: value for point, _, value in grid}
        order = constraints.walk(len(table["index_1"]), 1 if pulse else len(table["index_2"]))
        for number, point in enumerate(order):
            done = order[:number]
            values = {constraints.point_name(*finished): constraints.ticks(recorded[finished]) for finished in done}
            walk = constraints.predict(order, number, ramps, None, pulse)
            predictions = {"walk": constraints.predicted(walk, values)}
            for candidate, start in starts.items():
                predictions[candidate] = None if start is None else constraints.predicted(
                    constraints.predict(order, number, ramps, start, pulse), values)
            for candidate in ("other corner", "other data edge"):
                predictions[candidate] = None if candidate not in projections else constraints.ticks(
                    shifted(done, point, recorded, projections[candidate]))
            out.append({"cell": cell, "corner": corner, "timing_type": timing_type, "pin": pin, "table": name,
                        "state": state, "point": constraints.point_name(*point), "kind": walk.kind,
                        "recorded_ns": recorded[point],
                        "candidates": {candidate: error_entry(predictions[candidate], recorded[point])
                                       for candidate in CANDIDATES}})
    return out


def error_entry(prediction, recorded_ns):
    if prediction is None:
        return None
    predicted_ns = prediction * constraints.TICK_NS
    return {"predicted_ns": round(predicted_ns, 4), "error_ps": round((predicted_ns - recorded_ns) * 1e3, 3)}


def held_out_classes(tables):
    return {corner: start_classes(fit_classes([table for table in tables if table["corner"] != corner]))
            for corner in sorted({table["corner"] for table in tables})}


def summary(rows):
    """(candidate, kind) to count, median, mean and largest of the absolute errors (ps); kind "all" is every
    point."""
    out = {}
    for candidate in CANDIDATES:
        for kind in KINDS + ("all",):
            errors = [abs(row["candidates"][candidate]["error_ps"]) for row in rows
                      if row["candidates"][candidate] is not None and kind in (row["kind"], "all")]
            if errors:
                out[(candidate, kind)] = (len(errors), statistics.median(errors), statistics.fmean(errors),
                                          max(errors))
    return out


# output

def models_source(models=MODELS):
    """The model files as a commit, where git shows them unchanged from HEAD."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", str(models))
    if head.returncode or changed.returncode or changed.stdout.strip():
        return f"the model files in {Path(models).relative_to(ROOT)}"
    return f"the model files of commit {head.stdout.strip()}"


def summary_table(rows):
    text = ["| candidate | kind | points | median (ps) | mean (ps) | largest (ps) |",
            "| --- | --- | --- | --- | --- | --- |"]
    for (candidate, kind), (count, median, mean, largest) in summary(rows).items():
        text.append(f"| {candidate} | {kind} | {count} | {median:.1f} | {mean:.1f} | {largest:.1f} |")
    return text


def lower_medians(stats, candidate, than):
    """The kinds of point where `candidate` has the lower median error, as text."""
    found = [f"{kind} points ({stats[(candidate, kind)][1]:.1f} ps against {stats[(than, kind)][1]:.1f} ps)"
             for kind in KINDS
             if (candidate, kind) in stats and (than, kind) in stats
             and stats[(candidate, kind)][1] < stats[(than, kind)][1]]
    if not found:
        return "no kind of point"
    return found[0] if len(found) == 1 else f"{', '.join(found[:-1])} and {found[-1]}"


def largest_at(rows, candidate):
    row = max((row for row in rows if row["candidates"][candidate] is not None),
              key=lambda row: abs(row["candidates"][candidate]["error_ps"]))
    return (f"{row['cell'].split('__')[-1]} {row['timing_type']} {row['pin']} {row['table']} state {row['state']} "
            f"at {row['corner']}, point {row['point']} ({row['kind']})")


def report(model_rows, bisection_rows, models, bisection_commit, counts):
    header = (f"Generated by tools/prediction_study.py from {models} ({counts['model tables']} constraint tables) "
              f"and the bisection tables of commit {bisection_commit} ({counts['bisection tables']} tables in "
              f"{BISECTION.relative_to(ROOT)}).")
    model = summary(model_rows)
    old = summary(bisection_rows)

    def overall(stats, candidate):
        return f"{stats[(candidate, 'all')][1]:.1f} ps median and {stats[(candidate, 'all')][3]:.1f} ps largest"

    text = [header, "", "# Start predictions of the constraint search", "",
            "The constraint search takes the points of a table in a walk that snakes through its rows, so that "
            "each point follows a neighbour. The first probe of every point is placed at an offset predicted by "
            "`constraints.predict` from the values of the points already finished. The prediction is of one of "
            "four kinds, taken in this order:", "",
            "| kind | taken when | points of a 3x3 table | of a pulse width |",
            "| --- | --- | --- | --- |",
            "| first | the point is the first of the walk | 1 | 1 |",
            "| pair | a parallel pair of finished points lies beside the step, and the point is predicted as "
            "previous + beside - behind | 4 | 0 |",
            "| line | a finished point lies behind the previous one on its line | 2 | 1 |",
            "| axis | any other point | 2 | 1 |", "",
            "## Candidates", "",
            "Each candidate predicts every recorded point from the recorded values of the points before it in "
            "the walk. Its error is the prediction, rounded to 0.1 ps as the deck rounds it, minus the recorded "
            "value. The first three candidates need nothing outside the deck of the table itself. The last two "
            "need a table of another deck, built before this one. Ramps are full ramps in ns, the index slew "
            "over the difference of the upper and lower slew thresholds.", "",
            "| candidate | rule |", "| --- | --- |",
            "| walk | the search's rule before the start classes: the first point at 0 (a pulse width at 1.01 ns), "
            "a line at 2 * previous - behind, an axis point at the previous value |",
            "| class | the search's rule: the first point on the class plane a + k_related * r_related + "
            "k_constrained * r_constrained, a line repeating the class curvature times its last slope, an axis "
            "point adding the plane's slope along the step. The classes are fitted on every table of the model "
            "files and rounded to six digits, as `decks/constraint_start.toml` holds them |",
            "| class, other corners | the same rule with classes fitted on the model files without the point's own "
            "corner |",
            "| other corner | the same table and data state at ss_n40C_1v60 (at ss_125C_1v60 for ss_n40C_1v60 "
            "itself), interpolated bilinearly in the full ramps and fitted to the finished points |",
            "| other data edge | the rise_constraint table for a fall_constraint one and the reverse, same corner "
            "and state, fitted the same way |", "",
            "A table of another deck is fitted to the finished points as offset + scale * other by least squares. "
            "With one point finished only its difference is carried over, and the first point takes the other "
            "table's value as it is. Recovery, removal and the RESET_B pulse width are searched on one data "
            "edge only, so they have no other data edge and that candidate counts fewer points.", "",
            "## Model files", "",
            f"Both cells at the three corners, every data state: {counts['model tables']} tables, "
            f"{len(model_rows)} points. Errors are absolute.", ""]
    text += summary_table(model_rows)
    text += ["", "## Bisection tables", "",
             f"The {bisection_rows[0]['cell'].split('__')[-1]} tables of commit {bisection_commit}, which a "
             f"bisection search wrote: "
             f"{counts['bisection tables']} tables, {len(bisection_rows)} points. The other corner and the other "
             "data edge are taken from these tables too. None of them entered a class fit.", ""]
    text += summary_table(bisection_rows)
    text += ["", "## Findings", "",
             f'The best candidate that a single deck can use is "class", with {overall(model, "class")} over the '
             f'model files, against {overall(model, "walk")} for "walk". On the bisection tables "class" gives '
             f'{overall(old, "class")}, and "walk" {overall(old, "walk")}. The largest error of "class" is on '
             f'{largest_at(model_rows, "class")}.', "",
             f'Note that "class" is fitted on the same tables it is scored on, which is why "class, other corners" '
             f'is given too. With the point\'s own corner left out of the fit, as for a corner not yet built, it '
             f'gives {overall(model, "class, other corners")}.', "",
             f'The cross-deck candidates give {overall(model, "other corner")} ("other corner") and '
             f'{overall(model, "other data edge")} ("other data edge"). The median of "other corner" lies '
             f'below that of "class" on {lower_medians(model, "other corner", "class")}, and that of "other data '
             f'edge" on {lower_medians(model, "other data edge", "class")}. Against "class, other corners", the fair '
             f'comparison for a corner not yet built, "other corner" is lower on '
             f'{lower_medians(model, "other corner", "class, other corners")}. Either candidate would make a deck wait '
             "for the table of another deck.", "",
             "No simulation was run for this study. It scores first probes only and does not replay the search, "
             "so the probes that each candidate would save are not measured here. The per-point errors are in "
             "`reports/prediction_study.json`."]
    return "\n".join(text) + "\n"


def points_json(model_rows, bisection_rows, models, bisection_commit):
    note = (f"Generated by tools/prediction_study.py from {models} and the bisection tables of commit "
            f"{bisection_commit}. Prediction minus recorded value of the first probe of every point; "
            f"a candidate is null where it has no table to go on.")
    rows = [{"tables": "model files", **row} for row in model_rows] + \
        [{"tables": "bisection", **row} for row in bisection_rows]
    return ("{" + f'"generated_by": {json.dumps(note)},\n "candidates": {json.dumps(list(CANDIDATES))},\n'
            ' "points": [\n' + ",\n".join("  " + json.dumps(row) for row in rows) + "\n ]}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--write", type=Path, help="start file to write")
    parser.add_argument("--source", default="the constraint tables of the committed model files",
                        help="what the fit was made on, for the start file's header")
    parser.add_argument("--report", type=Path, help="Markdown report to write")
    parser.add_argument("--json", type=Path, help="per-point errors to write")
    args = parser.parse_args(argv)
    try:
        tables = recorded_tables()
        fits = fit_classes(tables)
        if args.write:
            args.write.write_text(start_file(fits, args.source))
            constraints.load_start(args.write)
        if args.report or args.json:
            old, commit = bisection_tables()
            classes = start_classes(fits)
            held_out = held_out_classes(tables)
            model_rows = study(tables, classes, held_out)
            bisection_rows = study(old, classes, held_out)
            models = models_source()
            if args.report:
                counts = {"model tables": len(tables), "bisection tables": len(old)}
                args.report.write_text(report(model_rows, bisection_rows, models, commit, counts))
            if args.json:
                args.json.write_text(points_json(model_rows, bisection_rows, models, commit))
    except (StudyError, constraints.ConstraintError) as error:
        raise SystemExit(f"prediction_study: {error}") from None


if __name__ == "__main__":
    main()
