import json
import shutil
from pathlib import Path

import pytest

from nuance import cli, model

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model_dfxtp_1.json"
CELL = "sky130_fd_sc_hd__dfxtp_1"


def test_canonical_command_keeps_only_what_decides_the_content():
    assert cli.canonical("characterise", "extracted", "ss_n40C_1v60", CELL) == \
        f"python -m nuance characterise --view extracted --corner ss_n40C_1v60 --cell {CELL}"
    assert cli.canonical("liberty", "extracted", "tt_025C_1v80") == \
        "python -m nuance liberty --view extracted --corner tt_025C_1v80"


def test_model_files_record_one_command_a_corner_whatever_was_typed(tmp_path, monkeypatch):
    seen = {}

    def fake(view, corners, cell, netlists, models, cache, runs, jobs, command, recorded, out=print, only=None):
        seen["cache"] = cache
        seen["only"] = only
        seen["lines"] = {corner: recorded(corner) for corner in corners}
        return [], {"decks": 0, "cache_hits": 0, "core_seconds": 0.0, "wall_seconds": 0.0, "jobs": jobs}

    monkeypatch.setattr(model, "characterise", fake)
    lines = []
    for words in (["--cell", CELL, "--jobs", "8"],
                  ["--jobs", "2", "--models", str(tmp_path / "m"), "--cache", str(tmp_path / "c"),
                   "--records", str(tmp_path / "r"), "--corner", "ss_n40C_1v60", "ss_125C_1v60", "--cell", CELL]):
        cli.main(["characterise", "--build", str(tmp_path / "build"), *words])
        lines.append(seen["lines"])
    assert lines[0]["ss_n40C_1v60"] == lines[1]["ss_n40C_1v60"] == \
        f"python -m nuance characterise --view extracted --corner ss_n40C_1v60 --cell {CELL}"
    assert lines[1]["ss_125C_1v60"].endswith(f"--corner ss_125C_1v60 --cell {CELL}")
    assert seen["cache"] == tmp_path / "c"
    assert (tmp_path / "build" / "records" / f"{CELL}.extracted.json").is_file()
    assert (tmp_path / "r" / f"{CELL}.extracted.json").is_file()

    # a rebuild of one arc names it in the model file's line and keeps the record of the whole cell
    (tmp_path / "r" / f"{CELL}.extracted.json").unlink()
    cli.main(["characterise", "--build", str(tmp_path / "build"), "--records", str(tmp_path / "r"),
              "--corner", "ss_n40C_1v60", "--cell", CELL, "--arc", "CLK:Q"])
    assert seen["only"] == ["CLK:Q"]
    assert seen["lines"]["ss_n40C_1v60"] == \
        f"python -m nuance characterise --view extracted --corner ss_n40C_1v60 --cell {CELL} --arc CLK:Q"
    assert (tmp_path / "r" / f"{CELL}.extracted.arcs.json").is_file()
    assert not (tmp_path / "r" / f"{CELL}.extracted.json").exists()


def test_fragment_line_does_not_follow_folders_or_spelling(tmp_path):
    texts = []
    for name in ("first", "second"):
        models = tmp_path / name / "models"
        folder = models / "extracted" / "ss_n40C_1v60"
        folder.mkdir(parents=True)
        shutil.copyfile(CASE, folder / f"{CELL}.json")
        lib = tmp_path / name / "lib"
        cli.main(["liberty", "--corner", "ss_n40C_1v60", "--models", str(models), "--lib", str(lib)])
        texts.append((lib / "extracted" / "ss_n40C_1v60" / f"{CELL}.lib").read_text())
    assert texts[0] == texts[1]
    assert texts[0].splitlines()[0] == "/* written by: python -m nuance liberty --view extracted --corner ss_n40C_1v60 */"
