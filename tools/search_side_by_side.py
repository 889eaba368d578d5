"""Runs the constraint decks of a cell with the search of an older commit and with this tree's, in one pool.

Both searches use the older commit's step limit, so that only the search differs. The summary (per table:
transients a point, core-seconds, every written value and the older final bracket) goes to a JSON file
that `python -m nuance report` reads.

    .venv/bin/python tools/search_side_by_side.py --old 6879725 --jobs 8 --out reports/constraint_search.json
"""
import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nuance import spice  # noqa: E402

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNERS = ("ss_n40C_1v60", "ss_125C_1v60", "tt_025C_1v80")
VIEW = "extracted"

# one script serves both trees: it builds the constraint benches of the cell, and either writes their decks or
# replays their results; in the new tree it puts back the older step limit first
TREE_SCRIPT = r'''
import json, sys
from pathlib import Path
from nuance import constraints, model

task, cell, view, netlists, corners, old_limit, data = sys.argv[1:8]
if old_limit == "1":
    if not hasattr(constraints, "step_limit_ns"):
        sys.exit("nuance.constraints has no step_limit_ns, so the older step limit cannot be put back")
    constraints.step_limit_ns = lambda ramp_1, ramp_2, *rest: min(0.02, max(0.002, min(ramp_1, ramp_2) / 4))
out = {}
results = json.loads(Path(data).read_text()) if task == "replay" else None
for corner in corners.split(","):
    job = model.Job(view, corner, cell, Path(netlists) / corner)
    job.first_decks()
    for bench in job.benches:
        name = bench.deck.name
        if task == "decks":
            out[name] = {"text": bench.deck.text, "corner": bench.deck.corner, "points": bench.deck.points,
                         "timing_type": bench.spec.timing_type, "table": bench.table, "state": bench.state}
            continue
        values, facts = constraints.replay(bench, results[name], job.corner.vdd)
        out[name] = {f"c{i}_{j}": {"value_ns": values[(i, j)], **facts[(i, j)]} for i, j in values}
print(json.dumps(out))
'''


def in_tree(tree, task, netlists, old_limit, data=""):
    process = subprocess.run([sys.executable, "-c", TREE_SCRIPT, task, CELL, VIEW, str(netlists), ",".join(CORNERS),
                              "1" if old_limit else "0", str(data)],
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


def summary(decks, costs, replayed):
    tables = []
    for name in sorted(decks["new"]):
        deck = decks["new"][name]
        row = {"deck": name, "corner": deck["corner"], "timing_type": deck["timing_type"], "table": deck["table"],
               "state": deck["state"], "points": []}
        for search in ("old", "new"):
            facts = replayed[search][name]
            probes = [point["probes"] for point in facts.values()]
            row[search] = {"transients": sum(probes), "mean_transients": sum(probes) / len(probes),
                           "largest_transients": max(probes), "core_seconds": round(costs[f"{search}_{name}"], 1)}
        for point in sorted(replayed["new"][name]):
            old, new = replayed["old"][name][point], replayed["new"][name][point]
            low, high = old["bracket_ns"]
            value = new["value_ns"]
            row["points"].append({
                "point": point, "old_ns": old["value_ns"], "new_ns": value,
                "difference_ps": round((value - old["value_ns"]) * 1e3, 2),
                "old_bracket_ns": [low, high],
                "inside": low - 0.001 - 1e-9 <= value <= high + 0.001 + 1e-9,
                "old_transients": old["probes"], "new_transients": new["probes"]})
        tables.append(row)
    return tables


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--old", required=True, help="the commit whose search is compared")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out", default="reports/constraint_search.json")
    parser.add_argument("--work", default="build/side")
    arguments = parser.parse_args()

    work = ROOT / arguments.work
    netlists = (ROOT / "build" / "netlists" / VIEW).resolve()
    old = old_tree(arguments.old, work / "old")
    decks = {"old": in_tree(old, "decks", netlists, False), "new": in_tree(ROOT, "decks", netlists, True)}
    if sorted(decks["old"]) != sorted(decks["new"]):
        raise SystemExit("the two trees build different constraint decks")

    # alternate the two searches, so that both meet the same load on the cores
    runs = []
    for name in sorted(decks["new"]):
        for search in ("old", "new"):
            deck = decks[search][name]
            runs.append(spice.Deck(f"{search}_{name}", deck["text"], deck["corner"], deck["points"]))
    cache = work / "cache"
    if cache.exists():
        shutil.rmtree(cache)
    costs = {}
    started = time.time()
    results, seconds, hits = spice.run_all(runs, {deck.name: {} for deck in runs}, cache, work / "runs",
                                           arguments.jobs, out=lambda line: print(line, flush=True), costs=costs)
    wall = time.time() - started
    if hits:
        raise SystemExit(f"{hits} decks came from a cache that was emptied")

    replayed = {}
    for search, tree in (("old", old), ("new", ROOT)):
        data = work / f"{search}_results.json"
        data.write_text(json.dumps({name: results[f"{search}_{name}"] for name in decks[search]}))
        replayed[search] = in_tree(tree, "replay", netlists, search == "new", data)

    command = (f"python tools/search_side_by_side.py --old {arguments.old} --jobs {arguments.jobs} "
               f"--out {arguments.out}")
    record = {"generated_by": command, "cell": CELL, "old": arguments.old, "jobs": arguments.jobs,
              "ngspice": spice.ngspice_version(), "wall_seconds": round(wall, 1), "core_seconds": round(seconds, 1),
              "tables": summary(decks, costs, replayed)}
    out = ROOT / arguments.out
    out.write_text(json.dumps(record, indent=1) + "\n")
    outside = [(table["deck"], point["point"]) for table in record["tables"] for point in table["points"]
               if not point["inside"]]
    print(f"wrote {out}: {len(runs)} decks, {seconds:.1f} core-seconds, {wall:.1f} s; "
          f"{len(outside)} values outside the old bracket widened by 1 ps")
    for deck, point in outside:
        print(f"outside: {deck} {point}")


if __name__ == "__main__":
    main()
