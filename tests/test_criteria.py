import json
import math
from pathlib import Path

import numpy as np
import pytest

from nuance import criteria
from nuance.criteria import CriterionError, Probe, Reference

FOLDER = Path(__file__).parent / "cases"
FILES = sorted(FOLDER.glob("probes_*.json"))
BOOKS = {path.name: json.loads(path.read_text()) for path in FILES}
CASES = [(name, book["vdd"], case) for name, book in BOOKS.items() for case in book["cases"]]


def test_case_files_are_marked_as_constructed():
    assert [path.stem for path in FILES] == ["probes_flop", "probes_gate", "probes_latch", "probes_pulse",
                                             "probes_removal"]
    for book in BOOKS.values():
        assert "constructed" in book["source"].lower() and "not simulated" in book["source"]


def test_every_mode_passes_and_fails_somewhere():
    for mode in criteria.MODES:
        outcomes = {case["expected"] for _, _, case in CASES if case["mode"] == mode}
        assert {"pass", "fail", "error"} <= outcomes, mode


@pytest.mark.parametrize("file, vdd, case", CASES, ids=[f"{file[7:-5]}-{case['name']}" for file, _, case in CASES])
def test_recorded_case(file, vdd, case):
    vdd = case.get("vdd", vdd)
    if case["expected"] == "error":
        with pytest.raises(CriterionError) as caught:
            probe, reference = criteria.from_record(case["record"])
            criteria.judge(case["mode"], probe, reference, vdd, case["rising"])
        assert case["error"] in str(caught.value)
        return

    probe, reference = criteria.from_record(case["record"])
    verdict = criteria.judge(case["mode"], probe, reference, vdd, case["rising"])
    assert verdict.passed is (case["expected"] == "pass"), verdict.reason
    assert verdict.reason
    assert criteria.passes(case["mode"], probe, reference, vdd, case["rising"]) is verdict.passed


# values that json cannot hold

@pytest.mark.parametrize("mode, field, probe, reference", [
    ("flop", "probe delay_ns", Probe(0.2, 1.597, delay_ns=math.nan), Reference(delay_ns=0.487)),
    ("latch", "probe level_v", Probe(0.2, math.inf, delay_ns=0.7), Reference(delay_ns=0.683)),
    ("gate_enable", "reference delay_ns", Probe(0.3, 0.0, 0.41, high_v=1.598), Reference(delay_ns=math.nan)),
    ("gate_hold", "probe width_ns", Probe(0.4, 0.0, high_v=1.599, low_v=1.58, width_ns=-math.inf),
     Reference(width_ns=0.9)),
    ("removal", "probe high_v", Probe(0.3, 0.0, high_v=True), Reference()),
    ("pulse", "probe offset_ns", Probe(None, 1.597), Reference()),
    ("gate_disable", "vdd", Probe(0.3, 0.0, high_v=0.01), None),
])
def test_garbled_objects_are_refused(mode, field, probe, reference):
    reference = reference if reference is not None else Reference()
    vdd = math.nan if field == "vdd" else 1.6
    with pytest.raises(CriterionError, match=f"{mode}: {field}"):
        criteria.judge(mode, probe, reference, vdd, mode not in ("removal", "gate_disable"))


def test_numpy_values_are_numbers():
    probe = Probe(np.float64(0.2), np.float32(1.597), delay_ns=np.float64(0.5))
    verdict = criteria.judge("flop", probe, Reference(delay_ns=np.int64(1)), np.float64(1.6), np.bool_(True))
    assert verdict.passed


def test_push_out_reason_reads_the_numbers():
    verdict = criteria.judge("flop", Probe(0.2, 1.597, delay_ns=0.612), Reference(delay_ns=0.545), 1.6, True)
    assert not verdict.passed
    assert verdict.reason.startswith("CLK to Q 0.612 ns is 12.3 % above 0.545 ns")
