import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfrtp_4"


def patched_copy(tmp_path, patch):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "nuance", copy / "nuance")
    shutil.copytree(ROOT / "decks", copy / "decks")
    shutil.copytree(ROOT / "cells", copy / "cells")
    process = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(ROOT / "tests" / "faults" / patch)],
                             cwd=copy, capture_output=True, text=True)
    assert process.returncode == 0, process.stdout + process.stderr
    return copy


@pytest.mark.parametrize("corner", ["ss_n40C_1v60", "tt_025C_1v80"])
def test_pullup_fault_doubles_every_finger_in_the_bench_netlist_alone(tmp_path, corner):
    source = ROOT / "build" / "netlists" / "extracted" / corner / f"{CELL}.sp"
    if not source.is_file():
        pytest.fail(f"{source} is missing; run make netlists first")
    copy = patched_copy(tmp_path, "double_pullup_dfrtp_4.patch")
    netlists = copy / "build" / "netlists" / "extracted" / corner
    netlists.mkdir(parents=True)
    shutil.copyfile(source, netlists / f"{CELL}.sp")
    process = subprocess.run([sys.executable, "-c", "import sys; from nuance import benches; "
                              "print(benches.bench_netlist(sys.argv[1], sys.argv[2]))", str(netlists), CELL],
                             cwd=copy, capture_output=True, text=True)
    assert process.returncode == 0, process.stderr
    included = Path(process.stdout.strip())
    assert included != (netlists / f"{CELL}.sp").resolve()
    assert (netlists / f"{CELL}.sp").read_text() == source.read_text()

    before = source.read_text().splitlines()
    after = included.read_text().splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(changed) == 4
    for old, new in changed:
        words = old.split()
        assert "pfet" in words[5]
        assert {words[1].split("__")[0], words[3].split("__")[0]} == {"Q", "VPWR"}
        assert old.replace("l=0.15", "l=0.3") == new


@pytest.mark.parametrize("patch", sorted(path.name for path in (ROOT / "tests" / "faults").glob("*.patch")))
def test_fault_patch_applies_and_says_it_is_a_test_bug(tmp_path, patch):
    assert (ROOT / "tests" / "faults" / patch).read_text().startswith("Deliberate test bug")
    patched_copy(tmp_path, patch)
