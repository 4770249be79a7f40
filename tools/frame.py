#!/usr/bin/env python3
"""Fixed-pattern noise of a frame from the column model"""
import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, read_table  # noqa: E402
from model import read_parameter  # noqa: E402

CONFIG = "signoff/ditcal.toml"
ROWS = 16
LEVELS = [10e-12, 1e-9, 100e-9]
LEVEL_NAMES = ["10 pA", "1 nA", "100 nA"]
POOL_SAMPLES, POOL_SEED = 8, 21
BUFFER_SAMPLES, BUFFER_SEED = 32, 31
BIAS_SAMPLES, BIAS_SEED = 32, 41
SOURCE_SAMPLES, SOURCE_SEED = 32, 51

# The follower is in weak inversion, so its source-gate voltage moves by
# n kT/q for each e-fold of the column current (n = 1.3 at 27 C).
FOLLOWER_EFOLD_V = 1.3 * 0.02585
FRAME_SEED = 7
OFFSET_LINE = re.compile(r"^offset_mv\s*=\s*(\S+)", re.M)
VREF_LINE = re.compile(r"^vref_v\s*=\s*(\S+)", re.M)
IREF_LINE = re.compile(r"^iref_na\s*=\s*(\S+)", re.M)
SOURCE_LINE = re.compile(r"^i_source_ua\s*=\s*(\S+)", re.M)


def log(text):
    print(f"frame: {text}", file=sys.stderr, flush=True)


def signoff_sim(bench, out, *extra):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--out", str(out), *extra]
    log(" ".join(command))
    with open(f"{out}.log", "w") as handle:
        status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"{' '.join(command)} failed, see {out}.log")


def sample_folders(out, bench):
    folders = sorted((out / "spec" / bench).glob("tt_sample_*"))
    if not folders:
        raise MeasureError(f"no samples of {bench} in {out}")
    return folders


def spread_outputs(folder):
    """Outputs of one column's sixteen pixels at the three levels, shape (level, row)."""
    table = read_table(folder / "spread.dat", ["current_a", "row", "out_v"])
    outputs = np.full((len(LEVELS), ROWS), np.nan)
    for current, row, value in zip(table["current_a"], table["row"], table["out_v"]):
        matches = [index for index, level in enumerate(LEVELS) if np.isclose(current, level, rtol=1e-3, atol=0)]
        if len(matches) != 1 or not 0 <= row < ROWS:
            raise MeasureError(f"{folder}: unexpected read at {current} A, row {row}")
        outputs[matches[0], int(row)] = value
    if np.isnan(outputs).any():
        raise MeasureError(f"{folder}: a pixel lacks a read")
    return outputs


def one_value(path, pattern, name):
    found = pattern.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one {name}")
    return float(found[0])


def buffer_offset(folder):
    return one_value(folder / "run.log", OFFSET_LINE, "offset_mv") * 1e-3


def bias_offsets(folders, slope):
    """Log node offset that each bias block gives every pixel: VREF and the 1 nA reference."""
    vref = np.array([one_value(folder / "run.log", VREF_LINE, "vref_v") for folder in folders])
    iref = np.array([one_value(folder / "run.log", IREF_LINE, "iref_na") for folder in folders])
    return vref - vref.mean() + slope * np.log10(iref / iref.mean())


def source_offsets(folders):
    """Follower offset that each column source's current gives every pixel of its column."""
    current = np.array([one_value(folder / "run.log", SOURCE_LINE, "i_source_ua") for folder in folders])
    return FOLLOWER_EFOLD_V * np.log(current / current.mean())


def split_offsets(columns):
    """Pixel offsets from each column's mean, and the columns' own means, shape (column, level, row)."""
    means = columns.mean(axis=2, keepdims=True)
    return columns - means, means[:, :, 0] - means[:, :, 0].mean(axis=0)


def frames_of(reads, columns):
    """Group the reads of a run into frames, each holding every row once, as (frames, rows, columns)."""
    order = np.lexsort((reads["column"], reads["time_us"]))
    rows = reads["row"][order].astype(int)[::columns]
    values = reads["out_v"][order].reshape(-1, columns)
    frames, current = [], {}
    for index, row in enumerate(rows):
        current[row] = values[index]
        if len(current) == ROWS:
            frames.append(np.array([current[r] for r in range(ROWS)]))
            current = {}
    if not frames:
        raise MeasureError("the run holds no whole frame")
    return np.array(frames)


def frame_sigma(frames):
    """Sigma over each frame's pixels about its mean: mean and worst over the frames."""
    sigmas = np.array([frame.std() for frame in frames])
    return float(sigmas.mean()), float(sigmas.max())


def run_frame(folder, name, parameters, offsets, light, columns):
    image = folder / f"frame_{columns}.vvp"
    reads = folder / f"{name}.dat"
    with open(folder / f"{name}.log", "w") as handle:
        status = subprocess.run(["vvp", "-n", str(image), f"+parameters+{parameters}", f"+offsets+{offsets}",
                                 f"+reads+{reads}", f"+light+{light:g}"], stdout=handle, stderr=subprocess.STDOUT)
    if status.returncode != 0 or "frame_tb: done" not in (folder / f"{name}.log").read_text():
        raise MeasureError(f"the frame run {name} failed, see {folder / (name + '.log')}")
    log(f"{name} done")
    return read_table(reads, ["time_us", "row", "column", "out_v"])


def write_offsets(path, pixel, column):
    with open(path, "w") as handle:
        for c in range(pixel.shape[0]):
            handle.write(f"{c} -1 {column[c]:.9g}\n")
            for r in range(ROWS):
                handle.write(f"{c} {r} {pixel[c, r]:.9g}\n")


def variant(parameters, folder, name, changes):
    lines = []
    for line in parameters.read_text().splitlines():
        key = line.split()[0]
        lines.append(f"{key} {changes[key]}" if key in changes else line)
    path = folder / f"parameters_{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/frame")
    parser.add_argument("--doc", default="doc/frame.md")
    parser.add_argument("--columns", type=int, default=64)
    parser.add_argument("--spacing", type=int, default=1024)
    parser.add_argument("--collect", action="store_true", help="use the simulations already in --out")
    arguments = parser.parse_args()
    out = (ROOT / arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    columns = arguments.columns

    try:
        # Simulate the mismatch pool, the buffers and the model's parameters
        jobs = [("spread", out / "spread", "--samples", str(POOL_SAMPLES), "--seed", str(POOL_SEED)),
                ("spread", out / "spread_check", "--samples", "2"),
                ("buffer_dc", out / "buffer", "--samples", str(BUFFER_SAMPLES), "--seed", str(BUFFER_SEED)),
                ("bias_dc", out / "bias", "--samples", str(BIAS_SAMPLES), "--seed", str(BIAS_SEED)),
                ("source_match", out / "source", "--samples", str(SOURCE_SAMPLES), "--seed", str(SOURCE_SEED)),
                ("model", out / "model")]
        if not arguments.collect:
            with ThreadPoolExecutor(len(jobs)) as pool:
                for result in [pool.submit(signoff_sim, *job) for job in jobs]:
                    result.result()

        pool_columns = np.array([spread_outputs(folder) for folder in sample_folders(out / "spread", "spread")])
        pixel_pool, column_means = split_offsets(pool_columns)
        buffers = np.array([buffer_offset(folder) for folder in sample_folders(out / "buffer", "buffer_dc")])
        check = spread_outputs(sample_folders(out / "spread_check", "spread")[0])
        parameters = out / "model" / "spec" / "model" / "tt" / "model_parameters.txt"
        if not parameters.is_file():
            raise MeasureError(f"no model parameters at {parameters}")
        slope = read_parameter(parameters, "slope")
        biases = bias_offsets(sample_folders(out / "bias", "bias_dc"), slope)
        sources = source_offsets(sample_folders(out / "source", "source_match"))

        # Sigma of each part of a column's own offset
        flat_pool = pixel_pool.transpose(1, 0, 2).reshape(len(LEVELS), -1)
        pixel_sigma = flat_pool.std(axis=1, ddof=1)
        mean_sigma = column_means.std(axis=0, ddof=1)
        buffer_sigma = buffers.std(ddof=1)
        bias_sigma = biases.std(ddof=1)
        source_sigma = sources.std(ddof=1)
        parts_sigma = np.sqrt(pixel_sigma ** 2 / ROWS + buffer_sigma ** 2 + bias_sigma ** 2 + source_sigma ** 2)

        # Draw a frame with fixed seeds
        generator = np.random.default_rng(FRAME_SEED)
        picks = generator.integers(0, POOL_SAMPLES * ROWS, size=(columns, ROWS))
        buffer_picks = generator.integers(0, len(buffers), size=columns)
        bias_picks = generator.integers(0, len(biases), size=columns)
        source_picks = generator.integers(0, len(sources), size=columns)

        # Build the testbenches
        rtl = [str(ROOT / "rtl" / "sequencer.sv"), str(ROOT / "model" / "column_model.sv"),
               str(ROOT / "model" / "frame_tb.sv")]
        for count in sorted({columns, 1}):
            subprocess.run(["iverilog", "-g2012", f"-Pframe_tb.COLUMNS={count}",
                            f"-Pframe_tb.SLOT_SPACING={arguments.spacing}", "-o",
                            str(out / f"frame_{count}.vvp"), *rtl], check=True)

        droop_only = variant(parameters, out, "droop", {f"dip_{n}": 0 for n in ["10pa", "100pa", "1na", "10na", "100na"]})
        dip_only = variant(parameters, out, "dip", {"droop_rate": 0})
        zero = out / "offsets_zero.txt"
        write_offsets(zero, np.zeros((1, ROWS)), np.zeros(1))

        # A frame either shares one bias block or gives each column its own
        runs = []
        for index, light in enumerate(LEVELS):
            pixel = flat_pool[index][picks]
            shared = buffers[buffer_picks] + sources[source_picks]
            for name, column in [("shared", shared), ("own", shared + biases[bias_picks])]:
                offsets = out / f"offsets_{name}_{index}.txt"
                write_offsets(offsets, pixel, column)
                runs.append((f"frame_{name}_{index}", parameters, offsets, light, columns))
            runs += [(f"droop_{index}", droop_only, zero, light, 1),
                     (f"dip_{index}", dip_only, zero, light, 1)]
        with ThreadPoolExecutor(8) as pool:
            results = dict(zip([run[0] for run in runs],
                               [job.result() for job in [pool.submit(run_frame, out, *run) for run in runs]]))

        # Judge each level
        rows_out = []
        for index, name in enumerate(LEVEL_NAMES):
            pixel = flat_pool[index][picks]
            shared = buffers[buffer_picks] + sources[source_picks]
            rows_out.append({
                "level": name, "pixel": float(pixel.std()),
                "shared": frame_sigma(frames_of(results[f"frame_shared_{index}"], columns)),
                "own": frame_sigma(frames_of(results[f"frame_own_{index}"], columns)),
                "column_shared": float(shared.std()), "column_own": float((shared + biases[bias_picks]).std()),
                "droop": frame_sigma(frames_of(results[f"droop_{index}"], 1)),
                "dip": frame_sigma(frames_of(results[f"dip_{index}"], 1)),
                "pool_pixel": float(pixel_sigma[index]), "check_pixel": float(check[index].std(ddof=1)),
                "column_means": float(mean_sigma[index]), "buffer": float(buffer_sigma),
                "bias": float(bias_sigma), "source": float(source_sigma), "parts": float(parts_sigma[index]),
            })
        swing = (results["frame_shared_0"]["out_v"].mean() - results["frame_shared_2"]["out_v"].mean())
    except (MeasureError, OSError, subprocess.CalledProcessError) as error:
        print(f"frame: {error}", file=sys.stderr)
        return 1

    text = report(rows_out, swing, columns, arguments.spacing)
    (ROOT / arguments.doc).write_text(text)
    print(text)
    return 0


def report(rows, swing, columns, spacing):
    def mv(value):
        return f"{1000 * value:.2f}"

    def fine(value):
        return f"{1000 * value:.3f}"

    def pct(value):
        return f"{100 * value / swing:.2f}"

    date = datetime.date.today().isoformat()
    lines = [
        "# Frame fixed-pattern noise",
        "",
        f"A frame of {columns} columns of sixteen pixels, read by one sequencer in a full-window scan at a slot "
        f"spacing of {spacing} cycles, was run through the column model in Icarus at 10 pA, 1 nA and 100 nA on "
        "every pixel. Every pixel carries its own output offset, drawn from a pool of calibrated pixels, and every "
        "column its own buffer and column source offsets. The model adds the droop of each "
        "stored gate since its slot and the tail of the log node's dip after it, so a pixel's read moves from frame "
        "to frame.",
        "",
        "A sensor that tiles the column can give every column its own bias block, as the column is delivered, or "
        "share one bias block between all columns. A bias block's VREF and 1 nA reference set the level of all "
        "sixteen pixels of its column, so with a bias block for each column its mismatch becomes a column offset. "
        "Both frames are given.",
        "",
        "## Results at tt",
        "",
        "Sigma is taken over the pixels of each frame about the frame's mean, then averaged over the frames of two "
        "calibration rounds, with the worst frame beside it. Droop and dip are runs of one column without offsets, "
        "each with the other term removed from the model.",
        "",
        "| Light | Shared bias: frame sigma (mV) | Worst frame (mV) | Own bias: frame sigma (mV) | Worst frame (mV) | Pixels (mV) | Columns, shared bias (mV) | Columns, own bias (mV) | Droop (mV) | Dip tail (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['level']} | {mv(row['shared'][0])} | {mv(row['shared'][1])} | {mv(row['own'][0])} | "
                     f"{mv(row['own'][1])} | {mv(row['pixel'])} | {mv(row['column_shared'])} | "
                     f"{mv(row['column_own'])} | {fine(row['droop'][0])} | {fine(row['dip'][0])} |")
    lines += [
        "",
        "As a share of the swing of the frame's mean read from 10 pA to 100 nA, "
        f"{1000 * swing:.1f} mV, the frame sigma with a shared bias block is "
        + ", ".join(f"{pct(row['shared'][0])}%" for row in rows)
        + " and with a bias block for each column "
        + ", ".join(f"{pct(row['own'][0])}%" for row in rows) + " at 10 pA, 1 nA and 100 nA.",
        "",
        "## Sources of the offsets",
        "",
        f"The pixel pool holds the 128 pixels of eight mismatch samples of the extracted column (the spread bench, "
        f"seeds {POOL_SEED}0001 to {POOL_SEED}0008), each taken from its column's mean. The buffer offsets are "
        f"{BUFFER_SAMPLES} mismatch samples of the buffer alone (buffer_dc, seeds {BUFFER_SEED}0001 on), and the "
        f"bias offsets {BIAS_SAMPLES} samples of the bias block alone (bias_dc, seeds {BIAS_SEED}0001 on), each "
        "turned into a log node offset as the change of VREF plus the slope times the change of log10 of the 1 nA "
        f"reference. The column source offsets come from {SOURCE_SAMPLES} samples of the source_match bench (seeds "
        f"{SOURCE_SEED}0001 on), whose column source current is turned into a follower offset at "
        f"{1000 * FOLLOWER_EFOLD_V:.1f} mV per e-fold of current, the weak-inversion slope of the follower. That "
        "current also carries the mismatch of the bias block's VBK and VBC, so the source term is an upper bound for "
        "a shared bias block. The frame is drawn with a fixed seed, and the model's parameters are those of the model "
        "bench at tt.",
        "",
        "The pool's pixel sigma is compared once with a spread sample of the extracted column that the pool does "
        "not contain (the spread bench's first tt sample, seed 1, as signoff runs it). The eight columns' own means "
        "are also compared with the root sum of squares of their parts (a sixteenth of the pixel variance, the "
        "buffer, the bias block and the column source). Eight samples give the former to about a quarter.",
        "",
        "| Light | Pool of 128 pixels (mV) | Spread sample, 16 pixels (mV) | Buffer (mV) | Bias block (mV) | Column source (mV) | Means of the 8 columns (mV) | Root sum of squares of the parts (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['level']} | {mv(row['pool_pixel'])} | {mv(row['check_pixel'])} | "
                     f"{mv(row['buffer'])} | {mv(row['bias'])} | {mv(row['source'])} | "
                     f"{mv(row['column_means'])} | {mv(row['parts'])} |")
    lines += [
        "",
        f"Made by `make frame` (tools/frame.py) on {date}, with the extracted core, at tt. This file is generated.",
        "",
    ]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
