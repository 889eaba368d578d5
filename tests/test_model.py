import pytest

from nuance import benches, model, spice

VDD = 1.6


def results(before, after, delay=5e-10, slew=4e-11):
    return {"p0_0": {"d0": delay, "s0": slew, "b0": before, "a0": after}}


def test_rising_edge_from_rail_to_rail_gives_delay_and_slew_in_ns():
    delay, slew = model._edge(results(0.01, 1.59), "deck", "p0_0", 0, True, VDD)
    assert (delay, slew) == pytest.approx((0.5, 0.04))


@pytest.mark.parametrize("before, after, rising", [
    (0.17, 1.59, True),
    (0.01, 1.43, True),
    (1.43, 0.01, False),
    (1.59, 0.17, False),
])
def test_edge_that_misses_a_rail_by_more_than_ten_percent_fails(before, after, rising):
    with pytest.raises(spice.SpiceError, match="not rail to rail"):
        model._edge(results(before, after), "deck", "p0_0", 0, rising, VDD)


def test_edge_just_inside_ten_percent_passes():
    model._edge(results(0.159, 1.441), "deck", "p0_0", 0, True, VDD)
    model._edge(results(1.441, 0.159), "deck", "p0_0", 0, False, VDD)


def test_negative_delay_fails():
    with pytest.raises(spice.SpiceError, match="delay"):
        model._edge(results(0.0, 1.6, delay=-1e-12), "deck", "p0_0", 0, True, VDD)


def line_of(vectors, inputs):
    return benches.timeline(benches.parse_vectors(vectors, inputs))


def test_capacitance_is_charge_over_swing_in_pf():
    line = line_of(["A=0", "A=1 @", "A=0 @"], ["A"])
    charges = {"cap": {"c": {"q0": -3.2e-15, "q1": 3.0e-15}}}
    values = model.capacitance(charges, "cap", VDD, line)
    assert values["rise_capacitance"] == pytest.approx(0.002)
    assert values["fall_capacitance"] == pytest.approx(0.001875)
    assert values["capacitance"] == pytest.approx(0.0019375)


def test_capacitance_needs_both_edges():
    line = line_of(["A=0", "A=1 @"], ["A"])
    with pytest.raises(model.ModelError, match="rising and a falling"):
        model.capacitance({"cap": {"c": {"q0": 3e-15}}}, "cap", VDD, line)


def test_area_comes_from_the_kit_lef():
    assert model.cell_area("sky130_fd_sc_hd__dfxtp_1") == pytest.approx(7.36 * 2.72)
    with pytest.raises(Exception, match="no SIZE"):
        model.cell_area("sky130_fd_sc_hd__nokit_1")


def test_capacitance_bench_reads_a_known_capacitor(tmp_path):
    from nuance import corners, kit
    corner = corners.get("ss_n40C_1v60")
    header = kit.read_header(kit.liberty_path(corner))
    (tmp_path / "probe_cap.sp").write_text(".subckt probe_cap A VGND VPWR\nc1 A VGND 2f\nc2 A VPWR 1f\n.ends\n")
    cell = {"cell": "probe_cap", "ports": ["A", "VGND", "VPWR"],
            "pin": [{"name": "A", "direction": "input", "capacitance": ["A=0", "A=1 @", "A=0 @"]}]}
    sweep, line = benches.capacitance_sweep(cell, cell["pin"][0], corner, header, tmp_path, 0.0793701, "probe_cap")
    results, _, _ = spice.run_all(sweep.decks, sweep.expected, tmp_path / "cache", tmp_path / "runs", 1)
    values = model.capacitance(results, "probe_cap", corner.vdd, line)
    # 2 fF to ground and 1 fF to the supply both take the full swing
    assert values["rise_capacitance"] == pytest.approx(0.003, rel=0.005)
    assert values["fall_capacitance"] == pytest.approx(0.003, rel=0.005)
