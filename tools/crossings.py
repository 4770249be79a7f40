#!/usr/bin/env python3
"""Crossing runs of the column's blocks"""
import argparse
import datetime
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

# Each crossing: folder name, description, configuration, corner and --at setting
CASES = [
    ("ss_1v9_0c", "ss, 1.9 V, 0 C", "signoff/ditcal.toml", "ss_cold", "vdd=1.9"),
    ("ff_1v7_70c", "ff, 1.7 V, 70 C", "signoff/ditcal.toml", "ff_hot", "vdd=1.7"),
    ("ss_rc_low", "ss, 1.7 V, 0 C, res and cap low", "tools/crossings.toml", "ss_cold_rc_low", None),
    ("ff_rc_high", "ff, 1.9 V, 70 C, res and cap high", "tools/crossings.toml", "ff_hot_rc_high", None),
]

# Shortest benches of each block and the figures that the table shows
BLOCKS = [
    ("buffer", {"buffer_ac": ["pm_deg", "ugf_mhz"],
                "buffer_dc": ["range_error_mv", "offset_mv"]}),
    ("bias", {"bias_dc": ["vref_v", "vref_rout_ohm", "iref_na"],
              "vref_loop": ["phase_margin_deg", "unity_gain_mhz"],
              "vref_step": ["peak_mv", "overshoot_mv", "ringing_count", "settle_us"]}),
    ("column source", {"source_match": ["match_error_pct", "vdsat_main_mv", "vdsat_cascode_mv"]}),
    ("pixel", {"pixel_cal": ["sv_leak_pa"]}),
    ("column", {"conformity": ["conformity_pct", "swing_mv", "slope_mv_dec", "main_vsd_mv", "cascode_vsd_mv"]}),
]
BENCHES = [bench for _, benches in BLOCKS for bench in benches]

# Rows of the configuration that hold the design review's bounds
REVIEW_ROWS = ["buffer_range", "vref_rout", "source_match", "sv_leak", "guard_error"]

FIGURE_LINE = re.compile(r"^(\w+) (\S+)((?: \S+=\S+)*): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (\S+) (.*?) \((.*)\) at (.*)$")


class CollectError(Exception):
    pass


def run_case(out, name, config, corner, at, cores):
    # Run nominal devices only, because a row with samples (source_match) would
    # otherwise print its range over the samples in place of the figures read here.
    command = ["signoff", "sim", config, *BENCHES, "--corner", corner, "--samples", "0",
               "-j", str(cores), "--out", str(out / name)]
    if at:
        command += ["--at", at]
    print(f"crossings: {name}: {' '.join(command)}", flush=True)
    start = time.monotonic()
    with open(out / f"{name}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    (out / f"{name}.status").write_text(f"{result.returncode}\n")
    print(f"crossings: {name}: exit {result.returncode} after {time.monotonic() - start:.0f} s", flush=True)


def read_case(out, name, at=None):
    """Return the exit code, the figures by bench and the judged rows of one crossing.

    A row's own setting (such as vdd=1.9) adds a run under the same corner, so
    only the figures of the crossing's own setting are taken.
    """
    status_file, log_file = out / f"{name}.status", out / f"{name}.log"
    if not status_file.is_file() or not log_file.is_file():
        raise CollectError(f"{name} has not been run (no {status_file.name} or {log_file.name})")
    try:
        status = int(status_file.read_text().strip())
    except ValueError:
        raise CollectError(f"{status_file} holds no exit code")
    figures, rows = {}, []
    for line in log_file.read_text().splitlines():
        row = ROW_LINE.match(line.strip())
        if row:
            rows.append(row.groups())
            continue
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in BENCHES and match.group(3).strip() == (at or ""):
            bench = figures.setdefault(match.group(1), {})
            for pair in match.group(4).split(", "):
                key, _, value = pair.partition("=")
                value = value.split(" and ")[0]
                try:
                    bench[key] = float(value)
                except ValueError:
                    continue
    return status, figures, rows


def review_bounds(config=ROOT / "signoff" / "ditcal.toml"):
    """Bounds of the design review on bench figures, from their rows in the configuration."""
    with open(config, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    bounds = {}
    for name in REVIEW_ROWS:
        if name not in rows:
            raise CollectError(f"{config} has no row {name}")
        row = rows[name]
        kind = "max" if "max" in row else "min"
        bounds[row["figure"]] = (kind, row[kind])
    return bounds


def format_value(value):
    return f"{value:.4g}" if abs(value) < 1e5 else f"{value:.3e}"


def build_document(out, date):
    results = {name: read_case(out, name, at) for name, _, _, _, at in CASES}
    bounds = review_bounds()
    misses = []
    lines = [
        "# Crossings",
        "",
        "The specification's ranges allow corners that the three sign-off corners do not take: a slow process at the highest supply, a fast process at the lowest supply, and the kit's resistor and capacitor corners against its transistor corners. Before the corners count as closed, each block's shortest bench is run once at each crossing. These runs are outside CI.",
        "",
        "| Crossing | Process | Supply | Temperature | Resistors and capacitors | How signoff runs it |",
        "|---|---|---|---|---|---|",
        "| ss_1v9_0c | ss | 1.9 V | 0 C | high | `--corner ss_cold --at vdd=1.9` |",
        "| ff_1v7_70c | ff | 1.7 V | 70 C | low | `--corner ff_hot --at vdd=1.7` |",
        "| ss_rc_low | ss | 1.7 V | 0 C | low | `--corner ss_cold_rc_low` of tools/crossings.toml |",
        "| ff_rc_high | ff | 1.9 V | 70 C | high | `--corner ff_hot_rc_high` of tools/crossings.toml |",
        "",
        "signoff's `--at` sets the supply, the temperature or a deck parameter, but not the kit's resistor and capacitor corners. tools/crossings.toml therefore includes the configuration and adds the two passive crossings as corners. It is used with `signoff sim` only.",
        "",
        "## Running",
        "",
        "Run `make crossings` from the project's root. It runs every crossing with `signoff sim` into build/crossings/ and then writes this file with tools/crossings.py. `make crossings-doc` rewrites this file from the runs already in build/crossings/. Do not edit this file by hand, because the next run replaces it.",
        "",
        f"The figures below are from the run of {date}. The core (sixteen pixels and the column source) is simulated from its Magic extraction with capacitance, and the buffer, the bias block and the single-pixel benches from the leaf cells netlisted from xschem. The column's headroom is the smaller of each source device's drop at the darkest and brightest reads less its saturation voltage, which the source_match bench reads from the schematic column source at the same bias.",
        "",
        "## Figures",
        "",
        "| Block | Figure | " + " | ".join(name for name, *_ in CASES) + " |",
        "|---|---|" + "---|" * len(CASES),
    ]

    # Tabulate every figure of every block
    for block, benches in BLOCKS:
        for bench, names in benches.items():
            for figure in names:
                key = f"{bench}.{figure}"
                label = key
                if key in bounds:
                    kind, bound = bounds[key]
                    label += f" (review: {'at most' if kind == 'max' else 'at least'} {bound:g})"
                cells = []
                for name, *_ in CASES:
                    status, figures, _ = results[name]
                    value = figures.get(bench, {}).get(figure)
                    if value is None:
                        cells.append("not measured")
                        misses.append(f"{bench} printed no {figure} at {name} (signoff sim exit {status}).")
                        continue
                    text = format_value(value)
                    if key in bounds:
                        kind, bound = bounds[key]
                        if (value > bound) if kind == "max" else (value < bound):
                            text = f"**{text}**"
                            misses.append(f"{key} is {text.strip('*')} at {name}, against the design review's bound of {'at most' if kind == 'max' else 'at least'} {bound:g}.")
                    cells.append(text)
                lines.append(f"| {block} | {label} | " + " | ".join(cells) + " |")

    # Derive the column source's headroom from the drops and saturation voltages
    cells = []
    for name, *_ in CASES:
        figures = results[name][1]
        try:
            headroom = min(figures["conformity"]["main_vsd_mv"] - figures["source_match"]["vdsat_main_mv"],
                           figures["conformity"]["cascode_vsd_mv"] - figures["source_match"]["vdsat_cascode_mv"])
        except KeyError:
            cells.append("not measured")
            continue
        cells.append(format_value(headroom))
    lines.append("| column | headroom_mv (drop less saturation voltage) | " + " | ".join(cells) + " |")

    # Rows as signoff judged them
    lines += ["", "## Rows", "",
              "Each row of the configuration whose figure these benches print, as `signoff sim` judged it. A row that the specification sets at typical alone (swing) is judged here too, because `--corner` replaces each row's corners.", "",
              "| Row | Limit | " + " | ".join(name for name, *_ in CASES) + " |",
              "|---|---|" + "---|" * len(CASES)]
    row_names, limits, verdicts = [], {}, {}
    for name, *_ in CASES:
        for row, verdict, value, unit, limit, _ in results[name][2]:
            if row not in row_names:
                row_names.append(row)
            limits[row] = f"{limit} {unit}"
            missed = not verdict.startswith("met")
            verdicts[(row, name)] = f"**{value} ({verdict})**" if missed else value
            if missed:
                misses.append(f"Row {row} is {value} {unit} at {name} ({limit}), {verdict}.")
    for row in row_names:
        lines.append(f"| {row} | {limits[row]} | " + " | ".join(
            verdicts.get((row, name), "not judged") for name, *_ in CASES) + " |")

    # Runs that failed with no missed row to explain it
    failures = [miss for miss in misses if "printed no" in miss]
    for name, *_ in CASES:
        status, _, rows = results[name]
        if status != 0 and all(verdict.startswith("met") for _, verdict, *_ in rows):
            failures.append(f"`signoff sim` at {name} ended with exit {status} and no missed row (build/crossings/{name}.log).")
    misses += [failure for failure in failures if failure not in misses]

    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["Every figure was measured and every row and bound was met."]
    return "\n".join(lines) + "\n", misses, failures


def main(argv):
    parser = argparse.ArgumentParser(description="Run the crossings and write their table")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--collect", action="store_true", help="only rewrite the table from earlier runs")
    parser.add_argument("-j", "--cores", type=int, default=2)
    options = parser.parse_args(argv[1:])
    out = ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)

    # Run every crossing unless only collecting
    if not options.collect:
        for name, _, config, corner, at in CASES:
            run_case(out, name, config, corner, at, options.cores)
        (out / "date").write_text(datetime.date.today().isoformat() + "\n")

    # Write the document from the runs
    date_file = out / "date"
    try:
        date = date_file.read_text().strip()
        text, misses, failures = build_document(out, date)
    except (OSError, CollectError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    (ROOT / options.doc).write_text(text)
    print(f"crossings: wrote {options.doc} with {len(misses)} misses")
    for miss in misses:
        print(f"crossings: {miss}")

    # A bench that printed nothing or a run that crashed fails the target
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
