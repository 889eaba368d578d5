"""Error-control study of the delay benches: single points cut from the characterisation decks and run at
other settings, converged runs among them.

    .venv/bin/python tools/error_control.py points --jobs 8 --out build/study/points.json \
        --variant converged:none:0.5p --variant n1:chgtol=1e-17,trtol=0.05:50p
"""
import argparse
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import search_side_by_side  # noqa: E402
from nuance import benches, cells, constraints, corners, model, names, spice  # noqa: E402

CELLS = tuple(cells.library())
CORNERS = ("ss_n40C_1v60", "tt_025C_1v80")
VIEW = "extracted"
TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$")
OPTION = re.compile(r"^\.option .*$\n", re.MULTILINE)


def blocks(text):
    """The deck without its control lines, the lines before the first point and each point's lines."""
    head, _, rest = text.partition(".control\n")
    control, _, tail = rest.partition(".endc\n")
    lines = control.splitlines()
    prefix, points, current = [], [], None
    for line in lines:
        if line.startswith("alterparam") and (current is None or not current[-1].startswith("alterparam")):
            current = [line]
            points.append(current)
        elif current is None:
            prefix.append(line)
        else:
            current.append(line)
    named = {}
    for block in points:
        tags = {match.group(1) for match in re.finditer(r'echo "nw (\S+) ', "\n".join(block))}
        if len(tags) != 1:
            raise SystemExit(f"point block names {sorted(tags)}")
        named[tags.pop()] = block
    return head, prefix, named, tail


def single(text, point, options, guard):
    """One point of a deck at other settings: options None drops the deck's own tolerances and keeps its
    solver."""
    head, prefix, named, tail = blocks(text)
    line = spice.option_line(spice.requested_solver(head, point))
    head = OPTION.sub("", head)
    if options:
        line += " " + options
    head = re.sub(r"^(\.temp .*)$", lambda match: match.group(1) + "\n" + line, head, count=1, flags=re.MULTILINE)
    lines = []
    for line in named[point]:
        match = TRAN.match(line)
        if match and guard != "keep":
            line = f"tran {match.group(1)} {match.group(2)} 0 {guard}"
        lines.append(line)
    if not any(TRAN.match(line) for line in lines):
        raise SystemExit(f"point {point} has no tran line")
    return head + ".control\n" + "\n".join(prefix + lines) + "\n.endc\n" + tail


def chosen(kind, points):
    """The points of each bench kind that the study judges."""
    if kind == "grid":
        tags = [tag for tag in points if tag.startswith("p")]
        last_i = max(int(tag[1:].split("_")[0]) for tag in tags)
        last_j = max(int(tag.split("_")[1]) for tag in tags)
        return [f"p{i}_{j}" for i in (0, last_i) for j in (0, last_j)]
    if kind == "cap":
        return ["c"]
    return [points[0], points[-1]]


def kind_of(name):
    return name.split("_")[0]


def all_decks(cell, corner):
    """Every delay deck of the first and second pass at one corner, with the committed capacitances."""
    committed = json.loads(model.model_path(ROOT / "models", VIEW, corner, cell).read_text())
    job = model.Job(VIEW, corner, cell, ROOT / "build" / "netlists" / VIEW / corner)
    decks = [deck for deck in job.first_decks() if not deck.name.startswith("constraint")]
    caps = {pin["name"]: {"capacitance": pin["capacitance"]} for pin in committed["pins"] if "capacitance" in pin}
    caps["inverter"] = {"capacitance": committed["inverter"]["capacitance"]}
    names = {sweep.decks[0].name: name for name, (sweep, _) in job.capacitance.items()}
    saved = model.capacitance
    model.capacitance = lambda results, deck, vdd, line: caps[names[deck]]
    try:
        decks += job.second_decks()
    finally:
        model.capacitance = saved
    return decks


def points_command(arguments):
    variants = []
    for text in arguments.variant:
        label, options, guard = text.split(":")
        variants.append((label, None if options == "none" else options.replace(",", " "), guard))
    runs, expected, meta = [], {}, {}
    for cell in arguments.cell:
        for corner in arguments.corner:
            by_kind = {}
            for deck in all_decks(cell, corner):
                by_kind.setdefault((kind_of(deck.name), deck.name.rsplit("_", 1)[0] if kind_of(deck.name) in
                                    ("grid", "heldout", "mismatch") else deck.name), []).append(deck)
            for (kind, group), decks in by_kind.items():
                if arguments.kind and kind not in arguments.kind:
                    continue
                order = [point for deck in decks for point in deck.points]
                if kind == "grid":
                    order = sorted(order)
                for point in chosen(kind, order):
                    deck = next(deck for deck in decks if point in deck.points)
                    _, _, named, _ = blocks(deck.text)
                    names = sorted({match.group(1) for match in
                                    re.finditer(rf'echo "nw {re.escape(point)} (\S+) ', "\n".join(named[point]))})
                    for label, options, guard in variants:
                        name = f"{label}__{deck.name}__{point}"
                        if name in meta:
                            continue
                        runs.append(spice.Deck(name, single(deck.text, point, options, guard), corner, [point]))
                        expected[name] = {point: names}
                        meta[name] = {"variant": label, "deck": deck.name, "group": group, "kind": kind,
                                      "point": point, "cell": cell, "corner": corner}
    # converged runs are the longest, so they start first
    runs.sort(key=lambda deck: not deck.name.startswith(variants[0][0]))
    print(f"{len(runs)} single-point decks", flush=True)
    costs = {}
    started = time.time()
    results, seconds, hits = spice.run_all(runs, expected, arguments.cache, arguments.runs, arguments.jobs,
                                           lambda line: print(line, flush=True), costs)
    out = {name: {**meta[name], "values": results[name][meta[name]["point"]],
                  "core_seconds": spice.stored_seconds(deck, arguments.cache)}
           for name, deck in ((deck.name, deck) for deck in runs)}
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(json.dumps({"variants": arguments.variant, "runs": out,
                                               "wall_seconds": round(time.time() - started, 1),
                                               "jobs": arguments.jobs}, indent=1) + "\n")


class Converged:
    """Default tolerances and a 0.5 ps step limit, the reference of the study; below any load's charge check.
    It solves with the constraint bench's solver."""
    guard = 0.5e-12

    def option(self):
        return spice.option_line(benches.error_control("constraint").solver)

    def check(self, load_pf, vdd, where):
        return self


def candidates(bench):
    """Points of a table in the order the study takes them, three a table. A lone point with the slowest
    ramps may have no reference probe within 20 ns, so later points stand in for it."""
    if bench.spec.pulse:
        return [(i, 0) for i in range(len(bench.index_1))]
    last_i, last_j = len(bench.index_1) - 1, len(bench.index_2) - 1
    order = [(0, 0), (last_i // 2, last_j // 2), (last_i, last_j), (last_i, last_j - 1), (last_i - 1, last_j),
             (last_i, 0), (0, last_j)]
    return list(dict.fromkeys(order))


def constraints_command(arguments):
    """Each chosen point of every constraint table searched again alone, with converged settings or the new
    ones, started at the value that the new settings wrote with a 1 ps outward step."""
    folder = ROOT / arguments.folder
    control = Converged() if arguments.settings == "converged" else benches.error_control("constraint")
    start = {}
    saved = constraints.predict
    constraints.predict = lambda *args: constraints.Prediction(
        "first", (), start["ticks"][0] * constraints.WEIGHT, start["ticks"][1]) if start else saved(*args)
    try:
        made = []
        for cell in arguments.cell:
            written = json.loads(model.model_path(folder / "new" / "models", VIEW, arguments.corner, cell).read_text())
            job = model.Job(VIEW, arguments.corner, cell, ROOT / "build" / "netlists" / VIEW / arguments.corner)
            start.clear()
            job.first_decks()
            for bench in job.benches:
                spec = bench.spec
                entry = next(entry for entry in written["constraints"]
                             if (entry["pin"], entry["related_pin"], entry["timing_type"]) ==
                             (spec.pin, spec.related_pin, spec.timing_type))
                values = entry["search"][bench.table]["states"][bench.state]["values"]
                taken = 0
                for i, j in candidates(bench):
                    if taken == 3:
                        break
                    value = values[i] if spec.pulse else values[i][j]
                    ticks = constraints.ticks(value)
                    start["ticks"] = (ticks, constraints.RESOLUTION)
                    name = f"{bench.deck.name}__c{i}_{j}"
                    try:
                        point = constraints.constraint_bench(job.cell, spec, bench.table, job.corner, job.header,
                                                             job.netlists, [bench.index_1[i]],
                                                             [] if spec.pulse else [bench.index_2[j]],
                                                             bench.load_pf, name, bench.state, control)
                    except constraints.ConstraintError as error:
                        print(f"{name} left for the next point: {error}", flush=True)
                        continue
                    made.append((point, start["ticks"], {"cell": cell, "deck": bench.deck.name, "i": i, "j": j,
                                                          "written_ns": value}))
                    taken += 1
                if taken < 3:
                    raise SystemExit(f"{bench.deck.name}: only {taken} points could be searched alone")
        decks = [point.deck for point, _, _ in made]
        print(f"{len(decks)} converged constraint decks", flush=True)
        results, _, _ = spice.run_all(decks, {deck.name: {} for deck in decks}, arguments.cache, arguments.runs,
                                      arguments.jobs, lambda line: print(line, flush=True))
        out = {}
        vdd = corners.get(arguments.corner).vdd
        for point, ticks, info in made:
            start["ticks"] = ticks
            found, facts = constraints.replay(point, results[point.deck.name], vdd)
            out[point.deck.name] = {**info, "converged_ns": found[(0, 0)], "probes": facts[(0, 0)]["probes"],
                                    "outward": facts[(0, 0)]["outward"],
                                    "core_seconds": spice.stored_seconds(point.deck, arguments.cache)}
    finally:
        constraints.predict = saved
    Path(arguments.out).write_text(json.dumps(out, indent=1) + "\n")


def second_command(arguments):
    """The second simulation of tests/test_constraint_second.py at its at-value points, on the model files of a
    commit or of the work tree: each point's value, its verdict there and the first 0.25 ps step above it that
    passes."""
    sys.path.insert(0, str(ROOT))
    from tests import test_constraint_second as second

    folder = ROOT / arguments.folder / f"second_{arguments.commit or 'tree'}"
    if folder.exists():
        shutil.rmtree(folder)
    if arguments.commit:
        models = folder / "models"
        for point in second.POINTS.values():
            path = models / VIEW / point.corner / f"{point.cell}.json"
            if not path.is_file():
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_bytes(subprocess.run(["git", "show", f"{arguments.commit}:models/{VIEW}/{point.corner}/"
                                                 f"{point.cell}.json"], cwd=ROOT, capture_output=True,
                                                check=True).stdout)
        second.model_path = lambda point: models / VIEW / point.corner / f"{point.cell}.json"
    done, seconds = second.simulate(folder, arguments.jobs, scan=True)
    rows = []
    for name, point in second.POINTS.items():
        if not point.at_value:
            continue
        result = done[name]
        for run in ("value", *(second.step_name(step) for step in range(1, second.STEPS + 1))):
            second.check_stimulus(result, run)
        outcome = second.verdict(result, "value")
        rows.append({"name": name, "cell": point.cell, "corner": point.corner, "timing_type": point.timing_type,
                     "table": point.table, "clock_slew": point.clock_slew, "data_slew": point.data_slew,
                     "value_ns": result.value_ns, "passes": outcome.passed, "reason": outcome.reason,
                     "boundary_ps": second.boundary_ps(result)})
    Path(arguments.out).write_text(json.dumps({"commit": arguments.commit, "core_seconds": seconds, "rows": rows},
                                              indent=1) + "\n")


def old_tree(commit, folder):
    search_side_by_side.old_tree(commit, folder)
    shutil.copytree(ROOT / "build" / "netlists", folder / "build" / "netlists")
    return folder


def snapshot(folder):
    """The work tree's package, decks and cells as they are now, so that edits made during the run stay out."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("nuance", "decks", "cells", "signoff"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "build" / "netlists", folder / "build" / "netlists")
    return folder


def library_command(arguments):
    """Both trees characterise every cell at the three corners at once, each on half of the workers."""
    study = ROOT / arguments.folder
    trees = {"today": old_tree(arguments.old, study / "today_tree"), "new": snapshot(study / "new_tree")}
    processes = {}
    for label, tree in trees.items():
        out = study / label
        out.mkdir(parents=True, exist_ok=True)
        commands = [f"{sys.executable} -m nuance characterise --view {VIEW} --corner {' '.join(arguments.corner)} "
                    f"--cell {cell} --build build --models {out / 'models'} --cache {out / 'cache'} "
                    f"--records {out / 'records'} --jobs {arguments.jobs}" for cell in arguments.cell]
        log = open(out / "characterise.log", "w")
        processes[label] = subprocess.Popen(["bash", "-euo", "pipefail", "-c", " && ".join(commands)], cwd=tree,
                                            stdout=log, stderr=subprocess.STDOUT,
                                            env=dict(os.environ, PYTHONPATH=str(tree)))
    failed = [label for label, process in processes.items() if process.wait() != 0]
    if failed:
        raise SystemExit(f"characterisation failed in {', '.join(failed)}; see {study}/LABEL/characterise.log")


def cached(folder):
    """Every deck run in a study folder's cache: {(deck, corner): entry}."""
    found = {}
    for path in sorted((folder / "cache").glob("*.json")):
        entry = json.loads(path.read_text())
        found[(entry["deck"], entry["corner"])] = entry
    return found


def deck_kind(name):
    kind = name.split("_")[0]
    return "refine" if kind.startswith("refine") else kind


def relative_pct(value, reference):
    return 100.0 * (value - reference) / abs(reference)


def judged_values(values):
    return {key: value for key, value in values.items() if key[0] in "dsq"}


SINGLE = (("single", "n05"), ("half", "h05"), ("coarse", "coarse"), ("guard 200 ps", "g200"),
          ("guard 200 ps, half", "h200"))


def converged_rows(runs, today, new):
    """Worst error of each setting against the converged run, by bench kind and corner. today and new are the
    point's own values in the full decks of the side-by-side run; the others are single-point runs."""
    rows = {}
    for name, run in runs.items():
        if run["variant"] != "conv":
            continue
        reference = judged_values(run["values"])
        row = rows.setdefault((run["kind"], run["corner"]), {"points": 0, "values": 0})
        row["points"] += 1
        row["values"] += len(reference)
        settings = {label: runs.get(name.replace("conv__", f"{variant}__", 1), {}).get("values")
                    for label, variant in SINGLE}
        for label, found in (("today", today), ("new", new)):
            deck = found.get((run["deck"], run["corner"]))
            settings[label] = None if deck is None else deck["results"][run["point"]]
        for label, values in settings.items():
            if values is None:
                row[label] = None
                continue
            if label in row and row[label] is None:
                continue
            row.setdefault(label, (0.0, ""))
            for key, value in reference.items():
                error = relative_pct(values[key], value)
                if abs(error) > abs(row[label][0]):
                    row[label] = (error, f"{run['deck']} {run['point']} {key}")
    return rows


def single_costs(runs):
    """Core-seconds of the single-point runs of each variant, over the points that every variant ran."""
    points = {}
    for run in runs.values():
        points.setdefault((run["deck"], run["point"], run["corner"]), {})[run["variant"]] = run["core_seconds"]
    variants = sorted({run["variant"] for run in runs.values()})
    totals = {}
    for variant in variants:
        shared = [costs for costs in points.values() if variant in costs and "n05" in costs]
        totals[variant] = (len(shared), sum(costs[variant] for costs in shared), sum(costs["n05"] for costs in shared))
    return totals


def cost_rows(today, new):
    rows = {}
    for label, found in (("today", today), ("new", new)):
        for (deck, corner), entry in found.items():
            row = rows.setdefault((deck_kind(deck), corner), {"today": [0, 0.0], "new": [0, 0.0]})
            row[label][0] += 1
            row[label][1] += entry["core_seconds"]
    return rows


def table_changes(today_models, new_models, cells, corners_):
    """Largest change of every written delay table and of every constraint table, new against today."""
    delay, constraint = [], []
    for cell in cells:
        for corner in corners_:
            old = json.loads(model.model_path(today_models, VIEW, corner, cell).read_text())
            fresh = json.loads(model.model_path(new_models, VIEW, corner, cell).read_text())
            for group in ("arcs", "left_out"):
                for before, after in zip(old[group], fresh[group]):
                    for name in names.TABLES:
                        if name not in before:
                            continue
                        worst = (0.0, None)
                        for i, (row_before, row_after) in enumerate(zip(before[name], after[name])):
                            for j, (value_before, value_after) in enumerate(zip(row_before, row_after)):
                                change = relative_pct(value_after, value_before)
                                if abs(change) >= abs(worst[0]):
                                    worst = (change, (before["index_1"][i], before["index_2"][j]))
                        delay.append({"cell": cell, "corner": corner, "arc": f"{before['related_pin']}-{before['pin']}",
                                      "written": group == "arcs", "table": name, "change_pct": worst[0],
                                      "point": worst[1],
                                      "fit_before": before["fit"]["tables"][name]["worst"]["error_pct"],
                                      "fit_after": after["fit"]["tables"][name]["worst"]["error_pct"],
                                      "unseen_before": before["heldout"]["worst"][name]["error_pct"],
                                      "unseen_after": after["heldout"]["worst"][name]["error_pct"]})
            for before, after in zip(old["constraints"], fresh["constraints"]):
                for table in ("rise_constraint", "fall_constraint"):
                    if table not in before:
                        continue
                    values_before, values_after = before[table], after[table]
                    if not isinstance(values_before[0], list):
                        values_before, values_after = [[value] for value in values_before], \
                            [[value] for value in values_after]
                    changes = [(1e3 * (value_after - value_before), (i, j))
                               for i, (row_before, row_after) in enumerate(zip(values_before, values_after))
                               for j, (value_before, value_after) in enumerate(zip(row_before, row_after))]
                    worst = max(changes, key=lambda item: (abs(item[0]), item[1]))
                    probes = [sum(state_probes) if isinstance(state_probes, list) else state_probes
                              for search in (before["search"][table], after["search"][table])
                              for state_probes in [search["probes"]]]
                    constraint.append({"cell": cell, "corner": corner, "timing_type": before["timing_type"],
                                       "pin": before["pin"], "table": table, "change_ps": worst[0],
                                       "point": worst[1], "mean_ps": sum(change for change, _ in changes) / len(changes),
                                       "values": len(changes), "probes": probes})
    return delay, constraint


def short(cell):
    return cell.split("__")[-1]


def report_command(arguments):
    folder = ROOT / arguments.folder
    today, new = cached(folder / "today"), cached(folder / "new")
    runs = {}
    for path in arguments.points:
        runs.update(json.loads(Path(path).read_text())["runs"])
    converged = json.loads((folder / "constraints.json").read_text())
    settings = benches.read_error_control()
    lines = ["# Error control of the benches", "",
             "Written by `.venv/bin/python tools/error_control.py " + " ".join(map(shlex.quote, sys.argv[1:])) +
             "` from the study runs named below, on "
             f"{spice.ngspice_version().split()[0]}. The settings are those of `decks/error_control.toml`.", ""]
    lines += ["| bench kind | chgtol (C) | trtol | guard (ps) |", "| --- | --- | --- | --- |"]
    for kind, setting in settings.items():
        lines.append(f"| {kind} | {setting.chgtol:g} | {setting.trtol:g} | {setting.guard * 1e12:g} |")

    labels = ["today", "new"] + [label for label, _ in SINGLE]
    lines += ["", "## Against converged runs", "",
              "Run by " + " and ".join(f"`{command}`" for command in arguments.points_command) + ". Each point was "
              "cut from its characterisation deck and run alone with default tolerances and a 0.5 ps step limit "
              "(converged). It was also run alone with the new settings (single), with all three settings halved "
              "(half), with the default tolerances and the deck's own 50 ps guard (coarse), and with the new "
              "tolerances under a 200 ps guard, whole and halved. Today's and the new value are the point's own "
              "values in the full decks of the side-by-side run below. Every delay, slew and charge of the point "
              "is judged against the converged run, and each column gives the worst signed error in percent. The "
              "bound is 0.3 %.", "",
              "| bench kind | corner | points | values | " + " | ".join(labels) + " | new worst at | new within 0.3 % |",
              "| --- " * (len(labels) + 6) + "|"]
    for (kind, corner), row in sorted(converged_rows(runs, today, new).items()):
        def cell_text(label):
            return "not run" if row.get(label) is None else f"{row[label][0]:+.3f}"
        verdict = "no run" if row.get("new") is None else ("yes" if abs(row["new"][0]) <= 0.3 else "**no**")
        lines.append(f"| {kind} | {corner} | {row['points']} | {row['values']} | " +
                     " | ".join(cell_text(label) for label in labels) +
                     f" | {'' if row.get('new') is None else row['new'][1]} | {verdict} |")
    labels = dict((variant, label) for label, variant in SINGLE)
    lines += ["", "Cost of the single-point runs, over the points that each setting shares with the new settings "
              "(single):", "", "| setting | points | core-s | core-s at the new settings | ratio |",
              "| --- | --- | --- | --- | --- |"]
    for variant, (count, seconds, reference) in single_costs(runs).items():
        label = labels.get(variant, "converged" if variant == "conv" else variant)
        lines.append(f"| {label} | {count} | {seconds:.1f} | {reference:.1f} | {seconds / reference:.2f} |")

    lines += ["", "## Cost", "",
              f"Run by `{arguments.library_command}`. Both trees started from empty caches at the same time, each on "
              "half of the machine's workers, so each deck's core-seconds were taken under the same load.", "",
              "| deck kind | corner | decks today | decks new | today (core-s) | new (core-s) | ratio |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    totals = {"today": 0.0, "new": 0.0}
    for (kind, corner), row in sorted(cost_rows(today, new).items()):
        totals["today"] += row["today"][1]
        totals["new"] += row["new"][1]
        ratio = f"{row['today'][1] / row['new'][1]:.2f}" if row["new"][1] and row["today"][1] else ""
        lines.append(f"| {kind} | {corner} | {row['today'][0]} | {row['new'][0]} | {row['today'][1]:.1f} | "
                     f"{row['new'][1]:.1f} | {ratio} |")
    lines.append(f"| all | all | {len(today)} | {len(new)} | {totals['today']:.1f} | {totals['new']:.1f} | "
                 f"{totals['today'] / totals['new']:.2f} |")
    lines += ["", "Each cell's characterisation record, with every deck counted at the cost of its own run (the inv_1 "
              "decks of each corner ran once and count in both cells):", "",
              "| cell | today: decks, core-s, wall s | new: decks, core-s, wall s |", "| --- | --- | --- |"]
    for cell in CELLS:
        records = {label: json.loads((folder / label / "records" / f"{cell}.{VIEW}.json").read_text())
                   for label in ("today", "new")}
        lines.append(f"| {short(cell)} | " + " | ".join(
            f"{records[label]['decks']}, {records[label]['every_deck_core_seconds']}, {records[label]['wall_seconds']}"
            for label in ("today", "new")) + " |")

    delay, constraint = table_changes(folder / "today" / "models", folder / "new" / "models", CELLS,
                                      ("ss_n40C_1v60", "ss_125C_1v60", "tt_025C_1v80"))
    lines += ["", "## Delay tables, new against today", "",
              "The largest change of each table over its index points, and the worst row-model residual and "
              "held-out error before and after (percent). A table of an arc left out of the library is marked.", "",
              "| cell | corner | arc | table | largest change (%) | at slew, load (ns, pF) | fit before | fit after | "
              "held-out before | held-out after |", "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in delay:
        arc = row["arc"] + ("" if row["written"] else " (left out)")
        lines.append(f"| {short(row['cell'])} | {row['corner']} | {arc} | {row['table']} | {row['change_pct']:+.3f} | "
                     f"{row['point'][0]:.6g}, {row['point'][1]:.6g} | {row['fit_before']:+.2f} | "
                     f"{row['fit_after']:+.2f} | {row['unseen_before']:+.2f} | {row['unseen_after']:+.2f} |")

    lines += ["", "## Constraint tables, new against today", "",
              "The largest change of each table (ps) with its point (row, column of the index), the mean change, "
              "and the probes (transients) of the whole table before and after.", "",
              "| cell | corner | timing type | pin | table | values | largest change (ps) | at | mean (ps) | "
              "probes today | probes new |", "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in constraint:
        lines.append(f"| {short(row['cell'])} | {row['corner']} | {row['timing_type']} | {row['pin']} | {row['table']} "
                     f"| {row['values']} | {row['change_ps']:+.1f} | {row['point'][0]}, {row['point'][1]} | "
                     f"{row['mean_ps']:+.2f} | {row['probes'][0]} | {row['probes'][1]} |")

    alone = json.loads((folder / "constraints_alone.json").read_text())
    lines += ["", "## Constraint points against converged runs", "",
              "Run by " + " and ".join(f"`{command}`" for command in arguments.constraints_command) + ". Each point "
              "was searched alone (a table of one point, with its own reference probe) with default tolerances and "
              "a 0.5 ps step limit, started at the value that the new settings wrote with a 1 ps outward step. "
              "A first probe that fails steps outward as in the characterisation. The same search was run alone "
              "with the new settings, to tell the settings from the arrangement of the table. Each difference is "
              "the passing end of that search minus the written value. A difference of 0 means that the search "
              "passes at the written value and fails 1 ps below it, and a positive one that the written value lies "
              "on the failing side by up to that much.", "",
              "| cell | deck | point | written (ns) | converged (ns) | difference (ps) | alone, new settings: "
              "difference (ps) | within 1 ps of converged | transients |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    worst, missed = 0.0, []
    for name, row in sorted(converged.items()):
        difference = 1e3 * (row["converged_ns"] - row["written_ns"])
        own = 1e3 * (alone[name]["converged_ns"] - alone[name]["written_ns"])
        worst = max(worst, abs(difference))
        if abs(difference) > 1.0 + 1e-6:
            missed.append(f"{row['deck']} c{row['i']}_{row['j']}")
        lines.append(f"| {short(row['cell'])} | {row['deck']} | c{row['i']}_{row['j']} | {row['written_ns']:.4f} | "
                     f"{row['converged_ns']:.4f} | {difference:+.1f} | {own:+.1f} | "
                     f"{'yes' if abs(difference) <= 1.0 + 1e-6 else '**no**'} | {row['probes']} |")
    lines += ["", f"The largest difference is {worst:.1f} ps over {len(converged)} points, and "
              f"{len(missed)} point{'s' if len(missed) != 1 else ''} lie more than 1 ps from the converged search"
              + (": " + ", ".join(missed) + "." if missed else ".")]

    lines += ["", "## Second simulation at the written values", "",
              "Run by " + " and ".join(f"`{command}`" for command in arguments.second_command) + ". The decks of "
              "`tests/test_constraint_second.py` (their own stimulus, the bench's 0.5 fF load, the constraint "
              "settings halved) at the points where an independent bench had found the written values short. "
              "Each run gives the verdict at the written value and the first step of 0.25 ps above it that "
              "passes. The second simulation was the same in both runs, so a change of verdict comes from the "
              "written value.", "",
              "| cell | corner | table | CLK, D slew (ns) | before (ns) | passes | first pass above (ps) | "
              "after (ns) | passes | first pass above (ps) |", "| --- " * 10 + "|"]
    before = json.loads((folder / "second_before.json").read_text())["rows"]
    after = {row["name"]: row for row in json.loads((folder / "second_after.json").read_text())["rows"]}
    for row in before:
        new_row = after[row["name"]]
        slews = f"{row['clock_slew']:g}" + ("" if row["data_slew"] is None else f", {row['data_slew']:g}")
        lines.append(f"| {short(row['cell'])} | {row['corner']} | {row['timing_type']} {row['table']} | {slews} | "
                     f"{row['value_ns']:.4f} | {'yes' if row['passes'] else 'no'} | {row['boundary_ps']:g} | "
                     f"{new_row['value_ns']:.4f} | {'yes' if new_row['passes'] else 'no'} | "
                     f"{new_row['boundary_ps']:g} |")
    Path(arguments.out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="error_control")
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("points")
    step.add_argument("--cell", nargs="+", default=list(CELLS))
    step.add_argument("--corner", nargs="+", default=list(CORNERS))
    step.add_argument("--variant", action="append", required=True, help="LABEL:OPTIONS|none:GUARD|keep")
    step.add_argument("--kind", nargs="*", help="bench kinds to cut points from (default: all)")
    step.add_argument("--cache", default="build/study/cache")
    step.add_argument("--runs", default="build/study/runs")
    step.add_argument("--jobs", type=int, default=8)
    step.add_argument("--out", required=True)
    step = commands.add_parser("library")
    step.add_argument("--old", required=True, help="commit whose settings are today's")
    step.add_argument("--cell", nargs="+", default=list(CELLS))
    step.add_argument("--corner", nargs="+", default=["ss_n40C_1v60", "ss_125C_1v60", "tt_025C_1v80"])
    step.add_argument("--folder", default="build/study")
    step.add_argument("--jobs", type=int, default=4, help="workers of each tree")
    step = commands.add_parser("constraints")
    step.add_argument("--cell", nargs="+", default=list(CELLS))
    step.add_argument("--corner", default="ss_n40C_1v60")
    step.add_argument("--settings", choices=("converged", "new"), default="converged",
                      help="new searches each point alone with the characterisation's own settings")
    step.add_argument("--folder", default="build/study")
    step.add_argument("--cache", default="build/study/cache")
    step.add_argument("--runs", default="build/study/runs")
    step.add_argument("--jobs", type=int, default=8)
    step.add_argument("--out", required=True)
    step = commands.add_parser("second")
    step.add_argument("--commit", help="take the model files of this commit (default: the work tree's)")
    step.add_argument("--folder", default="build/study")
    step.add_argument("--jobs", type=int, default=4)
    step.add_argument("--out", required=True)
    step = commands.add_parser("report")
    step.add_argument("--folder", default="build/study")
    step.add_argument("--points", nargs="+", default=["build/study/pilot.json", "build/study/guard.json"])
    step.add_argument("--points-command", nargs="+", required=True)
    step.add_argument("--library-command", required=True)
    step.add_argument("--constraints-command", nargs="+", required=True)
    step.add_argument("--second-command", nargs="+", required=True)
    step.add_argument("--out", default="reports/error_control.md")
    arguments = parser.parse_args(argv)
    if arguments.command == "report":
        report_command(arguments)
    elif arguments.command == "second":
        second_command(arguments)
    elif arguments.command == "constraints":
        constraints_command(arguments)
    elif arguments.command == "points":
        points_command(arguments)
    elif arguments.command == "library":
        library_command(arguments)


if __name__ == "__main__":
    main()
