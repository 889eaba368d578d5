"""Builds both flip-flops at the three corners once with ngspice's Sparse solver and once with KLU, the two
at the same time on the same cores, and writes reports/solver.md and reports/solver.json from the two builds.

    .venv/bin/python tools/solver_side_by_side.py run --jobs 4
    .venv/bin/python tools/solver_side_by_side.py playback --jobs 4
    .venv/bin/python tools/solver_side_by_side.py compare --main c983632

`run` copies the tree twice into build/solver/<solver>, sets every deck kind's solver in the copy's
decks/error_control.toml, copies build/netlists into each, and runs `python -m nuance characterise` cell by
cell in each copy with its own cache, so that each copy's decks carry the same paths as the work tree's and
its cache serves a later `make library`. `playback` runs every playback deck of the KLU build's model files with
both solvers, the two in turn in one pool. `compare` reads the two copies' model files and caches, the playback
figures, and the committed model files of the commit given by --main.
"""
import argparse
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nuance import benches, cells, constraints, liberty, names  # noqa: E402

CELLS = tuple(cells.library())
CORNERS = ("ss_n40C_1v60", "ss_125C_1v60", "tt_025C_1v80")
VIEW = "extracted"
SOLVERS = ("sparse", "klu")
TREE_FOLDERS = ("nuance", "decks", "cells", "signoff")
FOLDER = ROOT / "build" / "solver"
SOLVER_LINE = re.compile(r'^solver = "\w+"$', re.MULTILINE)
REPORTS = ROOT / "reports"
COMPARE_COMMAND = "tools/solver_side_by_side.py compare"
NAMES = {"sparse": "Sparse", "klu": "KLU"}
# the half-tolerance bound of the benches, on every delay and slew
BOUND_PERCENT = 0.15
RESOLUTION_PS = constraints.RESOLUTION * constraints.TICK_NS * 1e3


def listed():
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "--", *TREE_FOLDERS], cwd=ROOT,
                         capture_output=True, text=True, check=True).stdout
    return sorted(path for path in set(out.splitlines()) if (ROOT / path).is_file())


def side_tree(solver):
    folder = FOLDER / solver
    if folder.exists():
        shutil.rmtree(folder)
    for path in listed():
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / path, folder / path)
    settings = folder / "decks" / "error_control.toml"
    text = settings.read_text()
    if not SOLVER_LINE.search(text):
        raise SystemExit(f"{settings}: no solver lines to set")
    settings.write_text(SOLVER_LINE.sub(f'solver = "{solver}"', text))
    shutil.copytree(ROOT / "build" / "netlists", folder / "build" / "netlists", symlinks=True)
    return folder


def side_script(jobs):
    lines = ["set -euo pipefail"]
    for cell in CELLS:
        command = [sys.executable, "-m", "nuance", "characterise", "--view", VIEW, "--corner", *CORNERS,
                   "--cell", cell, "--models", "models", "--build", "build", "--jobs", str(jobs)]
        lines.append(shlex.join(command))
    return "\n".join(lines)


def run(arguments):
    started = time.time()
    processes = {}
    for solver in SOLVERS:
        folder = side_tree(solver)
        log = open(folder / "build.log", "w")
        processes[solver] = (subprocess.Popen(["bash", "-c", side_script(arguments.jobs)], cwd=folder,
                                              stdout=log, stderr=subprocess.STDOUT,
                                              env=dict(os.environ, PYTHONPATH=str(folder))), log)
    failed = []
    for solver, (process, log) in processes.items():
        if process.wait() != 0:
            failed.append(solver)
        log.close()
    (FOLDER / "run.json").write_text(json.dumps({
        "command": shlex.join(["tools/solver_side_by_side.py", *sys.argv[1:]]), "jobs_each": arguments.jobs,
        "wall_seconds": round(time.time() - started, 1), "failed": failed}, indent=1) + "\n")
    if failed:
        raise SystemExit(f"the {' and '.join(failed)} build failed; see {FOLDER}/<solver>/build.log")


def playback_run(arguments):
    """Every playback deck of the KLU build's model files, once a solver, in one pool and a cache of its own."""
    from nuance import checks, playback, spice

    decks, expected = [], {}
    for path in sorted(side_folder("klu", "models").glob("*/*/*.json")):
        made, names = playback.decks(checks.load_model(path), path)
        for deck in made:
            line = benches.solver_option("playback")
            if deck.text.count(line + "\n") != 1:
                raise SystemExit(f"{deck.name}: no single '{line}' line to set")
            for solver in SOLVERS:
                name = f"{deck.name}__{solver}"
                decks.append(spice.Deck(name, deck.text.replace(line + "\n", spice.option_line(solver) + "\n"),
                                        deck.corner, deck.points))
                expected[name] = names[deck.name]
    cache = FOLDER / "playback" / "cache"
    if cache.exists():
        shutil.rmtree(cache)
    costs = {}
    results, _, _ = spice.run_all(decks, expected, cache, FOLDER / "playback" / "runs", arguments.jobs, costs=costs)
    figures = {solver: {"decks": 0, "core_seconds": 0.0} for solver in SOLVERS}
    largest = {"percent": 0.0}
    for name, seconds in costs.items():
        base, solver = name.rsplit("__", 1)
        figures[solver]["decks"] += 1
        figures[solver]["core_seconds"] += seconds
        if solver != "klu":
            continue
        for point, values in results[name].items():
            for key, value in values.items():
                other = results[f"{base}__sparse"][point][key]
                change = 100 * abs(value - other) / abs(other) if other else abs(value - other)
                if change >= largest["percent"]:
                    largest = {"percent": change, "deck": base, "point": point, "value": key, "sparse": other,
                               "klu": value}
    (FOLDER / "playback.json").write_text(json.dumps({
        "command": shlex.join(["tools/solver_side_by_side.py", *sys.argv[1:]]), "jobs": arguments.jobs,
        "solvers": {solver: {"decks": item["decks"], "core_seconds": round(item["core_seconds"], 1)}
                    for solver, item in figures.items()}, "largest": largest}, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("run")
    step.add_argument("--jobs", type=int, required=True, help="workers of each build")
    step = steps.add_parser("playback")
    step.add_argument("--jobs", type=int, required=True)
    step = steps.add_parser("compare")
    step.add_argument("--main", required=True, help="the commit whose committed model files the builds replace")
    arguments = parser.parse_args()
    if arguments.step == "run":
        run(arguments)
    elif arguments.step == "playback":
        playback_run(arguments)
    else:
        compare(arguments)


class Mismatch(Exception):
    pass


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read(path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise SystemExit(f"{path}: missing") from None
    except (OSError, ValueError) as error:
        raise SystemExit(f"{path}: not readable as JSON ({error})") from None


def field(data, path, key):
    if not isinstance(data, dict) or key not in data:
        raise SystemExit(f"{path}: no {key}")
    return data[key]


def side_folder(solver, *parts):
    folder = FOLDER.joinpath(solver, *parts)
    if not folder.is_dir():
        raise SystemExit(f"{folder}: missing")
    return folder


def short(cell):
    return cell.split("__")[-1]


# run facts

def run_facts():
    path = FOLDER / "run.json"
    run = read(path)
    failed = field(run, path, "failed")
    if failed:
        raise SystemExit(f"{path}: the {' and '.join(failed)} build failed, so the builds were not compared")
    facts = {"command": field(run, path, "command"), "jobs_each": field(run, path, "jobs_each"),
             "wall_seconds": field(run, path, "wall_seconds"), "cores": os.cpu_count(), "sides": {}}
    for solver in SOLVERS:
        folder = side_folder(solver, "build", "records")
        versions, sums = set(), {"wall_seconds": 0.0, "decks_run": 0, "core_seconds": 0.0}
        for cell in CELLS:
            path = folder / f"{cell}.{VIEW}.json"
            record = read(path)
            versions.add(field(record, path, "ngspice"))
            sums["wall_seconds"] += field(record, path, "wall_seconds")
            sums["decks_run"] += field(record, path, "decks") - field(record, path, "cache_hits")
            sums["core_seconds"] += field(record, path, "core_seconds")
        facts["sides"][solver] = {"ngspice": sorted(versions), "wall_seconds": round(sums["wall_seconds"], 1),
                                  "decks_run": sums["decks_run"], "core_seconds": round(sums["core_seconds"], 1)}
    return facts


def check_cache(facts, entries):
    """Each cache must hold exactly the decks that its build's records count as run."""
    for solver in SOLVERS:
        side = facts["sides"][solver]
        seconds = sum(entry[2] for entry in entries[solver])
        # the records round each cell's core-seconds to 0.1
        if len(entries[solver]) != side["decks_run"] or abs(seconds - side["core_seconds"]) > 0.1 * len(CELLS):
            raise SystemExit(f"{FOLDER / solver / 'build' / 'cache'}: {len(entries[solver])} decks of {seconds:.1f} "
                             f"core-seconds, but the records count {side['decks_run']} of {side['core_seconds']}")


# cost

def deck_kind(name):
    return re.match(r"[a-z]*", name).group(0) or name


def deck_cell(name):
    return next((short(cell) for cell in CELLS if f"_{short(cell)}_" in name), "shared")


def cache_entries(solver):
    folder = side_folder(solver, "build", "cache")
    entries = []
    for path in sorted(folder.glob("*.json")):
        entry = read(path)
        deck, corner, seconds = (field(entry, path, key) for key in ("deck", "corner", "core_seconds"))
        if not number(seconds) or seconds < 0:
            raise SystemExit(f"{path}: core_seconds is {seconds!r}")
        entries.append((deck, corner, float(seconds)))
    if not entries:
        raise SystemExit(f"{folder}: no cached decks")
    return entries


def cost_figures(tally):
    sparse, klu = tally["sparse"][1], tally["klu"][1]
    return {"decks": {solver: tally[solver][0] for solver in SOLVERS},
            "core_seconds": {solver: round(tally[solver][1], 1) for solver in SOLVERS},
            "ratio": round(sparse / klu, 3) if klu else None}


def cost_table(entries):
    sums = {}
    for solver in SOLVERS:
        for deck, corner, seconds in entries[solver]:
            for key in (("kind", deck_kind(deck), corner), ("cell", deck_cell(deck)), ("total",)):
                tally = sums.setdefault(key, {side: [0, 0.0] for side in SOLVERS})
                tally[solver][0] += 1
                tally[solver][1] += seconds
    cells = [short(cell) for cell in CELLS] + ["shared"]
    counts = {solver: Counter(deck for deck, _, _ in entries[solver]) for solver in SOLVERS}
    return {
        "rows": [{"kind": key[1], "corner": key[2], **cost_figures(tally)}
                 for key, tally in sorted(sums.items()) if key[0] == "kind"],
        "cells": [{"cell": cell, **cost_figures(sums[("cell", cell)])} for cell in cells if ("cell", cell) in sums],
        "total": cost_figures(sums[("total",)]),
        "one_side_only": {solver: sorted((counts[solver] - counts[other]).elements())
                          for solver, other in zip(SOLVERS, reversed(SOLVERS))}}


# pairing of the two models

def shape(table):
    sizes = []
    while isinstance(table, list):
        sizes.append(len(table))
        table = table[0] if table else None
    return "x".join(map(str, sizes)) or "a scalar"


def walk(sparse, klu, what, at=()):
    if isinstance(sparse, list) and isinstance(klu, list) and len(sparse) == len(klu):
        for n, pair in enumerate(zip(sparse, klu)):
            yield from walk(*pair, what, at + (n,))
    elif number(sparse) and number(klu):
        yield at, sparse, klu
    else:
        raise Mismatch(f"{what} differs in shape or holds no number at {list(at)}")


def pairs(sparse, klu, what):
    if sparse is None or klu is None:
        raise Mismatch(f"{what} is on one side only")
    if shape(sparse) != shape(klu):
        raise Mismatch(f"{what} is {shape(sparse)} on the Sparse side and {shape(klu)} on the KLU side")
    return list(walk(sparse, klu, what))


def scalar(sparse, klu, what):
    if sparse is None or klu is None:
        raise Mismatch(f"{what} is on one side only")
    if not number(sparse) or not number(klu):
        raise Mismatch(f"{what} is not a number on both sides")
    return sparse, klu


def same(sparse, klu, what):
    if sparse != klu:
        raise Mismatch(f"{what} differs between the sides ({sparse!r} and {klu!r})")


def matched(sparse, klu, name, what):
    sides = []
    for items in (sparse, klu):
        named = {name(item): item for item in items}
        if len(named) != len(items):
            raise Mismatch(f"two {what}s share a name")
        sides.append(named)
    left, right = sides
    if left.keys() != right.keys():
        raise Mismatch(f"{what} {', '.join(sorted(left.keys() ^ right.keys()))} is on one side only")
    return [(key, left[key], right[key]) for key in left]


def index_place(entry, at):
    place = {}
    for n, i in enumerate(at, 1):
        axis = entry.get(f"index_{n}")
        place[f"index_{n}"] = axis[i] if isinstance(axis, list) and i < len(axis) else i
    return place


def arc_name(arc):
    return f"{arc['related_pin']} to {arc['pin']}"


def constraint_name(entry):
    return f"{entry['pin']} {entry['timing_type']} to {entry['related_pin']}"


# tables of one model, as (name, bounded, [(place, sparse, klu)])

def arc_tables(sparse, klu):
    tables = []
    for name, left, right in matched(sparse.get("arcs", []), klu.get("arcs", []), arc_name, "arc"):
        for axis in ("index_1", "index_2"):
            same(left.get(axis), right.get(axis), f"{axis} of {name}")
        for table in names.TABLES:
            if table in left or table in right:
                points = [(index_place(left, at), s, k)
                          for at, s, k in pairs(left.get(table), right.get(table), f"{table} of {name}")]
                tables.append((f"{name} {table}", True, points))
        tables += measured_tables(name, left, right)
        held = [arc.get("heldout") for arc in (left, right)]
        if held == [None, None]:
            continue
        if None in held:
            raise Mismatch(f"held-out points of {name} are on one side only")
        sides = [held_out.get("points", []) for held_out in held]
        if len(sides[0]) != len(sides[1]):
            raise Mismatch(f"{name} has {len(sides[0])} held-out points on the Sparse side and "
                           f"{len(sides[1])} on the KLU side")
        measured = {}
        for left_point, right_point in zip(*sides):
            place = {key: left_point.get(key) for key in ("label", "slew", "load")}
            same(place, {key: right_point.get(key) for key in place}, f"held-out point {place['label']} of {name}")
            values = [point.get("measured", {}) for point in (left_point, right_point)]
            same(sorted(values[0]), sorted(values[1]), f"tables of held-out point {place['label']} of {name}")
            for table in values[0]:
                what = f"held-out {table} of {name} at {place['label']}"
                measured.setdefault(table, []).append((place, *scalar(values[0][table], values[1][table], what)))
        tables += [(f"{name} held-out {table}", True, points) for table, points in measured.items()]
    return tables


def measured_tables(name, left, right):
    """The grid values that ngspice measured, before any fit: the written state's and every side state's,
    and the effort bench's delays and slews."""
    tables = []
    fits = [arc.get("fit", {}).get("tables", {}) for arc in (left, right)]
    same(sorted(fits[0]), sorted(fits[1]), f"fitted tables of {name}")
    for table in fits[0]:
        for key, label in (("measured", "measured"), ("states_measured", "measured in every side state")):
            if key in fits[0][table] or key in fits[1][table]:
                found = pairs(fits[0][table].get(key), fits[1][table].get(key), f"{key} {table} of {name}")
                points = [({**({"state": at[0]} if key == "states_measured" else {}),
                            **index_place(left, at[1:] if key == "states_measured" else at)}, s, k)
                          for at, s, k in found]
                tables.append((f"{name} {table} {label}", True, points))
    efforts = [arc.get("fit", {}).get("effort", {}) for arc in (left, right)]
    same(sorted(efforts[0]), sorted(efforts[1]), f"effort edges of {name}")
    for edge in efforts[0]:
        same(efforts[0][edge].get("h"), efforts[1][edge].get("h"), f"effort h of {name} {edge}")
        for key in ("delay_ns", "slew_ns"):
            found = pairs(efforts[0][edge].get(key), efforts[1][edge].get(key), f"effort {edge} {key} of {name}")
            h = efforts[0][edge]["h"]
            tables.append((f"{name} effort bench {edge} {key}", True, [({"h": h[at[0]]}, s, k) for at, s, k in found]))
    return tables


def pin_tables(sparse, klu):
    points = []
    for name, left, right in matched(sparse.get("pins", []), klu.get("pins", []), lambda pin: pin["name"], "pin"):
        for figure in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if figure in left or figure in right:
                points.append(({"pin": name, "figure": figure},
                               *scalar(left.get(figure), right.get(figure), f"{figure} of pin {name}")))
    tables = [("pin capacitance", False, points)] if points else []
    if "tau_ns" in sparse or "tau_ns" in klu:
        tables.append(("tau_ns", False, [({}, *scalar(sparse.get("tau_ns"), klu.get("tau_ns"), "tau_ns"))]))
    return tables


def inverter_tables(sparse, klu):
    left, right = sparse.get("inverter"), klu.get("inverter")
    if left is None and right is None:
        return []
    if left is None or right is None:
        raise Mismatch("the inverter is on one side only")
    same(sorted(left), sorted(right), "the inverter's figures")
    same(left.get("h"), right.get("h"), "the inverter's efforts")
    efforts = left.get("h") or []
    fit, curves = [], []
    for figure, value in left.items():
        if number(value):
            fit.append(({"figure": figure}, *scalar(value, right[figure], f"inverter {figure}")))
        elif isinstance(value, list) and figure != "h":
            for (n,), s, k in pairs(value, right[figure], f"inverter {figure}"):
                curves.append(({"figure": figure, "h": efforts[n] if n < len(efforts) else n}, s, k))
        else:
            same(value, right[figure], f"inverter {figure}")
    return [table for table in (("inverter fit", False, fit), ("inverter delay and slew", True, curves)) if table[2]]


def percent(sparse, klu):
    if klu == sparse:
        return 0.0
    if sparse == 0:
        return math.copysign(math.inf, klu)
    return 100 * (klu - sparse) / abs(sparse)


def accuracy(cell, corner, tables):
    rows, past = [], []
    for table, bounded, points in tables:
        changes = [(place, s, k, percent(s, k)) for place, s, k in points]
        worst = ({}, None, None, None)
        for change in changes:
            if worst[3] is None or abs(change[3]) > abs(worst[3]):
                worst = change
        place, s, k, largest = worst
        rows.append({"cell": cell, "corner": corner, "table": table, "bounded": bounded, "values": len(points),
                     "largest_percent": None if largest is None else round(largest, 5), "point": place,
                     "sparse": s, "klu": k})
        if bounded:
            past += [{"cell": cell, "corner": corner, "table": table, "point": place, "sparse": s, "klu": k,
                      "change_percent": round(change, 5)}
                     for place, s, k, change in changes if abs(change) > BOUND_PERCENT]
    return rows, past


def fit_changes(cell, corner, sparse, klu):
    """Table rows whose fitted row model took another of its h_s candidates, or another number of terms, on the
    two sides, with the largest change of the row's measured and written values. The candidates follow each
    side's own pin capacitance, so a row is compared by the place of its h_s among them."""
    changes = []
    for name, left, right in matched(sparse.get("arcs", []), klu.get("arcs", []), arc_name, "arc"):
        fits = [arc["fit"]["tables"] for arc in (left, right)]
        candidates = [arc["fit"].get("h_s_candidates") or [] for arc in (left, right)]

        def choice(row, side):
            place = candidates[side].index(row["h_s"]) if row.get("h_s") in candidates[side] else None
            return row.get("terms"), place

        for table in fits[0]:
            rows = [fit[table]["rows"] for fit in fits]
            for i, (one, other) in enumerate(zip(*rows)):
                if choice(one, 0) == choice(other, 1):
                    continue
                measured = [percent(s, k) for s, k in zip(fits[0][table]["measured"][i], fits[1][table]["measured"][i])]
                written = [percent(s, k) for s, k in zip(left[table][i], right[table][i])]
                changes.append({"cell": cell, "corner": corner, "table": f"{name} {table}",
                                "slew": left["index_1"][i], "sparse": {key: one.get(key) for key in ("terms", "h_s")},
                                "klu": {key: other.get(key) for key in ("terms", "h_s")},
                                "measured_percent": round(max(measured, key=abs), 5),
                                "written_percent": round(max(written, key=abs), 5)})
    return changes


def constraint_moves(cell, corner, sparse, klu):
    values, moved = 0, []
    for name, left, right in matched(sparse.get("constraints", []), klu.get("constraints", []),
                                     constraint_name, "constraint"):
        for axis in ("index_1", "index_2"):
            same(left.get(axis), right.get(axis), f"{axis} of {name}")
        for table in names.CONSTRAINT_TABLES:
            if table not in left and table not in right:
                continue
            for at, s, k in pairs(left.get(table), right.get(table), f"{table} of {name}"):
                values += 1
                if s == k:
                    continue
                change = round((k - s) * 1e3, 3)
                moved.append({"cell": cell, "corner": corner, "pin": left["pin"], "related_pin": left["related_pin"],
                              "timing_type": left["timing_type"], "table": table, "point": index_place(left, at),
                              "sparse_ns": s, "klu_ns": k, "change_ps": change,
                              "past_resolution": abs(change) > RESOLUTION_PS})
    return values, moved


def probes(model):
    counts = [facts["probes"] for entry in model.get("constraints", [])
              for facts in (entry.get("search") or {}).values()
              if isinstance(facts, dict) and number(facts.get("probes"))]
    return sum(counts) if counts else None


def model_paths():
    folders = {solver: side_folder(solver, "models", VIEW) for solver in SOLVERS}
    found = {solver: {path.relative_to(folder) for path in folder.glob("*/*.json")}
             for solver, folder in folders.items()}
    wanted = [Path(corner) / f"{cell}.json" for cell in CELLS for corner in CORNERS]
    relatives = wanted + sorted((found["sparse"] | found["klu"]) - set(wanted))
    for relative in relatives:
        sides = [solver for solver in SOLVERS if relative in found[solver]]
        if not sides:
            raise SystemExit(f"{folders['sparse'] / relative}: missing on both sides")
        if len(sides) == 1:
            raise SystemExit(f"{folders[sides[0]] / relative}: on the {NAMES[sides[0]]} side only")
    return [(relative.stem, relative.parent.name, *(folders[solver] / relative for solver in SOLVERS))
            for relative in relatives]


def compare_models():
    out = {"tables": [], "past_bound": [], "constraint_values": 0, "moved": [], "probes": [], "fit_changes": []}
    for cell, corner, sparse_path, klu_path in model_paths():
        sparse, klu = read(sparse_path), read(klu_path)
        for path, model in ((sparse_path, sparse), (klu_path, klu)):
            if not isinstance(model, dict):
                raise SystemExit(f"{path}: not a model")
        try:
            rows, past = accuracy(cell, corner, arc_tables(sparse, klu) + pin_tables(sparse, klu)
                                  + inverter_tables(sparse, klu))
            values, moved = constraint_moves(cell, corner, sparse, klu)
            out["fit_changes"] += fit_changes(cell, corner, sparse, klu)
        except (Mismatch, KeyError, TypeError) as error:
            problem = error if isinstance(error, Mismatch) else f"malformed entry ({error!r})"
            raise SystemExit(f"{klu_path} against {sparse_path}: {problem}") from None
        out["tables"] += rows
        out["past_bound"] += past
        out["constraint_values"] += values
        out["moved"] += moved
        counts = {solver: probes(model) for solver, model in (("sparse", sparse), ("klu", klu))}
        if any(count is not None for count in counts.values()):
            out["probes"].append({"cell": cell, "corner": corner, **counts})
    out["moved"].sort(key=lambda move: -abs(move["change_ps"]))
    return out


# report

def spoken(items):
    return ", ".join(items[:-1]) + f" and {items[-1]}" if len(items) > 1 else "".join(items)


def figure_text(figure):
    return "-" if figure is None else f"{figure:.6g}"


def place_text(place):
    names = " ".join(str(item) for key, item in place.items() if key in ("label", "pin", "figure"))
    numbers = [f"{key} {item:.6g}" for key, item in place.items() if key not in ("label", "pin", "figure")]
    return ", ".join(([names] if names else []) + numbers) or "-"


def count_text(count):
    return "-" if count is None else str(count)


def percent_text(change):
    return "-" if change is None else f"{change:+.4f}"


def ratio_text(ratio):
    return "-" if ratio is None else f"{ratio:.3f}"


def cost_line(label, figures):
    decks, seconds = figures["decks"], figures["core_seconds"]
    return (f"| {label} | {decks['sparse']} | {decks['klu']} | {seconds['sparse']:.1f} | {seconds['klu']:.1f} | "
            f"{ratio_text(figures['ratio'])} |")


def written_table(table):
    return table.split()[-1] in names.TABLES


def past_rows(rows):
    return (["| cell | corner | table | point | Sparse | KLU | change (%) |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
            + [f"| {short(row['cell'])} | {row['corner']} | {row['table']} | {place_text(row['point'])} | "
               f"{figure_text(row['sparse'])} | {figure_text(row['klu'])} | {row['change_percent']:+.4f} |"
               for row in rows])


def markdown(record):
    run, costs, found = record["run"], record["cost"], record["models"]
    sides = run["sides"]
    versions = sorted({version.split()[0] for side in sides.values() for version in side["ngspice"]})
    faster, slower = sorted(SOLVERS, key=lambda solver: sides[solver]["wall_seconds"])
    lines = [
        "# Sparse and KLU linear solvers", "",
        f"Both flip-flops ({spoken(CELLS)}) were characterised at {spoken(CORNERS)} by `{run['command']}`, "
        f"once with ngspice's Sparse solver and once with KLU, and the two builds were compared by "
        f"`{record['generated_by']}`. The decks ran on {' and '.join(versions)}. Both builds ran at the same time on the "
        f"same {run['cores']}-core machine with {run['jobs_each']} workers each, and the run took "
        f"{run['wall_seconds']:.0f} s ({run['wall_seconds'] / 60:.0f} min) of wall time. The {NAMES[faster]} "
        f"build took {sides[faster]['wall_seconds']:.0f} s and the {NAMES[slower]} build "
        f"{sides[slower]['wall_seconds']:.0f} s, so the last decks of the {NAMES[slower]} build ran on a lighter "
        f"machine, which favours {NAMES[slower]} in the ratios below.", "",
        "## Cost", "",
        "Core-seconds are those stored in each build's result cache, which holds one entry for every deck that ran "
        "and agrees with the build's records. Decks that name neither cell (the inverter's) are totalled as shared.",
        "",
        "| deck kind | corner | decks Sparse | decks KLU | core-s Sparse | core-s KLU | Sparse/KLU |",
        "| --- | --- | --- | --- | --- | --- | --- |"]
    lines += [cost_line(f"{row['kind']} | {row['corner']}", row) for row in costs["rows"]]
    lines += [cost_line("total | all", costs["total"]), "",
              "| cell | decks Sparse | decks KLU | core-s Sparse | core-s KLU | Sparse/KLU |",
              "| --- | --- | --- | --- | --- | --- |"]
    lines += [cost_line(row["cell"], row) for row in costs["cells"]]
    lines.append("")
    only = costs["one_side_only"]
    if any(only.values()):
        lines += [f"Decks that ran on the {NAMES[solver]} side only ({len(names)}): {', '.join(names)}."
                  for solver, names in only.items() if names]
    else:
        lines.append("Every deck ran on both sides.")

    lines += [
        "", "## Accuracy", "",
        "Each row gives the largest change of a KLU value against the Sparse value, in percent of the Sparse value, "
        "and the point where it occurs. Delays and slews are in ns and capacitances in pF. The bound of "
        f"{BOUND_PERCENT} % (the half-tolerance bound of the benches) applies to every delay and slew, which are "
        "the delay tables, the held-out points and the inverter's delays and slews. The arcs' effort and compact "
        "fits were not compared value by value.", "",
        "| cell | corner | table | values | largest change (%) | point | Sparse | KLU |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    lines += [f"| {short(row['cell'])} | {row['corner']} | {row['table']} | {row['values']} | "
              f"{percent_text(row['largest_percent'])} | {place_text(row['point'])} | {figure_text(row['sparse'])} | "
              f"{figure_text(row['klu'])} |" for row in found["tables"]]
    written = [row for row in found["past_bound"] if written_table(row["table"])]
    simulated = [row for row in found["past_bound"] if not written_table(row["table"])]
    largest = max((abs(row["largest_percent"]) for row in found["tables"]
                   if row["bounded"] and not written_table(row["table"]) and row["largest_percent"] is not None),
                  default=0.0)
    lines += ["", "### Simulated values past the bound", ""]
    if simulated:
        lines += past_rows(simulated)
    else:
        lines.append(f"No simulated delay or slew (grid, side states, held-out points, effort bench and inverter) "
                     f"changed by more than {BOUND_PERCENT} %. The largest change is {largest:.4f} %.")
    lines += ["", "### Written values past the bound", ""]
    if written:
        lines += [f"{len(written)} written values moved by more than {BOUND_PERCENT} %. Each lies in a row whose "
                  "row model took another h_s or number of terms on the two sides (table below), while the row's "
                  "measured values moved far less.", ""]
        lines += past_rows(written)
    else:
        lines.append(f"No written delay or slew changed by more than {BOUND_PERCENT} %.")
    if found["fit_changes"]:
        lines += ["", "Rows whose fitted row model changed between the sides:", "",
                  "| cell | corner | table | slew (ns) | Sparse terms, h_s | KLU terms, h_s | largest measured change (%) "
                  "| largest written change (%) |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
        lines += [f"| {short(row['cell'])} | {row['corner']} | {row['table']} | {row['slew']:.6g} | "
                  f"{row['sparse']['terms']}, {figure_text(row['sparse']['h_s'])} | "
                  f"{row['klu']['terms']}, {figure_text(row['klu']['h_s'])} | {row['measured_percent']:+.4f} | "
                  f"{row['written_percent']:+.4f} |" for row in found["fit_changes"]]

    moved = found["moved"]
    flagged = sum(move["past_resolution"] for move in moved)
    lines += ["", "## Constraints", ""]
    if moved:
        lines.append(f"{len(moved)} of {found['constraint_values']} constraint values moved, and {flagged} of them by "
                     f"more than the search's {RESOLUTION_PS:g} ps resolution. A change is the KLU value less the "
                     "Sparse value.")
    else:
        lines.append(f"None of the {found['constraint_values']} constraint values moved.")
    if moved:
        lines += ["", "| cell | corner | pin | related pin | timing_type | table | point | Sparse (ns) | KLU (ns) | "
                      f"change (ps) | past {RESOLUTION_PS:g} ps |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        lines += [f"| {short(move['cell'])} | {move['corner']} | {move['pin']} | {move['related_pin']} | "
                  f"{move['timing_type']} | {move['table']} | {place_text(move['point'])} | {move['sparse_ns']:.4f} | "
                  f"{move['klu_ns']:.4f} | {move['change_ps']:+g} | {'yes' if move['past_resolution'] else 'no'} |"
                  for move in moved]
    if found["probes"]:
        lines += ["", "Transient runs of the constraint searches (probes):", "",
                  "| cell | corner | Sparse | KLU |", "| --- | --- | --- | --- |"]
        lines += [f"| {short(row['cell'])} | {row['corner']} | {count_text(row['sparse'])} | {count_text(row['klu'])} |"
                  for row in found["probes"]]
        totals = record["probe_totals"]
        lines.append(f"| total | all | {totals['sparse']} | {totals['klu']} |")

    lines += ["", "## Against the committed model files", ""]
    main = record["main"]
    differing = [row for row in main["files"] if row["differs_in"]]
    keys = sorted({key for row in differing for key in row["differs_in"]})
    if keys == ["rebuilt_by"] or not differing:
        lines.append(f"The Sparse build's {len(main['files'])} model files equal those committed at {main['commit']}"
                     + (", apart from the rebuilt_by note of the last partial rebuild that "
                        f"{len(differing)} of them carried." if differing else "."))
        lines.append("The changes above are therefore the changes of the KLU build against the committed files.")
    else:
        lines += ["The Sparse build's model files differ from those committed at "
                  f"{main['commit']} in these keys, by the numbers and the largest relative change given. The "
                  "rebuilt_by note is the one that the committed files carried from their last partial rebuild.",
                  "", "| cell | corner | keys | numbers moved | measured values moved | largest relative change | at |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        lines += [f"| {short(row['cell'])} | {row['corner']} | {', '.join(row['differs_in'])} | "
                  f"{row['numbers_moved']} | {row['measured_moved']} | {row['largest_relative']:.3g} | "
                  f"{' '.join(map(str, row['largest_at'])) or '-'} |" for row in differing]

    played = record["playback"]
    sparse, klu = played["solvers"]["sparse"], played["solvers"]["klu"]
    largest = played["largest"]
    lines += ["", "## Playback", "",
              f"`{played['command']}` ran every playback deck of the KLU build's model files with both solvers in one "
              f"pool of {played['jobs']} workers. {sparse['decks']} decks took {sparse['core_seconds']:.1f} "
              f"core-seconds with Sparse and {klu['decks']} took {klu['core_seconds']:.1f} with KLU "
              f"({ratio_text(sparse['core_seconds'] / klu['core_seconds'])}). The largest change of a played value is "
              f"{largest['percent']:.4f} % ({largest.get('deck', '-')} {largest.get('point', '')} "
              f"{largest.get('value', '')})."]
    return "\n".join(lines) + "\n"


def committed_against(commit):
    """Each committed model file of the commit against the Sparse build's: equal, or the keys that differ."""
    rows = []
    for cell, corner, sparse_path, klu_path in model_paths():
        relative = f"models/{VIEW}/{corner}/{cell}.json"
        shown = subprocess.run(["git", "show", f"{commit}:{relative}"], cwd=ROOT, capture_output=True, text=True)
        if shown.returncode != 0:
            raise SystemExit(f"{commit}:{relative}: {shown.stderr.strip()}")
        try:
            old = json.loads(shown.stdout)
        except ValueError as error:
            raise SystemExit(f"{commit}:{relative}: not readable as JSON ({error})") from None
        sparse = read(sparse_path)
        keys = sorted(key for key in set(old) | set(sparse) if old.get(key) != sparse.get(key))
        moved = []
        for key in keys:
            if key != "rebuilt_by":
                moved += numbers_moved(old.get(key), sparse.get(key), (key,))
        largest = max(moved, default=(0.0, ()))
        measured = [at for _, at in moved if MEASURED_KEYS & set(at)]
        rows.append({"cell": cell, "corner": corner, "differs_in": keys, "numbers_moved": len(moved),
                     "measured_moved": len(measured),
                     "largest_relative": largest[0], "largest_at": list(largest[1])})
    return rows


# keys under which a model file keeps what ngspice measured rather than what was fitted
MEASURED_KEYS = {"measured", "states_measured", "delay_ns", "slew_ns", "rise_ns", "fall_ns", "rise_slew_ns",
                 "fall_slew_ns", "capacitance", "rise_capacitance", "fall_capacitance"}


def numbers_moved(old, new, at):
    """(relative change, place) of every number that differs between two trees of equal shape; any other
    difference is refused."""
    if isinstance(old, dict) and isinstance(new, dict) and old.keys() == new.keys():
        return [moved for key in old for moved in numbers_moved(old[key], new[key], at + (key,))]
    if isinstance(old, list) and isinstance(new, list) and len(old) == len(new):
        return [moved for n, pair in enumerate(zip(old, new)) for moved in numbers_moved(*pair, at + (n,))]
    if number(old) and number(new):
        return [] if old == new else [(abs(new - old) / max(abs(old), abs(new)), at)]
    if old == new:
        return []
    raise SystemExit(f"the Sparse build and the committed model file differ in more than numbers at {list(at)}")


def playback_figures():
    path = FOLDER / "playback.json"
    if not path.is_file():
        raise SystemExit(f"{path}: missing; run the playback step first")
    return read(path)


def compare(arguments):
    facts = run_facts()
    entries = {solver: cache_entries(solver) for solver in SOLVERS}
    check_cache(facts, entries)
    found = compare_models()
    record = {"generated_by": f"{COMPARE_COMMAND} --main {arguments.main}", "run": facts,
              "main": {"commit": arguments.main, "files": committed_against(arguments.main)},
              "playback": playback_figures(), "bound_percent": BOUND_PERCENT,
              "resolution_ps": RESOLUTION_PS, "cost": cost_table(entries), "models": found,
              "probe_totals": {solver: sum(row[solver] or 0 for row in found["probes"]) for solver in SOLVERS}}
    REPORTS.mkdir(parents=True, exist_ok=True)
    (REPORTS / "solver.json").write_text(json.dumps(record, indent=1) + "\n")
    (REPORTS / "solver.md").write_text(markdown(record))
    total = record["cost"]["total"]
    print(f"wrote {REPORTS / 'solver.md'} and solver.json: Sparse/KLU core-seconds {ratio_text(total['ratio'])}, "
          f"{len(found['past_bound'])} values past {BOUND_PERCENT} %, {len(found['moved'])} constraint values moved")


if __name__ == "__main__":
    main()
