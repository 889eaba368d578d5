import bisect
import math
from collections import namedtuple
from functools import lru_cache
from pathlib import Path

from . import benches, cells, checks, corners, effort, kit, names, spice, tables

# output edge and result prefix of each table in a playback deck
PLAYED = {"cell_rise": ("rise", "d"), "rise_transition": ("rise", "s"),
          "cell_fall": ("fall", "d"), "fall_transition": ("fall", "s")}
EDGES = ("rise", "fall")
# row coefficients in a deck's parameters; s is the fourth term's h_s
ROW_KEYS = ("p", "g", "c", "f", "s")
START_NS = 0.1
# the run goes on past the window, because a find at the last time point can fail to measure
TAIL_NS = 0.1

InputEdge = namedtuple("InputEdge", "rising")


class PlaybackError(checks.CheckError):
    pass


class PlaybackResultError(PlaybackError):
    """A playback deck that ran but whose results are missing or not what its stimulus must give."""


@lru_cache(maxsize=None)
def thresholds(corner_name):
    header = kit.read_header(kit.liberty_path(corners.get(corner_name)))
    return benches.Thresholds.from_header(header)


def _number(value, what, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlaybackError(f"{what} is {value!r}, not a number")
    if not math.isfinite(value):
        raise PlaybackError(f"{what} is not a finite number")
    if positive and value <= 0:
        raise PlaybackError(f"{what} is {value}, not positive")
    return float(value)


def _rows(arc, name, count, what):
    try:
        rows = arc["fit"]["tables"][name]["rows"]
    except (KeyError, TypeError):
        raise PlaybackError(f"{what}: no rows of {name}") from None
    if not isinstance(rows, list) or len(rows) != count:
        raise PlaybackError(f"{what}: {name} needs {count} rows, one for each index_1 slew")
    checked = []
    for i, row in enumerate(rows):
        if not isinstance(row, dict):
            raise PlaybackError(f"{what}: {name} row {i} is not a set of coefficients")
        for key in "pgc":
            if key not in row:
                raise PlaybackError(f"{what}: {name} row {i} has no coefficient {key}")
        try:
            model = effort.row_from_record(row, f"{what}: {name} row {i}")
        except effort.FitError as error:
            raise PlaybackError(str(error)) from None
        # a three-term row plays back with f = 0 and any positive h_s
        checked.append({"p": model.p, "g": model.g, "c": model.c, "f": model.f,
                        "s": 1.0 if model.h_s is None else model.h_s})
    return checked


def _points(arc, held, what):
    heldout = arc.get("heldout")
    points = heldout.get("points") if isinstance(heldout, dict) else None
    if not isinstance(points, list) or not points:
        raise PlaybackError(f"{what}: no heldout points")
    checked = []
    for k, point in enumerate(points):
        if not isinstance(point, dict):
            raise PlaybackError(f"{what}: heldout point {k} is not a set of fields")
        label = point.get("label", f"heldout point {k}")
        if not isinstance(point.get("measured"), dict):
            raise PlaybackError(f"{what}: {label} has no measured values")
        measured = {}
        for name in held:
            if name not in point["measured"]:
                raise PlaybackError(f"{what}: {label} has no measured {name}")
            measured[name] = _number(point["measured"][name], f"{what}: {label} measured {name}", positive=True)
        checked.append({"label": label,
                        "slew": _number(point.get("slew"), f"{what}: {label} slew", positive=True),
                        "load": _number(point.get("load"), f"{what}: {label} load", positive=True),
                        "measured": measured})
    return checked


def _arc(arc, path):
    """The numbers of one arc that playback needs, each checked."""
    if not isinstance(arc, dict):
        raise PlaybackError(f"{path}: an arc is not a set of fields")
    words = [arc.get(key) for key in ("related_pin", "pin", "timing_type")]
    if not all(isinstance(word, str) and word for word in words):
        raise PlaybackError(f"{path}: an arc lacks its related_pin, pin or timing_type")
    name = "{} to {} {}".format(*words)
    what = f"{path}: {name}"

    edges = arc.get("input_edge")
    if not isinstance(edges, dict) or not edges or any(edge not in EDGES or given not in EDGES
                                                       for edge, given in edges.items()):
        raise PlaybackError(f"{what}: input_edge must give rise or fall for each output edge, not {edges!r}")
    # the tables of the output edges that the arc moves
    held = [name for name in names.TABLES if any(name in names.PAIRS[edge] for edge in edges)]
    index_1 = arc.get("index_1")
    if not isinstance(index_1, list) or len(index_1) < 2:
        raise PlaybackError(f"{what}: index_1 needs two slews")
    index_1 = [_number(value, f"{what}: index_1", positive=True) for value in index_1]
    if any(b <= a for a, b in zip(index_1, index_1[1:])):
        raise PlaybackError(f"{what}: index_1 must rise")
    fit = arc.get("fit")
    c_in = fit.get("c_in") if isinstance(fit, dict) else None

    return {"name": name, "words": words, "input_rises": {edge: edges[edge] == "rise" for edge in EDGES if edge in edges},
            "edges": [edge for edge in EDGES if edge in edges], "tables": held,
            "index_1": index_1, "c_in": _number(c_in, f"{what}: fit c_in", positive=True),
            "rows": {table: _rows(arc, table, len(index_1), what) for table in held},
            "points": _points(arc, held, what)}


def _model(model, path):
    """Corner, tau and every arc, kept first, each arc with its deck name."""
    try:
        corner = model["corner"]["name"]
        vdd = model["corner"]["vdd"]
        view = model["view"]
        cell = model["cell"]
        tau = model["tau_ns"]
        kept, left_out = model["arcs"], model["left_out"]
    except (KeyError, TypeError) as error:
        raise PlaybackError(f"{path}: no {error}") from None
    if not all(isinstance(word, str) and word for word in (corner, view, cell)):
        raise PlaybackError(f"{path}: cell, view and corner name must be words")
    arcs = [dict(_arc(arc, path), left_out=False) for arc in kept]
    arcs += [dict(_arc(arc, path), left_out=True) for arc in left_out]
    if not arcs:
        raise PlaybackError(f"{path}: no arcs")
    short = cell.split("__")[-1]
    for arc in arcs:
        arc["deck"] = "_".join(["playback", short, *arc["words"], view, corner])
    names = [arc["deck"] for arc in arcs]
    if len(set(names)) != len(names):
        raise PlaybackError(f"{path}: two arcs share a deck name")
    try:
        described = cells.load(cell)
        settle = (benches.settle_rate(described), benches.settle_base(described))
    except (benches.BenchError, cells.CellError) as error:
        raise PlaybackError(f"{path}: {error}") from None
    return {"cell": cell, "corner": corner, "view": view, "vdd": _number(vdd, f"{path}: vdd", positive=True),
            "settle": settle,
            "tau": _number(tau, f"{path}: tau_ns", positive=True), "arcs": arcs}


def bracket(index_1, slew):
    """The index_1 rows that the table interpolates between at slew; one row twice at an index slew."""
    for i, value in enumerate(index_1):
        if math.isclose(slew, value, rel_tol=1e-9):
            return i, i
    i = min(max(bisect.bisect_right(index_1, slew) - 1, 0), len(index_1) - 2)
    return i, i + 1


def point_params(arc, point):
    """alterparam values of one point, in seconds and farads."""
    first, second = bracket(arc["index_1"], point["slew"])
    params = {"slew": point["slew"] * 1e-9, "cload": point["load"] * 1e-12,
              "slew0": arc["index_1"][first] * 1e-9, "slew1": arc["index_1"][second] * 1e-9}
    for name in arc["tables"]:
        for number, i in enumerate((first, second)):
            for key in ROW_KEYS:
                params[f"{name}_{key}{number}"] = arc["rows"][name][i][key]
    return params


def _input_slew(tag, edge, rising, vdd, limits):
    first, second = limits.lower_rise * vdd, limits.upper_rise * vdd
    if not rising:
        first, second = second, first
    direction = "rise" if rising else "fall"
    return [f"meas tran i{edge} trig v(in_{edge}) val={first:.6g} {direction}=1 "
            f"targ v(in_{edge}) val={second:.6g} {direction}=1",
            f'echo "nw {tag} i{edge} = $&i{edge}"']


def edge_lines(edge, input_rises):
    """Parameters, input ramp, driver output and load of one output edge of a playback deck."""
    delay, transition = names.PAIRS[edge]
    rows = " ".join(f"{name}_{key}{number}={int(key == 's')}" for name in (delay, transition) for number in (0, 1)
                    for key in ROW_KEYS)
    cross = f"{edge}_cross"
    if edge == "rise":
        begin = f"{cross} + {delay} - output_rise*{edge}_ramp"
        out = f"pwl(0 0 {{{edge}_begin}} 0 {{{edge}_begin + {edge}_ramp}} {{vdd}})"
    else:
        begin = f"{cross} + {delay} - (1 - output_fall)*{edge}_ramp"
        out = f"pwl(0 {{vdd}} {{{edge}_begin}} {{vdd}} {{{edge}_begin + {edge}_ramp}} 0)"
    between = lambda name: f"{{between({', '.join(f'{name}_{key}{number}' for number in (0, 1) for key in ROW_KEYS)})}}"
    return "\n".join([
        f".param {rows}",
        f".param {delay}={between(delay)}",
        f".param {transition}={between(transition)}",
        f".param {edge}_input_rises={int(input_rises)}",
        f".param {cross}={{start + ramp*({edge}_input_rises ? input_rise : 1 - input_fall)}}",
        f"vin_{edge} in_{edge} 0 pwl(0 {{vdd*(1 - {edge}_input_rises)}} {{start}} {{vdd*(1 - {edge}_input_rises)}} "
        f"{{start + ramp}} {{vdd*{edge}_input_rises}})",
        f".param {edge}_ramp={{{transition}/(upper - lower)}}",
        f".param {edge}_begin={{{begin}}}",
        f"vout_{edge} out_{edge} 0 {out}",
        f"cload_{edge} out_{edge} 0 {{cload}}",
    ])


def _deck(model, arc, limits):
    vdd = model["vdd"]
    lower, upper = limits.lower_rise, limits.upper_rise
    start = START_NS * 1e-9
    control = []
    expected = {}
    for k, point in enumerate(arc["points"]):
        tag = f"p{k}"
        ramp = point["slew"] * 1e-9 / (upper - lower)
        end = start + ramp + benches.settle_for(point["load"], *model["settle"])
        control += [f"alterparam {key}={value:.12g}" for key, value in point_params(arc, point).items()]
        stop = end + TAIL_NS * 1e-9
        control += ["reset", f"tran {stop / 1000:.6g} {stop:.6g}"]
        names = []
        for edge in arc["edges"]:
            rising = arc["input_rises"][edge]
            lines, measured = benches.delay_measures(tag, edge, InputEdge(rising), f"in_{edge}", f"out_{edge}",
                                                     edge == "rise", (start, end), vdd, limits)
            control += lines + _input_slew(tag, edge, rising, vdd, limits)
            names += measured + [f"i{edge}"]
        expected[tag] = names
    text = benches.render("playback.sp", {
        "title": arc["deck"], "options": benches.solver_option("playback"), "vdd": f"{vdd:.12g}",
        "tau": f"{model['tau'] * 1e-9:.12g}",
        "c_in": f"{arc['c_in'] * 1e-12:.12g}", "input_rise": f"{limits.input_rise:.6g}",
        "input_fall": f"{limits.input_fall:.6g}", "output_rise": f"{limits.output_rise:.6g}",
        "output_fall": f"{limits.output_fall:.6g}", "lower": f"{lower:.6g}", "upper": f"{upper:.6g}",
        "start": f"{start:.6g}",
        "edges": "\n\n".join(edge_lines(edge, arc["input_rises"][edge]) for edge in arc["edges"]),
        "control": "\n".join(control)})
    return spice.Deck(arc["deck"], text, model["corner"], list(expected)), expected


def decks(model, path):
    """One playback deck for each arc of a model file, kept and left out."""
    checked = _model(model, path)
    try:
        limits = thresholds(checked["corner"])
    except (ValueError, kit.KitError, benches.BenchError) as error:
        raise PlaybackError(f"{path}: {error}") from None
    made, expected = [], {}
    for arc in checked["arcs"]:
        deck, names = _deck(checked, arc, limits)
        made.append(deck)
        expected[deck.name] = names
    return made, expected


def _result(values, name, what):
    if name not in values:
        raise PlaybackResultError(f"{what}: no result {name}")
    return _number(values[name], f"{what}: result {name}")


def judge(model, results, path):
    """Played value against the transistor value at every point of every table of every arc."""
    checked = _model(model, path)
    vdd = checked["vdd"]
    entries = []
    for arc in checked["arcs"]:
        what = f"{path}: {arc['name']}"
        if arc["deck"] not in results:
            raise PlaybackResultError(f"{what}: no results of deck {arc['deck']}")
        for k, point in enumerate(arc["points"]):
            tag = f"p{k}"
            values = results[arc["deck"]].get(tag)
            if values is None:
                raise PlaybackResultError(f"{what}: no results at {point['label']}")
            for edge in arc["edges"]:
                slew = _result(values, f"i{edge}", what) * 1e9
                if not math.isclose(slew, point["slew"], rel_tol=1e-3):
                    raise PlaybackResultError(f"{what}: at {point['label']} the {edge} input ramp has a slew of "
                                        f"{slew:.6g} ns, not {point['slew']:.6g} ns")
                before = _result(values, f"b{edge}", what)
                after = _result(values, f"a{edge}", what)
                low, high = (before, after) if edge == "rise" else (after, before)
                if low > 0.1 * vdd or high < 0.9 * vdd:
                    raise PlaybackResultError(f"{what}: at {point['label']} the {edge} output went from {before:.3f} V "
                                        f"to {after:.3f} V in its window, not rail to rail")
            for name in arc["tables"]:
                edge, prefix = PLAYED[name]
                played = _result(values, f"{prefix}{edge}", what) * 1e9
                measured = point["measured"][name]
                entries.append({"cell": checked["cell"], "view": checked["view"], "corner": checked["corner"],
                                "arc": arc["name"], "deck": arc["deck"], "left_out": arc["left_out"],
                                "table": name, "label": point["label"], "slew": point["slew"],
                                "load": point["load"], "played": played, "transistor": measured,
                                "error_pct": effort.error_pct(played, measured), "error_ns": played - measured,
                                "ratio": abs(effort.residual(played, measured))})
    return entries


def _line(entries):
    ratio, k, played, measured = effort.worst([(k, entry["played"], entry["transistor"])
                                               for k, entry in enumerate(entries)])
    entry = entries[k]
    text = (f"{entry['cell']} {entry['arc']} {entry['table']} {entry['view']} {entry['corner']}: "
            f"worst at {entry['label']} (slew {entry['slew']:.6g} ns, load {entry['load']:.6g} pF), "
            f"played {played:.5f} ns against transistor {measured:.5f} ns ({entry['error_pct']:+.2f}%)")
    return ratio <= 1.0, text


def check(models, cache, runs, jobs, out=print):
    """Play back every model file under models/VIEW/CORNER and judge it against its transistor values."""
    paths = sorted(Path(models).glob("*/*/*.json"))
    if not paths:
        raise PlaybackError(f"{models}: no model files")
    loaded = []
    every_deck, expected = [], {}
    for path in paths:
        model = checks.load_model(path)
        made, names = decks(model, path)
        for deck in made:
            if deck.name in expected:
                raise PlaybackError(f"{path}: deck {deck.name} is made twice")
        every_deck += made
        expected.update(names)
        loaded.append((path, model))
    results, _, _ = spice.run_all(every_deck, expected, cache, runs, jobs)

    failures = []
    for path, model in loaded:
        groups = {}
        for entry in judge(model, results, path):
            groups.setdefault((entry["deck"], entry["table"]), []).append(entry)
        for entries in groups.values():
            passed, text = _line(entries)
            if entries[0]["left_out"]:
                out(f"{'pass' if passed else 'miss'} {text} (left out of the library, a miss is not counted)")
            elif passed:
                out(f"pass {text}")
            else:
                failures.append(text)
                out(f"FAIL {text}")
    out(f"{len(failures)} failed")
    return failures

