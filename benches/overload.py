#!/usr/bin/env python3
"""Column reads with one row overloaded"""
import os
import sys

import numpy as np

from measure import MeasureError, main, read_table, timed

FILE_NAME = "overload.dat"
FLOOR_NAME = "overload_pd.dat"
BRIGHTEST = 100e-9


def overload(current, overload_current, plain, overloaded):
    """Compare each row's read with its read in the column without the overload."""
    if len(current) < 3:
        raise MeasureError("fewer than three rows")
    if np.any(current > 1.5 * BRIGHTEST):
        raise MeasureError("the plain column has a row above 100 nA")
    over = overload_current > 1.5 * BRIGHTEST
    if over.sum() != 1 or np.any((overload_current != current) & ~over):
        raise MeasureError("expected one overloaded row and every other row as in the plain column")
    bright = np.isclose(current, BRIGHTEST, rtol=1e-3, atol=0)
    if bright.sum() != 1:
        raise MeasureError("no single row at 100 nA")

    # Rows other than the overloaded one must read as without it.
    shift = np.abs(overloaded - plain)[~over]
    worst = int(np.flatnonzero(~over)[np.argmax(shift)])

    # The output falls as the light rises, so an overloaded row must read at or below the 100 nA row.
    beyond = plain[bright][0] - overloaded[over][0]
    return {
        "shift_mv": 1000 * shift.max(),
        "worst_row": worst,
        "beyond_mv": 1000 * beyond,
        "overload_out_v": overloaded[over][0],
    }


def floor(column, low):
    """Lowest log node of each column, in mV."""
    figures = {}
    for index, name in ((0, "pd_min_mv"), (1, "pd_min_overload_mv")):
        mine = column == index
        if not mine.any():
            raise MeasureError(f"no log node of column {index}")
        figures[name] = 1000 * low[mine].min()
    return figures


def measure(path):
    table = read_table(path, ["current_a", "overload_current_a", "out_v", "overload_out_v"])
    figures = overload(table["current_a"], table["overload_current_a"], table["out_v"], table["overload_out_v"])
    lows = read_table(os.path.join(os.path.dirname(path), FLOOR_NAME), ["column", "row", "pd_min_v"])
    figures.update(floor(lows["column"], lows["pd_min_v"]))
    return figures


if __name__ == "__main__":
    sys.exit(main("overload", FILE_NAME, timed(measure)))
