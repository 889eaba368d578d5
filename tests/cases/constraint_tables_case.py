"""Writes constraint_tables_bisection.json: every dfxtp_1 constraint table of the model files of one commit.

Run from the repository root:
    .venv/bin/python tests/cases/constraint_tables_case.py 6879725
"""
import json
import subprocess
import sys
from pathlib import Path

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNERS = ("ss_n40C_1v60", "ss_125C_1v60", "tt_025C_1v80")


def main(commit):
    tables = []
    for corner in CORNERS:
        text = subprocess.run(["git", "show", f"{commit}:models/extracted/{corner}/{CELL}.json"], capture_output=True,
                              text=True, check=True).stdout
        for entry in json.loads(text)["constraints"]:
            for table, search in entry["search"].items():
                for number, state in enumerate(search["states"]):
                    tables.append({"corner": corner, "timing_type": entry["timing_type"], "table": table,
                                   "state": number, "index_1": entry["index_1"], "index_2": entry.get("index_2"),
                                   "values_ns": state["values"]})
    out = Path(__file__).with_name("constraint_tables_bisection.json")
    note = (f"the constraint tables of every data state of {CELL} in the model files of commit {commit}, written "
            f"by the bisection search, copied by tests/cases/constraint_tables_case.py")
    out.write_text(json.dumps({"note": note, "tables": tables}, indent=1) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1])
