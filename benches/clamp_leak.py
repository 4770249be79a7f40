#!/usr/bin/env python3
"""Shift of a 10 pA log node from the clamp"""
import os
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, read_table, subcircuit_lines

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DATA_FILE = "clamp_leak.dat"
CLAMP = "XMC"


def bare_copy(netlist):
    """Return the pixel subcircuit as pixel_bare, without its clamp device."""
    lines = subcircuit_lines(netlist, "pixel")
    kept = [line for line in lines if line.split()[:1] != [CLAMP]]
    if len(lines) - len(kept) != 1:
        raise MeasureError(f"expected one {CLAMP} in the pixel, found {len(lines) - len(kept)}")
    kept[0] = kept[0].replace(".subckt pixel ", ".subckt pixel_bare ", 1)
    return "\n".join(kept) + "\n"


def shift(table):
    """Log node with the clamp against the same pixel without it, in mV."""
    with_clamp = table["clamped_v"]
    without = table["bare_v"]
    if len(with_clamp) != 1:
        raise MeasureError(f"expected one read, found {len(with_clamp)}")
    return {"shift_mv": 1000 * abs(with_clamp[0] - without[0]),
            "pd_mv": 1000 * with_clamp[0],
            "signed_shift_mv": 1000 * (with_clamp[0] - without[0])}


def run(folder, header, netlist):
    bare = folder / "pixel_bare.spice"
    bare.write_text(bare_copy(Path(netlist).read_text()))
    deck = folder / "clamp_leak.sp"
    deck.write_text("\n".join([
        "Ditcal clamp leakage at 10 pA",
        f".include {header}",
        f".include {netlist}",
        f".include {bare}",
        f".include {BENCHES / 'rowlines.inc'}",
        f".include {BENCHES / 'clamp_leak.inc'}",
        ".end",
        "",
    ]))
    print("clamp_leak: running ngspice", file=sys.stderr)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}; see {folder / 'run.log'}")
    return shift(read_table(folder / DATA_FILE, ["clamped_v", "bare_v"]))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"clamp_leak: {missing} is not set", file=sys.stderr)
        return 2
    try:
        figures = run(folder, header, netlist)
    except MeasureError as error:
        print(f"clamp_leak: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
