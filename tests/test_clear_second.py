import json
from pathlib import Path

import pytest

from nuance import benches, corners, criteria, spice
from tests.test_constraint_second import MARGIN_NS, MARGIN_SHARE, PLACED_NS, RAMP_PER_SLEW, ROOT, render

CELL = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "ss_n40C_1v60"

STEP_PS = 4.0
LOAD = "1f"
CLOCK_AT_NS = 8.0
# the next CLK edge comes 4 ns after the measured one, and Q is watched up to 0.1 ns before it
WATCH_NS = 3.9


def committed(timing_type):
    model = json.loads((ROOT / "models" / "extracted" / CORNER / f"{CELL}.json").read_text())
    entry = next(entry for entry in model["constraints"] if entry["timing_type"] == timing_type)
    return entry["rise_constraint"][0][0], entry["index_1"][0], entry["index_2"][0]


def margin(value):
    return max(MARGIN_NS, MARGIN_SHARE * abs(value))


def releases():
    """RESET_B release after the CLK edge (ns) by name. Recovery counts the other way, from RESET_B to CLK."""
    recovery, _, _ = committed("recovery_rising")
    removal, _, _ = committed("removal_rising")
    return {"reference": -2.0,
            "recovery_above": -(recovery + margin(recovery)), "recovery_below": -(recovery - margin(recovery)),
            "removal_above": removal + margin(removal), "removal_below": removal - margin(removal),
            # the removal value with its sign flipped lies before CLK, where the edge stores 1
            "removal_flipped": -removal}


# the recovery runs and the removal runs go in two decks, so that two cores share them
DECKS = {"clear_second_recovery": ("reference", "recovery_above", "recovery_below"),
         "clear_second_removal": ("removal_above", "removal_below", "removal_flipped")}


def deck_text(corner, netlist, labels):
    _, clock_slew, reset_slew = committed("removal_rising")
    assert (clock_slew, reset_slew) == committed("recovery_rising")[1:]
    return render("clear_second.sp", {
        "models": benches.models_path(), "process": corner.process, "netlist": netlist.resolve(),
        "temp": corner.temp, "options": benches.solver_option("second"), "vdd": corner.vdd,
        "half": corner.vdd / 2, "clock_ramp": f"{clock_slew * RAMP_PER_SLEW * 1e-9:.6g}", "reset_ramp": f"{reset_slew * RAMP_PER_SLEW * 1e-9:.6g}",
        "clock_at": f"{CLOCK_AT_NS:g}n", "cleared_at": f"{CLOCK_AT_NS - 2.1:g}n",
        "watch_end": f"{CLOCK_AT_NS + WATCH_NS:g}n", "stop": f"{CLOCK_AT_NS + 5:g}n",
        "step": f"{STEP_PS:g}p", "load": LOAD, "offsets": " ".join(labels)})


@pytest.fixture(scope="module")
def runs(tmp_path_factory, jobs):
    netlist = ROOT / "build" / "netlists" / "extracted" / CORNER / f"{CELL}.sp"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make netlists first")
    corner = corners.get(CORNER)
    labels = {name: f"{value * 1e-9:.6g}" for name, value in releases().items()}
    assert len(set(labels.values())) == len(labels), labels
    decks, expected = [], {}
    for deck_name, names in DECKS.items():
        chosen = [labels[name] for name in names]
        decks.append(spice.Deck(deck_name, deck_text(corner, netlist, chosen), CORNER, chosen))
        expected[deck_name] = {label: ["written", "cleared", "peak", "level", "placed"] for label in chosen}
    folder = tmp_path_factory.mktemp("clear")
    results, _, _ = spice.run_all(decks, expected, folder / "cache", folder / "runs", jobs)
    found = {name: results[deck_name][labels[name]] for deck_name, names in DECKS.items() for name in names}
    for name, run in found.items():
        assert run["written"] >= criteria.HIGH * corner.vdd, f"{name}: CLK did not write Q = 1"
        assert run["cleared"] <= criteria.LOW * corner.vdd, f"{name}: RESET_B did not clear Q"
        assert abs(run["placed"] * 1e9 - releases()[name]) <= PLACED_NS, f"{name}: released at {run['placed']}"
    return found, corner.vdd


def stored(found, vdd, name):
    """The flop criterion on the edge at tc, with the reference's CLK to Q; a rise after the next edge is none."""
    run, reference = found[name], found["reference"]
    delay = run.get("delay")
    if delay is not None and delay * 1e9 > WATCH_NS:
        delay = None
    probe = criteria.Probe(releases()[name], run["level"], None if delay is None else delay * 1e9)
    return criteria.judge("flop", probe, criteria.Reference(delay_ns=reference["delay"] * 1e9), vdd, True)


def kept_low(found, vdd, name):
    run = found[name]
    probe = criteria.Probe(releases()[name], run["level"], high_v=run["peak"])
    return criteria.judge("removal", probe, criteria.Reference(), vdd, False)


# recovery must store 1 in time on its passing side, removal must keep Q low until the next edge on its own
@pytest.mark.parametrize("judged, name, passes", [(stored, "recovery_above", True), (stored, "recovery_below", False),
                                                  (kept_low, "removal_above", True), (kept_low, "removal_below", False)])
def test_written_value_plus_margin_passes_and_minus_margin_fails(runs, judged, name, passes):
    outcome = judged(*runs, name)
    assert outcome.passed is passes, outcome.reason


def test_removal_with_its_sign_flipped_stores_the_new_value(runs):
    assert stored(*runs, "removal_flipped").passed
    assert not kept_low(*runs, "removal_flipped").passed
