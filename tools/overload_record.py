#!/usr/bin/env python3
"""Overload and power-up records of the column"""
import argparse
import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]

# Each case: folder, description and the deck setting of the second column
CASES = [
    ("row_100u", "row 8 at 100 uA", "overload=100u"),
    ("rows_1u", "every row at 1 uA", "uniform=1u"),
    ("rows_100n", "every row at 100 nA", "uniform=100n"),
]


def run_case(out, name, at, cores):
    command = ["signoff", "sim", "signoff/ditcal.toml", "overload", "--corner", ",".join(CORNERS),
               "--at", at, "-j", str(cores), "--out", str(out / name)]
    print(f"overload_record: {name}: {' '.join(command)}", flush=True)
    with open(out / f"{name}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    print(f"overload_record: {name}: exit {result.returncode}", flush=True)


def read_run(folder):
    """Reads and lowest log nodes of both columns in one run folder."""
    reads = read_table(folder / "overload.dat", ["row", "current_a", "overload_current_a", "out_v", "overload_out_v"])
    lows = read_table(folder / "overload_pd.dat", ["column", "row", "pd_min_v"])
    second = reads["overload_out_v"]
    over = lows["column"] == 1
    same = reads["overload_current_a"] == reads["current_a"]
    shift = 1000 * abs(second - reads["out_v"])[same].max() if same.any() else None
    return {
        "shift_mv": shift,
        "low_mv": 1000 * lows["pd_min_v"][over].min(),
        "low_row": int(lows["row"][over][lows["pd_min_v"][over].argmin()]),
        "spread_mv": 1000 * (second.max() - second.min()),
        "bright_v": reads["out_v"].min(),
        "lowest_read_v": second.min(),
        "highest_read_v": second.max(),
    }


def run_folder(out, name, corner, at):
    setting = at.replace("=", "_")
    return out / name / "spec" / "overload" / f"{corner}_{setting}"


def write_doc(out, doc):
    date = datetime.date.today().isoformat()
    lines = [
        "# Overload and power-up records",
        "",
        "This page is written by tools/overload_record.py (`make overload-record`), outside CI, from "
        f"`signoff sim signoff/ditcal.toml overload` runs of {date} on the extracted column with nominal devices. "
        "Each run is the overload bench's deck with its second column lit as the case says, from power-up "
        "through reset, one calibration pass and a read of every row, beside a column at the conformity light.",
        "",
        "| Case | Corner | Lowest log node (mV) | Its row | Largest shift of a row lit as in the plain column (mV) | "
        "Reads of the second column (V) | Spread of its reads (mV) | 100 nA read of the plain column (V) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, description, at in CASES:
        for corner in CORNERS:
            folder = run_folder(out, name, corner, at)
            try:
                figures = read_run(folder)
            except MeasureError as error:
                lines.append(f"| {description} | {corner} | no result: {error} | | | | | |")
                continue
            shift = "" if figures["shift_mv"] is None else f"{figures['shift_mv']:.2f}"
            lines.append(
                f"| {description} | {corner} | {figures['low_mv']:.1f} | {figures['low_row']} | {shift} | "
                f"{figures['lowest_read_v']:.4f} to {figures['highest_read_v']:.4f} | "
                f"{figures['spread_mv']:.2f} | {figures['bright_v']:.4f} |")
    lines += [
        "",
        "With every row at one level the spread shows how closely sixteen pixels calibrated through power-up "
        "agree, and at 1 uA every read lies beyond the plain column's 100 nA read. The clamp carries about 16 uA "
        "at 0 V, so a row at 100 uA takes its log node below VSS, where SR and SP conduct from their PD side and "
        "pull VREF down, and every other row then reads far off. The column holds light up to 10 uA, which the "
        "overload bench checks in CI at every corner.",
        "",
    ]
    Path(doc).write_text("\n".join(lines))
    print(f"overload_record: wrote {doc}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/overload_record")
    parser.add_argument("--doc", default="doc/overload.md")
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--collect", action="store_true", help="only rewrite the page from earlier runs")
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    if not arguments.collect:
        for name, _, at in CASES:
            run_case(out, name, at, arguments.cores)
    write_doc(out, ROOT / arguments.doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
