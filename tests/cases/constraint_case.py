"""Writes the recorded constraint decks of tests/test_constraints.py from a result cache.

Run from the repository root after `make models`:
    .venv/bin/python tests/cases/constraint_case.py build/cache
"""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nuance import model, spice  # noqa: E402

CORNER = "ss_n40C_1v60"
CASES = {
    "constraint_setup_rise_ss_n40C_1v60.json": ("sky130_fd_sc_hd__dfxtp_1",
                                                "constraint_setup_rising_D_rise_dfxtp_1_ss_n40C_1v60"),
    "constraint_removal_rise_ss_n40C_1v60.json": ("sky130_fd_sc_hd__dfrtp_4",
                                                  "constraint_removal_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60"),
}


def main(cache):
    for file_name, (cell, name) in CASES.items():
        job = model.Job("extracted", CORNER, cell, Path("build/netlists/extracted") / CORNER)
        job.first_decks()
        deck = next(bench.deck for bench in job.benches if bench.deck.name == name)
        cached = Path(cache) / f"{spice.cache_key(deck)}.json"
        if not cached.is_file():
            raise SystemExit(f"{cache}: no cached result of {name}")
        results = json.loads(cached.read_text())["results"]
        note = (f"ngspice-45 results of the deck {name}, as python -m nuance characterise --view extracted "
                f"--corner {CORNER} --cell {cell} ran it, copied from the result cache by "
                f"tests/cases/constraint_case.py. Offsets, delays, res and low are in ps, stop times in seconds")
        out = Path(__file__).with_name(file_name)
        out.write_text(json.dumps({"note": note, "deck": name, "results": results}, indent=1) + "\n")
        print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1])
