"""Datasheet results table"""
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402


def test_worst_picks_by_the_limit_side_in_both_orders():
    print("datasheet: worst of a max and a min row")
    values = [("tt", 1.0), ("ss_cold sample 2", 3.0), ("ss_cold sample 1", 2.0), ("ff_hot temp=70", 0.5)]
    worst, by_corner = datasheet.worst({"max": 5}, values)
    assert worst == 3.0 and by_corner == {"tt": 1.0, "ss_cold": 3.0, "ff_hot": 0.5}
    worst, by_corner = datasheet.worst({"min": 0}, values[::-1])
    assert worst == 0.5 and by_corner["ss_cold"] == 2.0


def test_margin_counts_towards_the_limit():
    print("datasheet: margins")
    assert datasheet.margin({"max": 5}, 4.0) == pytest.approx((1.0, 0.2))
    assert datasheet.margin({"min": 55}, 66.0) == pytest.approx((11.0, 0.2))
    assert datasheet.margin({"max": 0}, 0.0)[1] is None


def test_unknown_corner_fails():
    print("datasheet: a corner that is not one")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_of("nokit_hot")


def test_values_file_must_exist(tmp_path):
    print("datasheet: missing run")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
