#!/usr/bin/env python3
"""Column transfer table and plot"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from conformity import conformity  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="conformity.dat from a conformity run")
    parser.add_argument("--plot", help="write the transfer curve to this PNG")
    parser.add_argument("--title", default="Column transfer")
    arguments = parser.parse_args()

    # Read the samples and fit the log line
    try:
        table = read_table(arguments.table, ["current_a", "out_v"])
        figures = conformity(table["current_a"], table["out_v"])
    except MeasureError as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    order = np.argsort(table["current_a"])

    # Print the table
    print(f"transfer: {arguments.table}")
    print("| Row | Photocurrent (A) | OUT (V) | Residual (mV) |")
    print("|---|---|---|---|")
    for index in order:
        print(f"| {index} | {table['current_a'][index]:.3g} | {table['out_v'][index]:.4f} "
              f"| {figures[f'residual_{index}_mv']:+.2f} |")
    print(f"swing {figures['swing_mv']:.1f} mV, slope {figures['slope_mv_dec']:.1f} mV/decade, "
          f"conformity {figures['conformity_pct']:.2f}% of swing")

    # Plot the curve and its residuals
    if arguments.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        current = table["current_a"][order]
        output = table["out_v"][order]
        residual = np.array([figures[f"residual_{index}_mv"] for index in order])
        figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True,
                                              gridspec_kw={"height_ratios": [2, 1]})
        upper.semilogx(current, output, "o-")
        upper.set_ylabel("OUT (V)")
        upper.set_title(arguments.title)
        upper.grid(True, which="both", alpha=0.3)
        lower.semilogx(current, residual, "s-")
        lower.set_ylabel("Residual (mV)")
        lower.set_xlabel("Photocurrent (A)")
        lower.grid(True, which="both", alpha=0.3)
        figure.tight_layout()
        figure.savefig(arguments.plot, dpi=80)
        print(f"transfer: wrote {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
