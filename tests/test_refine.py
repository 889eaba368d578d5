import json
import math
import re
from pathlib import Path

import pytest

from nuance import model

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlists" / "extracted"
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "ss_n40C_1v60"
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.0005, 0.005, 0.05, 0.5]
PIN_FARADS = 2e-15
# 20/80 slew thresholds of the kit
SLEW_SHARE = 0.6

MEASURE = re.compile(r"meas tran d(\d+) .* targ .* (rise|fall)=1")
ECHO = re.compile(r'echo "nw (\S+) (\S+) = ')


def midpoints(axis):
    return [math.sqrt(low * high) for low, high in zip(axis, axis[1:])]


def read_deck(text):
    """Supply, output edge directions, and the parameters and echoed names of every point."""
    vdd = float(re.search(r"^\.param vdd=(\S+)", text, re.MULTILINE).group(1))
    params, rising, points = {}, {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["alterparam"]:
            name, value = words[1].split("=")
            params[name] = float(value)
        elif match := MEASURE.match(line):
            rising[match[1]] = match[2] == "rise"
        elif match := ECHO.match(line):
            points.setdefault(match[1], (dict(params), []))[1].append(match[2])
    return vdd, rising, points


def timing(deck, params, cell_delay):
    """Delay and slew in ns of one point."""
    h = params["cload"] / PIN_FARADS
    h_in = 1 + params.get("cside1", 0.0) / PIN_FARADS
    if deck.startswith("tau_"):
        return 0.036 * (1.0 * h + 1.0), 0.02 + 0.03 * h
    effort_delay = 0.036 * (1.2 * h + 15)
    if deck.startswith("effort_"):
        return effort_delay, 0.03 + 0.03 * h
    if deck.startswith("mismatch_"):
        return effort_delay * (1.2 * h / (1.19 * h_in)) ** -0.1, 0.03 + 0.03 * h
    slew = params["ramp"] * SLEW_SHARE * 1e9
    load = params["cload"] * 1e12
    return cell_delay(slew, load), 0.04 + 0.1 * slew + 4.0 * load


def fake_runner(cell_delay, heldout_scale=1.0):
    """A stand-in for spice.run_all and the list of deck names it was given."""
    seen = []

    def run_all(decks, expected, cache, runs, jobs, out=None, costs=None):
        results = {}
        for deck in decks:
            seen.append(deck.name)
            vdd, rising, points = read_deck(deck.text)
            assert set(points) == set(expected[deck.name])
            results[deck.name] = {}
            for point, names in expected[deck.name].items():
                params, echoed = points[point]
                assert echoed == names
                values = {}
                for name in names:
                    kind, edge = name[0], name[1:]
                    if kind == "q":
                        values[name] = (-1) ** int(edge) * PIN_FARADS * vdd
                    elif kind == "b":
                        values[name] = 0.0 if rising[edge] else vdd
                    elif kind == "a":
                        values[name] = vdd if rising[edge] else 0.0
                    else:
                        delay, slew = timing(deck.name, params, cell_delay)
                        scale = heldout_scale if deck.name.startswith("heldout_") else 1.0
                        values[name] = (delay if kind == "d" else slew) * scale * 1e-9
                results[deck.name][point] = values
        return results, 0.0, 0

    return run_all, seen


def characterise(monkeypatch, tmp_path, cell_delay, heldout_scale=1.0):
    run_all, seen = fake_runner(cell_delay, heldout_scale)
    monkeypatch.setattr(model.spice, "run_all", run_all)
    # the stand-in runner keeps no cache, so there is no stored cost to count
    monkeypatch.setattr(model.spice, "stored_seconds", lambda deck, cache: 0.0)
    monkeypatch.setattr(model.spice, "ngspice_version", lambda: "ngspice-stand-in")
    monkeypatch.setattr(model.kit, "delay_index", lambda grids, pin, related: (list(SLEWS), list(LOADS)))
    # the stand-in runner answers delay decks only
    monkeypatch.setattr(model.constraints, "load_specs", lambda cell: [])
    written, _ = model.characterise("extracted", [CORNER], CELL, NETLISTS, tmp_path / "models", tmp_path / "cache",
                                    tmp_path / "runs", 1, "cmd", lambda corner: "cmd", out=lambda line: None)
    ((path, _),) = written
    kinds = {name.split("_")[0] for name in seen}
    return json.loads(path.read_text()), kinds


def test_square_root_load_term_is_refined_once_and_kept(monkeypatch, tmp_path):
    # Linear interpolation of sqrt(load) over a load ratio r falls short at the geometric
    # midpoint by sqrt(l0) * (r**0.25 - 2 * sqrt(r) / (sqrt(r) + 1)). At r = 10 that is
    # 0.26 * sqrt(l0), 1.7 to 2.5 times the 5% bound here, so all three load intervals
    # miss. Their midpoints leave r = sqrt(10) and 0.053 * sqrt(l0), at most 0.7 of the
    # bound, so one round is enough.
    built, kinds = characterise(monkeypatch, tmp_path,
                                lambda slew, load: 0.05 + 0.2 * slew + 0.5 * load + 2.0 * math.sqrt(load))

    assert not built["left_out"]
    (arc,) = built["arcs"]
    assert arc["heldout"]["rounds"] == 1
    assert arc["heldout"]["added"]["index_1"] == []
    assert arc["heldout"]["added"]["index_2"] == pytest.approx(midpoints(LOADS))
    assert arc["index_1"] == SLEWS
    assert arc["index_2"] == pytest.approx(sorted(LOADS + midpoints(LOADS)))
    assert all(worst["ratio"] <= 1.0 for worst in arc["heldout"]["worst"].values())
    assert kinds == {"cap", "grid", "heldout", "tau", "effort", "mismatch", "refine1"}


def test_step_in_slew_still_misses_after_the_last_round(monkeypatch, tmp_path):
    # The step at 0.3 ns stays inside the slew interval that is halved: sqrt(0.1) = 0.316 ns
    # is added first, then sqrt(0.1 * 0.316) = 0.178 ns and sqrt(0.178 * 0.316) = 0.237 ns,
    # and the midpoint of 0.237 to 0.316 ns still reads about 14% high.
    built, kinds = characterise(monkeypatch, tmp_path,
                                lambda slew, load: (0.2 + 0.3 * slew + 2.5 * load) * (1.3 if slew > 0.3 else 1.0))

    assert not built["arcs"]
    (arc,) = built["left_out"]
    assert "held-out" in arc["reason"]
    assert arc["heldout"]["rounds"] == model.tables.REFINE_ROUNDS == 3
    first = math.sqrt(0.1)
    second = math.sqrt(0.1 * first)
    assert arc["heldout"]["added"]["index_1"] == pytest.approx([first, second, math.sqrt(second * first)])
    assert arc["heldout"]["added"]["index_2"] == []
    assert arc["index_2"] == LOADS
    assert {"refine1", "refine2", "refine3"} <= kinds
    assert "refine4" not in kinds


def test_smooth_delay_asks_for_no_refinement(monkeypatch, tmp_path):
    built, kinds = characterise(monkeypatch, tmp_path,
                                lambda slew, load: 0.2 + 0.3 * slew + 2.5 * load + 0.05 * math.sqrt(load))

    assert not built["left_out"]
    (arc,) = built["arcs"]
    assert arc["heldout"]["rounds"] == 0
    assert arc["heldout"]["added"] == {"index_1": [], "index_2": []}
    assert arc["index_1"] == SLEWS
    assert arc["index_2"] == LOADS
    assert all(worst["ratio"] <= 1.0 for worst in arc["heldout"]["worst"].values())
    assert kinds == {"cap", "grid", "heldout", "tau", "effort", "mismatch"}


def test_heldout_values_never_reach_the_tables(monkeypatch, tmp_path):
    def smooth(slew, load):
        return 0.2 + 0.3 * slew + 2.5 * load + 0.05 * math.sqrt(load)

    plain, _ = characterise(monkeypatch, tmp_path / "plain", smooth)
    moved, _ = characterise(monkeypatch, tmp_path / "moved", smooth, heldout_scale=1.03)

    (first,), (second,) = plain["arcs"], moved["arcs"]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert second[name] == first[name]
        assert second["heldout"]["worst"][name]["ratio"] != first["heldout"]["worst"][name]["ratio"]
