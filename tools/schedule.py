#!/usr/bin/env python3
"""Calibration schedule over the slot spacing"""
import argparse
import datetime
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from logic import MODEL, BenchError, logic_figures  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import read_parameter  # noqa: E402

SPACINGS = [768, 1024, 1536, 2048, 3072, 4096]
FIGURES = ["round_ms", "row_share_pct", "frame_rate_khz", "longest_gap_us", "pair_pause_us", "failures"]

HEADER = """# Calibration schedule

Each row of the column is busy for its calibration slot and guard, 685 + 5120 cycles of every round of 16 slots. The slot spacing sets the round, and with it the share of time that a row can be read and the age of the stored gate at the end of a round. The table below comes from the sequencer's RTL with the column model in Icarus (tests/logic_tb.sv with `+schedule`), run at each spacing with cal_en high after the first pass, while the full window scans for one round.

The share is that of the least available row. The frame rate is the read rate of the least-read row while the full window scans, so every row is read at least that often. The longest gap is the longest time between two reads of one row, which is its own slot and guard. The two-row window's pause is the longest time without any read of a window of two neighbouring rows (rows 9 and 10), which is one read (1.6 us) where their slots are far enough apart. Neighbouring rows calibrate 7 slots apart, so both are busy at once where 7 slots are shorter than a slot and guard (5805 cycles), that is at spacings under 830 cycles. The sequencer refuses a spacing at or under the join cycle (685), so the sweep starts at 768.

The droop column is the model's drift of a log node over one round at 70 C, from the model bench's fit at ff_hot (1.9 V, 70 C), where the stored gate leaks most. A row is read at most one round after its slot, so this is the largest droop error of a read.

| Slot spacing (cycles) | Round (ms) | Row readable (%) | Full-window frame rate (kHz) | Longest gap of one row (us) | Two-row window pause (us) | Droop at the end of a round, 70 C (mV) | Bench failures |
|---|---|---|---|---|---|---|---|
"""

CHOICE = """
## Default spacing

The default SLOT_SPACING is 1024 cycles. It is the shortest power of two above 830 cycles, so neighbouring rows are never busy together and every window of two or more rows reads without a pause, while each row is recalibrated every 1.64 ms. A longer spacing raises the share of time a row can be read, but only a window of one row gains from that, because the full window's frame rate hardly moves. It also lets the stored gate drift for longer, by droop and by any change of temperature since the slot. A shorter spacing than 830 cycles makes neighbouring rows' slots overlap and stops two-row windows for tens of microseconds a round.
"""


def run_spacing(out, model, spacing):
    work = out / str(spacing)
    work.mkdir(parents=True, exist_ok=True)
    print(f"schedule: SLOT_SPACING {spacing}", file=sys.stderr, flush=True)
    try:
        figures = logic_figures(work, model, spacing, ["+schedule"], f"{spacing}: ")
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise BenchError(f"no {', '.join(missing)} line")
        return figures
    except BenchError as error:
        print(f"schedule: SLOT_SPACING {spacing}: {error}", file=sys.stderr, flush=True)
        return None


def table_row(spacing, figures, droop):
    if figures is None:
        return f"| {spacing} | not run to its end | | | | | | |\n"
    return (f"| {spacing} | {figures['round_ms']:.3f} | {figures['row_share_pct']:.1f} "
            f"| {figures['frame_rate_khz']:.1f} | {figures['longest_gap_us']:.1f} "
            f"| {figures['pair_pause_us']:.1f} | {abs(droop) * figures['round_ms']:.2f} | {figures['failures']:.0f} |\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "schedule")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "schedule.md")
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--droop", type=Path, required=True, help="model parameters at ff_hot")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)
    try:
        droop = read_parameter(arguments.droop, "droop_rate")
    except (MeasureError, OSError) as error:
        print(f"schedule: {error}", file=sys.stderr)
        return 1

    # Run the spacings, a few at a time
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda spacing: run_spacing(arguments.out, arguments.model, spacing), SPACINGS))

    # Write the table with the command and date
    text = HEADER
    for spacing, figures in zip(SPACINGS, results):
        text += table_row(spacing, figures, droop)
    text += (f"\nWritten by tools/schedule.py from `make schedule` on {datetime.date.today().isoformat()}, "
             "with the model's default (tt) parameters for the scan and the ff_hot fit for the droop.\n")
    text += CHOICE
    arguments.doc.write_text(text)
    print(text)

    failed = [spacing for spacing, figures in zip(SPACINGS, results) if figures is None or figures["failures"] != 0]
    if failed:
        print(f"schedule: failed at SLOT_SPACING {', '.join(map(str, failed))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
