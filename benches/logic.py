#!/usr/bin/env python3
"""Sequencer bench and reset test in Icarus"""
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
MODEL = ROOT / "model" / "column_model.sv"
LOGIC_BENCH = ROOT / "tests" / "logic_tb.sv"
RESET_BENCH = ROOT / "tests" / "reset_tb.sv"
FIGURE = "figure "


class BenchError(Exception):
    pass


def read_output(name, lines, count):
    """Collect a test's figures from its output lines.

    The test counts as run only if it printed its done line and the count
    figure, so a test that stops early gives no figure at all.
    """
    figures = {}
    done = False
    for line in lines:
        line = line.rstrip("\n")
        if line.startswith(FIGURE):
            key, separator, value = line[len(FIGURE):].partition(" = ")
            try:
                figures[key.strip()] = float(value)
            except ValueError:
                raise BenchError(f"{name}: figure line is not a number: {line}")
            if not separator:
                raise BenchError(f"{name}: figure line has no value: {line}")
        elif line == f"{name}: done":
            done = True
    if not done:
        raise BenchError(f"{name}: the test ended early")
    if count not in figures:
        raise BenchError(f"{name}: no {count} line")
    return figures


def compile_bench(work, name, sources, spacing=None):
    """Compile one testbench with Icarus into the work folder."""
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{name}: no source at {source}")
    program = (work / f"{name}.vvp").resolve()
    command = ["iverilog", "-g2012", "-o", str(program)]
    if spacing is not None:
        command += ["-P", f"{name}.SLOT_SPACING={spacing}"]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: Icarus failed to compile (exit {result.returncode})")
    return program


def run_bench(work, name, program, count, plusargs=(), label=""):
    """Run a compiled testbench, show its progress and return its figures."""
    start = time.monotonic()
    lines = []
    with subprocess.Popen(["vvp", "-n", str(program), *plusargs], cwd=work, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if not line.startswith(FIGURE):
                sys.stderr.write(label + line)
                sys.stderr.flush()
        status = process.wait()
    sys.stderr.write(f"{label}{name}: {time.monotonic() - start:.1f} s\n")
    if status != 0:
        raise BenchError(f"{name}: vvp exited with {status}")
    return read_output(name, lines, count)


def logic_figures(work, model, spacing=None, plusargs=(), label=""):
    """Compile and run the sequencer bench around the column model."""
    program = compile_bench(work, "logic_tb", [SEQUENCER, model, LOGIC_BENCH], spacing)
    return run_bench(work, "logic_tb", program, "failures", plusargs, label)


def reset_figures(work):
    """Compile and run the reset test."""
    program = compile_bench(work, "reset_tb", [SEQUENCER, RESET_BENCH])
    return run_bench(work, "reset_tb", program, "reset_unknowns")


def work_folder():
    location = os.environ.get("SIGNOFF_DIR")
    work = Path(location) if location else ROOT / "build" / "logic"
    work.mkdir(parents=True, exist_ok=True)
    return work


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=MODEL, help="column model source")
    arguments = parser.parse_args(argv)

    work = work_folder()
    try:
        figures = logic_figures(work, arguments.model)
        figures.update(reset_figures(work))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
