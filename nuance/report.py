import bisect
import json
import math
from pathlib import Path

from . import checks, effort
from .liberty import CONSTRAINT_TABLES

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGES = ("rise", "fall")
# lower edges of the error bins after the first, in percent of the measured value
HISTOGRAM_EDGES = (0.5, 1.0, 2.0, 3.0, 5.0)
HISTOGRAM_WIDTH = 40


class ReportError(RuntimeError):
    pass


def _name(keys):
    return ".".join(str(key) for key in keys)


def field(data, source, *keys):
    """The value under keys in data. source names the file (and arc) in the error."""
    value = data
    for key in keys:
        try:
            value = value[key]
        except (KeyError, IndexError, TypeError):
            raise ReportError(f"{source}: no {_name(keys)}") from None
    if value is None:
        raise ReportError(f"{source}: {_name(keys)} is empty")
    return value


def number(data, source, *keys):
    value = field(data, source, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{source}: {_name(keys)} is not a finite number")
    return float(value)


def numbers(data, source, *keys):
    values = field(data, source, *keys)
    if not isinstance(values, list):
        raise ReportError(f"{source}: {_name(keys)} is not a list")
    return [number(data, source, *keys, index) for index in range(len(values))]


def arc_source(path, arc):
    return f"{path}: {field(arc, path, 'related_pin')} to {field(arc, path, 'pin')}"


def arcs(path, model):
    """(arc, kept) for the arcs written to the library and then those left out."""
    kept = field(model, path, "arcs")
    left_out = field(model, path, "left_out")
    return [(arc, True) for arc in kept] + [(arc, False) for arc in left_out]


def load_models(models, cell):
    files = sorted(Path(models).glob(f"*/*/{cell}.json"))
    if not files:
        raise ReportError(f"{models}: no model files of {cell}")
    entries = []
    for path in files:
        try:
            entries.append((path, checks.load_model(path)))
        except checks.CheckError as error:
            raise ReportError(str(error)) from None
    return entries


def _signoff(build):
    path = Path(build) / "signoff" / "extracted" / "report.json"
    if not path.is_file():
        raise ReportError(f"{path}: no sign-off report; run signoff run signoff/extracted.toml first")
    return path, json.loads(path.read_text())


def _record(build, cell):
    path = Path(build) / "records" / f"{cell}.extracted.json"
    if not path.is_file():
        return path, None
    return path, json.loads(path.read_text())


def _corner(path, model):
    return field(model, path, "corner", "name")


def _pct_ps(pct, ns):
    return f"{pct:+.2f}% ({ns * 1000:+.2f} ps)"


def _values(values):
    return ", ".join(f"{value:g}" for value in values) if values else "none"


def alpha_place(alpha):
    low, high = effort.STATIC_ALPHA
    if alpha < low:
        return "below"
    if alpha > high:
        return "above"
    return "inside"


def histogram(errors):
    """Counts of |error| per bin; each bin holds its lower edge."""
    counts = [0] * (len(HISTOGRAM_EDGES) + 1)
    for error in errors:
        counts[bisect.bisect_right(HISTOGRAM_EDGES, abs(error))] += 1
    return counts


def histogram_labels():
    edges = HISTOGRAM_EDGES
    return ([f"below {edges[0]:g}%"] + [f"{low:g} to {high:g}%" for low, high in zip(edges, edges[1:])]
            + [f"{edges[-1]:g}% and above"])


def interpolation_errors(path, model):
    """Percent error of the Liberty value against ngspice at every point between index points."""
    errors = []
    for arc, _ in arcs(path, model):
        source = arc_source(path, arc)
        points = field(arc, source, "heldout", "points")
        if not points:
            raise ReportError(f"{source}: heldout.points is empty")
        for index in range(len(points)):
            for name in TABLE_NAMES:
                liberty = number(arc, source, "heldout", "points", index, "liberty", name)
                measured = number(arc, source, "heldout", "points", index, "measured", name)
                if measured <= 0:
                    raise ReportError(f"{source}: heldout.points.{index}.measured.{name} is not positive")
                errors.append(effort.error_pct(liberty, measured))
    return errors


def _runs(entries, record_path, record):
    lines = ["", "These figures come from the following runs.", ""]
    for path, model in entries:
        lines.append(f"- {_corner(path, model)} from `{field(model, path, 'generated_by')}`")
    if record is not None:
        lines.append(f"- the last characterisation of the cell, `{field(record, record_path, 'command')}` "
                     f"(recorded in `{record_path}`)")
    return lines


def _files_section(entries):
    lines = ["## Model files", "", "| view | corner | parasitics | made by |", "| --- | --- | --- | --- |"]
    for path, model in entries:
        parasitics = field(model, path, "corner", "parasitics")
        kinds = {"rc": "R and C", "c": "C only"}
        if parasitics not in kinds:
            raise ReportError(f"{path}: corner.parasitics is {parasitics!r}, not rc or c")
        lines.append(f"| {field(model, path, 'view')} | {_corner(path, model)} | {kinds[parasitics]} "
                     f"| `{field(model, path, 'generated_by')}` |")
    return lines


def _tau_section(entries):
    lines = ["", "## tau and inv_1", "",
             "tau is the mean slope of inv_1's delay against h in its matched-effort bench (h = 1, 2, 4, 6, 8).", "",
             "| corner | tau (ps) | C_in of A (fF) | g rise | g fall | p rise | p fall |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for path, model in entries:
        inverter = [number(model, path, "inverter", key)
                    for key in ("capacitance", "g_rise", "g_fall", "p_rise", "p_fall")]
        lines.append(f"| {_corner(path, model)} | {number(model, path, 'tau_ns') * 1000:.2f} "
                     f"| {inverter[0] * 1000:.3f} | {inverter[1]:.3f} | {inverter[2]:.3f} | {inverter[3]:.3f} "
                     f"| {inverter[4]:.3f} |")
    return lines


def _effort_section(entries):
    lines = ["", "## Effort of each arc", "",
             "g and p come from the effort bench, with the related pin driven by two inv_1 stages at effort h and "
             "the output loaded with h times the pin's own capacitance. The edge is that of the output.", "",
             "| corner | arc | C_in (fF) | g rise | p rise | g fall | p fall |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for path, model in entries:
        for arc, _ in arcs(path, model):
            source = arc_source(path, arc)
            values = [number(arc, source, "fit", "effort", edge, key) for edge in EDGES for key in ("g", "p")]
            lines.append(f"| {_corner(path, model)} | {arc['related_pin']} to {arc['pin']} "
                         f"| {number(arc, source, 'fit', 'c_in') * 1000:.3f} | {values[0]:.3f} | {values[1]:.2f} "
                         f"| {values[2]:.3f} | {values[3]:.2f} |")
    return lines


def _correction_section(entries, runs):
    low, high = effort.STATIC_ALPHA
    span = f"{low:.2f} to {high:.2f}"
    lines = ["", "## Input-transition correction", "",
             "The effort bench keeps the driver's effort equal to the load's, so its g and p describe the arc "
             "only at matched effort. The mismatch testbench sets the driver's effort h_in apart from h over "
             "16 points, and the compact model", "",
             "    d = tau * (g * h + p) * (g * h / (g_in * h_in)) ^ alpha", "",
             "is fitted to it by least squares on relative error. g_in is the logical effort of the driving inv_1 "
             "for its output edge (the driver edge), and the worst error is that of the fit over the mismatch "
             "testbench.", "",
             f"*Logical Effort: Designing Fast CMOS Circuits*, section 1.5.4, quotes alpha from {span} for static "
             "gates. The range is given for comparison and sets no limit. Above the range means a weaker "
             "dependence on the input transition than in those gates.", "",
             f"| corner | arc | edge | driver edge | alpha | g | p | g_in | worst error | against {span} |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for path, model in entries:
        for arc, _ in arcs(path, model):
            source = arc_source(path, arc)
            for edge in EDGES:
                alpha = number(arc, source, "compact", edge, "alpha")
                g, p, g_in = (number(arc, source, "compact", edge, key) for key in ("g", "p", "g_in"))
                worst = number(arc, source, "compact", edge, "bench", "worst_pct")
                driver = field(arc, source, "compact", edge, "driver_edge")
                lines.append(f"| {_corner(path, model)} | {arc['related_pin']} to {arc['pin']} | {edge} | {driver} "
                             f"| {alpha:+.3f} | {g:.3f} | {p:.2f} | {g_in:.3f} | {worst:+.2f}% "
                             f"| {alpha_place(alpha)} |")
    return lines + runs


def _grid_section(entries, runs):
    lines = ["", "## Compact model on the NLDM grid", "",
             "The compact model writes no table, because the Liberty tables come from the row models. It is set "
             "here against the cell_rise and cell_fall tables measured by ngspice, to show how far it carries. "
             "The load of each point gives h = load / C_in, and the input slew gives h_in through inv_1's own "
             "output slew against effort (slew = intercept + slope * h). A slew at or below the intercept maps to "
             "no positive effort, and its row is counted as outside.", "",
             "| corner | arc | edge | worst error | at slew (ns) | at load (pF) | points judged | points outside "
             "| intercept (ps) | slope (ps) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for path, model in entries:
        for arc, _ in arcs(path, model):
            source = arc_source(path, arc)
            for edge in EDGES:
                grid = ("compact", edge, "grid")
                pct, ns, slew, load = (number(arc, source, *grid, key)
                                       for key in ("worst_pct", "worst_ns", "slew", "load"))
                points, outside = (int(number(arc, source, *grid, key)) for key in ("points", "outside"))
                intercept = number(arc, source, *grid, "mapping", "intercept_ns")
                slope = number(arc, source, *grid, "mapping", "slope_ns")
                lines.append(f"| {_corner(path, model)} | {arc['related_pin']} to {arc['pin']} | {edge} "
                             f"| {_pct_ps(pct, ns)} | {slew:g} | {load:g} | {points} | {outside} "
                             f"| {intercept * 1000:.2f} | {slope * 1000:.2f} |")
    return lines + runs


def _residual_section(entries):
    lines = ["", "## Row-model residuals", "",
             "The worst residual of the row model d = tau * (p_s + g_s * h + c_s * sqrt(h)) over every index point "
             "of each table. The bound is 5% or 2 ps, whichever is larger.", "",
             "| corner | arc | table | worst error | at slew (ns) | at load (pF) | kept |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for path, model in entries:
        for arc, kept in arcs(path, model):
            source = arc_source(path, arc)
            for name in TABLE_NAMES:
                worst = {key: number(arc, source, "fit", "tables", name, "worst", key)
                         for key in ("error_pct", "error_ns", "slew", "load")}
                lines.append(f"| {_corner(path, model)} | {arc['related_pin']} to {arc['pin']} | {name} "
                             f"| {_pct_ps(worst['error_pct'], worst['error_ns'])} "
                             f"| {worst['slew']:g} | {worst['load']:g} "
                             f"| {'yes' if kept else 'left out'} |")
    return lines


def _bound(measured):
    if effort.BOUND_PCT / 100.0 * abs(measured) >= effort.BOUND_NS:
        return f"{effort.BOUND_PCT:g}% ({effort.allowed(measured) * 1000:.2f} ps)"
    return f"{effort.BOUND_NS * 1000:g} ps"


def _histogram_block(corner, errors):
    counts = histogram(errors)
    labels = histogram_labels()
    width = max(len(label) for label in labels)
    largest = max(counts)
    lines = ["```", f"{corner}, {len(errors)} errors"]
    for label, count in zip(labels, counts):
        bar = "#" * (max(1, round(count * HISTOGRAM_WIDTH / largest)) if count else 0)
        lines.append(f"{label:<{width}}  {bar:<{HISTOGRAM_WIDTH}}  {count:>3}")
    return lines + ["```"]


def _interpolation_section(entries, runs):
    lines = ["", "## Interpolation between index points", "",
             "Every arc is also simulated at points between its index points, most of them at the geometric "
             "midpoint of one interval of one axis and at an index value of the other. There the bilinear value "
             "of the written table is compared with ngspice. The point label names the interval and the index of "
             f"the other axis. The bound is {effort.BOUND_PCT:g}% of the measured value or "
             f"{effort.BOUND_NS * 1000:g} ps, whichever is larger. An arc that misses it gains index points in "
             "refinement rounds, and is left out of the library when it still misses.", "",
             "| corner | arc | table | worst error | point | at slew (ns) | at load (pF) | bound | kept |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for path, model in entries:
        for arc, kept in arcs(path, model):
            source = arc_source(path, arc)
            for name in TABLE_NAMES:
                worst = {key: number(arc, source, "heldout", "worst", name, key)
                         for key in ("error_pct", "error_ns", "slew", "load", "measured")}
                label = field(arc, source, "heldout", "worst", name, "label")
                lines.append(f"| {_corner(path, model)} | {arc['related_pin']} to {arc['pin']} | {name} "
                             f"| {_pct_ps(worst['error_pct'], worst['error_ns'])} "
                             f"| {label} | {worst['slew']:g} "
                             f"| {worst['load']:g} | {_bound(worst['measured'])} "
                             f"| {'yes' if kept else 'left out'} |")
    lines += ["", "The index points added by refinement are listed per arc.", "",
              "| corner | arc | index_1 added (ns) | index_2 added (pF) | rounds | kept |",
              "| --- | --- | --- | --- | --- | --- |"]
    for path, model in entries:
        for arc, kept in arcs(path, model):
            source = arc_source(path, arc)
            slews = numbers(arc, source, "heldout", "added", "index_1")
            loads = numbers(arc, source, "heldout", "added", "index_2")
            rounds = int(number(arc, source, "heldout", "rounds"))
            lines.append(f"| {_corner(path, model)} | {arc['related_pin']} to {arc['pin']} | {_values(slews)} "
                         f"| {_values(loads)} | {rounds} | {'yes' if kept else 'left out'} |")
    lines += runs
    lines += ["", "### Error of every point", "",
              "The histograms count the error of the Liberty value against ngspice, in percent, at every point "
              "and in every table of every arc of the corner. Each bin holds its lower edge. An error of "
              f"{HISTOGRAM_EDGES[-1]:g}% or more can still be inside the bound where "
              f"{effort.BOUND_NS * 1000:g} ps is the larger.", ""]
    for path, model in entries:
        lines += _histogram_block(_corner(path, model), interpolation_errors(path, model)) + [""]
    return lines[:-1]


def _kit_section(signoff_path, signoff):
    figures = field(signoff, signoff_path, "figures")
    medians = {key: value for key, value in figures.items() if key.startswith("kit_median_error_")}
    if not medians:
        raise ReportError(f"{signoff_path}: no kit median figure")
    lines = ["", "## Kit median", "",
             "The median error of the library's delay and slew tables against the kit's own tables at the same "
             "corner, as `signoff` reports it over every cell present in the merged library. The kit ships no "
             "table at ss_125C_1v60, so that corner is not compared. The figures that end in constraints_pct "
             "compare the setup, hold and pulse width tables in the same way. `signoff` prints them without a "
             "bound, because the kit's constraint criterion is not known.", "",
             "| figure | value (%) |", "| --- | --- |"]
    for key in sorted(medians):
        lines.append(f"| {key} | {number(figures, signoff_path, key):.2f} |")
    return lines


def constraint_source(path, entry):
    return (f"{path}: constraint {field(entry, path, 'related_pin')} to {field(entry, path, 'pin')} "
            f"({field(entry, path, 'timing_type')})")


def constraint_extremes(entry, source, table):
    """(least, its point) and (greatest, its point) of one constraint table.

    A point is (related slew, constrained slew), or (related slew,) for a pulse width table. The first point
    in row order wins a tie."""
    index_1 = numbers(entry, source, "index_1")
    if field(entry, source, "timing_type") == "min_pulse_width":
        values = numbers(entry, source, table)
        if len(values) != len(index_1):
            raise ReportError(f"{source}: {table} has {len(values)} values for {len(index_1)} slews")
        points = [((slew,), value) for slew, value in zip(index_1, values)]
    else:
        index_2 = numbers(entry, source, "index_2")
        rows = field(entry, source, table)
        if not isinstance(rows, list) or len(rows) != len(index_1):
            raise ReportError(f"{source}: {table} does not have {len(index_1)} rows")
        points = []
        for row, related in enumerate(index_1):
            values = numbers(entry, source, table, row)
            if len(values) != len(index_2):
                raise ReportError(f"{source}: {table} row {row} does not have {len(index_2)} values")
            points += [((related, constrained), value) for constrained, value in zip(index_2, values)]
    least = min(points, key=lambda point: point[1])
    greatest = max(points, key=lambda point: point[1])
    return (least[1], least[0]), (greatest[1], greatest[0])


def _slews(point):
    return ", ".join(f"{slew:g}" for slew in point)


def _constraints_section(entries, record_path, record):
    lines = ["", "## Constraints", "",
             "Each constraint table is searched in a deck of its own. The least and greatest value of each table "
             "are given with the index point where they occur, as the slew of the related pin and then that of "
             "the constrained pin. A pulse width table has the related slew only. Setup and hold values can be "
             "negative.", "",
             "| corner | pin | related pin | timing type | table | least (ns) | at slews (ns) | greatest (ns) "
             "| at slews (ns) | probes | core-seconds |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    totals, empty = [], []
    for path, model in entries:
        corner = _corner(path, model)
        count, probes, seconds = 0, 0, 0.0
        for entry in model.get("constraints", []):
            source = constraint_source(path, entry)
            written = [table for table in CONSTRAINT_TABLES if entry.get(table) is not None]
            if not written:
                raise ReportError(f"{source}: no rise_constraint or fall_constraint")
            for table in written:
                (least, at_least), (greatest, at_greatest) = constraint_extremes(entry, source, table)
                table_probes = int(number(entry, source, "search", table, "probes"))
                if record is None:
                    raise ReportError(f"{record_path}: no run record, and the model files hold constraints")
                decks = field(entry, source, "search", table, "decks")
                if not isinstance(decks, list) or not decks:
                    raise ReportError(f"{source}: search.{table}.decks is not a list of decks")
                table_seconds = sum(number(record, record_path, "constraint_deck_seconds", deck) for deck in decks)
                count += 1
                probes += table_probes
                seconds += table_seconds
                lines.append(f"| {corner} | {entry['pin']} | {entry['related_pin']} | {entry['timing_type']} "
                             f"| {table} | {least:g} | {_slews(at_least)} | {greatest:g} | {_slews(at_greatest)} "
                             f"| {table_probes} | {table_seconds:.1f} |")
        if count:
            totals.append(f"| {corner} | {count} | {probes} | {seconds:.1f} |")
        else:
            empty.append(corner)
    if not totals:
        return ["", "## Constraints", "", f"No constraints are characterised at {', '.join(empty)}."]

    if record is None:
        raise ReportError(f"{record_path}: no run record, and the model files hold constraints")
    lines += ["", "The constraint tables of each corner add up as follows.", "",
              "| corner | tables | probes | core-seconds |", "| --- | --- | --- | --- |"] + totals
    if empty:
        lines += ["", f"No constraints are characterised at {', '.join(empty)}."]
    lines += ["", f"The last characterisation of this cell (`{field(record, record_path, 'command')}`, recorded in "
                  f"`{record_path}`) ran {int(number(record, record_path, 'constraint_decks'))} constraint decks "
                  f"in {number(record, record_path, 'constraint_core_seconds'):.1f} core-seconds."]
    return lines


def _point_slews(entry, source, point):
    """The slews of a table point named c{row}_{column}."""
    row, column = (int(number) for number in point[1:].split("_"))
    index_1 = numbers(entry, source, "index_1")
    if field(entry, source, "timing_type") == "min_pulse_width":
        return (index_1[row],)
    return index_1[row], numbers(entry, source, "index_2")[column]


def _differences(points, rows):
    by_row = {}
    for point in points:
        row = int(point["point"][1:].split("_")[0])
        by_row.setdefault(row, []).append(point)
    text = []
    for row in range(rows):
        ordered = sorted(by_row.get(row, []), key=lambda point: int(point["point"].split("_")[1]))
        text.append(" ".join(f"{point['difference_ps']:+.1f}" for point in ordered))
    return " / ".join(text)


def _search_section(path, comparison, entries):
    """The side-by-side run of the bisection and the secant search, and the values the step limit moved."""
    if comparison is None:
        return []
    old = field(comparison, path, "old")
    tables = field(comparison, path, "tables")
    lines = ["", "## Constraint search, side by side", "",
             f"The bisection of commit {old} and the present search ran every constraint deck of this cell in one "
             f"run (`{field(comparison, path, 'generated_by')}`, {field(comparison, path, 'ngspice')}, recorded in "
             f"`{path}`), the decks of the two searches alternating on {int(number(comparison, path, 'jobs'))} "
             f"workers and both with the step limit of {old}. A transient count holds the reference probes, "
             f"which the bisection ran at every point and the present search once a line. The differences are "
             f"the present value minus the bisection's, in ps, row by row (related slew) with the constrained "
             f"slews in index order.", "",
             "| corner | timing type | table | state | transients a point, bisection (mean, largest) "
             "| transients a point, present (mean, largest) | core-seconds, bisection | core-seconds, present "
             "| differences (ps) | inside the old bracket |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    totals = {"old": [0, 0, 0.0], "new": [0, 0, 0.0]}
    outside = []
    for table in tables:
        points = field(table, path, "points")
        rows = 1 + max(int(point["point"][1:].split("_")[0]) for point in points)
        inside = sum(1 for point in points if point["inside"])
        outside += [f"{table['deck']} {point['point']}" for point in points if not point["inside"]]
        cells = []
        for search in ("old", "new"):
            figures = field(table, path, search)
            totals[search][0] += int(number(figures, path, "transients"))
            totals[search][1] += len(points)
            totals[search][2] += number(figures, path, "core_seconds")
            cells.append(f"{number(figures, path, 'mean_transients'):.1f}, "
                         f"{int(number(figures, path, 'largest_transients'))}")
        lines.append(f"| {table['corner']} | {table['timing_type']} | {table['table']} | {table['state']} "
                     f"| {cells[0]} | {cells[1]} | {table['old']['core_seconds']:.1f} "
                     f"| {table['new']['core_seconds']:.1f} | {_differences(points, rows)} "
                     f"| {inside} of {len(points)} |")
    old_total, new_total = totals["old"], totals["new"]
    lines += ["", f"Over all {len(tables)} decks the bisection ran {old_total[0]} transients "
                  f"({old_total[0] / old_total[1]:.2f} a point) in {old_total[2]:.1f} core-seconds, and the present "
                  f"search {new_total[0]} ({new_total[0] / new_total[1]:.2f} a point) in {new_total[2]:.1f}. "
              + (f"Every present value lies inside the bisection's final bracket widened by 1 ps on each side."
                 if not outside else
                 f"{len(outside)} present values lie outside the bisection's final bracket widened by 1 ps: "
                 f"{', '.join(outside)}.")]

    # values that the present step limit moved
    models = {(_corner(model_path, model), entry["timing_type"]): (model_path, entry)
              for model_path, model in entries for entry in model.get("constraints", [])}
    moved = []
    for table in tables:
        key = (table["corner"], table["timing_type"])
        if key not in models:
            raise ReportError(f"{path}: no model file holds {table['timing_type']} at {table['corner']}")
        model_path, entry = models[key]
        source = constraint_source(model_path, entry)
        states = field(entry, source, "search", table["table"], "states")
        if not isinstance(states, list) or len(states) <= table["state"]:
            raise ReportError(f"{source}: no state {table['state']} of {table['table']}")
        values = field(states[table["state"]], source, "values")
        for point in table["points"]:
            row, column = (int(number) for number in point["point"][1:].split("_"))
            written = values[row] if entry["timing_type"] == "min_pulse_width" else values[row][column]
            change = round((written - point["new_ns"]) * 1e3, 1)
            if change:
                moved.append(f"| {table['corner']} | {table['timing_type']} | {table['table']} | {table['state']} "
                             f"| {_slews(_point_slews(entry, source, point['point']))} | {point['new_ns']:g} "
                             f"| {written:g} | {change:+.1f} |")
    lines += ["", "### Values moved by the step limit", "",
              f"The model files were written with the present step limit, which also follows the output edge. "
              f"Against the present search with the step limit of {old} above, {len(moved)} of "
              f"{sum(len(table['points']) for table in tables)} searched values moved."]
    if moved:
        lines += ["", "| corner | timing type | table | state | at slews (ns) | with the old limit (ns) "
                      "| written (ns) | moved (ps) |", "| --- | --- | --- | --- | --- | --- | --- | --- |"] + moved
    return lines


def _cost_section(record_path, record):
    if record is None:
        return []
    corners = field(record, record_path, "corners")
    return ["", "## Run cost", "",
            f"The last characterisation of this cell (`{field(record, record_path, 'command')}`, recorded in "
            f"`{record_path}`) ran {int(number(record, record_path, 'decks'))} decks at {', '.join(corners)}, "
            f"{int(number(record, record_path, 'cache_hits'))} of them from the cache, in "
            f"{number(record, record_path, 'core_seconds'):g} core-seconds on "
            f"{int(number(record, record_path, 'jobs'))} workers ({field(record, record_path, 'ngspice')})."]


def _comparison(out, cell):
    """The side-by-side record of tools/search_side_by_side.py, where it covers this cell."""
    path = Path(out) / "constraint_search.json"
    if not path.is_file():
        return path, None
    try:
        comparison = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    return path, comparison if field(comparison, path, "cell") == cell else None


def cell_report(cell, models, build, out=None):
    """out is the report folder, where a side-by-side record of the constraint search may lie."""
    entries = load_models(models, cell)
    comparison_path, comparison = _comparison(out, cell) if out is not None else (None, None)
    signoff_path, signoff = _signoff(build)
    record_path, record = _record(build, cell)
    runs = _runs(entries, record_path, record)
    lines = [f"# {cell.split('__')[-1]}", "",
             f"Written by `python -m nuance report` from the model files below and from the sign-off report "
             f"`{signoff_path}` (signoff {field(signoff, signoff_path, 'version')}, configuration "
             f"{field(signoff, signoff_path, 'name')}, verdict {field(signoff, signoff_path, 'verdict')}).", ""]
    lines += _files_section(entries)
    lines += _tau_section(entries)
    lines += _effort_section(entries)
    lines += _correction_section(entries, runs)
    lines += _grid_section(entries, runs)
    lines += _residual_section(entries)
    lines += _interpolation_section(entries, runs)
    lines += _kit_section(signoff_path, signoff)
    lines += _constraints_section(entries, record_path, record)
    lines += _search_section(comparison_path, comparison, entries)
    lines += _cost_section(record_path, record)
    return "\n".join(lines) + "\n"


def write(models, build, out, cells=("sky130_fd_sc_hd__dfxtp_1",)):
    Path(out).mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in cells:
        path = Path(out) / f"{cell.split('__')[-1]}.md"
        path.write_text(cell_report(cell, models, build, out))
        print(f"wrote {path}")
        paths.append(path)
    return paths
