#!/usr/bin/env python3
"""Column output noise estimate and its sources"""
import math
import os
import re
import sys

import numpy as np

from measure import MeasureError, main, read_table, timed

FILE_NAME = "noise.dat"
LEVELS = {10e-12: "10pa", 1e-9: "1na", 100e-9: "100na"}
GROUPS = ("pixel", "source", "buffer", "bias", "other")
READ_ROW = 0
HOLD_LIMIT = 1e-3
CALIBRATION_LIMIT = 1e-3
SUM_TOLERANCE = 0.01
TOTAL = "onoise_total"


def read_contributions(path):
    """Read ngspice's integrated output noise of every source, in V rms."""
    if not os.path.isfile(path):
        raise MeasureError(f"no noise dump at {path}")
    values = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, separator, text = line.partition(" = ")
            if not separator:
                raise MeasureError(f"{path}:{number}: not 'name = value'")
            if not name.startswith(TOTAL):
                continue
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {text.strip()}")
            if not math.isfinite(value) or value < 0:
                raise MeasureError(f"{path}:{number}: not a noise voltage: {text.strip()}")
            values[name] = value
    if TOTAL not in values:
        raise MeasureError(f"{path}: no {TOTAL}")
    return values


def devices(values):
    """Keep one entry per device, dropping the parts of a device (.id, _thermal)."""
    names = set(values) - {TOTAL}
    kept = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter in "._" and index > len(TOTAL)]
        if not any(name[:index] in names for index in cuts):
            kept[name[len(TOTAL) + 1:]] = values[name]
    return kept


def read_core_nets(path):
    """Map each device of the core subcircuit to its nets, from the run's cells."""
    if not os.path.isfile(path):
        raise MeasureError(f"no cell netlist at {path}")
    nets = {}
    inside = False
    lines = []
    with open(path, errors="replace") as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == "core"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xmrcd":
            plain = [word for word in words if "=" not in word]
            nets[keyword] = [net.lower() for net in plain[1:-1]]
    if not nets:
        raise MeasureError(f"{path}: no core subcircuit")
    return nets


def pixel_group(row):
    return "pixel" if row == READ_ROW else "other"


def core_group(instance, core_nets):
    """Place a core device by its schematic name or by the nets it touches."""
    match = re.fullmatch(r"xpixel(\d+)", instance)
    if match:
        return pixel_group(int(match.group(1)))
    if instance == "xsource":
        return "source"
    rows = set()
    source = False
    for net in core_nets.get(instance, []):
        match = re.match(r"xpixel(\d+)_", net)
        if match:
            rows.add(int(match.group(1)))
        source = source or net.startswith("xsource_")
    if READ_ROW in rows:
        return "pixel"
    if rows:
        return "other"
    return "source" if source else "other"


def group_of(device, core_nets):
    """Name the block that a noise source belongs to."""
    parts = device.lower().split(".")
    path = parts[1:]
    if len(path) >= 2 and path[0] == "xcolumn":
        if path[1] in ("xbuffer", "xbias"):
            return path[1][1:]
        if path[1] == "xcore" and len(path) >= 3:
            return core_group(path[2], core_nets)
        return "other"
    match = re.fullmatch(r"xphoto(\d+)", path[0]) if path else None
    if match:
        return pixel_group(int(match.group(1)))
    return "other"


def shares(values, core_nets):
    """Share of the output noise power of each block, in percent."""
    total = values[TOTAL]
    if total <= 0:
        raise MeasureError("total output noise is zero")
    power = dict.fromkeys(GROUPS, 0.0)
    for device, value in devices(values).items():
        power[group_of(device, core_nets)] += value ** 2
    summed = sum(power.values())
    if abs(summed - total ** 2) > SUM_TOLERANCE * total ** 2:
        raise MeasureError(f"sources add up to {math.sqrt(summed):.4g} V, not the total {total:.4g} V")
    return {group: 100 * power[group] / summed for group in GROUPS}


def noise(table, dumps, core_nets):
    """Figures of the run: total noise, its top decade and the share of each block."""
    current = table["current_a"]
    names = []
    for level in current:
        found = [name for value, name in LEVELS.items() if np.isclose(level, value, rtol=1e-3, atol=0)]
        if not found:
            raise MeasureError(f"a read at {level:g} A, not at 10 pA, 1 nA or 100 nA")
        names.append(found[0])
    if sorted(names) != sorted(LEVELS.values()):
        raise MeasureError(f"reads at {', '.join(names)}, expected one at each of 10 pA, 1 nA and 100 nA")

    calibration = np.abs(table["ms_cal_v"] - table["vref_cal_v"])
    if calibration.max() > CALIBRATION_LIMIT:
        raise MeasureError(f"log load source {1000 * calibration.max():.3g} mV off VREF in the diode phase")
    hold = np.abs(table["g_read_v"] - table["g_cal_v"])
    if hold.max() > HOLD_LIMIT:
        raise MeasureError(f"stored gate held {1000 * hold.max():.3g} mV off its calibrated value")
    if np.any(table["noise_v"] <= 0) or np.any(table["top_v"] < 0) or np.any(table["top_v"] > table["noise_v"]):
        raise MeasureError("noise of the top decade is not a part of the whole band")

    figures = {}
    for name, total in zip(names, table["noise_v"]):
        figures[f"noise_{name}_uv"] = 1e6 * total
    figures["top_decade_pct"] = 100 * np.max((table["top_v"] / table["noise_v"]) ** 2)
    figures["hold_error_mv"] = 1000 * hold.max()
    for name, total in zip(names, table["noise_v"]):
        values = dumps[name]
        if not np.isclose(values[TOTAL], total, rtol=1e-4, atol=0):
            raise MeasureError(f"noise dump at {name} does not match the table")
        for group, share in shares(values, core_nets).items():
            figures[f"{group}_{name}_pct"] = share
    return figures


def measure(path):
    folder = os.path.dirname(path)
    table = read_table(path, ["current_a", "ms_cal_v", "vref_cal_v", "g_cal_v", "g_read_v", "noise_v", "top_v"])
    dumps = {name: read_contributions(os.path.join(folder, f"contributions_{name}.txt"))
             for name in LEVELS.values()}
    core_nets = read_core_nets(os.path.join(folder, "cells.spice"))
    return noise(table, dumps, core_nets)


if __name__ == "__main__":
    sys.exit(main("noise", FILE_NAME, timed(measure)))
