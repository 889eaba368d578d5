import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def dry_run(target, *variables):
    process = subprocess.run(["make", "-n", target, *variables], cwd=ROOT, capture_output=True, text=True,
                             timeout=120)
    assert process.returncode == 0, process.stderr
    text = process.stdout.replace("\\\n", " ")
    return [" ".join(line.split()) for line in text.splitlines()]


def position(lines, *words):
    found = [number for number, line in enumerate(lines) if all(word in line for word in words)]
    assert found, f"no line holds {words}"
    return found[0]


def test_signoff_makes_the_sample_before_it_runs():
    lines = dry_run("signoff")
    extract = position(lines, "-m nuance netlists")
    merge = position(lines, "-m nuance merge")
    sample = position(lines, "-m nuance characterise", "--models build/sample/models", "--cache build/cache",
                      "--records build/sample/records")
    fragments = position(lines, "-m nuance liberty", "--lib build/sample/lib")
    verdict = position(lines, "signoff run signoff/extracted.toml")
    assert max(extract, merge, sample, fragments) < verdict


def test_sample_starts_from_an_empty_cache_of_its_own():
    lines = dry_run("sample")
    assert position(lines, "rm -rf build/sample") < position(lines, "-m nuance characterise",
                                                              "--cache build/sample/cache")
    position(lines, "-m nuance characterise", "--records build/sample/records")
    assert not any("rm" in line.split() and "build/cache" in line.split() for line in lines)


def test_sample_searches_constraints_at_one_corner_and_rebuilds_the_delay_arcs_at_the_others():
    lines = dry_run("sample")
    whole = position(lines, "-m nuance characterise", "--corner tt_025C_1v80 ", "--models build/sample/models")
    assert "--arc" not in lines[whole]
    copied = position(lines, "cp models/extracted/$corner/sky130_fd_sc_hd__dfxtp_1.json")
    rebuilt = position(lines, "-m nuance characterise", "--corner ss_n40C_1v60 ss_125C_1v60 ",
                       "--models build/sample/models", "--arc CLK:Q")
    fragments = position(lines, "-m nuance liberty", "--models build/sample/models", "--lib build/sample/lib")
    assert whole < copied < rebuilt < fragments
    assert "for corner in ss_n40C_1v60 ss_125C_1v60;" in lines[copied]


def test_every_stage_runs_in_the_virtual_environment():
    for target in ("netlists", "models", "fragments", "merge", "map", "check", "pending"):
        words = [line.split() for line in dry_run(target)]
        interpreters = [line[number - 2] for line in words for number, word in enumerate(line) if word == "nuance"]
        assert interpreters and set(interpreters) == {".venv/bin/python"}, (target, interpreters)
    assert any(line.startswith(".venv/bin/python -m pytest") for line in dry_run("test"))
