#!/usr/bin/env python3
"""Buffer phase margin"""
import math
import os
import sys

import numpy as np

FILE_NAME = "buffer_loop.txt"


class MeasureError(Exception):
    pass


def read_loop_gain(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no loop-gain file at {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if len(values) != 3 or not all(math.isfinite(v) for v in values):
                raise MeasureError(f"{path}:{number}: expected frequency, real and imaginary part")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two frequency points")
    data = np.array(rows)
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def phase_margin(frequency, loop_gain):
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    if loop_gain[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency, so the loop is not negative feedback")

    # unwrap the phase from the lowest frequency
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * round(phase[0] / 360)

    # interpolate every unity crossing in log frequency and log magnitude
    log_f = np.log10(frequency)
    log_m = np.log10(magnitude)
    crossings = []
    for lower in np.nonzero(np.sign(log_m[:-1]) != np.sign(log_m[1:]))[0]:
        upper = lower + 1
        fraction = log_m[lower] / (log_m[lower] - log_m[upper])
        crossing = 10 ** (log_f[lower] + fraction * (log_f[upper] - log_f[lower]))
        margin = 180 + phase[lower] + fraction * (phase[upper] - phase[lower])
        crossings.append((crossing, margin))
    if not crossings or magnitude[-1] >= 1:
        raise MeasureError("loop gain does not fall below unity for good within the sweep")

    # A loop gain that rises back over unity is judged at its worst crossing.
    worst = min(margin for _, margin in crossings)
    return worst, crossings[-1][0], 20 * math.log10(magnitude[0])


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("buffer_ac: give a file or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(folder, FILE_NAME)
    print(f"buffer_ac: reading {path}", file=sys.stderr)
    try:
        frequency, loop_gain = read_loop_gain(path)
        margin, crossing, dc_gain = phase_margin(frequency, loop_gain)
    except MeasureError as error:
        print(f"buffer_ac: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {margin:.2f}")
    print(f"ugf_mhz = {crossing / 1e6:.3f}")
    print(f"dc_loop_gain_db = {dc_gain:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
