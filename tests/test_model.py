"""Column model fits and comparison"""
import subprocess

import numpy as np
import pytest

import model
from conftest import CASES, ROOT
from measure import MeasureError

LIGHT = np.array([model.light(row) for row in range(model.ROWS)])


def column_table(out):
    return {"current_a": LIGHT.copy(), "out_v": np.asarray(out, dtype=float)}


# comparison
def test_compare_takes_the_worst_row_of_each_decade():
    print("model: known errors in each decade")
    column = column_table(np.full(model.ROWS, 0.9))
    errors = np.zeros(model.ROWS)
    errors[[1, 5, 9, 14]] = [1e-3, -2e-3, 3e-3, -4e-3]
    figures = model.compare(column, column_table(0.9 + errors))
    assert figures["error_10pa_100pa_mv"] == pytest.approx(1)
    assert figures["error_100pa_1na_mv"] == pytest.approx(2)
    assert figures["error_1na_10na_mv"] == pytest.approx(3)
    assert figures["error_10na_100na_mv"] == pytest.approx(4)
    assert figures["model_error_mv"] == pytest.approx(4)


def test_compare_worst_in_both_orders():
    print("model: worst row first and last")
    column = column_table(np.full(model.ROWS, 0.9))
    forward = 0.9 + np.linspace(0, 6e-3, model.ROWS)
    backward = 0.9 + np.linspace(6e-3, 0, model.ROWS)
    assert model.compare(column, column_table(forward))["model_error_mv"] == pytest.approx(6)
    assert model.compare(column, column_table(backward))["model_error_mv"] == pytest.approx(6)
    assert model.compare(column, column_table(backward))["error_10pa_100pa_mv"] == pytest.approx(6)


def test_compare_refuses_other_light_or_rows():
    print("model: mismatched reads")
    column = column_table(np.full(model.ROWS, 0.9))
    other = column_table(np.full(model.ROWS, 0.9))
    other["current_a"] = other["current_a"] * 2
    with pytest.raises(MeasureError):
        model.compare(column, other)
    short = {"current_a": LIGHT[:8], "out_v": np.full(8, 0.9)}
    with pytest.raises(MeasureError):
        model.compare(column, short)


# fits
def pixel_table(parameters, droop_rate=0.0):
    rows = np.arange(model.ROWS)
    held = (model.READ + rows * model.LENGTH) - (model.FIRST + rows * model.SLOT + model.HOLD)
    settled = model.law(parameters, LIGHT) + droop_rate * held * 1e-9
    return {"current_a": LIGHT.copy(), "settled_v": settled,
            "early_v": settled - droop_rate * model.DROOP_SPAN * 1e-9}


LAW = {"intercept": 0.47, "slope": 0.068, "bow": -0.0008, "bend": -0.0002}


def test_law_fit_recovers_a_cubic_law_and_the_droop():
    print("model: cubic log law with droop")
    pixel = pixel_table(LAW, droop_rate=-0.5)
    assert model.fit_droop(pixel) == pytest.approx(-0.5, rel=1e-6)
    fitted = model.fit_law(pixel, -0.5)
    for name, value in LAW.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-9)
    assert fitted["law_residual_mv"] == pytest.approx(0, abs=1e-6)


def test_law_fit_refuses_a_rising_log_node():
    print("model: log node rising with light")
    rising = dict(LAW, slope=-0.068)
    with pytest.raises(MeasureError):
        model.fit_law(pixel_table(rising), 0.0)


def test_recovery_fit_returns_the_log_node_capacitance():
    print("model: recovery of a 180 fF log node")
    capacitance = 180e-15
    pixel = pixel_table(LAW)
    for index in range(len(model.RECOVERY)):
        pixel[f"recover{index}_v"] = np.zeros(model.ROWS)
    for row in model.RECOVERY_ROWS:
        current = LIGHT[row]
        volts = model.efold(LAW, current)
        level = model.law(LAW, current)
        tau = capacitance * volts / current
        start = np.exp(-0.1 / volts)
        for index, after in enumerate(model.RECOVERY):
            u = 1 - (1 - start) * np.exp(-after * 1e-9 / tau)
            pixel[f"recover{index}_v"][row] = level + volts * np.log(u)
    assert model.fit_recovery(pixel, LAW, 0.0) == pytest.approx(capacitance, rel=1e-3)


def test_recovery_fit_fails_on_a_settled_node():
    print("model: no dip to fit")
    pixel = pixel_table(LAW)
    for index in range(len(model.RECOVERY)):
        pixel[f"recover{index}_v"] = model.law(LAW, LIGHT)
    with pytest.raises(MeasureError):
        model.fit_recovery(pixel, LAW, 0.0)


def test_path_fit_recovers_follower_and_buffer():
    print("model: follower and buffer polynomials")
    pd = model.STAIRS
    col = 0.9 + 0.98 * (pd - 0.45) - 0.02 * (pd - 0.45) ** 2 + 0.05 * (pd - 0.45) ** 3
    out = col - 0.001 + (0.999 - 1) * (col - 0.9)
    fitted = model.fit_path({"pd_v": pd, "col_v": col, "out_v": out})
    assert fitted["follower_offset"] == pytest.approx(0.9)
    assert fitted["follower_gain"] == pytest.approx(0.98)
    assert fitted["follower_curve"] == pytest.approx(-0.02)
    assert fitted["follower_cube"] == pytest.approx(0.05)
    assert fitted["buffer_offset"] == pytest.approx(-0.001)
    assert fitted["buffer_gain"] == pytest.approx(0.999)


def step_table(tau, size=0.1, final=0.9):
    after = np.array(model.STEP_READS, dtype=float)
    out = final + size * np.exp(-np.clip(after, 0, None) / tau)
    return {"after_ns": after, "out_v": out}


def test_settling_fit_takes_the_slower_step():
    print("model: 20 ns and 40 ns steps")
    assert model.fit_settling([step_table(20), step_table(40, size=-0.2)]) == pytest.approx(40, rel=1e-6)
    assert model.fit_settling([step_table(40), step_table(20)]) == pytest.approx(40, rel=1e-6)


def test_settling_fit_refuses_a_missing_read_or_no_step():
    print("model: garbled settling reads")
    garbled = step_table(20)
    garbled["after_ns"] = garbled["after_ns"][1:]
    garbled["out_v"] = garbled["out_v"][1:]
    with pytest.raises(MeasureError):
        model.fit_settling([garbled])
    with pytest.raises(MeasureError):
        model.fit_settling([step_table(20, size=1e-3)])


def test_value_file_must_hold_one_named_number(tmp_path):
    print("model: one-value files")
    good = tmp_path / "good.dat"
    good.write_text("vref_v 0.452\n")
    assert model.read_value(good, "vref_v", 0.2, 0.8) == pytest.approx(0.452)
    for text in ["vref_v\n", "vref_v abc\n", "idle_v 0.45\n", "vref_v 1.5\n", ""]:
        bad = tmp_path / "bad.dat"
        bad.write_text(text)
        with pytest.raises(MeasureError):
            model.read_value(bad, "vref_v", 0.2, 0.8)
    with pytest.raises(MeasureError):
        model.read_value(tmp_path / "missing.dat", "vref_v", 0.2, 0.8)


# the model in Icarus
def run_model(tmp_path, parameters):
    path = tmp_path / "parameters.txt"
    path.write_text(parameters)
    image = tmp_path / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "column_model.sv"),
                    str(ROOT / "model" / "model_tb.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(image), f"+parameters+{path}", f"+out+{tmp_path / 'reads.dat'}"],
                          capture_output=True, text=True, cwd=tmp_path)


def test_model_reads_its_law_on_the_bench_schedule(tmp_path):
    print("model: plain log law in Icarus")
    result = run_model(tmp_path, (CASES / "model_parameters.txt").read_text())
    print(result.stdout)
    assert result.returncode == 0 and "model_tb: done" in result.stdout
    reads = np.loadtxt(tmp_path / "reads.dat", skiprows=1)
    x = np.log10(reads[:, 1] / 1e-9)
    # Out is VREF + 0.02 - 0.07 x through a follower of 0.9 + (pd - 0.45) and a plain buffer
    expected = 0.9 + (0.45 + 0.02 - 0.07 * x - 0.45)
    assert reads[:, 2] == pytest.approx(expected, abs=1e-6)


def test_model_refuses_a_missing_or_unknown_parameter(tmp_path):
    print("model: garbled parameter files")
    lines = (CASES / "model_parameters.txt").read_text().splitlines(keepends=True)
    missing = run_model(tmp_path, "".join(line for line in lines if not line.startswith("slope ")))
    assert missing.returncode != 0 or "model_tb: done" not in missing.stdout
    unknown = run_model(tmp_path, "".join(lines) + "gain_typo 1\n")
    assert unknown.returncode != 0 or "model_tb: done" not in unknown.stdout


def test_parameter_reader_takes_one_named_line(tmp_path):
    print("model: reading one parameter back")
    path = tmp_path / "parameters.txt"
    path.write_text((CASES / "model_parameters.txt").read_text())
    assert model.read_parameter(path, "slope") == pytest.approx(0.07)
    assert model.read_parameter(path, "vref") == pytest.approx(0.45)
    for text in ["vref 0.45\n", "slope 0.07\nslope 0.08\n", "slope seventy\n", "slope 0.07 mV\n"]:
        path.write_text(text)
        with pytest.raises(MeasureError):
            model.read_parameter(path, "slope")
