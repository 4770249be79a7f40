#!/usr/bin/env python3
"""VREF follower loop gain"""
import os
import subprocess
import sys
from pathlib import Path

from buffer_ac import MeasureError, measure
from measure import subcircuit_lines

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LOOP_FILE = "vref_loop.txt"

# The shunt device closes the follower's loop from X back to VREF.
SHUNT = "XMF2"
LOOP_NODE = "X"
PROBE_NODE = "XPROBE"


def probe_copy(netlist):
    """Return the bias subcircuit as bias_probe, with the shunt gate on its own node."""
    joined = subcircuit_lines(netlist, "bias")

    # Move the shunt gate to the probe node
    shunts = [number for number, line in enumerate(joined) if line.split()[:1] == [SHUNT]]
    if len(shunts) != 1:
        raise MeasureError(f"expected one {SHUNT} in the bias block, found {len(shunts)}")
    fields = joined[shunts[0]].split()
    if fields[2] != LOOP_NODE:
        raise MeasureError(f"{SHUNT} gate is on {fields[2]}, not on {LOOP_NODE}")
    fields[2] = PROBE_NODE
    joined[shunts[0]] = " ".join(fields)

    # Insert the voltage and current injections before .ends
    joined[0] = joined[0].replace(".subckt bias ", ".subckt bias_probe ", 1)
    joined[-1:-1] = [
        f"vprobe {PROBE_NODE} {LOOP_NODE} dc 0 ac {{vinj}}",
        f"iprobe 0 {LOOP_NODE} dc 0 ac {{iinj}}",
    ]
    return "\n".join(joined) + "\n"


def write_deck(folder, header, netlist):
    probe = folder / "bias_probe.spice"
    probe.write_text(probe_copy(Path(netlist).read_text()))
    deck = folder / "vref_loop.sp"
    deck.write_text("\n".join([
        "Ditcal VREF follower loop gain",
        f".include {header}",
        f".include {netlist}",
        f".include {probe}",
        f".include {BENCHES / 'rowlines.inc'}",
        f".include {BENCHES / 'vref_load.inc'}",
        f".include {BENCHES / 'vref_loop.inc'}",
        ".end",
        "",
    ]))
    return deck


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"vref_loop: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    # Build the deck around the probed copy
    try:
        deck = write_deck(folder, header, netlist)
    except (MeasureError, OSError) as error:
        print(f"vref_loop: {error}", file=sys.stderr)
        return 1

    # Run ngspice in the run folder
    print(f"vref_loop: simulating {deck}", file=sys.stderr)
    loop_file = folder / LOOP_FILE
    loop_file.unlink(missing_ok=True)
    with open(folder / "vref_loop.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "vref_loop.log").read_text()
    if result.returncode != 0 or "error" in log_text.lower():
        print(f"vref_loop: ngspice failed, see {folder / 'vref_loop.log'}", file=sys.stderr)
        return 1

    # Judge the loop from its return ratio
    try:
        figures = measure(loop_file)
    except MeasureError as error:
        print(f"vref_loop: {error}", file=sys.stderr)
        return 1
    for line in log_text.splitlines():
        if line.startswith("vref_v ="):
            print(line)
    print(f"phase_margin_deg = {figures['pm_deg']:.2f}")
    print(f"unity_gain_mhz = {figures['ugf_mhz']:.3f}")
    print(f"dc_loop_gain_db = {figures['dc_loop_gain_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
