"""Noise script"""
import math
import shutil

import numpy as np
import pytest

import noise
from conftest import CASES, parse_figures, run_bench, write_table
from measure import MeasureError

HEADER = ["current_a", "ms_cal_v", "vref_cal_v", "g_cal_v", "g_read_v", "pd_v", "out_v", "noise_v", "top_v"]
LEVELS = [("10pa", 10e-12), ("1na", 1e-9), ("100na", 100e-9)]

# Sources in uV rms, with the parts that ngspice adds under each device
SOURCES = {
    "pixel": [(".m.xcolumn.xcore.x0.msky130_fd_pr__nfet_01v8", 480), ("_r.xphoto0.rshot", 360)],
    "buffer": [(".m.xcolumn.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt", 500)],
    "bias": [(".m.xcolumn.xbias.xmn0.msky130_fd_pr__nfet_01v8", 400)],
    "source": [(".m.xcolumn.xcore.x7.msky130_fd_pr__pfet_01v8", 400)],
    "other": [(".m.xcolumn.xcore.x5.msky130_fd_pr__pfet_01v8_lvt", math.sqrt(50000)),
              ("_r.xrow1.rsel", math.sqrt(20000))],
}
SHARES = {"pixel": 36, "buffer": 25, "bias": 16, "source": 16, "other": 7}


def dump_lines(scale=1.0, extra=()):
    lines = ["inoise_total = 3.0e-06", f"onoise_total = {1e-3 * scale:.10e}"]
    for entries in SOURCES.values():
        for name, value in entries:
            volts = 1e-6 * value * scale
            lines.append(f"onoise_total{name} = {volts:.10e}")
            lines.append(f"inoise_total{name} = 1.0e-09")
            if name.startswith(".m"):
                lines.append(f"onoise_total{name}.id = {0.9 * volts:.10e}")
                lines.append(f"onoise_total{name}.1overf = {0.4 * volts:.10e}")
            else:
                lines.append(f"onoise_total{name}_thermal = {volts:.10e}")
    return [*lines, *extra]


def write_run(folder, top=(1e-4, 2e-4, 0.5e-4), hold=(0.0, 0.0, 0.0), scale=(1.0, 1.0, 1.0), source=0.45):
    rows = []
    for (name, current), top_v, hold_v, size in zip(LEVELS, top, hold, scale):
        (folder / f"contributions_{name}.txt").write_text("\n".join(dump_lines(size)) + "\n")
        rows.append([current, source, 0.45, 0.8, 0.8 + hold_v, 0.5, 1.0, 1e-3 * size, top_v])
    shutil.copy(CASES / "noise_core.spice", folder / "cells.spice")
    return write_table(folder / noise.FILE_NAME, HEADER, rows)


def test_known_shares_and_totals(tmp_path):
    print("noise: five blocks with known shares at three levels")
    figures = noise.measure(str(write_run(tmp_path, scale=(1.0, 2.0, 0.5))))
    assert figures["noise_10pa_uv"] == pytest.approx(1000, rel=1e-6)
    assert figures["noise_1na_uv"] == pytest.approx(2000, rel=1e-6)
    assert figures["noise_100na_uv"] == pytest.approx(500, rel=1e-6)
    for name, _ in LEVELS:
        for group, share in SHARES.items():
            assert figures[f"{group}_{name}_pct"] == pytest.approx(share, abs=1e-4)
    assert figures["hold_error_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("top", [(1e-4, 3e-4, 2e-4), (3e-4, 1e-4, 2e-4), (2e-4, 1e-4, 3e-4)])
def test_top_decade_takes_the_worst_level(tmp_path, top):
    print(f"noise: top decade {top}")
    figures = noise.measure(str(write_run(tmp_path, top=top)))
    assert figures["top_decade_pct"] == pytest.approx(9, rel=1e-6)


def test_schematic_names_are_placed():
    print("noise: schematic names of the core")
    assert noise.group_of("m.xcolumn.xcore.xpixel0.xml.msky130_fd_pr__nfet_01v8", {}) == "pixel"
    assert noise.group_of("m.xcolumn.xcore.xpixel5.xmf.msky130_fd_pr__pfet_01v8_lvt", {}) == "other"
    assert noise.group_of("m.xcolumn.xcore.xsource.xpm.msky130_fd_pr__pfet_01v8", {}) == "source"
    assert noise.group_of("d.xphoto0.xjunction.dsky130_fd_pr__diode_pw2nd_05v5", {}) == "pixel"
    assert noise.group_of("d.xphoto10.xjunction.dsky130_fd_pr__diode_pw2nd_05v5", {}) == "other"
    assert noise.group_of("r.xcolumn.rcol", {}) == "other"


def test_extracted_names_are_placed_by_their_nets():
    print("noise: extracted core devices by their nets")
    nets = noise.read_core_nets(CASES / "noise_core.spice")
    assert nets["x0"] == ["xpixel0_d", "xpixel0_g", "xpixel0_ms", "vss"]
    assert "x1" not in nets
    assert noise.group_of("m.xcolumn.xcore.x0.msky130_fd_pr__nfet_01v8", nets) == "pixel"
    assert noise.group_of("m.xcolumn.xcore.x5.msky130_fd_pr__pfet_01v8_lvt", nets) == "other"
    assert noise.group_of("m.xcolumn.xcore.x7.msky130_fd_pr__pfet_01v8", nets) == "source"
    assert noise.group_of("m.xcolumn.xcore.x9.msky130_fd_pr__nfet_01v8", nets) == "other"


def test_parts_are_not_counted_twice():
    print("noise: device parts left out")
    values = {"onoise_total": 5e-4, "onoise_total.m.x1.m": 3e-4, "onoise_total.m.x1.m.id": 3e-4,
              "onoise_total_r.r1": 4e-4, "onoise_total_r.r1_thermal": 4e-4, "onoise_total_r.r10": 0.0}
    assert noise.devices(values) == {"m.x1.m": 3e-4, "r.r1": 4e-4, "r.r10": 0.0}


@pytest.mark.parametrize("hold", [(0.0, 0.002, 0.0), (0.0, 0.0, -0.002)])
def test_held_gate_off_its_value_fails(tmp_path, hold):
    print(f"noise: stored gate held {hold} V off")
    with pytest.raises(MeasureError, match="held"):
        noise.measure(str(write_run(tmp_path, hold=hold)))


@pytest.mark.parametrize("hold", [(0.0003, -0.0005, 0.0), (-0.0005, 0.0003, 0.0)])
def test_hold_error_takes_the_worst_level(tmp_path, hold):
    print(f"noise: held gates {hold} V off")
    assert noise.measure(str(write_run(tmp_path, hold=hold)))["hold_error_mv"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("source", [0.4515, 0.4485])
def test_calibration_off_vref_fails(tmp_path, source):
    print(f"noise: load source at {source} V against VREF 0.45 V")
    with pytest.raises(MeasureError, match="off VREF"):
        noise.measure(str(write_run(tmp_path, source=source)))


def test_sources_that_miss_the_total_fail(tmp_path):
    print("noise: a source missing from the dump")
    path = write_run(tmp_path)
    dump = tmp_path / "contributions_1na.txt"
    dump.write_text("\n".join(line for line in dump.read_text().splitlines() if "xbias" not in line) + "\n")
    with pytest.raises(MeasureError, match="add up"):
        noise.measure(str(path))


def test_top_decade_above_the_whole_band_fails(tmp_path):
    print("noise: top decade larger than the band")
    with pytest.raises(MeasureError):
        noise.measure(str(write_run(tmp_path, top=(1e-4, 2e-3, 1e-4))))


@pytest.mark.parametrize("current", [2e-9, 1e-9])
def test_wrong_levels_fail(tmp_path, current):
    print(f"noise: a read at {current:g} A in place of 10 pA")
    path = write_run(tmp_path)
    table = np.loadtxt(path, skiprows=1)
    table[0, 0] = current
    write_table(path, HEADER, table)
    with pytest.raises(MeasureError, match="read"):
        noise.measure(str(path))


def test_script_reads_signoff_folder(tmp_path):
    print("noise: script on a run folder")
    write_run(tmp_path)
    result = run_bench("noise", folder=tmp_path)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["noise_1na_uv"] == pytest.approx(1000, rel=1e-5)
    assert figures["bias_1na_pct"] == pytest.approx(16, abs=1e-3)
    assert figures["cpu_s"] == pytest.approx(42.75)


def test_garbled_dump_fails(tmp_path):
    print("noise: garbled dump")
    write_run(tmp_path)
    shutil.copy(CASES / "noise_contributions_garbled.txt", tmp_path / "contributions_10pa.txt")
    result = run_bench("noise", folder=tmp_path)
    assert result.returncode != 0
    assert "not a noise voltage" in result.stderr


@pytest.mark.parametrize("missing", ["contributions_100na.txt", "cells.spice", noise.FILE_NAME])
def test_missing_file_fails(tmp_path, missing):
    print(f"noise: no {missing}")
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    result = run_bench("noise", folder=tmp_path)
    assert result.returncode != 0


def test_dump_without_total_fails(tmp_path):
    print("noise: dump with no total")
    path = tmp_path / "dump.txt"
    path.write_text("onoise_total.m.x1.m = 1e-4\n")
    with pytest.raises(MeasureError, match="no onoise_total"):
        noise.read_contributions(str(path))


def test_dump_of_other_text_fails(tmp_path):
    print("noise: dump of another file")
    path = tmp_path / "dump.txt"
    path.write_text("Circuit: column\nonoise_total = 1e-3\n")
    with pytest.raises(MeasureError, match="name = value"):
        noise.read_contributions(str(path))
