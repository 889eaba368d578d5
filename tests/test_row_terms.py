import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import row_terms  # noqa: E402


def arc(index_1, index_2, measured, rows):
    return {"index_1": index_1, "index_2": index_2,
            "fit": {"tables": {"cell_fall": {"measured": measured, "rows": rows}}}}


def test_grid_difference_reads_only_the_points_both_grids_hold():
    before = arc([0.01, 5.0], [0.001, 0.1], [[0.10, 0.20], [0.30, 0.40]], [])
    # the refined grid gained a slew row and a load column; one common point moved by 1 %
    after = arc([0.01, 1.0, 5.0], [0.001, 0.01, 0.1],
                [[0.10, 0.15, 0.20], [0.2, 0.25, 0.3], [0.30, 0.35, 0.404]], [])
    largest, common = row_terms.grid_difference(before, after)
    assert common == 4
    assert largest == pytest.approx(0.01)


def test_grid_difference_of_a_missing_table_fails():
    before = arc([0.01, 5.0], [0.001, 0.1], [[0.1, 0.2], [0.3, 0.4]], [])
    after = {"index_1": [0.01, 5.0], "index_2": [0.001, 0.1], "fit": {"tables": {}}}
    with pytest.raises(row_terms.RowTermsError, match="cell_fall"):
        row_terms.grid_difference(before, after)


def test_terms_counts_four_term_rows_and_the_reasons_for_three():
    rows = [{"terms": 4}, {"terms": 3, "kept": "four terms fit worse"},
            {"terms": 3, "kept": "four-term slope not positive at h 0.3"},
            {"terms": 3, "kept": "four-term slope not positive at h 1.2"}, {"p": 1.0}]
    four, count, reasons = row_terms.terms({"rows": rows})
    assert (four, count) == (1, 5)
    assert reasons == {"four terms fit worse": 1, "four-term slope not positive": 2}
