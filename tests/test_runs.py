import pytest

from nuance import spice


def rc_deck(name, resistance):
    return spice.Deck(name, f"""* rc step {name}
.option klu
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out {resistance}
c1 out 0 1p
.control
tran 1p 10n
meas tran d0 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "nw p d0 = $&d0"
.endc
.end
""", "ss_n40C_1v60", ["p"])


def test_progress_line():
    assert spice.progress_line("grid_dfxtp_1_ss_n40C_1v60_0", 3, 24, 12.34, False) == \
        " 3/24 grid_dfxtp_1_ss_n40C_1v60_0 12.3 core-s"
    assert spice.progress_line("tau_inv_1_tt_025C_1v80", 24, 24, 0.0, True) == "24/24 tau_inv_1_tt_025C_1v80 cache"


@pytest.mark.parametrize("jobs", [1, 2])
def test_one_line_a_finished_deck(tmp_path, jobs):
    decks = [rc_deck("rc_a", "1k"), rc_deck("rc_b", "2k"), rc_deck("rc_c", "3k")]
    expected = {deck.name: {"p": ["d0"]} for deck in decks}
    lines = []
    results, seconds, hits = spice.run_all(decks, expected, tmp_path / "cache", tmp_path / "runs", jobs, lines.append)
    assert hits == 0 and seconds > 0
    assert sorted(line.split()[1] for line in lines) == ["rc_a", "rc_b", "rc_c"]
    assert [line.split()[0] for line in lines] == ["1/3", "2/3", "3/3"]
    assert all(line.endswith("core-s") for line in lines)
    assert results["rc_b"]["p"]["d0"] == pytest.approx(2 * results["rc_a"]["p"]["d0"], rel=0.02)

    again = []
    spice.run_all(decks, expected, tmp_path / "cache", tmp_path / "runs", jobs, again.append)
    assert all(line.endswith(" cache") for line in again) and len(again) == 3


def test_failed_deck_stops_the_batch_with_its_path(tmp_path):
    broken = spice.Deck("rc_broken", "* broken\n.option klu\nv1 a 0 pwl(\n.control\nrun\n.endc\n.end\n",
                        "ss_n40C_1v60", ["p"])
    decks = [rc_deck("rc_a", "1k"), broken]
    expected = {deck.name: {"p": ["d0"]} for deck in decks}
    with pytest.raises(spice.SpiceError, match="rc_broken"):
        spice.run_all(decks, expected, tmp_path / "cache", tmp_path / "runs", 2, lambda line: None)
