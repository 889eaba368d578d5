"""Adds the held-out points to the constraint entries of model_dfxtp_1_constraints.json.

The fixture's tables are constructed, not simulated, and so are its held-out points: each searched value is the
table read bilinearly there, so every held-out point lies on its table, with its failing end one 0.1 ps tick
below. Run from the repository root:
    PYTHONPATH=. .venv/bin/python tests/cases/model_constraints_case.py
"""
import json
from pathlib import Path

from nuance import constraints, names

CASE = Path(__file__).with_name("model_dfxtp_1_constraints.json")
NOTE = ("the constraint tables and their search records are constructed for the tests, not simulated; the held-out "
        "points, whose searched values are the tables read there and whose failing ends lie 0.1 ps below, were added by "
        "tests/cases/model_constraints_case.py")


def main():
    model = json.loads(CASE.read_text())
    for entry in model["constraints"]:
        index_2 = entry.get("index_2")
        points = constraints.heldout_points(entry["index_1"], index_2)
        written = {name: entry[name] for name in names.CONSTRAINT_TABLES if entry.get(name) is not None}
        searched = {point.label: {name: constraints.lookup(entry["index_1"], index_2, values, point.related,
                                                           point.constrained)
                                  for name, values in written.items()} for point in points}
        low = {label: {name: value - constraints.TICK_NS for name, value in values.items()}
               for label, values in searched.items()}
        judged, worst = constraints.judge_heldout(points, written, entry["index_1"], index_2, searched, low)
        entry["heldout"] = {"points": judged, "worst": worst, "rounds": 0, "added": {"index_1": [], "index_2": []}}
    model["note"] = NOTE
    CASE.write_text(json.dumps(model, indent=1) + "\n")
    print(f"wrote {CASE}")


if __name__ == "__main__":
    main()
