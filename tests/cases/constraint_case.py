"""Writes constraint_setup_rise_ss_n40C_1v60.json from a result cache.

Run from the repository root after `make models`:
    .venv/bin/python tests/cases/constraint_case.py build/cache
"""
import json
import sys
from pathlib import Path

DECK = "constraint_setup_rising_D_rise_dfxtp_1_ss_n40C_1v60"


def main(cache):
    found = [json.loads(path.read_text()) for path in sorted(Path(cache).glob("*.json"))]
    found = [entry for entry in found if entry.get("deck") == DECK]
    if len(found) != 1:
        raise SystemExit(f"{cache}: {len(found)} cached results of {DECK}")
    out = Path(__file__).with_name("constraint_setup_rise_ss_n40C_1v60.json")
    note = (f"ngspice-45 results of the deck {DECK}, as python -m nuance characterise --view extracted "
            f"--corner ss_n40C_1v60 --cell sky130_fd_sc_hd__dfxtp_1 ran it, copied from the result cache by "
            f"tests/cases/constraint_case.py. Offsets, delays, res and low are in ps, stop times in seconds")
    out.write_text(json.dumps({"note": note, "deck": DECK, "results": found[0]["results"]}, indent=1) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1])
