#!/usr/bin/env python3
"""Line coupling to the stored gate and the log node"""
import os
import re
import sys

from measure import MeasureError, main

# Pairs limited by the layout rules: line, pixel node
PAIRS = [
    ("SEL", "g"),
    ("SELB", "g"),
    ("CALG", "g"),
    ("CALD", "g"),
    ("CALS", "g"),
    ("CALSB", "g"),
    ("CLAMPB", "g"),
    ("SEL", "pd"),
    ("SELB", "pd"),
    ("CALG", "pd"),
    ("CALD", "pd"),
    ("CLAMPB", "pd"),
    ("COL", "g"),
    ("IREF", "g"),
    ("COL", "IREF"),
]

# Straps shared by every pixel, whose nets carry no row number
SHARED = {"COL", "IREF"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(f|farad)?$")


def spice_value(text):
    """Read a SPICE number such as 1.2e-16, 0.12f or 120a."""
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasureError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(path):
    """Yield the netlist's lines with continuations joined."""
    if not os.path.isfile(path):
        raise MeasureError(f"no netlist at {path}")
    line = ""
    with open(path) as handle:
        for raw in handle:
            raw = raw.rstrip("\n")
            if raw.startswith("+"):
                line += " " + raw[1:]
                continue
            if line:
                yield line
            line = raw
    if line:
        yield line


def read_core(path):
    """Capacitors of the core subcircuit, keyed by their pair of nets."""
    capacitors = {}
    nets = set()
    rows = 0
    inside = found = False
    for line in logical_lines(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == "core"
            if inside:
                found = True
                rows = sum(1 for name in fields[2:] if re.fullmatch(r"PD\d+", name))
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("c"):
            if len(fields) < 4:
                raise MeasureError(f"capacitor line too short: {line}")
            pair = frozenset(fields[1:3])
            capacitors[pair] = capacitors.get(pair, 0.0) + spice_value(fields[3])
        nets.update(fields[1:3])
    if not found:
        raise MeasureError(f"{path}: no subcircuit core")
    if rows == 0:
        raise MeasureError(f"{path}: the core has no PD ports")
    if not capacitors:
        raise MeasureError(f"{path}: the core has no capacitors, so it was not extracted")
    return capacitors, nets, rows


def node_name(node, row):
    """Extracted name of a pixel node: xpixelN_g, or the port PDN."""
    return f"PD{row}" if node == "pd" else f"xpixel{row}_{node}"


def row_nets(name, rows, node_of):
    """A shared strap's one net, or the name's net in every row."""
    return [name] if name in SHARED else [node_of(name, row) for row in range(rows)]


def coupling(path):
    """Worst coupling of each limited pair over the pixels, in fF.

    A row line also passes the pixels of other rows, so each pixel is paired
    with that kind of line of every row.
    """
    capacitors, nets, rows = read_core(path)
    figures = {}
    for line, node in PAIRS:
        aggressors = row_nets(line, rows, lambda name, row: f"{name}{row}")
        victims = row_nets(node, rows, node_name)
        for net in aggressors + victims:
            if net not in nets:
                raise MeasureError(f"{path}: no net {net} in the core")
        worst, pair = 0.0, None
        for victim in victims:
            for aggressor in aggressors:
                value = capacitors.get(frozenset((victim, aggressor)), 0.0)
                if value > worst:
                    worst, pair = value, (aggressor, victim)
        name = f"{line.lower()}_{node.lower()}_ff"
        if pair:
            print(f"coupling: {name} from {pair[0]} to {pair[1]}", file=sys.stderr)
        figures[name] = worst * 1e15
    return figures


if __name__ == "__main__":
    sys.exit(main("coupling", None, coupling, variable="SIGNOFF_NETLIST"))
