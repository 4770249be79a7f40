"""Overload script"""
import numpy as np
import pytest

from conftest import CASES, run_script, write_table
import overload
from measure import MeasureError

CURRENT = np.array([10e-12, 1e-9, 3e-9, 10e-9, 100e-9])
OVER_CURRENT = np.array([10e-12, 1e-9, 10e-6, 10e-9, 100e-9])
PLAIN = np.array([1.10, 0.95, 0.90, 0.87, 0.80])
OVERLOADED = np.array([1.10, 0.95, 0.60, 0.87, 0.80])


def test_untouched_rows_have_no_shift():
    print("overload: other rows as without the overload")
    figures = overload.overload(CURRENT, OVER_CURRENT, PLAIN, OVERLOADED)
    assert figures["shift_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["beyond_mv"] == pytest.approx(200, rel=1e-9)
    assert figures["overload_out_v"] == pytest.approx(0.60)


@pytest.mark.parametrize("sign", [1, -1])
def test_known_shift_either_sign(sign):
    print(f"overload: 0.4 mV on row 3, sign {sign}")
    overloaded = OVERLOADED.copy()
    overloaded[3] += sign * 0.0004
    figures = overload.overload(CURRENT, OVER_CURRENT, PLAIN, overloaded)
    assert figures["shift_mv"] == pytest.approx(0.4, rel=1e-6)
    assert figures["worst_row"] == 3


@pytest.mark.parametrize("rows", [(0, 3), (3, 0)])
def test_worst_row_in_both_orders(rows):
    print(f"overload: unequal shifts on rows {rows}")
    overloaded = OVERLOADED.copy()
    overloaded[rows[0]] += 0.0006
    overloaded[rows[1]] -= 0.0002
    figures = overload.overload(CURRENT, OVER_CURRENT, PLAIN, overloaded)
    assert figures["shift_mv"] == pytest.approx(0.6, rel=1e-6)
    assert figures["worst_row"] == rows[0]


def test_overloaded_row_short_of_bright_level_is_negative():
    print("overload: overloaded row reads darker than 100 nA")
    overloaded = OVERLOADED.copy()
    overloaded[2] = 0.83
    assert overload.overload(CURRENT, OVER_CURRENT, PLAIN, overloaded)["beyond_mv"] == pytest.approx(-30, rel=1e-6)


def test_two_overloaded_rows_fail():
    print("overload: two rows above the range")
    over_current = OVER_CURRENT.copy()
    over_current[0] = 10e-6
    with pytest.raises(MeasureError):
        overload.overload(CURRENT, over_current, PLAIN, OVERLOADED)


def test_other_light_in_second_column_fails():
    print("overload: a row other than the overloaded one lit differently")
    over_current = OVER_CURRENT.copy()
    over_current[1] = 2e-9
    with pytest.raises(MeasureError):
        overload.overload(CURRENT, over_current, PLAIN, OVERLOADED)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_floor_per_column(order):
    print(f"overload: lowest log node, columns in order {order}")
    column = np.array([order[0], order[0], order[1], order[1]])
    low = np.array([0.30, 0.25, 0.05, -0.01])
    figures = overload.floor(column, low)
    first, second = (250, -10) if order == (0, 1) else (-10, 250)
    assert figures["pd_min_mv"] == pytest.approx(first)
    assert figures["pd_min_overload_mv"] == pytest.approx(second)


def test_file_round_trip(tmp_path):
    print("overload: script on written tables")
    overloaded = OVERLOADED.copy()
    overloaded[1] += 0.0003
    path = write_table(tmp_path / "overload.dat", ["row", "current_a", "overload_current_a", "out_v", "overload_out_v"],
                       zip(range(5), CURRENT, OVER_CURRENT, PLAIN, overloaded))
    write_table(tmp_path / "overload_pd.dat", ["column", "row", "pd_min_v"],
                [(0, 0, 0.27), (0, 1, 0.31), (1, 0, 0.21), (1, 1, 0.047)], log=None)
    code, figures = run_script("overload", path)
    assert code == 0
    assert figures["shift_mv"] == pytest.approx(0.3, rel=1e-4)
    assert figures["pd_min_mv"] == pytest.approx(270, rel=1e-6)
    assert figures["pd_min_overload_mv"] == pytest.approx(47, rel=1e-6)


@pytest.mark.parametrize("name", ["missing.dat", "overload_garbled.dat"])
def test_bad_input_fails(name):
    print(f"overload: bad input {name}")
    code, figures = run_script("overload", CASES / name)
    assert code != 0
    assert "shift_mv" not in figures


def test_missing_floor_table_fails(tmp_path):
    print("overload: no log-node table beside the reads")
    path = write_table(tmp_path / "overload.dat", ["row", "current_a", "overload_current_a", "out_v", "overload_out_v"],
                       zip(range(5), CURRENT, OVER_CURRENT, PLAIN, OVERLOADED))
    code, figures = run_script("overload", path)
    assert code != 0
    assert "shift_mv" not in figures
