"""Writes rows_h_s_flip.json: table rows of dfrtp_4 whose measured values differ by less than 0.1 % between the
Sparse and the KLU build of tools/solver_side_by_side.py, and whose row model took another h_s.

Run from the repository root after `tools/solver_side_by_side.py run`:
    .venv/bin/python tests/cases/rows_h_s_flip_case.py build/solver
"""
import json
import sys
from pathlib import Path

CELL = "sky130_fd_sc_hd__dfrtp_4"
ROWS = [("ss_n40C_1v60", "RESET_B", "fall_transition", 1), ("ss_125C_1v60", "CLK", "rise_transition", 0)]


def main(folder):
    cases = []
    for corner, related, table, row in ROWS:
        arcs = {}
        for solver in ("sparse", "klu"):
            model = json.loads((Path(folder) / solver / "models" / "extracted" / corner / f"{CELL}.json").read_text())
            arcs[solver] = (model, next(arc for arc in model["arcs"] if arc["related_pin"] == related))
        model, arc = arcs["sparse"]
        cases.append({"corner": corner, "arc": f"{related} to {arc['pin']}", "table": table,
                      "slew": arc["index_1"][row], "loads": arc["index_2"], "c_in": arc["fit"]["c_in"],
                      "tau_ns": model["tau_ns"], "delay": table.startswith("cell_"),
                      "measured": {solver: arcs[solver][1]["fit"]["tables"][table]["measured"][row]
                                   for solver in arcs}})
    out = Path(__file__).parent / "rows_h_s_flip.json"
    out.write_text(json.dumps({"generated_by": "tests/cases/rows_h_s_flip_case.py", "cell": CELL, "rows": cases},
                              indent=1) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1])
