"""Common reading and reporting for the bench scripts"""
import math
import os
import re
import sys

import numpy as np


LOG_NAME = "run.log"
CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read a whitespace table whose first line names its columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in the header")

    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields under {len(header)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number: {' '.join(fields)}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in columns}


def read_columns(path, width, meaning, least):
    """Read a headerless table of numbers, as ngspice's wrdata writes it."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file at {path}")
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
            if len(values) != width or not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: expected {meaning}")
            rows.append(values)
    if len(rows) < least:
        raise MeasureError(f"{path}: fewer than {least} points")
    return np.array(rows)


def subcircuit_lines(netlist, name):
    """Lines of one subcircuit of a netlist, with continuation lines joined."""
    lines = netlist.splitlines()
    starts = [number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise MeasureError(f"expected one {name} subcircuit, found {len(starts)}")
    start = starts[0]
    ends = [number for number in range(start, len(lines)) if lines[number].strip().lower().startswith(".ends")]
    if not ends:
        raise MeasureError(f"{name} subcircuit has no .ends")
    joined = []
    for line in lines[start:ends[0] + 1]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def cpu_seconds(path):
    """Add up ngspice's analysis times in its log, one line for each run."""
    if not os.path.isfile(path):
        raise MeasureError(f"no simulator log at {path}")
    with open(path, errors="replace") as handle:
        found = CPU_LINE.findall(handle.read())
    if not found:
        raise MeasureError(f"{path}: no analysis time")
    total = 0.0
    for text in found:
        try:
            seconds = float(text)
        except ValueError:
            raise MeasureError(f"{path}: analysis time is not a number: {text}")
        if not math.isfinite(seconds) or seconds < 0:
            raise MeasureError(f"{path}: analysis time is not a time: {text}")
        total += seconds
    return total


def timed(measure):
    """Add the CPU time of the run whose log lies beside the data file."""
    def measure_and_time(path):
        figures = measure(path)
        figures["cpu_s"] = cpu_seconds(os.path.join(os.path.dirname(path), LOG_NAME))
        return figures
    return measure_and_time


def main(name, file_name, measure, argv=None, variable="SIGNOFF_DIR"):
    """Run a measurement on the bench's file and print its figures.

    Without a path on the command line the file is file_name in the folder
    that the variable names, or the variable's own file where file_name is None.
    """
    argv = sys.argv if argv is None else argv
    if len(argv) > 1:
        path = argv[1]
    else:
        location = os.environ.get(variable)
        if not location:
            print(f"{name}: give a file or set {variable}", file=sys.stderr)
            return 2
        path = location if file_name is None else os.path.join(location, file_name)
    print(f"{name}: reading {path}", file=sys.stderr)
    try:
        figures = measure(path)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0
