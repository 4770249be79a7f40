"""Logic bench runner"""
import pytest

from conftest import run_bench
import logic
from logic import BenchError, read_output

# A model with the column model's ports that stops the run after 1 us
STOPPING_MODEL = """`timescale 1ns / 1ps
module column_model #(parameter int ROWS = 16) (
    input  logic [ROWS-1:0] sel, selb, calg, cald, cals, calsb,
    output real out);
  initial out = 1.0;
  task set_light(input int row, input real amps); endtask
  function real settled_out(input real amps); return 1.0; endfunction
  function real light_of(input real volts); return 1e-9; endfunction
  task load_parameters(input string path); endtask
  initial #1000 $finish;
endmodule
"""


def test_complete_output():
    print("logic: figures of a finished test")
    lines = ["logic_tb: first pass\n", "figure scan_rate_w1_khz = 403.7\n", "figure failures = 0\n",
             "logic_tb: done\n"]
    assert read_output("logic_tb", lines, "failures") == {"scan_rate_w1_khz": 403.7, "failures": 0}


def test_early_end():
    print("logic: no done line")
    with pytest.raises(BenchError, match="ended early"):
        read_output("logic_tb", ["figure failures = 0\n"], "failures")


def test_missing_count():
    print("logic: no count line")
    with pytest.raises(BenchError, match="no reset_unknowns line"):
        read_output("reset_tb", ["figure checks = 3\n", "reset_tb: done\n"], "reset_unknowns")


def test_garbled_figure():
    print("logic: figure that is not a number")
    with pytest.raises(BenchError, match="not a number"):
        read_output("logic_tb", ["figure failures = x\n", "logic_tb: done\n"], "failures")


def test_missing_model(tmp_path):
    print("logic: no model source")
    result = run_bench("logic", "--model", tmp_path / "column_model.sv", folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_compile_failure(tmp_path):
    print("logic: model that Icarus cannot compile")
    model = tmp_path / "column_model.sv"
    model.write_text("module column_model (\n")
    result = run_bench("logic", "--model", model, folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "Icarus failed" in result.stderr


def test_stopped_run(tmp_path):
    print("logic: bench stopped by its model after 1 us")
    model = tmp_path / "column_model.sv"
    model.write_text(STOPPING_MODEL)
    result = run_bench("logic", "--model", model, folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ended early" in result.stderr


def test_reset_test(tmp_path):
    print("logic: reset test on the sequencer")
    figures = logic.reset_figures(tmp_path)
    assert figures["reset_unknowns"] == 0
