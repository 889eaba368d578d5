"""Row-model residuals and held-out worsts of every delay table, before and after a change of the model
files, with the measured grids compared point by point.

    .venv/bin/python tools/row_terms.py --before 0bb807b --out reports/row_terms.md
"""
import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nuance import cells, names, tables  # noqa: E402

CELLS = tuple(cells.library())
CORNERS = ("ss_n40C_1v60", "ss_125C_1v60", "tt_025C_1v80")
VIEW = "extracted"


class RowTermsError(RuntimeError):
    pass


def committed(commit, path):
    process = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True, text=True)
    if process.returncode != 0:
        raise RowTermsError(f"{commit}:{path}: {process.stderr.strip()}")
    return json.loads(process.stdout)


def arcs_of(model):
    found = {}
    for kept, key in ((True, "arcs"), (False, "left_out")):
        for arc in model[key]:
            found[(arc["related_pin"], arc["pin"], arc["timing_type"])] = (arc, kept)
    return found


def grid_difference(before, after):
    """Largest relative difference of the measured values at the index points both grids hold, and their count."""
    common = 0
    largest = 0.0
    slews = {slew: i for i, slew in enumerate(after["index_1"])}
    loads = {load: j for j, load in enumerate(after["index_2"])}
    for name, table in before["fit"]["tables"].items():
        other = after["fit"]["tables"].get(name)
        if other is None:
            raise RowTermsError(f"{name} is not in the new model file")
        for i, slew in enumerate(before["index_1"]):
            for j, load in enumerate(before["index_2"]):
                if slew in slews and load in loads:
                    old = table["measured"][i][j]
                    new = other["measured"][slews[slew]][loads[load]]
                    largest = max(largest, abs(new / old - 1.0))
                    common += 1
    return largest, common


def terms(table):
    rows = table["rows"]
    four = sum(1 for row in rows if row.get("terms", 3) == 4)
    reasons = {}
    for row in rows:
        if row.get("terms", 3) == 3 and row.get("kept"):
            reason = row["kept"].split(" at h ")[0]
            reasons[reason] = reasons.get(reason, 0) + 1
    return four, len(rows), reasons


def compare(commit, models):
    lines = []
    grids = []
    for cell in CELLS:
        for corner in CORNERS:
            path = f"models/{VIEW}/{corner}/{cell}.json"
            old = committed(commit, path)
            new_path = Path(models) / VIEW / corner / f"{cell}.json"
            new = json.loads(new_path.read_text())
            old_arcs, new_arcs = arcs_of(old), arcs_of(new)
            if set(old_arcs) != set(new_arcs):
                raise RowTermsError(f"{path}: the arcs differ between {commit} and {new_path}")
            for key, (arc, kept) in new_arcs.items():
                before, was_kept = old_arcs[key]
                largest, common = grid_difference(before, arc)
                grids.append((cell, corner, key, largest, common))
                for name in names.TABLES:
                    if name not in arc["fit"]["tables"]:
                        continue
                    fit_old = before["fit"]["tables"][name]["worst"]
                    fit_new = arc["fit"]["tables"][name]["worst"]
                    held_old = before["heldout"]["worst"][name]
                    held_new = arc["heldout"]["worst"][name]
                    four, count, reasons = terms(arc["fit"]["tables"][name])
                    changed = any(not math.isclose(a["error_pct"], b["error_pct"], abs_tol=0.005)
                                  for a, b in ((fit_old, fit_new), (held_old, held_new)))
                    lines.append({
                        "cell": cell.split("__")[-1], "corner": corner, "arc": f"{key[0]} to {key[1]}",
                        "table": name, "fit": (fit_old, fit_new), "held": (held_old, held_new),
                        "kept": (was_kept, kept), "four": four, "rows": count, "reasons": reasons,
                        "changed": changed,
                        "added": arc["heldout"]["added"], "rounds": arc["heldout"]["rounds"]})
    return lines, grids


def _pct(worst, ratio=True):
    text = f"{worst['error_pct']:+.2f}%"
    return f"{text} ({worst['ratio']:.2f})" if ratio else text


def write(commit, models, out):
    lines, grids = compare(commit, models)
    text = ["# Row terms, before and after", "",
            f"Written by `python tools/row_terms.py --before {commit} --models {models}`. Before is the model files "
            f"of commit {commit}, after is `{models}`. Each worst is the signed error at the point with the largest "
            "error over the bound (5% or 2 ps), with that ratio in parentheses. The row model is the fit at the "
            "index points, held-out is the written table interpolated at the points that no fit uses.", "",
            "| cell | corner | arc | table | row model before | after | held-out before | after "
            "| rows with four terms | written before | after |",
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    unchanged = 0
    for line in lines:
        if not line["changed"]:
            unchanged += 1
            continue
        kept = ["yes" if value else "left out" for value in line["kept"]]
        text.append(f"| {line['cell']} | {line['corner']} | {line['arc']} | {line['table']} "
                    f"| {_pct(line['fit'][0])} | {_pct(line['fit'][1])} "
                    f"| {_pct(line['held'][0])} | {_pct(line['held'][1])} "
                    f"| {line['four']} of {line['rows']} | {kept[0]} | {kept[1]} |")
    text += ["", f"{len(lines) - unchanged} of {len(lines)} tables changed by 0.005 percentage points or more in "
             "either worst, and all of them are listed."]
    reasons = {}
    for line in lines:
        for reason, count in line["reasons"].items():
            reasons.setdefault(reason, []).append(f"{line['cell']} {line['corner']} {line['arc']} "
                                                  f"{line['table']} ({count})")
    if reasons:
        text += ["", "Rows that keep three terms, by reason:", ""]
        for reason, where in sorted(reasons.items()):
            text.append(f"- {reason}: {', '.join(where)}")
    added = [line for line in lines if line["rounds"]]
    seen = set()
    if added:
        text += ["", "Index points added by refinement after the change:", "",
                 "| cell | corner | arc | rounds | index_1 added (ns) | index_2 added (pF) |",
                 "| --- | --- | --- | --- | --- | --- |"]
        for line in added:
            key = (line["cell"], line["corner"], line["arc"])
            if key in seen:
                continue
            seen.add(key)
            text.append(f"| {line['cell']} | {line['corner']} | {line['arc']} | {line['rounds']} "
                        f"| {', '.join(f'{value:.6g}' for value in line['added']['index_1']) or 'none'} "
                        f"| {', '.join(f'{value:.6g}' for value in line['added']['index_2']) or 'none'} |")
    text += ["", "The measured values at the index points that both files hold differ by at most:", "",
             "| cell | corner | arc | points | largest relative difference |", "| --- | --- | --- | --- | --- |"]
    for cell, corner, key, largest, common in grids:
        text.append(f"| {cell.split('__')[-1]} | {corner} | {key[0]} to {key[1]} | {common} | {largest:.3g} |")
    Path(out).write_text("\n".join(text) + "\n")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--before", required=True, help="commit of the model files before")
    parser.add_argument("--models", default="models")
    parser.add_argument("--out", default="reports/row_terms.md")
    arguments = parser.parse_args(argv)
    try:
        print(f"wrote {write(arguments.before, arguments.models, arguments.out)}")
    except (RowTermsError, KeyError, OSError, ValueError) as error:
        raise SystemExit(f"row_terms: {error}") from None


if __name__ == "__main__":
    main()
