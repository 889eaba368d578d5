import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import error_control  # noqa: E402

DECK = """* grid_x
.lib "models" ss
.temp -40.0
.option klu chgtol=1e-17 trtol=0.05
.param vdd=1.6 ramp=10p

.control
set num_threads=1
alterparam ramp=1e-11
alterparam cload=5e-16
reset
tran 1p 1e-08 0 5e-11
meas tran d0 trig v(clk) val=0.8 rise=1 targ v(q) val=0.8 rise=1
echo "nw p0_0 d0 = $&d0"
alterparam ramp=2e-11
alterparam cload=1e-13
reset
tran 1p 2e-08 0 5e-11
meas tran d0 trig v(clk) val=0.8 rise=1 targ v(q) val=0.8 rise=1
echo "nw p0_1 d0 = $&d0"
.endc
.end
"""


def test_a_point_is_cut_alone_with_other_settings():
    text = error_control.single(DECK, "p0_1", "chgtol=5e-18 trtol=0.025", "25p")
    assert "p0_0" not in text and 'echo "nw p0_1 d0 = $&d0"' in text
    assert "alterparam cload=1e-13" in text and "alterparam cload=5e-16" not in text
    assert "tran 1p 2e-08 0 25p" in text
    assert text.count(".option") == 1 and ".option klu chgtol=5e-18 trtol=0.025" in text
    assert "set num_threads=1" in text and text.endswith(".endc\n.end\n")


def test_converged_cut_drops_the_tolerances_keeps_the_solver_and_keep_leaves_the_guard():
    converged = error_control.single(DECK, "p0_0", None, "0.5p")
    assert "chgtol" not in converged and "tran 1p 1e-08 0 0.5p" in converged
    assert converged.count(".option") == 1 and ".option klu\n" in converged
    coarse = error_control.single(DECK.replace(".option klu", ".option sparse"), "p0_0", None, "keep")
    assert ".option sparse\n" in coarse and "chgtol" not in coarse and "tran 1p 1e-08 0 5e-11" in coarse


def test_a_point_without_a_transient_fails():
    with pytest.raises(SystemExit, match="no tran line"):
        error_control.single(DECK.replace("tran 1p 2e-08 0 5e-11\n", ""), "p0_1", None, "0.5p")
    with pytest.raises(KeyError):
        error_control.single(DECK, "p9_9", None, "0.5p")


def test_a_block_that_names_two_points_fails():
    garbled = DECK.replace('echo "nw p0_1 d0 = $&d0"', 'echo "nw p0_1 d0 = $&d0"\necho "nw p0_0 s0 = $&s0"')
    with pytest.raises(SystemExit, match="names"):
        error_control.blocks(garbled)


def test_grid_corners_and_ends_are_chosen():
    tags = [f"p{i}_{j}" for i in range(7) for j in range(7)]
    assert error_control.chosen("grid", tags) == ["p0_0", "p0_6", "p6_0", "p6_6"]
    assert error_control.chosen("tau", ["h1", "h2", "h8"]) == ["h1", "h8"]
    assert error_control.chosen("cap", ["c"]) == ["c"]


def run(label, kind, point, values, deck="grid_x_0"):
    return {"variant": label, "deck": deck, "group": "grid_x", "kind": kind, "point": point, "cell": "cell",
            "corner": "ss_n40C_1v60", "values": values}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_error_is_the_largest_either_way_round(order):
    points = [("p0_0", {"d0": 1.0, "s0": 2.0}, {"d0": 1.001, "s0": 2.0}),
              ("p6_6", {"d0": 3.0, "s0": 4.0}, {"d0": 3.0, "s0": 3.98})]
    if order:
        points.reverse()
    runs = {}
    today, new = {}, {}
    for point, converged, fresh in points:
        runs[f"conv__grid_x_0__{point}"] = run("conv", "grid", point, converged)
        new.setdefault(("grid_x_0", "ss_n40C_1v60"), {"results": {}})["results"][point] = fresh
        today.setdefault(("grid_x_0", "ss_n40C_1v60"), {"results": {}})["results"][point] = converged
    rows = error_control.converged_rows(runs, today, new)
    row = rows[("grid", "ss_n40C_1v60")]
    assert row["points"] == 2 and row["values"] == 4
    assert row["new"][0] == pytest.approx(-0.5) and row["new"][1] == "grid_x_0 p6_6 s0"
    assert row["today"][0] == 0.0
    assert row["coarse"] is None and row["half"] is None


def test_relative_change_keeps_its_sign():
    assert error_control.relative_pct(1.01, 1.0) == pytest.approx(1.0)
    assert error_control.relative_pct(-1.01, -1.0) == pytest.approx(-1.0)


def test_single_costs_count_only_shared_points():
    runs = {"a": run("n05", "grid", "p0_0", {}), "b": run("h05", "grid", "p0_0", {}), "c": run("h05", "grid", "p6_6", {})}
    runs["a"]["core_seconds"], runs["b"]["core_seconds"], runs["c"]["core_seconds"] = 10.0, 14.0, 99.0
    totals = error_control.single_costs(runs)
    assert totals["h05"] == (1, 14.0, 10.0)
    assert totals["n05"] == (1, 10.0, 10.0)
