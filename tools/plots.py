#!/usr/bin/env python3
"""Datasheet plots of the column"""
import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from buffer_ac import phase_margin, read_loop_gain  # noqa: E402
from conformity import conformity  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
LEVELS = {10e-12: "10 pA", 1e-9: "1 nA", 100e-9: "100 nA"}
SAMPLE_TIME = 1.5e-6
SAMPLES = 4
SIZE = (7.5, 5.0)
DPI = 80

# Each run: bench, corners and further options of signoff sim
RUNS = {
    "conformity": (CORNERS, []),
    "buffer_ac": (CORNERS, []),
    "settling": (["tt"], []),
    "spread": (["tt"], ["--samples", str(SAMPLES)]),
}
SIGNOFF_NOTE = re.compile(r"^Not a sign-off\. Schematic of ([^;]+);", re.M)


class PlotError(Exception):
    pass


def run_benches(out, cores):
    """Run each bench through signoff sim into its own folder."""
    out.mkdir(parents=True, exist_ok=True)
    for bench, (corners, options) in RUNS.items():
        command = ["signoff", "sim", "signoff/ditcal.toml", bench, "--corner", ",".join(corners),
                   "-j", str(cores), "--out", str(out / bench), *options]
        print(f"plots: {' '.join(command)}", flush=True)
        with open(out / f"{bench}.log", "w") as log:
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise PlotError(f"signoff sim {bench} exited {result.returncode}, see {out / bench}.log")


def run_folders(out, bench, corner):
    """Folders of one bench's runs at a corner, one for each sample where it has any."""
    base = out / bench / "spec" / bench
    name = re.compile(rf"{re.escape(corner)}(_sample_(\d+))?")
    found = []
    for path in base.iterdir() if base.is_dir() else []:
        match = name.fullmatch(path.name)
        if match and path.is_dir():
            found.append((int(match.group(2) or 0), path))
    folders = [path for _, path in sorted(found)]
    if not folders:
        raise PlotError(f"no run of {bench} at {corner} under {base}")
    return folders


def run_command(bench):
    corners, options = RUNS[bench]
    return " ".join(["signoff sim signoff/ditcal.toml", bench, "--corner", ",".join(corners), *options])


def run_note(out, bench):
    """Words for a caption: the corners, the command, the netlists and the date of the run."""
    log = out / f"{bench}.log"
    if not log.is_file():
        raise PlotError(f"no signoff log at {log}")
    match = SIGNOFF_NOTE.search(log.read_text())
    if not match:
        raise PlotError(f"{log}: signoff did not say which cells are schematics")
    schematics = [name.strip() for name in match.group(1).split(",")]
    names = ", ".join(schematics[:-1]) + " and " + schematics[-1] if len(schematics) > 1 else schematics[0]
    netlists = f"{names} from the schematic"
    if bench != "buffer_ac" and "core" not in schematics:
        netlists += ", core from its Magic extraction with capacitance"
    corners = RUNS[bench][0]
    folder = run_folders(out, bench, corners[0])[0]
    date = datetime.date.fromtimestamp((folder / "run.log").stat().st_mtime).isoformat()
    return {"corner": ", ".join(corners), "command": run_command(bench), "netlists": netlists, "date": date}


def new_figure(rows=1, ratios=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9})
    return plt.subplots(rows, 1, figsize=SIZE, sharex=True, squeeze=False,
                        gridspec_kw={"height_ratios": ratios} if ratios else None)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    import matplotlib.pyplot as plt
    plt.close(figure)
    print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def plot_transfer(out, path):
    figure, axes = new_figure()
    axis = axes[0, 0]
    for corner in CORNERS:
        table = read_table(run_folders(out, "conformity", corner)[0] / "conformity.dat", ["current_a", "out_v"])
        figures = conformity(table["current_a"], table["out_v"])
        order = np.argsort(table["current_a"])
        axis.semilogx(table["current_a"][order], table["out_v"][order], "o-", markersize=3,
                      label=f"{corner}: {figures['slope_mv_dec']:.1f} mV/decade, "
                            f"conformity {figures['conformity_pct']:.2f}% of swing")
    axis.set_xlabel("Photocurrent (A)")
    axis.set_ylabel("OUT 1.5 us after select (V)")
    axis.set_title("Column transfer")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def pixel_offsets(folders):
    """Offset of every pixel from its own column's mean, by light level, in mV."""
    offsets = {level: [] for level in LEVELS}
    for folder in folders:
        table = read_table(folder / "spread.dat", ["current_a", "out_v"])
        for level in LEVELS:
            chosen = np.isclose(table["current_a"], level, rtol=1e-3, atol=0)
            if np.count_nonzero(chosen) != 16:
                raise PlotError(f"{folder}: {np.count_nonzero(chosen)} pixels at {level:g} A, expected 16")
            reads = table["out_v"][chosen]
            offsets[level].append(1000 * (reads - reads.mean()))
    return {level: np.concatenate(values) for level, values in offsets.items()}


def plot_spread(out, path):
    folders = run_folders(out, "spread", "tt")
    if len(folders) != SAMPLES:
        raise PlotError(f"{len(folders)} spread samples at tt, expected {SAMPLES}")
    offsets = pixel_offsets(folders)

    # Share the bins between the levels
    largest = max(np.abs(values).max() for values in offsets.values())
    bins = np.linspace(-largest, largest, 25)
    figure, axes = new_figure()
    axis = axes[0, 0]
    for level, name in LEVELS.items():
        values = offsets[level]
        # Pool the sigma over the samples, each about its own mean
        sigma = np.sqrt(np.sum(values ** 2) / (len(values) - len(folders)))
        axis.hist(values, bins=bins, histtype="step", linewidth=1.5, label=f"{name}: sigma {sigma:.2f} mV")
    axis.set_xlabel("Pixel offset from its column's mean (mV)")
    axis.set_ylabel(f"Pixels (of {len(folders) * 16})")
    axis.set_title("Pixel spread after calibration, tt")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def plot_step(out, path):
    # Read the waveform and the settled value of each row
    folder = run_folders(out, "settling", "tt")[0]
    table = read_table(folder / "step.dat", ["time_s", "out_v"])
    time, output = 1e6 * table["time_s"], table["out_v"]
    if np.any(np.diff(time) < 0) or time[0] > -0.9 or time[-1] < 9.9:
        raise PlotError(f"{folder / 'step.dat'}: does not run from -1 us to 10 us")
    settled = read_table(folder / "settling.dat", ["row", "current_a", "late_v"])
    dark = np.isclose(settled["current_a"], 10e-12, rtol=1e-3, atol=0)
    bright = np.isclose(settled["current_a"], 100e-9, rtol=1e-3, atol=0)
    rows = list(settled["row"])
    if 1 not in rows or 2 not in rows or not bright[rows.index(1)] or not dark[rows.index(2)]:
        raise PlotError(f"{folder / 'settling.dat'}: rows 1 and 2 are not at 100 nA and 10 pA")
    final = {0.0: settled["late_v"][rows.index(1)], 5.0: settled["late_v"][rows.index(2)]}
    swing = settled["late_v"][dark].mean() - settled["late_v"][bright].mean()

    # Plot the output and its distance from the 5 us value
    figure, axes = new_figure(2, [2, 1])
    upper, lower = axes[0, 0], axes[1, 0]
    upper.plot(time, output, linewidth=1.2)
    error = np.full_like(output, np.nan)
    for start, value in final.items():
        inside = (time >= start) & (time <= start + 5)
        error[inside] = 1000 * (output[inside] - value)
    lower.plot(time, error, linewidth=1.2)
    limit = 0.2e-2 * swing * 1000
    lower.axhspan(-limit, limit, color="tab:green", alpha=0.2, label="0.2% of swing")

    # Mark the sample 1.5 us after each select
    for start in final:
        sample = start + 1e6 * SAMPLE_TIME
        value = np.interp(sample, time, output)
        for axis in (upper, lower):
            axis.axvline(sample, color="tab:red", linestyle="--", linewidth=1)
        upper.plot(sample, value, "o", color="tab:red")
        lower.plot(sample, 1000 * (value - final[start]), "o", color="tab:red")
    upper.text(2.0, output.min(), "10 pA to 100 nA", fontsize=8, va="bottom")
    upper.text(7.0, output.max(), "100 nA to 10 pA", fontsize=8, va="top")
    upper.set_ylabel("OUT (V)")
    upper.set_title("Row-to-row steps, tt (selects at 0 and 5 us, samples at 1.5 us)")
    upper.grid(True, alpha=0.3)
    lower.set_ylim(-5 * limit, 5 * limit)
    lower.set_ylabel("OUT less its 5 us value (mV)")
    lower.set_xlabel("Time from row select (us)")
    lower.set_xlim(-1, 10)
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=8, loc="lower right")
    save(figure, path)


def plot_loop_gain(out, path):
    figure, axes = new_figure(2, [1, 1])
    upper, lower = axes[0, 0], axes[1, 0]
    # Unwrap the phase from the lowest frequency, as the phase margin does
    for corner in CORNERS:
        frequency, loop_gain = read_loop_gain(run_folders(out, "buffer_ac", corner)[0] / "buffer_loop.txt")
        margin, crossing, _ = phase_margin(frequency, loop_gain)
        phase = np.degrees(np.unwrap(np.angle(loop_gain)))
        phase -= 360 * round(phase[0] / 360)
        line, = upper.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)),
                               label=f"{corner}: {crossing / 1e6:.1f} MHz, {margin:.1f} deg")
        lower.semilogx(frequency, phase, color=line.get_color())
        lower.plot(crossing, margin - 180, "o", color=line.get_color())
    upper.axhline(0, color="black", linewidth=0.8)
    lower.axhline(-180, color="black", linewidth=0.8)
    upper.set_ylabel("Loop gain (dB)")
    upper.set_title("Buffer loop gain in unity gain into 2 pF")
    upper.grid(True, which="both", alpha=0.3)
    upper.legend(fontsize=8, title="unity gain, phase margin", title_fontsize=8)
    lower.set_ylabel("Phase (deg)")
    lower.set_xlabel("Frequency (Hz)")
    lower.grid(True, which="both", alpha=0.3)
    save(figure, path)


def caption_file(notes):
    lines = [
        "# Figures",
        "",
        "tools/plots.py generates this file and the four plots that it lists (`make plots`). It runs the benches through `signoff sim` into build/plots/ and draws each plot from the files that the bench wrote there. Do not edit this file by hand, because the next run replaces it.",
        "",
        "| File | Contents | Corner | Run | Netlists | Date |",
        "|---|---|---|---|---|---|",
    ]
    for name, contents, note in notes:
        lines.append(f"| {name} | {contents} | {note['corner']} | `{note['command']}` | {note['netlists']} | {note['date']} |")
    lines += [
        "",
        "The spread histogram takes each pixel's offset from the mean of the sixteen pixels of its own mismatch sample at that level, and its sigma is pooled over the four samples. The step plot shows only the simulator's own time points, which the settling bench writes to step.dat. core.png and tile.png are drawn by tools/core_image.py from build/core.gds (`make image`), and transfer_tt.png by tools/transfer.py, outside this script.",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/plots", help="folder for the runs")
    parser.add_argument("--images", default="doc/img", help="folder for the plots and their captions")
    parser.add_argument("--collect", action="store_true", help="draw from the runs already in --out")
    parser.add_argument("-j", "--cores", type=int, default=3, help="cores for each signoff sim")
    arguments = parser.parse_args()
    out, images = ROOT / arguments.out, ROOT / arguments.images
    images.mkdir(parents=True, exist_ok=True)

    plots = [
        ("transfer.png", "OUT against photocurrent, sampled 1.5 us after select (conformity bench)",
         plot_transfer, "conformity"),
        ("spread.png", f"Pixel offsets after calibration at 10 pA, 1 nA and 100 nA, {SAMPLES} samples of 16 pixels (spread bench)",
         plot_spread, "spread"),
        ("step.png", "Column output for the steps from 10 pA to 100 nA and back (settling bench, rows 1 and 2)",
         plot_step, "settling"),
        ("loop_gain.png", "Buffer loop gain and phase in unity gain into 2 pF (buffer_ac bench)",
         plot_loop_gain, "buffer_ac"),
    ]

    # Run the benches, then draw each plot and note its run
    try:
        if not arguments.collect:
            run_benches(out, arguments.cores)
        notes = []
        for name, contents, draw, bench in plots:
            draw(out, images / name)
            notes.append((name, contents, run_note(out, bench)))
    except (PlotError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    (images / "README.md").write_text(caption_file(notes))
    print(f"plots: wrote {images / 'README.md'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
