import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nuance import spice


def deck_with(tmp_path, netlist_text, corner="ss_n40C_1v60"):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(netlist_text)
    text = f'* probe\n.include "{netlist}"\n.end\n'
    return spice.Deck("probe", text, corner, ["p"])


def test_cache_key_follows_included_netlist(tmp_path):
    first = spice.cache_key(deck_with(tmp_path, "X0 a b c d nfet w=0.65 l=0.15\n"))
    same = spice.cache_key(deck_with(tmp_path, "X0 a b c d nfet w=0.65 l=0.15\n"))
    changed = spice.cache_key(deck_with(tmp_path, "X0 a b c d nfet w=0.65 l=0.30\n"))
    assert first == same
    assert changed != first


def test_cache_key_follows_corner(tmp_path):
    cold = spice.cache_key(deck_with(tmp_path, "X0\n", "ss_n40C_1v60"))
    hot = spice.cache_key(deck_with(tmp_path, "X0\n", "ss_125C_1v60"))
    assert cold != hot


def test_missing_include_fails(tmp_path):
    deck = spice.Deck("probe", f'.include "{tmp_path / "absent.sp"}"\n', "ss_n40C_1v60", [])
    with pytest.raises(spice.SpiceError, match="absent.sp"):
        spice.cache_key(deck)


def test_results_are_parsed():
    text = "Warning: Eta0 = -0.0286 is negative.\nnw p0_0 d0 = 5.19653E-10\nnw p0_0 s0 = 4.6e-11\n"
    results = spice.parse_output(text, "deck.sp", {"p0_0": ["d0", "s0"]})
    assert results == {"p0_0": {"d0": 5.19653e-10, "s0": 4.6e-11}}


@pytest.mark.parametrize("text, message", [
    ("nw p0_0 d0 = \n", "did not measure"),
    ("nw p0_0 d0 = 1e-10 extra\n", "unparsed"),
    ("nw p0_0 d0 = abc\n", "did not measure"),
    ("Error: measure  d0  trig(TRIG) : out of interval\nnw p0_0 d0 = 1e-10\n", "out of interval"),
    ("meas tran d0 trig v(clk) val=0.8 rise=1 failed!\n", "failed"),
    ("nw p0_0 s0 = 1e-10\n", "no result d0"),
])
def test_garbled_or_missing_results_fail(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse_output(text, "deck.sp", {"p0_0": ["d0"]})


def test_failed_run_is_not_cached(tmp_path):
    deck = spice.Deck("broken", "* broken\n.option klu\nv1 a 0 pwl(\n.control\nrun\n.endc\n.end\n", "ss_n40C_1v60",
                      ["p"])
    with pytest.raises(spice.SpiceError, match="broken"):
        spice.run_deck(deck, tmp_path / "cache", tmp_path / "runs", {"p": ["d0"]})
    assert not list((tmp_path / "cache").glob("*.json")) if (tmp_path / "cache").exists() else True


def test_cache_key_follows_files_that_an_include_reaches(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "fet.spice").write_text(".model nfet nmos level=1 vto=0.5\n")
    (models / "all.lib").write_text(".lib ss\n.include fet.spice\n.endl ss\n")
    deck = spice.Deck("probe", f'* probe\n.lib "{models / "all.lib"}" ss\n.end\n', "ss_n40C_1v60", ["p"])
    first = spice.cache_key(deck)
    (models / "fet.spice").write_text(".model nfet nmos level=1 vto=0.6\n")
    assert spice.cache_key(deck) != first


def test_tree_digest_follows_every_file_that_the_library_reaches(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "fet.spice").write_text(".model nfet nmos level=1 vto=0.5\n")
    (models / "all.lib").write_text(".lib ss\n.include fet.spice\n.endl ss\n")
    first = spice.tree_digest(models / "all.lib")
    assert spice.tree_digest(models / "all.lib") == first and len(first) == 64
    (models / "fet.spice").write_text(".model nfet nmos level=1 vto=0.6\n")
    assert spice.tree_digest(models / "all.lib") != first
    (models / "fet.spice").unlink()
    with pytest.raises(spice.SpiceError, match="fet.spice"):
        spice.tree_digest(models / "all.lib")


def test_nested_include_that_is_missing_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include absent.spice\n")
    deck = spice.Deck("probe", f'.include "{tmp_path / "top.spice"}"\n', "ss_n40C_1v60", [])
    with pytest.raises(spice.SpiceError, match="absent.spice"):
        spice.cache_key(deck)


def rc_deck(level, solver="klu"):
    return spice.Deck("rc", f"""* rc step
{spice.option_line(solver)}
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 10n
meas tran d0 trig v(in) val=0.5 rise=1 targ v(out) val={level} rise=1
echo "nw p d0 = $&d0"
.endc
.end
""", "ss_n40C_1v60", ["p"])


def test_real_run_is_parsed_and_cached(tmp_path):
    results, _, hit = spice.run_deck(rc_deck(0.5), tmp_path / "cache", tmp_path / "runs", {"p": ["d0"]})
    assert results["p"]["d0"] == pytest.approx(0.693e-9, rel=0.02)
    assert not hit
    again, _, hit = spice.run_deck(rc_deck(0.5), tmp_path / "cache", tmp_path / "runs", {"p": ["d0"]})
    assert hit and again == results


def test_measure_that_never_crosses_stops_with_the_deck_path(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"rc\.sp"):
        spice.run_deck(rc_deck(1.5), tmp_path / "cache", tmp_path / "runs", {"p": ["d0"]})
    assert not list((tmp_path / "cache").glob("*.json")) if (tmp_path / "cache").exists() else True


@pytest.mark.parametrize("rising", [True, False])
def test_measure_lines_give_the_rc_hand_values(tmp_path, rising):
    from nuance import benches
    thresholds = benches.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8)
    edge = benches.Edge("IN", rising, benches.Time(1.0), benches.Time(9.0))
    lines, names = benches.delay_measures("p", 0, edge, "in", "out", rising, (1e-9, 9e-9), 1.0, thresholds)
    start, end = (0, 1) if rising else (1, 0)
    text = "\n".join([f"* rc {rising}", spice.option_line("klu"), f"v1 in 0 pwl(0 {start} 1n {start} 1.001n {end})",
                      "r1 in out 1k",
                      "c1 out 0 1p", f".ic v(out)={start}", ".control", "tran 1p 10n 0 5p uic", *lines, ".endc",
                      ".end"])
    results, _, _ = spice.run_deck(spice.Deck(f"rc{int(rising)}", text, "ss_n40C_1v60", ["p"]),
                                   tmp_path / "cache", tmp_path / "runs", {"p": names})
    values = results["p"]
    # RC = 1 ns: 50% at ln 2 RC, 20% to 80% in ln 4 RC
    assert values["d0"] == pytest.approx(0.6931e-9, rel=0.01)
    assert values["s0"] == pytest.approx(1.3863e-9, rel=0.01)
    assert values["b0"] == pytest.approx(start, abs=0.01)
    assert values["a0"] == pytest.approx(end, abs=0.01)


NETLISTS = "build/netlists/extracted/ss_n40C_1v60"

# renders the inv_1 capacitance deck of the tree it runs in and prints its key,
# and with a cache folder also runs a small deck that includes the same netlist
PROBE = """
import sys
from pathlib import Path
from nuance import benches, cells, corners, kit, model, spice

corner = corners.get("ss_n40C_1v60")
inverter = cells.load(cells.INVERTER)
header = kit.read_header(kit.liberty_path(corner))
netlists = Path("build/netlists/extracted") / corner.name
sweep, _ = benches.capacitance_sweep(inverter, inverter["pin"][0], corner, header, netlists,
                                     model.CAPACITANCE_SLEW_NS, f"cap_inv_1_A_{corner.name}", 0.0005)
netlist = (netlists / f"{cells.INVERTER}.sp").resolve()
print(spice.__file__)
print(spice.cache_key(sweep.decks[0]))
if len(sys.argv) > 1:
    text = (f'* rc with a netlist\\n.option klu\\n.include "{netlist}"\\nv1 in 0 pwl(0 0 1n 0 1.01n 1)\\nr1 in out 1k\\n'
            'c1 out 0 1p\\n.control\\ntran 1p 10n\\n'
            'meas tran d0 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\\n'
            'echo "nw p d0 = $&d0"\\n.endc\\n.end\\n')
    _, _, hit = spice.run_deck(spice.Deck("rc", text, corner.name, ["p"]), sys.argv[1], sys.argv[2], {"p": ["d0"]})
    print(hit)
"""


def probe(tree, *folders):
    environment = dict(os.environ, PYTHONPATH=str(tree))
    process = subprocess.run([sys.executable, "-c", PROBE, *map(str, folders)], cwd=tree, env=environment,
                             capture_output=True, text=True, timeout=300)
    assert process.returncode == 0, process.stderr
    module, key, *hit = process.stdout.split()
    assert Path(module).resolve().is_relative_to(Path(tree).resolve())
    return key, hit == ["True"]


def test_cache_key_survives_a_moved_checkout(tmp_path):
    root = spice.REPOSITORY
    if not (root / NETLISTS).is_dir():
        pytest.fail(f"{NETLISTS} is missing; run make netlists")
    copy = tmp_path / "checkout"
    shutil.copytree(root / "nuance", copy / "nuance", ignore=shutil.ignore_patterns("__pycache__"))
    for folder in ("decks", "cells", NETLISTS):
        shutil.copytree(root / folder, copy / folder)
    (copy / "signoff").mkdir()
    shutil.copy(root / "signoff" / "flops.limits.toml", copy / "signoff")

    key, hit = probe(root, tmp_path / "cache", tmp_path / "runs")
    assert not hit
    shutil.copytree(tmp_path / "cache", copy / "build" / "cache")
    moved, hit = probe(copy, copy / "build" / "cache", copy / "build" / "runs")
    assert moved == key and hit

    netlist = copy / NETLISTS / "sky130_fd_sc_hd__inv_1.sp"
    text = netlist.read_text()
    assert " w=0.65 " in text
    netlist.write_text(text.replace(" w=0.65 ", " w=0.66 ", 1))
    changed, _ = probe(copy)
    assert changed != key


def pdk_deck(root):
    models = root / "models"
    models.mkdir(parents=True)
    (models / "fet.spice").write_text(".model nfet nmos level=1 vto=0.5\n")
    (models / "all.lib").write_text(".lib ss\n.include fet.spice\n.endl ss\n")
    return models


def test_cache_key_survives_a_moved_pdk(tmp_path, monkeypatch):
    first = pdk_deck(tmp_path / "first")
    second = pdk_deck(tmp_path / "second")
    link = tmp_path / "link"
    link.symlink_to(tmp_path / "second")
    keys = []
    # the second PDK_ROOT is a link and the deck names the file behind it
    for root, models in ((tmp_path / "first", first), (link, second)):
        monkeypatch.setenv("PDK_ROOT", str(root))
        deck = spice.Deck("probe", f'* probe\n.lib "{models / "all.lib"}" ss\n.end\n', "ss_n40C_1v60", ["p"])
        keys.append(spice.cache_key(deck))
    assert keys[0] == keys[1]

    (second / "fet.spice").write_text(".model nfet nmos level=1 vto=0.6\n")
    assert spice.cache_key(deck) != keys[0]


def test_path_outside_both_roots_stays_absolute(tmp_path, monkeypatch):
    # there is no shared root to measure such a path from, so two copies of one
    # netlist in different folders give different keys
    keys = []
    for folder in ("first", "second"):
        root = tmp_path / folder / "pdk"
        beside = tmp_path / folder / "pdk_old"
        root.mkdir(parents=True)
        beside.mkdir()
        (beside / "cell.sp").write_text("X0 a b c d nfet w=0.65 l=0.15\n")
        monkeypatch.setenv("PDK_ROOT", str(root))
        keys.append(spice.cache_key(spice.Deck("probe", f'.include "{beside / "cell.sp"}"\n', "ss_n40C_1v60", [])))
    assert keys[0] != keys[1]


def test_cache_key_follows_ngspice_version(tmp_path, monkeypatch):
    deck = deck_with(tmp_path, "X0 a b c d nfet w=0.65 l=0.15\n")
    first = spice.cache_key(deck)
    monkeypatch.setattr(spice, "ngspice_version", lambda: "ngspice-46 : Circuit level simulation program")
    assert spice.cache_key(deck) != first


def test_option_line_puts_the_solver_first():
    assert spice.option_line("klu", chgtol=1e-17, trtol=0.05) == ".option klu chgtol=1e-17 trtol=0.05"
    assert spice.option_line("sparse") == ".option sparse"
    with pytest.raises(spice.SpiceError, match="unknown linear solver 'nosolver'"):
        spice.option_line("nosolver")


@pytest.mark.parametrize("head, message", [
    ("* no options\n", "names no linear solver"),
    (".option chgtol=1e-17 trtol=0.05\n", "names no linear solver"),
    (".option klu\n.options sparse\n", "names two linear solvers"),
])
def test_deck_must_name_one_solver_before_it_runs(tmp_path, head, message):
    deck = spice.Deck("rc", rc_deck(0.5).text.replace(".option klu\n", head), "ss_n40C_1v60", ["p"])
    with pytest.raises(spice.SpiceError, match=f"rc: the deck {message}"):
        spice.run_deck(deck, tmp_path / "cache", tmp_path / "runs", {"p": ["d0"]})
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("solver, name", [("klu", "KLU"), ("sparse", "SPARSE 1.3")])
def test_run_with_either_solver_names_it(tmp_path, solver, name):
    assert spice.requested_solver(f"* t\n.OPTION {solver.upper()} trtol=1\n", "t") == solver
    results, _, _ = spice.run_deck(rc_deck(0.5, solver), tmp_path / "cache", tmp_path / "runs", {"p": ["d0"]})
    assert results["p"]["d0"] == pytest.approx(0.693e-9, rel=0.02)
    spice.check_solver(f"Using {name} as Direct Linear Solver\n", "rc.sp", solver)


@pytest.mark.parametrize("solver, output, message", [
    ("klu", "Using SPARSE 1.3 as Direct Linear Solver\n", "solved with SPARSE; the deck asked for KLU"),
    ("sparse", "Using KLU as Direct Linear Solver\n", "solved with KLU; the deck asked for SPARSE"),
    ("klu", "Using KLU as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver\n", "solved with SPARSE"),
    ("klu", "nw p d0 = 1e-9\n", "named no linear solver; the deck asked for KLU"),
])
def test_output_that_does_not_name_the_asked_solver_fails(solver, output, message):
    with pytest.raises(spice.SpiceError, match=f"rc.sp: ngspice {message}"):
        spice.check_solver(output, "rc.sp", solver)


def stand_in_ngspice(folder, solver_line):
    """An ngspice on PATH that prints a version, a solver line and one result."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n"
                      'if [ "$1" = -v ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi\n'
                      f'echo "{solver_line}"\necho "nw p d0 = 6.9e-10"\n')
    script.chmod(0o755)
    return folder


@pytest.fixture
def fresh_ngspice(monkeypatch):
    """The executable, its digest and its version are found once a process; each case finds them again."""
    for function in (spice.ngspice_executable, spice.ngspice_digest, spice.ngspice_version):
        function.cache_clear()
    yield monkeypatch
    for function in (spice.ngspice_executable, spice.ngspice_digest, spice.ngspice_version):
        function.cache_clear()


def test_run_whose_ngspice_solves_with_another_solver_fails_naming_the_deck(tmp_path, fresh_ngspice):
    folder = stand_in_ngspice(tmp_path / "bin", "Using SPARSE 1.3 as Direct Linear Solver")
    fresh_ngspice.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.SpiceError, match=r"rc\.sp: ngspice solved with SPARSE; the deck asked for KLU"):
        spice.run_deck(rc_deck(0.5), tmp_path / "cache", tmp_path / "runs", {"p": ["d0"]})
    assert not list((tmp_path / "cache").glob("*.json")) if (tmp_path / "cache").exists() else True


def test_cache_key_follows_the_solver(tmp_path):
    assert spice.cache_key(rc_deck(0.5, "klu")) != spice.cache_key(rc_deck(0.5, "sparse"))
    assert spice.cache_key(rc_deck(0.5, "klu")) == spice.cache_key(rc_deck(0.5, "klu"))


def test_cache_key_follows_the_ngspice_executable(tmp_path, fresh_ngspice):
    deck = rc_deck(0.5)
    first = spice.cache_key(deck)
    assert spice.cache_key(deck) == first

    # a copy of the same build, then a copy with one byte changed, each first on PATH
    real = Path(spice.ngspice_executable())
    folder = tmp_path / "bin"
    folder.mkdir()
    copy = folder / "ngspice"
    shutil.copyfile(real, copy)
    copy.chmod(0o755)
    fresh_ngspice.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    for function in (spice.ngspice_executable, spice.ngspice_digest, spice.ngspice_version):
        function.cache_clear()
    assert spice.ngspice_executable() == str(copy.resolve()) and spice.cache_key(deck) == first

    data = bytearray(copy.read_bytes())
    offset = data.index(b"Circuit level simulation program")
    data[offset] = ord("c")
    copy.write_bytes(bytes(data))
    for function in (spice.ngspice_executable, spice.ngspice_digest, spice.ngspice_version):
        function.cache_clear()
    assert spice.cache_key(deck) != first


def test_stored_cost_of_a_cached_run(tmp_path):
    deck = rc_deck(0.5)
    results, spent, hit = spice.run_deck(deck, tmp_path / "cache", tmp_path / "runs", {"p": ["d0"]})
    assert not hit and spice.stored_seconds(deck, tmp_path / "cache") == pytest.approx(spent)
    assert spice.run_deck(deck, tmp_path / "cache", tmp_path / "runs", {"p": ["d0"]})[1:] == (0.0, True)


@pytest.mark.parametrize("stored", [None, '{"deck": "rc"}', '{"core_seconds": -1}', '{"core_seconds": "2"}', "{"])
def test_missing_or_garbled_stored_cost_fails(tmp_path, stored):
    deck = rc_deck(0.5)
    if stored is not None:
        (tmp_path / "cache").mkdir()
        (tmp_path / "cache" / f"{spice.cache_key(deck)}.json").write_text(stored)
    with pytest.raises(spice.SpiceError, match="cost of rc"):
        spice.stored_seconds(deck, tmp_path / "cache")
