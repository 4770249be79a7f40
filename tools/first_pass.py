#!/usr/bin/env python3
"""Spread and first-pass gate change over mismatch seeds"""
import argparse
import csv
import datetime
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, cpu_seconds  # noqa: E402

BENCH = "spread"
SAMPLES = 2
ROWS = {"spread": ("spread_pct", "% of swing", 1.5), "first_pass": ("first_pass_mv", "mV", 0.5)}


def sample_name(seed, index):
    return seed * 10000 + index


def run_seed(config, corner, seed, out):
    """Run the spread bench for one seed; a failed run is kept as a miss."""
    folder = out / f"seed{seed}"
    command = ["signoff", "sim", config, BENCH, "--corner", corner, "--samples", str(SAMPLES),
               "--seed", str(seed), "--out", str(folder)]
    print(f"first_pass: seed {seed}: {' '.join(command)}", flush=True)
    start = time.monotonic()
    with open(out / f"seed{seed}.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"first_pass: seed {seed} ended with exit {status} after {time.monotonic() - start:.0f} s", flush=True)
    return command


def read_values(folder):
    """Figures of the judged rows, by sample, from the run's values.csv."""
    values = {}
    table = folder / "spec" / "values.csv"
    if not table.is_file():
        return values
    with open(table, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry.get("row") in ROWS:
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    continue
                sample = values.setdefault(entry["where"], {"netlist": entry.get("netlist", "")})
                sample[entry["row"]] = value
    return values


def collect(out, corner, seeds):
    """Every sample of every seed, with its figures, CPU time and result."""
    samples = []
    for seed in seeds:
        folder = out / f"seed{seed}"
        values = read_values(folder)
        for index in range(1, SAMPLES + 1):
            name = sample_name(seed, index)
            found = values.get(f"{corner} sample {name}", {})
            try:
                cpu = cpu_seconds(folder / "spec" / BENCH / f"{corner}_sample_{name}" / "run.log")
            except MeasureError:
                cpu = None
            missing = [row for row in ROWS if row not in found]
            failed = [row for row, (_, _, limit) in ROWS.items() if row in found and found[row] > limit]
            if missing:
                result = "miss: no " + ", ".join(ROWS[row][0] for row in missing)
            elif failed:
                result = "miss: " + ", ".join(failed) + " over its limit"
            else:
                result = "met"
            samples.append({"seed": seed, "sample": name, "figures": found, "cpu": cpu,
                            "netlist": found.get("netlist", ""), "result": result})
    return samples


def number(value, digits):
    return "no figure" if value is None else f"{value:.{digits}f}"


def core_source(config):
    """Whether the configuration simulates the core from its layout."""
    with open(ROOT / config, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    drawn = any(cell.get("name") == "core" and "layout" in cell for cell in cells)
    return "extracted" if drawn else "schematic"


def write_doc(path, samples, corner, seeds, config, date):
    """Write the results page."""
    ran = any(sample["netlist"] for sample in samples)
    source = core_source(config) if ran else "no"
    core = {"schematic": "the core's schematic",
            "extracted": "the extracted core, with the buffer and bias block from their schematics"}
    source_words = core[source] if ran else "no netlist, because no sample ran"
    met = [sample for sample in samples if sample["result"] == "met"]
    lines = [
        "# First calibration pass",
        "",
        "After reset the sequencer waits STARTUP_CYCLES (4000 cycles) before its first slot, so that the "
        "1 nA reference has charged the IREF line. A first pass that still found the line low would store "
        "gates below their level, and the next pass would move them. The spread bench therefore calibrates "
        "every row twice before its reads, and first_pass_mv is the largest change of any stored gate from "
        "the first pass to the second, read 50 ns after each CALG fall, over the 16 rows at 10 pA, 1 nA and "
        "100 nA. Its limit is 0.5 mV, and that of the spread is 1.5% of swing.",
        "",
        "## Samples",
        "",
        f"The table gives every sample of `make first-pass` at {corner}, run on {date} with "
        f"`signoff sim {config} {BENCH} --corner {corner} --samples {SAMPLES} --seed N` for seeds "
        f"{seeds[0]} to {seeds[-1]}. The figures come from {source_words}. A sample with no figure or "
        "over a limit is listed as a miss.",
        "",
        "| Seed | Sample | Spread (% of swing) | first_pass_mv (mV) | CPU time (s) | Result |",
        "|---|---|---|---|---|---|",
    ]
    for sample in samples:
        figures = sample["figures"]
        lines.append(f"| {sample['seed']} | {sample['sample']} | {number(figures.get('spread'), 3)} | "
                     f"{number(figures.get('first_pass'), 3)} | {number(sample['cpu'], 0)} | {sample['result']} |")
    lines.append("")
    if met:
        spread = max(sample["figures"]["spread"] for sample in met)
        change = max(sample["figures"]["first_pass"] for sample in met)
        lines.append(f"Of {len(samples)} samples {len(met)} met both limits. Among them the largest spread is "
                     f"{spread:.3f}% of swing and the largest first-pass change {change:.3f} mV.")
    else:
        lines.append(f"None of the {len(samples)} samples met both limits.")
    lines.append("")
    path.write_text("\n".join(lines))
    print(f"first_pass: wrote {path} ({source} netlist)", flush=True)


def run_date(out, seeds):
    """Day of the latest run, from its values file."""
    times = [(out / f"seed{seed}" / "spec" / "values.csv").stat().st_mtime for seed in seeds
             if (out / f"seed{seed}" / "spec" / "values.csv").is_file()]
    day = datetime.date.fromtimestamp(max(times)) if times else datetime.date.today()
    return day.isoformat()


def seed_range(text):
    first, _, last = text.partition("-")
    return list(range(int(first), int(last or first) + 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/ditcal.toml", help="signoff configuration")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--seeds", type=seed_range, default=seed_range("5-12"), help="first-last")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "first-pass")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "first-pass.md")
    parser.add_argument("--collect", action="store_true", help="write the page from the runs already made")
    arguments = parser.parse_args(argv)

    arguments.out.mkdir(parents=True, exist_ok=True)
    if not arguments.collect:
        for seed in arguments.seeds:
            run_seed(arguments.config, arguments.corner, seed, arguments.out)
    samples = collect(arguments.out, arguments.corner, arguments.seeds)
    for sample in samples:
        print(f"first_pass: sample {sample['sample']}: {sample['result']}", flush=True)
    date = run_date(arguments.out, arguments.seeds)
    write_doc(arguments.doc, samples, arguments.corner, arguments.seeds, arguments.config, date)
    return 0


if __name__ == "__main__":
    sys.exit(main())
