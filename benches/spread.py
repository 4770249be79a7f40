#!/usr/bin/env python3
"""Pixel-to-pixel spread"""
import os
import sys

import numpy as np

from measure import MeasureError, main, read_table, timed

FILE_NAME = "spread.dat"
GATE_FILE = "gates.dat"
BACKGROUND_FILE = "background.dat"
HOLD_FILE = "holds.dat"
LEVELS = (10e-12, 1e-9, 100e-9)
PIXELS = 16

# A hold's select lines add up to one line's level (1.7 V or more) where a row
# is selected, and to about 0 V where none is
SELECT_LOW_V = 0.1
SELECT_HIGH_V = 1.6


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


def rows_once(row, what):
    """Check that a table names each row exactly once."""
    if sorted(row.tolist()) != list(range(PIXELS)):
        raise MeasureError(f"{what} must name rows 0 to {PIXELS - 1} once each")


def background(row, output, swing_mv):
    """Sigma of the reads after the pass under host reads, over the swing."""
    rows_once(row, "background reads")
    return {"background_spread_pct": 100 * 1000 * output.std(ddof=1) / swing_mv,
            "background_sigma_mv": 1000 * output.std(ddof=1)}


def hold_shift(row, second, third, select_v):
    """Change of each stored gate from its quiet slot to its slot under reads.

    Holds are split by whether a row was selected when CALG fell, and each
    group gives its worst change and its mean, beside the worst of all.
    """
    rows_once(row, "stored gate holds")
    unclear = (select_v > SELECT_LOW_V) & (select_v < SELECT_HIGH_V)
    if unclear.any():
        raise MeasureError(f"select lines at {select_v[unclear][0]:g} V at a hold, neither one row nor none")
    shift = 1000 * (third - second)
    figures = {"gate_shift_mv": np.abs(shift).max()}
    for name, chosen in (("read", select_v >= SELECT_HIGH_V), ("idle", select_v <= SELECT_LOW_V)):
        if not chosen.any():
            raise MeasureError(f"no hold in the {name} group")
        figures[f"gate_shift_{name}_mv"] = np.abs(shift[chosen]).max()
        figures[f"gate_shift_{name}_mean_mv"] = shift[chosen].mean()
    return figures


def measure(path):
    folder = os.path.dirname(path)
    table = read_table(path, ["current_a", "out_v"])
    figures = spread(table["current_a"], table["out_v"])
    gates = read_table(os.path.join(folder, GATE_FILE), ["current_a", "row", "first_v", "second_v"])
    figures.update(first_pass(gates["current_a"], gates["row"], gates["first_v"], gates["second_v"]))
    reads = read_table(os.path.join(folder, BACKGROUND_FILE), ["row", "out_v"])
    figures.update(background(reads["row"], reads["out_v"], figures["swing_mv"]))
    holds = read_table(os.path.join(folder, HOLD_FILE), ["row", "second_v", "third_v", "select_v"])
    figures.update(hold_shift(holds["row"], holds["second_v"], holds["third_v"], holds["select_v"]))
    return figures


if __name__ == "__main__":
    sys.exit(main("spread", FILE_NAME, timed(measure)))
