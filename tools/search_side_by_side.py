"""Runs the constraint decks of both flip-flops with the search of an older commit and with this tree's, in one
pool, and writes the comparison that `python -m nuance report` reads.

    .venv/bin/python tools/search_side_by_side.py --old 9d5539f --jobs 8 --keep-new build/cache --dense
"""
import argparse
import contextlib
import fnmatch
import hashlib
import json
import os
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nuance import cells, constraints, corners, model, report, spice  # noqa: E402

CELLS = tuple(cells.library())
CORNERS = ("ss_n40C_1v60", "ss_125C_1v60", "tt_025C_1v80")
VIEW = "extracted"
# what builds and replays a deck
TREE_FOLDERS = ("nuance", "decks", "cells", "signoff")

# dense check of single points, 0.2 ps resolution and a 1 ps first step
DENSE_CORNER = "ss_n40C_1v60"
DENSE_RESOLUTION = 2
DENSE_STEP = 10

# One script serves both trees. It builds the constraint benches of the cells and either writes their decks or
# replays their results. The older tree has no constraint-only job, so first_decks builds the delay sweeps too
# and only the constraint benches are taken.
TREE_SCRIPT = r'''
import json, sys
from pathlib import Path
from nuance import constraints, model

task, cells, view, netlists, corners, data = sys.argv[1:7]
out = {}
results = json.loads(Path(data).read_text()) if task == "replay" else None
for cell in cells.split(","):
    for corner in corners.split(","):
        job = model.Job(view, corner, cell, Path(netlists) / corner)
        job.first_decks()
        for bench in job.benches:
            name = bench.deck.name
            if name in out:
                sys.exit(f"two benches build deck {name}")
            if task == "decks":
                out[name] = {"cell": cell, "text": bench.deck.text, "corner": bench.deck.corner,
                             "points": bench.deck.points, "timing_type": bench.spec.timing_type,
                             "table": bench.table, "state": bench.state}
            elif name in results:
                values, facts = constraints.replay(bench, results[name], job.corner.vdd)
                out[name] = {f"c{i}_{j}": {"value_ns": values[(i, j)], **facts[(i, j)]} for i, j in values}
print(json.dumps(out))
'''


def in_tree(tree, task, cells, corners_, netlists, data=""):
    process = subprocess.run([sys.executable, "-c", TREE_SCRIPT, task, ",".join(cells), VIEW, str(netlists),
                              ",".join(corners_), str(data)],
                             cwd=tree, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(tree)))
    if process.returncode != 0:
        raise SystemExit(f"{tree}: {task} failed\n{process.stderr}")
    return json.loads(process.stdout)


def old_tree(commit, folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", commit], cwd=ROOT, capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive, check=True)
    return folder


def listed():
    """The files of TREE_FOLDERS in the work tree, tracked or not, that git does not ignore."""
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "--", *TREE_FOLDERS], cwd=ROOT,
                         capture_output=True, text=True, check=True).stdout
    return sorted(path for path in set(out.splitlines()) if (ROOT / path).is_file())


def digest(tree, paths):
    total = hashlib.sha256()
    for path in paths:
        total.update(path.encode() + b"\0" + (tree / path).read_bytes())
    return total.hexdigest()


def new_tree(folder, paths):
    """A copy of the work tree, so that edits during the run reach neither the decks nor their replay."""
    if folder.exists():
        shutil.rmtree(folder)
    for path in paths:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / path, folder / path)
    return folder


def head(text):
    """A deck without its control lines."""
    return text.partition(".control\n")[0]


def pool_deck(search, name, deck):
    return spice.Deck(f"{search}_{name}", deck["text"], deck["corner"], deck["points"])


# the report checks every recorded flag with the same test
inside = report.inside_widened


def search_figures(points, seconds):
    transients = [point["probes"] for point in points.values()]
    return {"transients": sum(transients), "mean_transients": round(sum(transients) / len(transients), 3),
            "largest_transients": max(transients), "core_seconds": round(seconds, 1)}


def table_rows(decks, costs, replayed):
    """One row a deck: both searches' figures and every point's values.

    decks holds the new tree's deck facts by name, costs the core-seconds by pool deck name (old_NAME, new_NAME)
    and replayed each search's replayed points by deck name."""
    tables = []
    for name in sorted(decks):
        deck = decks[name]
        row = {"deck": name, "cell": deck["cell"], "corner": deck["corner"], "timing_type": deck["timing_type"],
               "table": deck["table"], "state": deck["state"]}
        for search in ("old", "new"):
            row[search] = search_figures(replayed[search][name], costs[f"{search}_{name}"])
        row["points"] = []
        for point in sorted(replayed["new"][name]):
            old, new = replayed["old"][name][point], replayed["new"][name][point]
            row["points"].append({
                "point": point, "old_ns": old["value_ns"], "new_ns": new["value_ns"],
                "difference_ps": round((new["value_ns"] - old["value_ns"]) * 1e3, 2),
                "old_bracket_ns": old["bracket_ns"], "inside": inside(new["value_ns"], old["bracket_ns"]),
                "old_transients": old["probes"], "new_transients": new["probes"],
                "prediction": new["prediction"], "outward": new["outward"], "model_steps": new["model_steps"]})
        tables.append(row)
    return tables


def totals(tables):
    """Each cell's sums and those of all cells together."""
    groups = {}
    for table in tables:
        for key in (table["cell"], "all"):
            group = groups.setdefault(key, {"tables": 0, "points": 0, "old": [0, 0.0], "new": [0, 0.0]})
            group["tables"] += 1
            group["points"] += len(table["points"])
            for search in ("old", "new"):
                group[search][0] += table[search]["transients"]
                group[search][1] += table[search]["core_seconds"]
    out = {}
    for key, group in groups.items():
        out[key] = {"tables": group["tables"], "points": group["points"]}
        for search in ("old", "new"):
            transients, seconds = group[search]
            out[key][search] = {"transients": transients, "mean_transients": round(transients / group["points"], 3),
                                "core_seconds": round(seconds, 1)}
        old, new = out[key]["old"]["core_seconds"], out[key]["new"]["core_seconds"]
        out[key]["saving_core_seconds"] = round(old - new, 1)
        out[key]["saving_percent"] = round(100 * (old - new) / old, 1) if old else None
    return out


@contextlib.contextmanager
def dense_search(start_ticks=None):
    """The dense check's resolution, and a first probe at start_ticks where a bench is built; this process only."""
    saved = constraints.RESOLUTION, constraints.predict
    constraints.RESOLUTION = DENSE_RESOLUTION
    if start_ticks is not None:
        constraints.predict = lambda *arguments, **keywords: constraints.Prediction(
            "dense", (), start_ticks * constraints.WEIGHT, DENSE_STEP)
    try:
        yield
    finally:
        constraints.RESOLUTION, constraints.predict = saved


def dense_benches(cells, selected, values, netlists):
    """Up to three points of every selected table at DENSE_CORNER, each a table of its own.

    A point alone has its own reference probe, which may not fit within the stop limit at the slowest
    ramps, so the next candidate of error_control's order stands in for it."""
    # error_control imports this module, so its import waits until it is needed
    from error_control import candidates

    made, skipped = [], []
    for cell in cells:
        job = model.Job(VIEW, DENSE_CORNER, cell, Path(netlists) / DENSE_CORNER)
        job.first_decks()
        for bench in job.benches:
            table = bench.deck.name
            if table not in selected:
                continue
            taken = 0
            for i, j in candidates(bench):
                if taken == 3:
                    break
                point = constraints.point_name(i, j)
                start = constraints.ticks(values[table][point]["value_ns"])
                name = f"dense_{table}_{point}"
                try:
                    with dense_search(start):
                        alone = constraints.constraint_bench(
                            job.cell, bench.spec, bench.table, job.corner, job.header, job.netlists,
                            [bench.index_1[i]], [] if bench.spec.pulse else [bench.index_2[j]], bench.load_pf,
                            name, bench.state)
                except constraints.ConstraintError as error:
                    skipped.append({"cell": cell, "deck": table, "point": point, "reason": str(error)})
                    continue
                made.append((alone, {"cell": cell, "deck": table, "point": point}))
                taken += 1
    return made, skipped


def dense_rows(made, results, costs, replayed, vdd):
    """The dense passing end of every point searched alone, and both searches' values above it (ps)."""
    rows, failed = [], []
    for alone, info in made:
        table, point = info["deck"], info["point"]
        try:
            with dense_search():
                found, facts = constraints.replay(alone, results[alone.deck.name], vdd)
        except constraints.ConstraintError as error:
            failed.append({**info, "reason": str(error)})
            continue
        dense = found[(0, 0)]
        old, new = replayed["old"][table][point], replayed["new"][table][point]
        rows.append({**info, "dense_ns": dense, "dense_bracket_ns": facts[(0, 0)]["bracket_ns"],
                     "old_ns": old["value_ns"], "new_ns": new["value_ns"],
                     "old_above_ps": round((old["value_ns"] - dense) * 1e3, 2),
                     "new_above_ps": round((new["value_ns"] - dense) * 1e3, 2),
                     "transients": facts[(0, 0)]["probes"], "core_seconds": round(costs[alone.deck.name], 1),
                     "reference_ns": facts[(0, 0)]["reference_ns"], "table_reference_ns": new["reference_ns"]})
    return rows, failed


def product_keys(cells, corners_):
    """Cache keys of the decks that `make models ARCS=constraints` builds in this tree."""
    keys = {}
    for cell in cells:
        for corner in corners_:
            try:
                job = model.Job(VIEW, corner, cell, ROOT / "build" / "netlists" / VIEW / corner, [model.CONSTRAINTS])
                keys.update({spice.cache_key(deck): deck.name for deck in job.first_decks()})
            except model.ModelError as error:
                raise SystemExit(f"make models ARCS=constraints cannot build the decks of {cell} at {corner}, so "
                                 f"none would be taken from the cache: {error}") from None
    return keys


def keep(decks, cache, folder):
    """Copies the new tree's results into another cache under the product's deck names."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, deck in decks.items():
        key = spice.cache_key(pool_deck("new", name, deck))
        entry = json.loads((cache / f"{key}.json").read_text())
        entry["deck"] = name
        partial = folder / f"{key}.part"
        partial.write_text(json.dumps(entry))
        partial.replace(folder / f"{key}.json")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--old", required=True, help="the commit whose search is compared")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--decks", help="only the decks whose names match this pattern (fnmatch)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--keep-new", metavar="DIR", help="copy the new tree's results into this result cache")
    parser.add_argument("--dense", action="store_true",
                        help=f"search three points of every table at {DENSE_CORNER} alone to 0.2 ps")
    parser.add_argument("--out", default="reports/constraint_search.json")
    parser.add_argument("--work", default="build/side")
    arguments = parser.parse_args()
    if arguments.dense and DENSE_CORNER not in arguments.corners:
        raise SystemExit(f"--dense needs {DENSE_CORNER} among the corners")

    # this process builds the dense decks and checks the product's, so its modules must be those of the copy
    paths = listed()
    started = digest(ROOT, paths)
    work = ROOT / arguments.work
    netlists = (ROOT / "build" / "netlists" / VIEW).resolve()
    old = old_tree(arguments.old, work / "old")
    new = new_tree(work / "new", paths)
    if digest(new, paths) != started:
        raise SystemExit("the work tree changed while it was copied; run again")
    decks = {"old": in_tree(old, "decks", arguments.cells, arguments.corners, netlists),
             "new": in_tree(new, "decks", arguments.cells, arguments.corners, netlists)}
    if sorted(decks["old"]) != sorted(decks["new"]):
        raise SystemExit("the two trees build different constraint decks")
    # only the control lines may differ, so that the search alone differs
    changed = [name for name in decks["new"] if head(decks["old"][name]["text"]) != head(decks["new"][name]["text"])]
    if changed:
        raise SystemExit(f"the two trees differ outside the control lines of {', '.join(sorted(changed))}")
    if arguments.decks:
        for search in decks:
            decks[search] = {name: deck for name, deck in decks[search].items()
                             if fnmatch.fnmatchcase(name, arguments.decks)}
        if not decks["new"]:
            raise SystemExit(f"no constraint deck matches {arguments.decks}")

    # the product must build the very decks that are kept, or make would run them again
    if arguments.keep_new:
        made = product_keys(arguments.cells, arguments.corners)
        missing = [name for name, deck in decks["new"].items()
                   if spice.cache_key(pool_deck("new", name, deck)) not in made]
        if missing:
            raise SystemExit(f"make models ARCS=constraints would not build {', '.join(sorted(missing))} as here")

    # alternate the two searches, so that both meet the same load on the cores
    runs = [pool_deck(search, name, decks[search][name]) for name in sorted(decks["new"]) for search in ("old", "new")]
    cache = work / "cache"
    if cache.exists():
        shutil.rmtree(cache)
    costs = {}
    clock = time.time()
    results, seconds, hits = spice.run_all(runs, {deck.name: {} for deck in runs}, cache, work / "runs",
                                           arguments.jobs, out=lambda line: print(line, flush=True), costs=costs)
    wall = time.time() - clock
    if hits:
        raise SystemExit(f"{hits} decks came from a cache that was emptied")

    replayed = {}
    for search, tree in (("old", old), ("new", new)):
        data = work / f"{search}_results.json"
        data.write_text(json.dumps({name: results[f"{search}_{name}"] for name in decks[search]}))
        replayed[search] = in_tree(tree, "replay", arguments.cells, arguments.corners, netlists, data)
        if sorted(replayed[search]) != sorted(decks[search]):
            raise SystemExit(f"the {search} tree replayed {len(replayed[search])} of {len(decks[search])} decks")
    tables = table_rows(decks["new"], costs, replayed)
    record = {"generated_by": "python tools/search_side_by_side.py " + shlex.join(sys.argv[1:]),
              "old": arguments.old, "cells": arguments.cells, "corners": arguments.corners,
              "deck_pattern": arguments.decks, "jobs": arguments.jobs, "ngspice": spice.ngspice_version(),
              "wall_seconds": round(wall, 1), "core_seconds": round(seconds, 1), "tables": tables,
              "totals": totals(tables), "dense": None}

    # the dense decks start from the new values, so they run in a second pool
    if arguments.dense:
        selected = {name for name, deck in decks["new"].items() if deck["corner"] == DENSE_CORNER}
        made, skipped = dense_benches(arguments.cells, selected, replayed["new"], netlists)
        dense_decks = [alone.deck for alone, _ in made]
        dense_costs = {}
        clock = time.time()
        dense_results, dense_seconds, hits = spice.run_all(dense_decks, {deck.name: {} for deck in dense_decks},
                                                           cache, work / "runs", arguments.jobs,
                                                           out=lambda line: print(line, flush=True),
                                                           costs=dense_costs)
        if hits:
            raise SystemExit(f"{hits} dense decks came from a cache that was emptied")
        rows, failed = dense_rows(made, dense_results, dense_costs, replayed, corners.get(DENSE_CORNER).vdd)
        record["dense"] = {"corner": DENSE_CORNER, "resolution_ps": DENSE_RESOLUTION * constraints.TICK_NS * 1e3,
                           "first_step_ps": DENSE_STEP * constraints.TICK_NS * 1e3, "decks": len(dense_decks),
                           "core_seconds": round(dense_seconds, 1), "wall_seconds": round(time.time() - clock, 1),
                           "points": rows, "not_cut": skipped, "failed": failed}

    out = ROOT / arguments.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")

    outside = [(table["deck"], point["point"]) for table in tables for point in table["points"] if not point["inside"]]
    every = record["totals"]["all"]
    print(f"wrote {out}: {len(runs)} decks, {seconds:.1f} core-seconds, {wall:.1f} s; mean transients a point "
          f"{every['old']['mean_transients']} old, {every['new']['mean_transients']} new; {len(outside)} values "
          f"outside the old bracket widened by 1 ps")
    for deck, point in outside:
        print(f"outside: {deck} {point}")
    if record["dense"] is not None:
        dense = record["dense"]
        print(f"dense check: {len(dense['points'])} points in {dense['decks']} decks, {dense['core_seconds']} "
              f"core-seconds; {len(dense['not_cut'])} not cut, {len(dense['failed'])} failed")

    # make builds its decks from the work tree as it is then, so a changed tree would not take them
    if arguments.keep_new:
        if listed() != paths or digest(ROOT, paths) != started:
            raise SystemExit(f"the work tree changed during the run, so make would not take the results; "
                             f"none were kept in {arguments.keep_new}")
        keep(decks["new"], cache, ROOT / arguments.keep_new)
        print(f"kept {len(decks['new'])} results of the new search in {arguments.keep_new}", flush=True)

    if record["dense"] is not None and record["dense"]["failed"]:
        raise SystemExit("the dense search failed at " +
                         ", ".join(f"{row['deck']} {row['point']}" for row in dense["failed"]))


if __name__ == "__main__":
    main()
