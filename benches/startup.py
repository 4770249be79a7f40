#!/usr/bin/env python3
"""Stored gate against the first slot's start"""
import sys

import numpy as np

from measure import MeasureError, main, read_table, timed

FILE_NAME = "startup.dat"
SETTLED_MV = 0.05


def startup(start_us, gate):
    """Each start's gate against the latest start, and the first start that holds."""
    if len(start_us) < 3:
        raise MeasureError("fewer than three slot starts")
    if np.any(np.diff(start_us) <= 0):
        raise MeasureError("slot starts are not in rising order")

    shift_mv = 1000 * (gate - gate[-1])
    figures = {f"shift_{value:.0f}us_mv": shift for value, shift in zip(start_us[:-1], shift_mv[:-1])}

    # The wait holds from the earliest start after which no start is off
    off = np.abs(shift_mv) > SETTLED_MV
    if off[-2]:
        raise MeasureError("the gate has not settled by the last start but one")
    last_off = np.flatnonzero(off)
    figures["settled_start_us"] = start_us[last_off[-1] + 1] if len(last_off) else start_us[0]
    return figures


def measure(path):
    table = read_table(path, ["tfirst_us", "g_v"])
    return startup(table["tfirst_us"], table["g_v"])


if __name__ == "__main__":
    sys.exit(main("startup", FILE_NAME, timed(measure)))
