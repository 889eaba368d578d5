import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from test_unseen import write_case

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


def nuance(tmp_path, *words, code=None, **environment):
    # PATH holds no ngspice, so a deck started by mistake fails loudly
    env = dict(os.environ, PYTHONPATH=str(ROOT), PATH=str(tmp_path), **environment)
    command = [sys.executable, "-c", code, *words] if code else [sys.executable, "-m", "nuance", *words]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def assert_usage_error(process, *named):
    lines = process.stderr.splitlines()
    assert process.returncode == 2, process.stderr
    assert len(lines) == 1 and lines[0].startswith("nuance: error:"), process.stderr
    assert all(word in lines[0] for word in named)
    assert "Traceback" not in process.stderr


def test_cell_without_description_is_a_usage_error(tmp_path):
    process = nuance(tmp_path, "characterise", "--build", str(tmp_path / "build"),
                     "--cell", "sky130_fd_sc_hd__nokit_1")
    assert_usage_error(process, "sky130_fd_sc_hd__nokit_1", "no cell description")


def test_unknown_arc_is_a_usage_error(tmp_path):
    process = nuance(tmp_path, "characterise", "--build", str(tmp_path / "build"), "--cell", CELL,
                     "--models", str(tmp_path / "models"), "--arc", "D:Q")
    assert_usage_error(process, "no arc D:Q", "CLK:Q")


def test_rebuild_without_a_model_file_is_a_usage_error(tmp_path):
    process = nuance(tmp_path, "characterise", "--build", str(tmp_path / "build"), "--cell", CELL,
                     "--models", str(tmp_path / "models"), "--arc", "CLK:Q")
    assert_usage_error(process, "no model file to rebuild CLK:Q into")


def test_characterise_without_netlists_is_a_usage_error(tmp_path):
    process = nuance(tmp_path, "characterise", "--build", str(tmp_path / "build"), "--cell", CELL,
                     "--corner", "tt_025C_1v80")
    assert_usage_error(process, "no netlist of sky130_fd_sc_hd__dfxtp_1", "make netlists")


def test_merge_before_the_fragments_is_a_usage_error(tmp_path):
    process = nuance(tmp_path, "merge", "--corner", "tt_025C_1v80", "--lib", str(tmp_path / "lib"),
                     "--out", str(tmp_path / "out"))
    assert_usage_error(process, "no fragment folder", "make fragments")


def test_unknown_corner_is_a_usage_error(tmp_path):
    process = nuance(tmp_path, "characterise", "--build", str(tmp_path / "build"), "--cell", CELL,
                     "--corner", "ff_n40C_1v95")
    assert_usage_error(process, "unknown corner ff_n40C_1v95", "known corners are", "ss_n40C_1v60")


def test_empty_pdk_root_is_a_usage_error(tmp_path):
    process = nuance(tmp_path, "characterise", "--build", str(tmp_path / "build"), "--cell", CELL, PDK_ROOT="")
    assert_usage_error(process, "PDK_ROOT is empty")


def test_check_of_an_empty_folder_is_a_usage_error(tmp_path):
    (tmp_path / "models").mkdir()
    process = nuance(tmp_path, "check", "unseen", "--models", str(tmp_path / "models"))
    assert_usage_error(process, str(tmp_path / "models"), "no model files")


def test_check_that_runs_and_fails_exits_one(tmp_path):
    # the Liberty value is 5.1% above ngspice at one held-out point
    write_case(tmp_path, [(3, "cell_fall", 1 / 1.051)])
    process = nuance(tmp_path, "check", "unseen", "--models", str(tmp_path / "models"), "--lib",
                     str(tmp_path / "lib"), "--pending", str(tmp_path / "pending"))
    assert process.returncode == 1, process.stderr
    assert "FAIL" in process.stdout and "1 failed" in process.stdout
    assert process.stderr == ""


@pytest.mark.parametrize("fault", ["KeyError('arcs')", "spice.SpiceError('ngspice exited with 1')"])
def test_faults_keep_their_traceback(tmp_path, fault):
    code = ("import sys\n"
            "from nuance import cli, model, spice\n"
            "def fail(*arguments, **options):\n"
            f"    raise {fault}\n"
            "model.characterise = fail\n"
            "cli.main(sys.argv[1:])\n")
    process = nuance(tmp_path, "characterise", "--build", str(tmp_path / "build"), "--cell", CELL, code=code)
    assert process.returncode == 1
    assert "Traceback" in process.stderr and fault.split("(")[0] in process.stderr
    assert "nuance: error:" not in process.stderr


def test_playback_that_ran_but_cannot_be_read_fails_the_check(tmp_path):
    code = ("import sys\n"
            "from nuance import cli, playback\n"
            "def fail(*arguments, **options):\n"
            "    raise playback.PlaybackResultError('model.json: CLK to Q rising_edge: no result dfall')\n"
            "playback.check = fail\n"
            "cli.main(sys.argv[1:])\n")
    process = nuance(tmp_path, "check", "playback", "--build", str(tmp_path / "build"), code=code)
    assert process.returncode == 1, process.stderr
    assert process.stdout.splitlines() == ["FAIL model.json: CLK to Q rising_edge: no result dfall"]
    assert process.stderr == ""
