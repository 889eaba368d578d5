import bisect
import json
import math
from pathlib import Path

from . import cells, checks, effort, names
from .tables import TableError, arc_tables, slower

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


def held_tables(source, arc):
    """The delay tables of an arc, refusing a half pair."""
    try:
        return arc_tables(arc, source)
    except TableError as error:
        raise ReportError(str(error)) from None


def arc_edges(source, arc):
    """The output edges whose tables an arc holds; a clear or preset arc has one."""
    held = held_tables(source, arc)
    return [edge for edge, pair in names.PAIRS.items() if pair[0] in held]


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


def _constraint_record(build, cell, entries):
    """The run record of the constraint tables: that of the cell's whole characterisation, or that of a rebuild
    of the constraints alone where a model file names one (python -m nuance characterise ... --arc constraints)."""
    rebuilt = any(" --arc constraints" in command for path, model in entries
                  for command in model.get("rebuilt_by", []))
    if not rebuilt:
        return _record(build, cell)
    path = Path(build) / "records" / f"{cell}.extracted.arcs.json"
    if not path.is_file():
        raise ReportError(f"{path}: no run record of the rebuild of the constraints that the model files name")
    record = json.loads(path.read_text())
    if record.get("arcs") != ["constraints"]:
        raise ReportError(f"{path}: the last rebuild recorded there is of {record.get('arcs')}, not of the "
                          f"constraints alone that the model files name")
    return path, record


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
            for name in held_tables(source, arc):
                liberty = number(arc, source, "heldout", "points", index, "liberty", name)
                measured = number(arc, source, "heldout", "points", index, "measured", name)
                if measured <= 0:
                    raise ReportError(f"{source}: heldout.points.{index}.measured.{name} is not positive")
                errors.append(effort.error_pct(liberty, measured))
    return errors


def _side(comparison_path, comparison, entries, cell):
    """The side-by-side record as (path, record) where it covers this cell's constraint tables, else None."""
    if comparison is None or not any(entry.get("constraints") for _, entry in entries):
        return None
    cells = field(comparison, comparison_path, "cells")
    if not isinstance(cells, list) or cell not in cells:
        return None
    return comparison_path, comparison


def _sources_section(entries, signoff_path, signoff, record_path, record, constraint_path, constraint_record,
                     side):
    """Every model file and run record that the report reads, each listed once for the sections below."""
    lines = ["## Sources", "",
             "The figures of each corner come from its model file, written by the command beside it.", "",
             "| view | corner | parasitics | made by |", "| --- | --- | --- | --- |"]
    for path, model in entries:
        parasitics = field(model, path, "corner", "parasitics")
        kinds = {"rc": "R and C", "c": "C only"}
        if parasitics not in kinds:
            raise ReportError(f"{path}: corner.parasitics is {parasitics!r}, not rc or c")
        lines.append(f"| {field(model, path, 'view')} | {_corner(path, model)} | {kinds[parasitics]} "
                     f"| `{field(model, path, 'generated_by')}` |")

    lines += _provenance_table(entries)

    # records read by the later sections
    constraints = any(model.get("constraints") for _, model in entries)
    separate = constraint_record is not None and constraint_path != record_path
    lines += ["", "Other figures come from these records:", "",
              f"- the sign-off report `{signoff_path}` (signoff {field(signoff, signoff_path, 'version')}, "
              f"configuration {field(signoff, signoff_path, 'name')}, verdict "
              f"{field(signoff, signoff_path, 'verdict')}), for the kit medians"]
    if record is not None:
        uses = "the run cost" + (" and the cost of the constraint decks" if constraints and not separate else "")
        lines.append(f"- the run record `{record_path}` of the last characterisation of the cell, "
                     f"`{field(record, record_path, 'command')}` ({field(record, record_path, 'ngspice')}), "
                     f"for {uses}")
    if constraints and separate:
        lines.append(f"- the run record `{constraint_path}` of the last rebuild of the constraint tables alone, "
                     f"`{field(constraint_record, constraint_path, 'command')}`, for the cost of the constraint decks")
    if side is not None:
        path, comparison = side
        lines.append(f"- the side-by-side record `{path}` of `{field(comparison, path, 'generated_by')}` "
                     f"({field(comparison, path, 'ngspice')}), for the comparison of the two constraint searches")
    return lines + _one_edge_note(entries)


def _provenance_table(entries):
    """The simulator, PDK and netlists of each model file; digests are cut to their first 12 characters."""
    lines = ["", "Each model file records what its numbers were made from.", "",
             "| corner | ngspice | open_pdks | model library SHA-256 | cell netlist SHA-256 | inv_1 netlist SHA-256 |",
             "| --- | --- | --- | --- | --- | --- |"]
    rebuilt = []
    for path, model in entries:
        cell = field(model, path, "cell")
        digests = field(model, path, "provenance", "netlist_sha256")
        if not isinstance(digests, dict) or cell not in digests or len(digests) != 2:
            raise ReportError(f"{path}: provenance.netlist_sha256 must give the digests of {cell} and inv_1")
        inverter = next(name for name in digests if name != cell)
        lines.append(f"| {_corner(path, model)} | {field(model, path, 'provenance', 'ngspice')} "
                     f"| {field(model, path, 'provenance', 'pdk', 'open_pdks')} "
                     f"| {field(model, path, 'provenance', 'pdk', 'models_sha256')[:12]} "
                     f"| {digests[cell][:12]} | {digests[inverter][:12]} |")
        for arc in model.get("arcs", []) + model.get("left_out", []) + model.get("constraints", []):
            if "provenance" in arc:
                rebuilt.append(f"{arc['related_pin']} to {arc['pin']} {arc['timing_type']} at {_corner(path, model)}")
    if rebuilt:
        lines += ["", "These were built again from other inputs than the rest of their model file, and carry their "
                  "own provenance: " + ", ".join(rebuilt) + "."]
    return lines


def _one_edge_note(entries):
    single = {}
    for path, model in entries:
        for arc, _ in arcs(path, model):
            source = arc_source(path, arc)
            edges = arc_edges(source, arc)
            if len(edges) == 1:
                single.setdefault((arc["related_pin"], arc["pin"], field(arc, source, "timing_type"), edges[0]), None)
    if not single:
        return []
    text = [f"The {related} to {pin} arc ({timing_type}) moves {pin} one way only and holds the {edge} tables "
            f"alone ({' and '.join(names.PAIRS[edge])})." for related, pin, timing_type, edge in single]
    return ["", " ".join(text) + " Where a table below has a column for each output edge, the edge that an arc "
            "does not have reads none, and the rows of that edge are left out."]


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
             "the output loaded with h times the pin's own capacitance. The edge is that of the output. An input "
             "effort below the ratio of the pin's capacitance to inv_1's input is out of an inv_1 driver's reach "
             "and is not run, so a pin larger than inv_1's input starts above h = 1. The efforts run are listed "
             "for each arc.", "",
             "| corner | arc | C_in (fF) | g rise | p rise | g fall | p fall | h run |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for path, model in entries:
        for arc, _ in arcs(path, model):
            source = arc_source(path, arc)
            edges = arc_edges(source, arc)
            cells, runs = [], {}
            for edge in EDGES:
                if edge not in edges:
                    cells += ["none", "none"]
                    continue
                cells += [f"{number(arc, source, 'fit', 'effort', edge, 'g'):.3f}",
                          f"{number(arc, source, 'fit', 'effort', edge, 'p'):.2f}"]
                runs[edge] = _values(numbers(arc, source, "fit", "effort", edge, "h"))
            run = (next(iter(runs.values())) if len(set(runs.values())) == 1
                   else "; ".join(f"{edge} {values}" for edge, values in runs.items()))
            lines.append(f"| {_corner(path, model)} | {arc['related_pin']} to {arc['pin']} "
                         f"| {number(arc, source, 'fit', 'c_in') * 1000:.3f} | {' | '.join(cells)} | {run} |")
    return lines


def _correction_section(entries):
    low, high = effort.STATIC_ALPHA
    span = f"{low:.2f} to {high:.2f}"
    lines = ["", "## Input-transition correction", "",
             "The effort bench keeps the driver's effort equal to the load's, so its g and p describe the arc "
             "only at matched effort. The mismatch testbench sets the driver's effort h_in apart from h, at the "
             "points and efforts given in the table, and the compact model", "",
             "    d = tau * (g * h + p) * (g * h / (g_in * h_in)) ^ alpha", "",
             "is fitted to it by least squares on relative error. g_in is the logical effort of the driving inv_1 "
             "for its output edge (the driver edge), and the worst error is that of the fit over the mismatch "
             "testbench.", "",
             f"*Logical Effort: Designing Fast CMOS Circuits*, section 1.5.4, quotes alpha from {span} for static "
             "gates. The range is given for comparison and sets no limit. Above the range means a weaker "
             "dependence on the input transition than in those gates.", "",
             f"| corner | arc | edge | driver edge | points | h | h_in | alpha | g | p | g_in | worst error "
             f"| against {span} |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for path, model in entries:
        for arc, _ in arcs(path, model):
            source = arc_source(path, arc)
            for edge in arc_edges(source, arc):
                alpha = number(arc, source, "compact", edge, "alpha")
                g, p, g_in = (number(arc, source, "compact", edge, key) for key in ("g", "p", "g_in"))
                worst = number(arc, source, "compact", edge, "bench", "worst_pct")
                driver = field(arc, source, "compact", edge, "driver_edge")
                h, h_in = (numbers(arc, source, "compact", edge, "bench", key) for key in ("h", "h_in"))
                if len(h) != len(h_in) or not h:
                    raise ReportError(f"{source}: compact.{edge}.bench.h and h_in differ in length")
                lines.append(f"| {_corner(path, model)} | {arc['related_pin']} to {arc['pin']} | {edge} | {driver} "
                             f"| {len(h)} | {_values(sorted(set(h)))} | {_values(sorted(set(h_in)))} "
                             f"| {alpha:+.3f} | {g:.3f} | {p:.2f} | {g_in:.3f} | {worst:+.2f}% "
                             f"| {alpha_place(alpha)} |")
    return lines


def _grid_section(entries):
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
            for edge in arc_edges(source, arc):
                grid = ("compact", edge, "grid")
                pct, ns, slew, load = (number(arc, source, *grid, key)
                                       for key in ("worst_pct", "worst_ns", "slew", "load"))
                points, outside = (int(number(arc, source, *grid, key)) for key in ("points", "outside"))
                intercept = number(arc, source, *grid, "mapping", "intercept_ns")
                slope = number(arc, source, *grid, "mapping", "slope_ns")
                lines.append(f"| {_corner(path, model)} | {arc['related_pin']} to {arc['pin']} | {edge} "
                             f"| {_pct_ps(pct, ns)} | {slew:g} | {load:g} | {points} | {outside} "
                             f"| {intercept * 1000:.2f} | {slope * 1000:.2f} |")
    return lines


def _state_tables(arc, source, name, count):
    """The states_measured tables of one table of an arc, each checked against the index."""
    rows, columns = len(numbers(arc, source, "index_1")), len(numbers(arc, source, "index_2"))
    keys = ("fit", "tables", name, "states_measured")
    measured = field(arc, source, *keys)
    if not isinstance(measured, list) or len(measured) != count:
        raise ReportError(f"{source}: {_name(keys)} does not hold {count} tables, one a side state")
    for state in range(count):
        for row in range(rows):
            if len(numbers(arc, source, *keys, state, row)) != columns:
                raise ReportError(f"{source}: {_name(keys + (state, row))} does not have {columns} values")
    return [[numbers(arc, source, *keys, state, row) for row in range(rows)] for state in range(count)]


def side_state_figures(arc, source, name, states):
    """The number of index points at which each state is the slower, and the largest difference between the
    states as (percent of the faster, ns, slew, load, slower state)."""
    index_1 = numbers(arc, source, "index_1")
    index_2 = numbers(arc, source, "index_2")
    measured = _state_tables(arc, source, name, len(states))
    counts = [0] * len(states)
    largest = None
    for row, slew in enumerate(index_1):
        written = numbers(arc, source, "fit", "tables", name, "measured", row)
        if len(written) != len(index_2):
            raise ReportError(f"{source}: fit.tables.{name}.measured row {row} does not have {len(index_2)} values")
        for column, load in enumerate(index_2):
            values = [table[row][column] for table in measured]
            try:
                value, position = slower(values, f"{source}: fit.tables.{name}.states_measured at slew {slew} ns, "
                                                 f"load {load} pF")
            except TableError as error:
                raise ReportError(str(error)) from None
            if not math.isclose(written[column], value, rel_tol=1e-9):
                raise ReportError(f"{source}: fit.tables.{name}.measured at slew {slew} ns, load {load} pF is not "
                                  f"the greater of its side states ({value:g} ns)")
            counts[position] += 1
            difference = value - min(values)
            pct = 100.0 * difference / min(values)
            if largest is None or pct > largest[0]:
                largest = (pct, difference, slew, load, position)
    return counts, largest


def _side_state_section(entries):
    rows = []
    for path, model in entries:
        for arc, _ in arcs(path, model):
            source = arc_source(path, arc)
            if "side_states" not in field(arc, source, "fit"):
                continue
            edges = arc_edges(source, arc)
            given = field(arc, source, "fit", "side_states", "states")
            if not isinstance(given, dict) or not given:
                raise ReportError(f"{source}: fit.side_states.states names no output edge")
            for edge, states in given.items():
                if edge not in edges:
                    raise ReportError(f"{source}: fit.side_states.states.{edge} is given, but the arc holds no "
                                      f"{edge} tables")
                if (not isinstance(states, list) or len(states) < 2
                        or not all(isinstance(state, str) for state in states)):
                    raise ReportError(f"{source}: fit.side_states.states.{edge} is not a list of two or more states")
                for name in names.PAIRS[edge]:
                    counts, (pct, ns, slew, load, position) = side_state_figures(arc, source, name, states)
                    slower_in = ", ".join(f"{count} ({state})" for count, state in zip(counts, states))
                    rows.append(f"| {_corner(path, model)} | {arc['related_pin']} to {arc['pin']} | {name} "
                                f"| {slower_in} | {_pct_ps(pct, ns)} | {slew:g} | {load:g} "
                                f"| {states[position]} |")
    if not rows:
        return []
    return ["", "## Side states", "",
            "An arc that moves its output the same way from more than one side state is measured in each of them, "
            "and its written table holds the greater value of the states at each index point. The table counts "
            "the index points at which each state is the slower (a tie counts for the state listed first), and "
            "gives the largest difference between the states, in percent of the faster state's value, with the "
            "point where it occurs.", "",
            "| corner | arc | table | points where slower (state) | largest difference | at slew (ns) "
            "| at load (pF) | slower there |",
            "| --- | --- | --- | --- | --- | --- | --- | --- |"] + rows


def four_term_file(path, model):
    """Whether a model file was written with the four-term row model. Older files hold p, g and c alone."""
    for arc, _ in arcs(path, model):
        fit = arc.get("fit") if isinstance(arc, dict) else None
        if not isinstance(fit, dict):
            continue
        if "h_s_candidates" in fit:
            return True
        tables = fit.get("tables")
        for table in tables.values() if isinstance(tables, dict) else ():
            rows = table.get("rows") if isinstance(table, dict) else None
            if isinstance(rows, list) and any(isinstance(row, dict) and "terms" in row for row in rows):
                return True
    return False


def row_terms(arc, source, name, four):
    """Slew, terms, worst residuals (%) and the reason for three terms of every row of one table.

    A row of an older file counts as a three-term row with no residuals recorded."""
    slews = numbers(arc, source, "index_1")
    loads = numbers(arc, source, "index_2")
    keys = ("fit", "tables", name, "rows")
    rows = field(arc, source, *keys)
    if not isinstance(rows, list) or len(rows) != len(slews):
        raise ReportError(f"{source}: {_name(keys)} does not hold {len(slews)} rows, one a slew")
    candidates = numbers(arc, source, "fit", "h_s_candidates") if four else []
    found = []
    for i, slew in enumerate(slews):
        row = field(arc, source, *keys, i)
        if not four:
            found.append({"slew": slew, "terms": 3, "three": None, "four": None, "written": None, "reason": None})
            continue
        at = keys + (i,)
        terms = field(arc, source, *at, "terms")
        if type(terms) is not int or terms not in (3, 4):
            raise ReportError(f"{source}: {_name(at + ('terms',))} is {terms!r}, not 3 or 4")
        three = number(arc, source, *at, "worst_pct_three")
        four_pct = number(arc, source, *at, "worst_pct_four") if len(loads) >= 5 else None
        if terms == 4:
            if four_pct is None:
                raise ReportError(f"{source}: {_name(at)} keeps four terms on {len(loads)} loads, fewer than five")
            number(arc, source, *at, "f")
            h_s = number(arc, source, *at, "h_s")
            if not any(math.isclose(h_s, candidate, rel_tol=1e-9) for candidate in candidates):
                raise ReportError(f"{source}: {_name(at + ('h_s',))} is {h_s:g}, not one of fit.h_s_candidates")
            found.append({"slew": slew, "terms": 4, "three": three, "four": four_pct, "written": four_pct,
                          "reason": None})
            continue

        # a three-term row with an h_s would be written with four terms
        if not isinstance(row, dict) or row.get("h_s") is not None:
            raise ReportError(f"{source}: {_name(at)} keeps three terms but gives an h_s")
        reason = field(arc, source, *at, "kept")
        if not isinstance(reason, str) or not reason.strip():
            raise ReportError(f"{source}: {_name(at + ('kept',))} is not a reason")
        found.append({"slew": slew, "terms": 3, "three": three, "four": four_pct, "written": three,
                      "reason": reason})
    return found


def _listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def _pct(value):
    return "not recorded" if value is None else f"{value:.3f}%"


def _residual_section(entries):
    lines = ["", "## Row-model residuals", "",
             "Each row of a table (one input slew) is fitted on its own against h = load / C_in, by least squares "
             "on relative error, with the row model", "",
             "    d = tau * (p + g * h + c * sqrt(h) + f / (1 + h / h_s))", "",
             f"h_s is taken from {effort.H_S_COUNT} values spaced geometrically between the arc's first and last "
             "index load, expressed in h, and the value with the smallest worst residual of the row is kept. A row "
             "keeps the three terms p, g and c when four terms fit worse or when it has fewer than five loads. A "
             "row of cell_rise or cell_fall also keeps three terms when its four-term slope is zero or negative "
             "anywhere between its first and last load.", "",
             "The worst error is that of the index point nearest its bound, which is "
             f"{effort.BOUND_PCT:g}% of the measured value or {effort.BOUND_NS * 1000:g} ps, whichever is larger. "
             "The two residual columns give the largest |relative residual| over the rows of the table, first "
             "with three terms in every row and then with the terms that each row keeps, so the difference is "
             "what the fourth term gains.", "",
             "| corner | arc | table | rows with four terms | worst residual, three terms | worst residual, as "
             "written | worst error | at slew (ns) | at load (pF) | kept |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    three_term, older, newer = [], [], False
    for path, model in entries:
        corner = _corner(path, model)
        four = four_term_file(path, model)
        if four:
            newer = True
        else:
            older.append(corner)
        for arc, kept in arcs(path, model):
            source = arc_source(path, arc)
            for name in held_tables(source, arc):
                worst = {key: number(arc, source, "fit", "tables", name, "worst", key)
                         for key in ("error_pct", "error_ns", "slew", "load")}
                rows = row_terms(arc, source, name, four)
                count = sum(1 for row in rows if row["terms"] == 4)
                three = max(row["three"] for row in rows) if four else None
                written = max(row["written"] for row in rows) if four else None
                lines.append(f"| {corner} | {arc['related_pin']} to {arc['pin']} | {name} "
                             f"| {count} of {len(rows)} | {_pct(three)} | {_pct(written)} "
                             f"| {_pct_ps(worst['error_pct'], worst['error_ns'])} "
                             f"| {worst['slew']:g} | {worst['load']:g} "
                             f"| {'yes' if kept else 'left out'} |")
                three_term += [f"| {corner} | {arc['related_pin']} to {arc['pin']} | {name} | {row['slew']:g} "
                               f"| {_pct(row['three'])} | {'none' if row['four'] is None else _pct(row['four'])} "
                               f"| {row['reason']} |" for row in rows if row["reason"] is not None]
    if three_term:
        lines += ["", "These rows keep three terms. The residual with four terms is that of the best h_s, and "
                      "reads none where the row has fewer than five loads.", "",
                  "| corner | arc | table | slew (ns) | worst residual, three terms | worst residual, four terms "
                  "| reason |", "| --- | --- | --- | --- | --- | --- | --- |"] + three_term
    elif newer:
        lines += ["", "No row of the files written with four terms keeps three terms." if older
                  else "No row keeps three terms."]
    if older:
        lines += ["", f"The model files of {_listed(older)} were written before the fourth term. Their rows hold "
                      "p, g and c alone, count as three-term rows and record no residual of their own, so the "
                      "residual columns read not recorded there."]
    return lines


def slope_worst(arc, source, name):
    """The lower load limit of a delay table's slopes and its interval of largest |difference_pct| (the first of
    equals), checked against the worst that the file gives."""
    keys = ("fit", "tables", name, "slopes")
    field(arc, source, *keys)
    start = number(arc, source, *keys, "from_pf")
    rows = field(arc, source, *keys, "rows")
    if not isinstance(rows, list) or not rows:
        raise ReportError(f"{source}: {_name(keys + ('rows',))} is not a list of rows")
    worst = None
    for i in range(len(rows)):
        slew = number(arc, source, *keys, "rows", i, "slew")
        intervals = field(arc, source, *keys, "rows", i, "intervals")
        if not isinstance(intervals, list):
            raise ReportError(f"{source}: {_name(keys + ('rows', i, 'intervals'))} is not a list")
        for j in range(len(intervals)):
            at = keys + ("rows", i, "intervals", j)
            loads = numbers(arc, source, *at, "loads")
            if len(loads) != 2 or not start <= loads[0] < loads[1]:
                raise ReportError(f"{source}: {_name(at + ('loads',))} is not an interval from {start:g} pF up")
            fitted, measured, pct = (number(arc, source, *at, key)
                                     for key in ("fitted", "measured", "difference_pct"))
            if measured <= 0:
                raise ReportError(f"{source}: {_name(at + ('measured',))} is not positive")
            if not math.isclose(pct, 100.0 * (fitted / measured - 1.0), rel_tol=1e-9, abs_tol=1e-9):
                raise ReportError(f"{source}: {_name(at + ('difference_pct',))} is not 100 * (fitted / measured - 1)")
            if worst is None or abs(pct) > abs(worst["difference_pct"]):
                worst = {"slew": slew, "loads": loads, "fitted": fitted, "measured": measured, "difference_pct": pct}
    if worst is None:
        raise ReportError(f"{source}: {_name(keys + ('rows',))} holds no interval")

    given = {key: number(arc, source, *keys, "worst", key)
             for key in ("slew", "fitted", "measured", "difference_pct")}
    given["loads"] = numbers(arc, source, *keys, "worst", "loads")
    same = all(math.isclose(given[key], worst[key], rel_tol=1e-9) for key in ("slew", "fitted", "measured"))
    same = same and math.isclose(given["difference_pct"], worst["difference_pct"], rel_tol=1e-9, abs_tol=1e-9)
    same = same and len(given["loads"]) == 2 and all(map(math.isclose, given["loads"], worst["loads"]))
    if not same:
        raise ReportError(f"{source}: {_name(keys + ('worst',))} is not the largest difference of its rows")
    return start, worst


def _slope_section(entries):
    rows, starts, older = [], set(), []
    for path, model in entries:
        corner = _corner(path, model)
        if not four_term_file(path, model):
            older.append(corner)
            continue
        for arc, kept in arcs(path, model):
            source = arc_source(path, arc)
            for name in held_tables(source, arc):
                if name not in names.DELAY:
                    continue
                start, worst = slope_worst(arc, source, name)
                starts.add(start)
                low, high = worst["loads"]
                rows.append(f"| {corner} | {arc['related_pin']} to {arc['pin']} | {name} "
                            f"| {worst['difference_pct']:+.2f}% | {worst['slew']:g} | {low:g} to {high:g} "
                            f"| {worst['fitted']:.3f} | {worst['measured']:.3f} | {'yes' if kept else 'left out'} |")
    lines = ["", "## Slope against load", ""]
    absent = [f"The model files of {_listed(older)} hold no slopes, because they were written before the "
              "fourth term."] if older else []
    if not rows:
        return lines + absent
    lines += ["The wire model reads Rgate from the slope of the written delay against load. Each row of cell_rise "
              "and cell_fall therefore records the secant slope of the written table over every index interval "
              f"whose lower load is at least {' or '.join(f'{start * 1000:g}' for start in sorted(starts))} fF, "
              "beside the secant slope that ngspice measured. The table gives the largest difference between the "
              "two, as 100 * (fitted / measured - 1), with the slew and the load interval where it occurs. Both "
              "slopes are in ps/fF. The bound on this difference comes with the wire checks, so none is applied "
              "here.", "",
              "| corner | arc | table | worst difference | at slew (ns) | between loads (pF) | fitted (ps/fF) "
              "| measured (ps/fF) | kept |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"] + rows
    if absent:
        lines += [""] + absent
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


def _interpolation_section(entries):
    lines = ["", "## Interpolation between index points", "",
             "Every arc is also simulated at points between its index points: the geometric midpoint of every "
             "interval of each axis at every index value of the other, and the centre of every cell. There the "
             "bilinear value of the written table is compared with ngspice. The point label names the interval "
             f"and the index of the other axis, or the intervals of a cell. The bound is {effort.BOUND_PCT:g}% of the measured value or "
             f"{effort.BOUND_NS * 1000:g} ps, whichever is larger. An arc that misses it gains index points in "
             "refinement rounds, and is left out of the library when it still misses.", "",
             "| corner | arc | table | worst error | point | at slew (ns) | at load (pF) | bound | kept |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for path, model in entries:
        for arc, kept in arcs(path, model):
            source = arc_source(path, arc)
            for name in held_tables(source, arc):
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
    lines += _left_out(entries)
    lines += ["", "### Error of every point", "",
              "The histograms count the error of the Liberty value against ngspice, in percent, at every point "
              "and in every table of every arc of the corner. Each bin holds its lower edge. An error of "
              f"{HISTOGRAM_EDGES[-1]:g}% or more can still be inside the bound where "
              f"{effort.BOUND_NS * 1000:g} ps is the larger.", ""]
    for path, model in entries:
        lines += _histogram_block(_corner(path, model), interpolation_errors(path, model)) + [""]
    return lines[:-1]


def _left_out(entries):
    rows = []
    for path, model in entries:
        for arc, kept in arcs(path, model):
            if not kept:
                source = arc_source(path, arc)
                rows.append(f"| {_corner(path, model)} | {arc['related_pin']} to {arc['pin']} "
                            f"| {field(arc, source, 'reason')} |")
    if not rows:
        return []
    return ["", "An arc whose row model already misses at its own index points gains no index points, because "
                "added points only help the interpolation. The arcs left out of the library give these reasons.", "",
            "| corner | arc | reason |", "| --- | --- | --- |"] + rows


def _kit_section(signoff_path, signoff, cell):
    figures = field(signoff, signoff_path, "figures")
    medians = {key: value for key, value in figures.items() if key.startswith("kit_median_error_")}
    if not medians:
        raise ReportError(f"{signoff_path}: no kit median figure")
    lines = ["", "## Kit median", "",
             "The median error of the library's delay and slew tables against the kit's own tables at the same "
             "corner, as `signoff` gives it in the sign-off report under Sources. Each median is taken over every "
             "cell of the merged library at that corner, not over this cell alone, and the cells are listed below "
             "the figures. The kit ships no table at ss_125C_1v60, so that corner is not compared. The figures "
             "that end in constraints_pct compare the setup, hold and pulse width tables in the same way. "
             "`signoff` prints them without a bound, because the kit's constraint criterion is not known.", "",
             "| figure | value (%) |", "| --- | --- |"]
    for key in sorted(medians):
        lines.append(f"| {key} | {number(figures, signoff_path, key):.2f} |")

    # the corner is what lies between the prefix and the kind of table
    corners = dict.fromkeys(key[len("kit_median_error_"):].removesuffix("_pct").rsplit("_", 1)[0]
                            for key in sorted(medians))
    lines += ["", "The merged library of that sign-off run held these cells.", "",
              "| corner | cells |", "| --- | --- |"]
    missing = []
    for corner in corners:
        cells = library_cells(signoff_path, signoff, corner)
        lines.append(f"| {corner} | {', '.join(cells)} |")
        if cell not in cells:
            missing.append(corner)
    if missing:
        lines += ["", f"{cell} was not in the merged library at {', '.join(missing)}, so the medians there do not "
                      f"cover it."]
    return lines


def library_cells(signoff_path, signoff, corner):
    """The cells of the merged library at one corner, from the liberty check's CELL/CORNER/CHECK items.

    A cell that the configuration lists but the library lacks has a failed present item."""
    items = field(signoff, signoff_path, "checks", "liberty", "items")
    if not isinstance(items, list):
        raise ReportError(f"{signoff_path}: checks.liberty.items is not a list")
    found, absent = [], set()
    for item in items:
        parts = str(item.get("name", "")).split("/") if isinstance(item, dict) else []
        if len(parts) != 3 or parts[1] != corner:
            continue
        if parts[2] == "present" and item.get("status") != "pass":
            absent.add(parts[0])
        elif parts[0] not in found:
            found.append(parts[0])
    cells = [name for name in found if name not in absent]
    if not cells:
        raise ReportError(f"{signoff_path}: checks.liberty.items name no cell of the library at {corner}")
    return cells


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


def _constraints_section(entries, record_path, record, rebuilt):
    lines = ["", "## Constraints", "",
             "The kit's index points of each constraint table are searched in a deck of its own, and its held-out and "
             "added points in later decks. The least and greatest value of each table "
             "are given with the index point where they occur, as the slew of the related pin and then that of "
             "the constrained pin. A pulse width table has the related slew only. Setup and hold values can be "
             "negative. The index gives the points of each slew, the kit's and those that refinement added; the "
             "held-out error is that of the worst held-out point, the table read bilinearly less the end of the "
             "point's last bracket further from it, against its bound of 5 % or 2 ps.", "",
             "| corner | pin | related pin | timing type | table | index | least (ns) | at slews (ns) "
             "| greatest (ns) | at slews (ns) | held-out error (ps) | bound (ps) | probes | core-seconds |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    totals, empty = [], []
    for path, model in entries:
        corner = _corner(path, model)
        count, probes, seconds = 0, 0, 0.0
        for entry in model.get("constraints", []):
            source = constraint_source(path, entry)
            written = [table for table in names.CONSTRAINT_TABLES if entry.get(table) is not None]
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
                worst = field(entry, source, "heldout", "worst", table)
                error_ps = number(worst, source, "error_ns") * 1e3
                bound_ps = number(worst, source, "bound_ns") * 1e3
                size = "x".join(str(len(entry[key])) for key in ("index_1", "index_2") if key in entry)
                if table in entry.get("left_out", {}):
                    size += ", left out"
                count += 1
                probes += table_probes
                seconds += table_seconds
                lines.append(f"| {corner} | {entry['pin']} | {entry['related_pin']} | {entry['timing_type']} "
                             f"| {table} | {size} | {least:g} | {_slews(at_least)} | {greatest:g} "
                             f"| {_slews(at_greatest)} | {error_ps:+.2f} | {bound_ps:.2f} | {table_probes} "
                             f"| {table_seconds:.1f} |")
        if count:
            totals.append(f"| {corner} | {count} | {probes} | {seconds:.1f} |")
        else:
            empty.append(corner)
    if not totals:
        return ["", "## Constraints", "", "This cell has no constraint tables in these model files."]

    if record is None:
        raise ReportError(f"{record_path}: no run record, and the model files hold constraints")
    lines += ["", "The constraint tables of each corner add up as follows.", "",
              "| corner | tables | probes | core-seconds |", "| --- | --- | --- | --- |"] + totals
    if empty:
        lines += ["", f"No constraints are characterised at {', '.join(empty)}."]
    run = "rebuild of the constraint tables alone" if rebuilt else "characterisation of the cell"
    lines += ["", f"The last {run} (Sources) ran {int(number(record, record_path, 'constraint_decks'))} "
                  f"constraint decks, which took {number(record, record_path, 'constraint_core_seconds'):.1f} "
                  f"core-seconds when each ran, from the cache or not."]
    return lines


# a present value may lie this far outside the older search's final bracket (ns)
WIDENING_NS = 0.001
# a value found to 1 ps lies this far above the passing end of a search to 0.2 ps (ps)
DENSE_BAND_PS = (-0.2, 1.0)


def inside_widened(value_ns, bracket_ns):
    """Whether a value lies inside a bracket widened by 1 ps on each side; 1e-9 ns covers float rounding."""
    low, high = bracket_ns
    return low - WIDENING_NS - 1e-9 <= value_ns <= high + WIDENING_NS + 1e-9


def _side_by_side_row(path, table):
    """The row of one deck, and its values outside the widened bracket."""
    deck = field(table, path, "deck")
    source = f"{path}: {deck}"
    points = field(table, source, "points")
    if not isinstance(points, list) or not points:
        raise ReportError(f"{source}: points is not a list of points")
    largest, outside = 0.0, []
    for point in points:
        where = f"{source} {field(point, source, 'point')}"
        value, old = number(point, where, "new_ns"), number(point, where, "old_ns")
        bracket = numbers(point, where, "old_bracket_ns")
        if len(bracket) != 2:
            raise ReportError(f"{where}: old_bracket_ns is not a pair")
        difference = number(point, where, "difference_ps")
        if abs(difference - (value - old) * 1e3) > 0.01:
            raise ReportError(f"{where}: difference_ps {difference:g} is not new_ns minus old_ns")
        inside = field(point, where, "inside")
        if inside is not inside_widened(value, bracket):
            raise ReportError(f"{where}: inside is {inside}, but {value:g} ns and the bracket "
                              f"[{bracket[0]:g}, {bracket[1]:g}] ns say otherwise")
        largest = max(largest, abs(difference))
        if not inside:
            outside.append(f"{deck} {point['point']} ({difference:+.2f} ps)")
    cells = []
    for search in ("old", "new"):
        cells += [f"{number(table, source, search, 'mean_transients'):.2f}, "
                  f"{int(number(table, source, search, 'largest_transients'))}"]
    cells += [f"{number(table, source, search, 'core_seconds'):.1f}" for search in ("old", "new")]
    row = f"| {deck} | {' | '.join(cells)} | {largest:.2f} | {'yes' if not outside else '**no**'} |"
    return row, outside


def _totals_row(path, totals, key, label):
    group = field(totals, path, "totals", key)
    where = f"{path}: totals.{key}"
    saving = f"{number(group, where, 'saving_core_seconds'):.1f} ({number(group, where, 'saving_percent'):.1f} %)"
    return (f"| {label} | {int(number(group, where, 'tables'))} | {int(number(group, where, 'points'))} "
            f"| {number(group, where, 'old', 'mean_transients'):.2f} "
            f"| {number(group, where, 'new', 'mean_transients'):.2f} "
            f"| {number(group, where, 'old', 'core_seconds'):.1f} | {number(group, where, 'new', 'core_seconds'):.1f} "
            f"| {saving} |")


def _dense_section(path, comparison, cell):
    if "dense" not in comparison:
        raise ReportError(f"{path}: no dense")
    dense = comparison["dense"]
    lines = ["", "### Dense check", ""]
    if dense is None:
        return lines + ["The dense check was not run for this record."]
    source = f"{path}: dense"
    low, high = DENSE_BAND_PS
    lines += [f"At {field(dense, source, 'corner')}, up to three points of every table (the diagonal of a 3 by 3 "
              f"table, every point of a pulse width table) were searched alone by the present search to "
              f"{number(dense, source, 'resolution_ps'):g} ps, starting at the present value with a first step of "
              f"{number(dense, source, 'first_step_ps'):g} ps. A point alone has its own reference probe, placed for "
              f"its own ramps. The {int(number(dense, source, 'decks'))} decks ran in a second pool "
              f"after the side-by-side decks and took {number(dense, source, 'core_seconds'):.1f} core-seconds, "
              f"which the totals above leave out. Each distance is a value minus the dense passing end, and a value "
              f"found to 1 ps lies {low:+g} to {high:+g} ps above it.", "",
              "| deck | point | dense passing end (ns) | old above (ps) | present above (ps) | both in band "
              "| reference alone minus table (ps) | transients |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    rows = field(dense, source, "points")
    if not isinstance(rows, list):
        raise ReportError(f"{source}: points is not a list")
    shown, missed = 0, []
    for row in rows:
        if field(row, source, "cell") != cell:
            continue
        where = f"{source} {field(row, source, 'deck')} {field(row, source, 'point')}"
        above = [number(row, where, key) for key in ("old_above_ps", "new_above_ps")]
        band = all(low - 1e-6 <= distance <= high + 1e-6 for distance in above)
        if not band:
            missed.append(f"{row['deck']} {row['point']}")
        reference = ""
        if row.get("reference_ns") is not None or row.get("table_reference_ns") is not None:
            reference = f"{(number(row, where, 'reference_ns') - number(row, where, 'table_reference_ns')) * 1e3:+.2f}"
        lines.append(f"| {row['deck']} | {row['point']} | {number(row, where, 'dense_ns'):.4f} | {above[0]:+.2f} "
                     f"| {above[1]:+.2f} | {'yes' if band else '**no**'} | {reference} "
                     f"| {int(number(row, where, 'transients'))} |")
        shown += 1
    lines += ["", f"{shown - len(missed)} of {shown} points of this cell have both values in the band."
              + (f" The points outside it are {', '.join(missed)}." if missed else "")]
    for key, text in (("not_cut", "could not be cut out alone"), ("failed", "were cut out, but their search failed")):
        entries = field(dense, source, key)
        if not isinstance(entries, list):
            raise ReportError(f"{source}: {key} is not a list")
        named = [f"{field(entry, source, 'deck')} {field(entry, source, 'point')} "
                 f"({field(entry, source, 'reason')})" for entry in entries if field(entry, source, "cell") == cell]
        if named:
            lines += ["", f"These points {text}: {'; '.join(named)}."]
    return lines


def _search_section(path, comparison, entries, cell):
    """The side-by-side run of the older and the present constraint search, and the dense check."""
    if comparison is None or not any(entry.get("constraints") for _, entry in entries):
        return []
    cells = field(comparison, path, "cells")
    lines = ["", "## Constraint search, side by side", ""]
    if not isinstance(cells, list) or cell not in cells:
        return lines + [f"The side-by-side record `{path}` does not cover this cell, so its constraint search "
                        f"was not compared."]
    old = field(comparison, path, "old")
    tables = field(comparison, path, "tables")
    if not isinstance(tables, list):
        raise ReportError(f"{path}: tables is not a list")
    ours = [table for table in tables if field(table, path, "cell") == cell]
    if not ours:
        raise ReportError(f"{path}: no table of {cell}")
    lines += [f"The search of commit {old} (old) and the present search ran the constraint decks of "
              f"{' and '.join(name.split('__')[-1] for name in cells)} at "
              f"{', '.join(field(comparison, path, 'corners'))} in one run (Sources). The decks of the two "
              f"searches alternated on {int(number(comparison, path, 'jobs'))} workers, and those of one table "
              f"differ only in their control lines. A transient count holds the reference probes. The largest "
              f"difference is the largest absolute difference between the present and the old value over the "
              f"points of a deck. A value is inside when it lies in the old search's final bracket widened by "
              f"{WIDENING_NS * 1e3:g} ps on each side.", "",
              "| deck | transients a point, old (mean, largest) | transients a point, present (mean, largest) "
              "| core-s, old | core-s, present | largest difference (ps) | all inside |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    outside = []
    for table in ours:
        row, missed = _side_by_side_row(path, table)
        lines.append(row)
        outside += missed
    count = sum(len(table["points"]) for table in ours)
    lines += ["", ("Every present value of this cell lies inside." if not outside else
                   f"{len(outside)} of {count} present values of this cell lie outside: {', '.join(outside)}."),
              "", "| cells | tables | points | transients a point, old | transients a point, present "
              "| core-s, old | core-s, present | saving (core-s) |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |",
              _totals_row(path, comparison, cell, cell.split("__")[-1]),
              _totals_row(path, comparison, "all", "all")]
    return lines + _dense_section(path, comparison, cell)


def _cost_section(record_path, record):
    if record is None:
        return []
    corners = field(record, record_path, "corners")
    return ["", "## Run cost", "",
            f"The last characterisation of this cell (Sources) ran {int(number(record, record_path, 'decks'))} "
            f"decks at {', '.join(corners)}, {int(number(record, record_path, 'cache_hits'))} of them from the "
            f"cache, in {number(record, record_path, 'core_seconds'):g} core-seconds on "
            f"{int(number(record, record_path, 'jobs'))} workers.",
            "", _whole_cost(record_path, record)]


def _whole_cost(record_path, record):
    if "every_deck_core_seconds" not in record:
        return ("Those core-seconds count only the decks that the command simulated. The record holds no "
                "every_deck_core_seconds, so the cost of the whole work from an empty cache is not known for this "
                "cell.")
    return ("Those core-seconds (core_seconds) count only the decks that the command simulated. Every deck of the "
            f"work, cached or not, took {number(record, record_path, 'every_deck_core_seconds'):g} core-seconds when "
            "it ran (every_deck_core_seconds), which is the cost of the whole work from an empty cache.")


def _comparison(out):
    """The side-by-side record of tools/search_side_by_side.py."""
    path = Path(out) / "constraint_search.json"
    if not path.is_file():
        raise ReportError(f"{path}: no side-by-side record of the constraint search")
    try:
        return path, json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def cell_report(cell, models, build, out=None):
    """out is the report folder, which must hold the side-by-side record of the constraint search."""
    entries = load_models(models, cell)
    comparison_path, comparison = _comparison(out) if out is not None else (None, None)
    signoff_path, signoff = _signoff(build)
    record_path, record = _record(build, cell)
    constraint_path, constraint_record = _constraint_record(build, cell, entries)
    side = _side(comparison_path, comparison, entries, cell)
    lines = [f"# {cell.split('__')[-1]}", "",
             "Written by `python -m nuance report` from the model files and records listed under Sources.", ""]
    lines += _sources_section(entries, signoff_path, signoff, record_path, record, constraint_path,
                              constraint_record, side)
    lines += _tau_section(entries)
    lines += _effort_section(entries)
    lines += _correction_section(entries)
    lines += _grid_section(entries)
    lines += _side_state_section(entries)
    lines += _residual_section(entries)
    lines += _slope_section(entries)
    lines += _interpolation_section(entries)
    lines += _kit_section(signoff_path, signoff, cell)
    lines += _constraints_section(entries, constraint_path, constraint_record, constraint_path != record_path)
    lines += _search_section(comparison_path, comparison, entries, cell)
    lines += _cost_section(record_path, record)
    return "\n".join(lines) + "\n"


def write(models, build, out, names=None):
    Path(out).mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in names or cells.library():
        path = Path(out) / f"{cell.split('__')[-1]}.md"
        path.write_text(cell_report(cell, models, build, out))
        print(f"wrote {path}")
        paths.append(path)
    return paths
