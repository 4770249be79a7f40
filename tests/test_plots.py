"""Datasheet plots"""
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_table
from measure import MeasureError

sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402

NOTE = "Not a sign-off. Schematic of {cells}; runs in build/plots/{bench}/spec\n"


def run_folder(out, bench, name):
    folder = out / bench / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Total analysis time (seconds) = 1.0\n")
    return folder


def write_log(out, bench, cells="buffer, bias"):
    (out / f"{bench}.log").write_text(f"{bench} tt: x=1\n" + NOTE.format(cells=cells, bench=bench))


def write_runs(out):
    """Write every bench's files as the decks do, with made-up but plausible values."""
    current = 10e-12 * 10 ** (4 * np.arange(16) / 15)
    for corner, offset in zip(plots.CORNERS, (0.0, 0.1, -0.1)):
        folder = run_folder(out, "conformity", corner)
        write_table(folder / "conformity.dat", ["row", "current_a", "out_v"],
                    [[row, level, 1.07 + offset - 0.068 * (np.log10(level) + 11)] for row, level in enumerate(current)], log=None)
        folder = run_folder(out, "buffer_ac", corner)
        frequency = np.logspace(1, 9, 321)
        loop_gain = 2000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 20e6))
        np.savetxt(folder / "buffer_loop.txt", np.column_stack([frequency, loop_gain.real, loop_gain.imag]))
    run_folder(out, "conformity", "tt_vdd_1.9")

    folder = run_folder(out, "settling", "tt")
    time = np.linspace(-2e-6, 10e-6, 601)
    output = np.where(time < 0, 1.07, np.where(time < 5e-6, 0.80, 1.07))
    write_table(folder / "step.dat", ["time_s", "out_v"], np.column_stack([time, output]), log=None)
    write_table(folder / "settling.dat", ["row", "current_a", "early_v", "late_v"],
                [[0, 10e-12, 1.07, 1.07], [1, 100e-9, 0.80, 0.80], [2, 10e-12, 1.07, 1.07]], log=None)

    rng = np.random.default_rng(3)
    for sample in range(1, plots.SAMPLES + 1):
        folder = run_folder(out, "spread", f"tt_sample_{sample}")
        rows = [[level, row, 1.0 - 0.07 * np.log10(level / 10e-12) + 0.002 * rng.standard_normal()]
                for level in plots.LEVELS for row in range(16)]
        write_table(folder / "spread.dat", ["current_a", "row", "out_v"], rows, log=None)
    for bench in plots.RUNS:
        write_log(out, bench, "buffer" if bench == "buffer_ac" else "buffer, bias")


def test_offsets_are_taken_about_each_sample(tmp_path):
    print("plots: offsets of two samples with different means")
    first = np.linspace(-3e-3, 3e-3, 16)
    second = np.linspace(-1e-3, 1e-3, 16)[::-1]
    for name, base, spread in (("tt_sample_1", 1.0, first), ("tt_sample_2", 0.5, second)):
        folder = tmp_path / name
        folder.mkdir()
        rows = [[level, row, base + level * 1e6 + spread[row]] for level in plots.LEVELS for row in range(16)]
        write_table(folder / "spread.dat", ["current_a", "row", "out_v"], rows, log=None)
    offsets = plots.pixel_offsets([tmp_path / "tt_sample_1", tmp_path / "tt_sample_2"])
    for level in plots.LEVELS:
        assert offsets[level] == pytest.approx(1000 * np.concatenate([first, second]), abs=1e-5)


def test_missing_pixel_fails(tmp_path):
    print("plots: a sample with fifteen pixels at one level")
    rows = [[level, row, 1.0] for level in plots.LEVELS for row in range(16)][1:]
    write_table(tmp_path / "spread.dat", ["current_a", "row", "out_v"], rows, log=None)
    with pytest.raises(plots.PlotError, match="15 pixels"):
        plots.pixel_offsets([tmp_path])


def test_run_folders_take_samples_in_order_and_skip_settings(tmp_path):
    print("plots: run folders of a corner")
    for name in ("tt_sample_10", "tt_sample_2", "tt", "tt_vdd_1.9", "ss_cold"):
        run_folder(tmp_path, "spread", name)
    found = [path.name for path in plots.run_folders(tmp_path, "spread", "tt")]
    assert found == ["tt", "tt_sample_2", "tt_sample_10"]
    with pytest.raises(plots.PlotError):
        plots.run_folders(tmp_path, "spread", "ff_hot")
    with pytest.raises(plots.PlotError):
        plots.run_folders(tmp_path, "conformity", "tt")


def test_run_note_names_the_netlists(tmp_path):
    print("plots: caption of a column bench and of the buffer bench")
    write_runs(tmp_path)
    note = plots.run_note(tmp_path, "settling")
    assert note["netlists"] == "buffer and bias from the schematic, core from its Magic extraction with capacitance"
    assert note["command"] == "signoff sim signoff/ditcal.toml settling --corner tt"
    assert plots.run_note(tmp_path, "buffer_ac")["netlists"] == "buffer from the schematic"
    assert plots.run_note(tmp_path, "spread")["command"].endswith("--corner tt --samples 4")


def test_run_note_without_signoff_line_fails(tmp_path):
    print("plots: signoff log with no netlist line")
    write_runs(tmp_path)
    (tmp_path / "settling.log").write_text("settling tt: x=1\n")
    with pytest.raises(plots.PlotError, match="schematics"):
        plots.run_note(tmp_path, "settling")


def test_step_outside_its_window_fails(tmp_path):
    print("plots: step data that stops at 8 us")
    write_runs(tmp_path)
    path = tmp_path / "settling" / "spec" / "settling" / "tt" / "step.dat"
    write_table(path, ["time_s", "out_v"], [[-2e-6, 1.07], [8e-6, 1.07]], log=None)
    with pytest.raises(plots.PlotError, match="does not run"):
        plots.plot_step(tmp_path, tmp_path / "step.png")


def test_garbled_transfer_fails(tmp_path):
    print("plots: conformity table with text in it")
    write_runs(tmp_path)
    path = tmp_path / "conformity" / "spec" / "conformity" / "ss_cold" / "conformity.dat"
    path.write_text("row current_a out_v\n0 1e-11 high\n")
    with pytest.raises(MeasureError):
        plots.plot_transfer(tmp_path, tmp_path / "transfer.png")


def test_collect_draws_every_plot(tmp_path):
    print("plots: whole script on made-up runs")
    out, images = tmp_path / "runs", tmp_path / "img"
    out.mkdir()
    write_runs(out)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "plots.py"), "--collect",
                             "--out", str(out), "--images", str(images)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    for name in ("transfer.png", "spread.png", "step.png", "loop_gain.png"):
        data = (images / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
        assert (width, height) == (600, 400)
        assert len(data) < 100_000
    captions = (images / "README.md").read_text()
    assert "tools/plots.py" in captions
    assert captions.count("signoff sim signoff/ditcal.toml") == 4


def test_collect_without_runs_fails(tmp_path):
    print("plots: nothing to collect")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "plots.py"), "--collect",
                             "--out", str(tmp_path / "none"), "--images", str(tmp_path / "img")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "img" / "README.md").exists()


@pytest.mark.parametrize("levels", [(1e-9, 10e-12), (100e-9, 1e-9)])
def test_step_rows_at_other_levels_fail(tmp_path, levels):
    print(f"plots: rows 1 and 2 at {levels}")
    write_runs(tmp_path)
    path = tmp_path / "settling" / "spec" / "settling" / "tt" / "settling.dat"
    write_table(path, ["row", "current_a", "early_v", "late_v"],
                [[0, 10e-12, 1.07, 1.07], [1, levels[0], 0.9, 0.9], [2, levels[1], 1.07, 1.07]], log=None)
    with pytest.raises(plots.PlotError, match="rows 1 and 2"):
        plots.plot_step(tmp_path, tmp_path / "step.png")
