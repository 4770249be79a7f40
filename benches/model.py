#!/usr/bin/env python3
"""Column model against the column"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, cpu_seconds, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"
ROWS = 16

# Slot and read timing shared by the decks and the model's testbench (ns)
# The first slot starts where the sequencer puts it, after its start-up wait
# for the IREF line: reset release (treset in rowlines), two synchronizer
# edges, STARTUP_CYCLES and the slot's own edge.
CYCLE = 100
SLOT = 512 * CYCLE
RESET = 15_000
STARTUP_CYCLES = 4000
FIRST = RESET + (STARTUP_CYCLES + 3) * CYCLE
READ = FIRST + ROWS * SLOT + 2048 * CYCLE + 4_000_000
LENGTH = 16 * CYCLE
SAMPLE = 1_500
HOLD = 483 * CYCLE
JOIN = 685 * CYCLE

# Times after the join where the dark rows' recovery is read (ns)
# A recovery read closer than SMALLEST_FIT_MV to its level is left out of the fit.
RECOVERY = [20_000, 50_000, 100_000, 200_000, 400_000]
RECOVERY_ROWS = [0, 1, 2]
SMALLEST_FIT_MV = 0.2

# Rows calibrated a second time after the reads, once a decade of light
SECOND_ROWS = [0, 4, 8, 11, 15]
SECOND = READ + ROWS * LENGTH + 10_000

# Bright rows, settled long before the reads, whose drift gives the droop
DROOP_ROWS = range(10, ROWS)
DROOP_SPAN = 2_000_000

# Output reads around a select, from 100 ns before it (ns)
STEP_READS = [-100, 100, 500, 1_000, 1_500, 4_900]

# Read path staircase: log node levels (V), each held STAIR ns on row 0
STAIRS = np.linspace(0.26, 0.70, 12)
STAIR = 10_000
STEP_START = 40_000

# Estimated wire loads of the schematic pixel block
WIRE_SHARED = "77f"
WIRE_ROW = "15f"

# Centres of the model's follower and buffer polynomials (V), as in column_model.sv
PD_MID = 0.45
COL_MID = 0.9

DECADE_NAMES = ["10pa", "100pa", "1na", "10na", "100na"]
BAND_NAMES = ["10pa_100pa", "100pa_1na", "1na_10na", "10na_100na"]


def light(row):
    return 10e-12 * 10 ** (4 * row / (ROWS - 1))


def seconds(ns):
    return f"{ns * 1e-9:.9g}"


def second_slot(row):
    return SECOND + SECOND_ROWS.index(row) * SLOT


def row_lines(tread_ns, tlen_ns, calibrate=True, again=False):
    """Rowline drivers: every row calibrated in turn, then read in order.

    With again, the rows of SECOND_ROWS are calibrated once more after the reads.
    """
    text = []
    for row in range(ROWS):
        tcal = seconds(FIRST + row * SLOT) if calibrate else "1"
        tcal2 = seconds(second_slot(row)) if again and row in SECOND_ROWS else "2"
        text.append(f"xrow{row} SEL{row} SELB{row} CALG{row} CALD{row} CALS{row} CALSB{row} CLAMPB{row} rowlines "
                    f"tcal={tcal} tread={seconds(tread_ns[row])} tlen={seconds(tlen_ns[row])} tcal2={tcal2}")
    return "\n".join(text)


def photodiodes():
    return "\n".join(f"xphoto{row} PD{row} 0 photodiode current={light(row):.6g}" for row in range(ROWS))


def header(title, signoff_header, netlist):
    return "\n".join([
        title,
        f".include {signoff_header}",
        f".include {netlist}",
        f".include {BENCHES / 'rowlines.inc'}",
        ".options reltol=1e-4",
    ])


def pixel_deck(signoff_header, netlist):
    """Sixteen schematic pixels, the column source and the bias: calibrate each
    row, read each log node and its select kick, then calibrate a row of each
    decade again."""
    reads = [READ + row * LENGTH for row in range(ROWS)]
    stop = second_slot(SECOND_ROWS[-1]) + JOIN + 2 * CYCLE
    measures = []
    for row in range(ROWS):
        node = f"v(PD{row})"
        join = FIRST + row * SLOT + JOIN
        measures.append(f"meas tran settled{row} find {node} at={seconds(reads[row])}")
        measures.append(f"meas tran kicked{row} find {node} at={seconds(reads[row] + SAMPLE)}")
        measures.append(f"meas tran joined{row} find {node} at={seconds(join + CYCLE)}")
        measures.append(f"meas tran early{row} find {node} at={seconds(reads[row] - DROOP_SPAN)}")
        for index, after in enumerate(RECOVERY):
            measures.append(f"meas tran recover{row}_{index} find {node} at={seconds(join + after)}")
        again = "0"
        if row in SECOND_ROWS:
            measures.append(f"meas tran again{row} find {node} at={seconds(second_slot(row) + JOIN + CYCLE)}")
            again = f"$&again{row}"
        measures.append(f"echo \"{row} {light(row):.6g} $&settled{row} $&kicked{row} $&joined{row} $&early{row} "
                        + " ".join(f"$&recover{row}_{index}" for index in range(len(RECOVERY)))
                        + f" {again}\" >> model_pixel.dat")
    recover_names = " ".join(f"recover{index}_v" for index in range(len(RECOVERY)))
    # Breakpoints at the join reads, so they are exact
    joins = " ".join(f"{seconds(FIRST + row * SLOT + JOIN + after)} 0"
                     for row in range(ROWS) for after in [CYCLE] + RECOVERY)
    joins += " " + " ".join(f"{seconds(second_slot(row) + JOIN + CYCLE)} 0" for row in SECOND_ROWS)
    return "\n".join([
        header("Ditcal model: pixel block", signoff_header, netlist),
        "vdd VDD 0 pwl(0 0 10u {vdd})",
        "ibias VDD IBIAS pwl(0 0 10u 5u)",
        "xbias VDD 0 IBIAS VBK VBC VBN IREF VREF VCL bias",
        *[f"xpixel{row} VDD 0 PD{row} COL IREF VREF VBK VBC SEL{row} SELB{row} CALG{row} CALD{row} "
          f"CALS{row} CALSB{row} VCL CLAMPB{row} pixel" for row in range(ROWS)],
        "xsource VDD 0 COL VBK VBC column_source",
        "* Estimated wiring of the schematic core, at 0.15 fF/um: the shared lines run",
        "* 450 um along the pixels and 60 um to the bias block or the buffer, and each",
        "* row line 20 um across its tile and 80 um to its driver",
        *[f"c{name.lower()} {name} 0 {WIRE_SHARED}" for name in ["COL", "IREF", "VREF", "VBK", "VBC", "VCL"]],
        *[f"c{line.lower()}{row} {line}{row} 0 {WIRE_ROW}" for row in range(ROWS)
          for line in ["SEL", "SELB", "CALG", "CALD", "CALS", "CALSB", "CLAMPB"]],
        "* Breakpoints at the recovery reads",
        f"vmark mark 0 pwl(0 0 {joins})",
        "rmark mark 0 1meg",
        photodiodes(),
        row_lines(reads, [LENGTH] * ROWS, again=True),
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v(PD{row})" for row in range(ROWS)) + " v(VREF)",
        f"tran 1u {seconds(stop)} 0 2u",
        "rusage time",
        f"meas tran vref_v find v(VREF) at={seconds(READ)}",
        "echo \"vref_v $&vref_v\" > model_vref.dat",
        f"echo \"row current_a settled_v kicked_v joined_v early_v {recover_names} again_v\" > model_pixel.dat",
        *measures,
        ".endc",
        ".end",
        "",
    ])


def read_path_deck(signoff_header, netlist):
    """Whole column with each log node held by a source: follower, source and buffer."""
    count = len(STAIRS)
    stair_end = STEP_START + count * STAIR
    dark_end = stair_end + 5_000
    bright_end = dark_end + 5_000
    stop = bright_end + 1_000
    stairs = " ".join(f"{seconds(STEP_START + (index + 1) * STAIR)} {STAIRS[index]:.4f} "
                      f"{seconds(STEP_START + (index + 1) * STAIR + 1)} {STAIRS[index + 1]:.4f}"
                      for index in range(count - 1))
    sources = [f"vpd0 PD0 0 pwl(0 0 10u {STAIRS[0]:.4f} {stairs})",
               "vpd1 PD1 0 pwl(0 0 10u 0.60)",
               "vpd2 PD2 0 pwl(0 0 10u 0.32)"]
    sources += [f"vpd{row} PD{row} 0 pwl(0 0 10u 0.45)" for row in range(3, ROWS)]
    reads = [STEP_START - 1_000, stair_end, dark_end] + [10 ** 9] * (ROWS - 3)
    lengths = [stair_end - STEP_START + 1_000, 5_000, 5_000] + [LENGTH] * (ROWS - 3)
    measures = []
    for index in range(count):
        at = seconds(STEP_START + (index + 1) * STAIR - 100)
        measures += [f"meas tran col{index} find v(xcolumn.col) at={at}",
                     f"meas tran out{index} find v(OUT) at={at}",
                     f"echo \"{STAIRS[index]:.4f} $&col{index} $&out{index}\" >> model_path.dat"]
    steps = []
    for name, start in [("dark", stair_end), ("bright", dark_end)]:
        for after in STEP_READS:
            steps += [f"meas tran {name}{after + 100} find v(OUT) at={seconds(start + after)}",
                      f"echo \"{after} $&{name}{after + 100}\" >> model_step_{name}.dat"]
    marks = " ".join(f"{seconds(start + after)} 0" for start in [stair_end, dark_end]
                     for after in STEP_READS)
    measures += [f"meas tran idle find v(OUT) at={seconds(STEP_START - 2_000)}",
                 "echo \"idle_v $&idle\" > model_idle.dat"]
    return "\n".join([
        header("Ditcal model: read path", signoff_header, netlist),
        f".include {ROOT / 'cells' / 'column.spice'}",
        ".include " + str(BENCHES / "column_setup.inc"),
        *sources,
        "* Breakpoints at the settling reads",
        f"vmark mark 0 pwl(0 0 {marks})",
        "rmark mark 0 1meg",
        row_lines(reads, lengths, calibrate=False),
        ".control",
        "set num_threads=1",
        "save v(OUT) v(xcolumn.col)",
        f"tran 0.1u {seconds(stop)} 0 0.5u",
        "rusage time",
        "echo \"pd_v col_v out_v\" > model_path.dat",
        "echo \"after_ns out_v\" > model_step_dark.dat",
        "echo \"after_ns out_v\" > model_step_bright.dat",
        *measures,
        *steps,
        ".endc",
        ".end",
        "",
    ])


def column_deck(signoff_header, netlist):
    """Whole column on the pixel block's light levels, each row read at 1.5 us."""
    reads = [READ + row * LENGTH for row in range(ROWS)]
    stop = READ + ROWS * LENGTH + 1_000
    measures = []
    for row in range(ROWS):
        at = seconds(reads[row] + SAMPLE)
        measures += [f"meas tran sample{row} find v(OUT) at={at}",
                     f"meas tran pd{row} find v(PD{row}) at={at}",
                     f"meas tran col{row} find v(xcolumn.col) at={at}",
                     f"echo \"{row} {light(row):.6g} $&sample{row} $&pd{row} $&col{row}\" >> model_column.dat"]
    return "\n".join([
        header("Ditcal model: column", signoff_header, netlist),
        f".include {ROOT / 'cells' / 'column.spice'}",
        ".include " + str(BENCHES / "column_setup.inc"),
        photodiodes(),
        row_lines(reads, [LENGTH] * ROWS),
        ".control",
        "set num_threads=1",
        "save v(OUT) v(xcolumn.col) " + " ".join(f"v(PD{row})" for row in range(ROWS)),
        f"tran 1u {seconds(stop)} 0 2u",
        "rusage time",
        "echo \"row current_a out_v pd_v col_v\" > model_column.dat",
        *measures,
        ".endc",
        ".end",
        "",
    ])


# Fits

def decades(current):
    return np.log10(np.asarray(current) / 1e-9)


def at_decades(current, values):
    """Interpolate a per-level table at each decade, 10 pA to 100 nA."""
    return np.interp(np.arange(-2.0, 3.0), decades(current), values)


def fit_droop(pixel):
    """Log node drift of the bright rows, settled long before, over DROOP_SPAN."""
    rows = list(DROOP_ROWS)
    drift = pixel["settled_v"][rows] - pixel["early_v"][rows]
    return float(np.mean(drift) / (DROOP_SPAN * 1e-9))


def fit_law(pixel, droop_rate):
    """Cubic log law of the calibrated pixel, with the droop since the hold removed."""
    rows = np.arange(ROWS)
    held = (READ + rows * LENGTH) - (FIRST + rows * SLOT + HOLD)
    level = pixel["settled_v"] - droop_rate * held * 1e-9
    x = decades(pixel["current_a"])
    bend, bow, slope, intercept = np.polyfit(x, level, 3)
    residual = level - np.polyval([bend, bow, slope, intercept], x)
    if -slope <= 0:
        raise MeasureError("the log node does not fall as the light rises")
    return {"intercept": intercept, "slope": -slope, "bow": bow, "bend": bend,
            "law_residual_mv": 1000 * float(np.max(np.abs(residual)))}


def law(parameters, current):
    x = decades(current)
    return (parameters["intercept"] - parameters["slope"] * x + parameters["bow"] * x ** 2
            + parameters["bend"] * x ** 3)


def efold(parameters, current):
    x = decades(current)
    return (parameters["slope"] - 2 * parameters["bow"] * x - 3 * parameters["bend"] * x ** 2) / np.log(10)


def fit_recovery(pixel, parameters, droop_rate):
    """Log node capacitance from the dark rows' recovery after the join.

    With u = exp((pd - level) / V), 1 - u decays as exp(-t / tau), tau = C V / I.
    """
    capacitances = []
    for row in RECOVERY_ROWS:
        current = pixel["current_a"][row]
        volts = efold(parameters, current)
        times, logs = [], []
        for index, after in enumerate(RECOVERY):
            level = law(parameters, current) + droop_rate * (JOIN + after - HOLD) * 1e-9
            gap = pixel[f"recover{index}_v"][row] - level
            if abs(gap) < SMALLEST_FIT_MV * 1e-3:
                continue
            times.append(after * 1e-9)
            logs.append(np.log(abs(1 - np.exp(gap / volts))))
        if len(times) < 2:
            continue
        decay = np.polyfit(times, logs, 1)[0]
        if decay >= 0:
            raise MeasureError(f"row {row}: the log node moves away from its level after the join")
        capacitances.append(-current / (decay * volts))
    if not capacitances:
        raise MeasureError("no dark row was far enough from its level to fit the recovery")
    return float(np.mean(capacitances))


def fit_path(path):
    """Follower around PD_MID and buffer around COL_MID, as in the model."""
    pd, col, out = path["pd_v"], path["col_v"], path["out_v"]
    cube, curve, gain, offset = np.polyfit(pd - PD_MID, col, 3)
    buffer_gain, buffer_intercept = np.polyfit(col - COL_MID, out - col, 1)
    return {"follower_offset": offset, "follower_gain": gain, "follower_curve": curve, "follower_cube": cube,
            "buffer_offset": buffer_intercept, "buffer_gain": 1 + buffer_gain}


def fit_settling(steps):
    """One time constant from the output's error just before a select and 100 ns after it."""
    taus = []
    for step in steps:
        errors = dict(zip(step["after_ns"].astype(int), step["out_v"] - step["out_v"][-1]))
        if set(errors) != set(STEP_READS):
            raise MeasureError("the settling reads are not the ones asked for")
        start, early = errors[-100], errors[100]
        if abs(start) < 10e-3:
            raise MeasureError(f"a select step of {1000 * start:.1f} mV is too small to time")
        # An error already under 10 uV is taken as 10 uV, which bounds tau from above
        early = abs(early) if early * start > 0 else 0
        taus.append(100 / np.log(abs(start) / max(early, 10e-6)))
    return float(max(taus))


def fit(pixel, path, steps):
    droop_rate = fit_droop(pixel)
    parameters = fit_law(pixel, droop_rate)
    parameters["droop_rate"] = droop_rate
    parameters["log_node_cap"] = fit_recovery(pixel, parameters, droop_rate)
    parameters.update(fit_path(path))
    parameters["settle_tau_ns"] = fit_settling(steps)

    # Dip just after the join, and kick 1.5 us after the select, at each decade
    current = pixel["current_a"]
    held_join = JOIN - HOLD + CYCLE
    level = law(parameters, current) + droop_rate * held_join * 1e-9
    kick = pixel["kicked_v"] - pixel["settled_v"]
    parameters["dip_first"] = at_decades(current, level - pixel["joined_v"])
    again = np.array(SECOND_ROWS)
    parameters["dip"] = at_decades(current[again], level[again] - pixel["again_v"][again])
    parameters["kick"] = at_decades(current, kick)
    return parameters


def parameter_lines(parameters, vref, idle):
    values = {
        "vref": vref,
        "cal_offset": parameters["intercept"] - vref,
        "slope": parameters["slope"],
        "bow": parameters["bow"],
        "bend": parameters["bend"],
        "follower_offset": parameters["follower_offset"],
        "follower_gain": parameters["follower_gain"],
        "follower_curve": parameters["follower_curve"],
        "follower_cube": parameters["follower_cube"],
        "buffer_offset": parameters["buffer_offset"],
        "buffer_gain": parameters["buffer_gain"],
        "settle_tau_ns": parameters["settle_tau_ns"],
        "out_idle": idle,
        "log_node_cap": parameters["log_node_cap"],
        "droop_rate": parameters["droop_rate"],
    }
    for name, value in zip(DECADE_NAMES, parameters["dip_first"]):
        values[f"dip_first_{name}"] = value
    for name, value in zip(DECADE_NAMES, parameters["dip"]):
        values[f"dip_{name}"] = value
    for name, value in zip(DECADE_NAMES, parameters["kick"]):
        values[f"kick_{name}"] = value
    values["column_offset"] = 0.0
    values["step_ns"] = 100.0
    return "".join(f"{name} {value:.9g}\n" for name, value in values.items())


def read_parameter(path, name):
    """One parameter of a file that parameter_lines wrote."""
    found = [line.split() for line in Path(path).read_text().splitlines() if line.split()[:1] == [name]]
    if len(found) != 1 or len(found[0]) != 2:
        raise MeasureError(f"{path}: expected one line '{name} VALUE'")
    try:
        return float(found[0][1])
    except ValueError:
        raise MeasureError(f"{path}: {name} is not a number: {found[0][1]}")


def compare(column, model):
    """Largest model error in each decade of light, 10 pA to 100 nA (mV)."""
    if len(column["out_v"]) != ROWS or len(model["out_v"]) != ROWS:
        raise MeasureError(f"expected {ROWS} reads from the column and the model")
    if not np.allclose(column["current_a"], model["current_a"], rtol=1e-4):
        raise MeasureError("the column and the model were given different light")
    error = 1000 * np.abs(model["out_v"] - column["out_v"])
    band = np.clip(np.floor(decades(column["current_a"]) + 2 + 1e-9), 0, 3).astype(int)
    figures = {}
    for index, name in enumerate(BAND_NAMES):
        chosen = band == index
        if not np.any(chosen):
            raise MeasureError(f"no light level in the decade {name}")
        figures[f"error_{name}_mv"] = float(np.max(error[chosen]))
    figures["model_error_mv"] = float(np.max(error))
    return figures


# Runs

def run_spice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"model: simulating {name}", file=sys.stderr)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, name, process):
    status = process.wait()
    text = (folder / f"{name}.log").read_text(errors="replace")
    if status != 0 or "error" in text.lower():
        raise MeasureError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    print(f"model: {name} done in {cpu_seconds(folder / (name + '.log')):.0f} s", file=sys.stderr)


def run_model(folder, parameter_file):
    """Run the model's testbench on the same schedule and light in Icarus."""
    image = folder / "model_tb.vvp"
    build = ["iverilog", "-g2012", "-o", str(image),
             f"-Pmodel_tb.FIRST_NS={FIRST}", f"-Pmodel_tb.SLOT_NS={SLOT}",
             f"-Pmodel_tb.READ_NS={READ}", f"-Pmodel_tb.LENGTH_NS={LENGTH}",
             f"-Pmodel_tb.SAMPLE_NS={SAMPLE}",
             str(MODEL / "column_model.sv"), str(MODEL / "model_tb.sv")]
    result = subprocess.run(build, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    print("model: running the model in Icarus", file=sys.stderr)
    with open(folder / "model_tb.log", "w") as log:
        result = subprocess.run(["vvp", "-n", str(image), f"+parameters+{parameter_file}",
                                 "+out+model_reads.dat"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "model_tb.log").read_text()
    if result.returncode != 0 or "model_tb: done" not in text:
        raise MeasureError(f"the model's testbench failed, see {folder / 'model_tb.log'}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        signoff_header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        # Simulate the blocks and the column side by side
        runs = {
            "model_pixel": pixel_deck(signoff_header, netlist),
            "model_path": read_path_deck(signoff_header, netlist),
            "model_column": column_deck(signoff_header, netlist),
        }
        processes = {name: run_spice(folder, name, text) for name, text in runs.items()}
        for name, process in processes.items():
            finish(folder, name, process)

        # Fit the model's parameters from the blocks
        pixel = read_table(folder / "model_pixel.dat",
                           ["current_a", "settled_v", "kicked_v", "joined_v", "early_v"]
                           + [f"recover{index}_v" for index in range(len(RECOVERY))] + ["again_v"])
        path = read_table(folder / "model_path.dat", ["pd_v", "col_v", "out_v"])
        steps = [read_table(folder / f"model_step_{name}.dat", ["after_ns", "out_v"])
                 for name in ["dark", "bright"]]
        vref = read_value(folder / "model_vref.dat", "vref_v", 0.2, 0.8)
        idle = read_value(folder / "model_idle.dat", "idle_v", 0.0, 2.0)
        parameters = fit(pixel, path, steps)
        parameter_file = folder / "model_parameters.txt"
        parameter_file.write_text(parameter_lines(parameters, vref, idle))
        print(f"model: parameters in {parameter_file}", file=sys.stderr)

        # Compare the model with the column
        run_model(folder, parameter_file)
        column = read_table(folder / "model_column.dat", ["current_a", "out_v"])
        model = read_table(folder / "model_reads.dat", ["current_a", "out_v"])
        figures = compare(column, model)
        figures["law_residual_mv"] = parameters["law_residual_mv"]
        figures["slope_mv_dec"] = 1000 * parameters["slope"]
        figures["settle_tau_ns"] = parameters["settle_tau_ns"]
        figures["log_node_cap_ff"] = 1e15 * parameters["log_node_cap"]
        figures["droop_mv_ms"] = parameters["droop_rate"]
        figures["cpu_s"] = sum(cpu_seconds(folder / f"{name}.log") for name in runs)
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def read_value(path, name, lowest, highest):
    """Read one 'name value' line and check the value's range."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file at {path}")
    fields = Path(path).read_text().split()
    if len(fields) != 2 or fields[0] != name:
        raise MeasureError(f"{path}: expected one line '{name} VALUE'")
    try:
        value = float(fields[1])
    except ValueError:
        raise MeasureError(f"{path}: not a number: {fields[1]}")
    if not lowest < value < highest:
        raise MeasureError(f"{path}: {name} of {value} is outside {lowest} to {highest}")
    return value


if __name__ == "__main__":
    sys.exit(main())
