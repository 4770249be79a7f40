#!/usr/bin/env python3
"""Pixel-to-pixel spread"""
import os
import sys

import numpy as np

from measure import MeasureError, main, read_table, timed

FILE_NAME = "spread.dat"
GATE_FILE = "gates.dat"
LEVELS = (10e-12, 1e-9, 100e-9)
PIXELS = 16


def spread(current, output):
    """Sigma of the pixels at each light level, over the swing of the sample."""
    reads = {}
    for level in LEVELS:
        chosen = np.isclose(current, level, rtol=1e-3, atol=0)
        if np.count_nonzero(chosen) != PIXELS:
            raise MeasureError(f"{np.count_nonzero(chosen)} reads at {level:g} A, expected {PIXELS}")
        reads[level] = output[chosen]
    if np.count_nonzero(np.isclose(current[:, None], LEVELS, rtol=1e-3, atol=0).any(axis=1)) != len(current):
        raise MeasureError("a read at a light level outside 10 pA, 1 nA and 100 nA")

    swing = reads[LEVELS[0]].mean() - reads[LEVELS[-1]].mean()
    if swing <= 0:
        raise MeasureError("output does not fall as the light rises")

    figures = {}
    for level, name in zip(LEVELS, ("10p", "1n", "100n")):
        figures[f"sigma_{name}_mv"] = 1000 * reads[level].std(ddof=1)
    figures["spread_pct"] = 100 * max(reads[level].std(ddof=1) for level in LEVELS) / swing
    figures["swing_mv"] = 1000 * swing
    return figures


def first_pass(current, row, first, second):
    """Largest change of a stored gate from the first pass to the second."""
    pairs = set()
    for level, number in zip(current, row):
        match = [index for index, known in enumerate(LEVELS) if np.isclose(level, known, rtol=1e-3, atol=0)]
        if not match:
            raise MeasureError(f"stored gate read at {level:g} A, outside 10 pA, 1 nA and 100 nA")
        if number != round(number) or not 0 <= number < PIXELS:
            raise MeasureError(f"stored gate read names no row: {number:g}")
        pairs.add((match[0], int(number)))
    if len(pairs) != len(current) or len(pairs) != len(LEVELS) * PIXELS:
        raise MeasureError(f"{len(current)} stored gate reads, expected one of each row at each level")
    return {"first_pass_mv": 1000 * np.abs(second - first).max()}


def measure(path):
    table = read_table(path, ["current_a", "out_v"])
    figures = spread(table["current_a"], table["out_v"])
    gates = read_table(os.path.join(os.path.dirname(path), GATE_FILE), ["current_a", "row", "first_v", "second_v"])
    figures.update(first_pass(gates["current_a"], gates["row"], gates["first_v"], gates["second_v"]))
    return figures


if __name__ == "__main__":
    sys.exit(main("spread", FILE_NAME, timed(measure)))
