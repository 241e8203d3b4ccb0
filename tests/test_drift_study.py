"""Tests of the drift study table."""

import pytest

from duibias.studies import drift_study


def test_worst_corner_in_either_order():
    text = drift_study.report([("a", "simulated", {"tt": 1.0, "ss": 4.5, "ff": 7.4}),
                               ("b", "simulated", {"tt": 1.0, "ss": 7.4, "ff": 4.5})])
    rows = [line for line in text.splitlines() if line.startswith(("a ", "b "))]
    assert rows[0].endswith("ff") and rows[1].endswith("ss")


def test_recorded_rows_are_kept():
    rows = [(name, "recorded", figures) for name, figures in drift_study.RECORDED]
    text = drift_study.report(rows)
    assert "19.46" in text and "28.16" in text and text.count("recorded") == 3


def test_missing_corner_fails():
    with pytest.raises(ValueError, match="ff"):
        drift_study.report([("a", "simulated", {"tt": 1.0, "ss": 2.0})])
