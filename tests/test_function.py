"""Column function script"""
import shutil

import pytest

from conftest import CASES, parse_figures, run_bench

figures = parse_figures


def run_script(*arguments, **options):
    return run_bench("function", *arguments, **options)


# Known answers of the stored case: a line of -70 mV per decade from 1.08 V at 10 pA,
# with the reads during the slot off by +0.5, -1.2 and +0.3 mV, the second guard
# read off by -4.9 mV and the dark row's guard read off by -2.1 mV
SWING_MV = 280.0
SLOPE_MV_DEC = 70.0




def read_lines():
    return (CASES / "function_line.dat").read_text().splitlines()


def write_case(folder, lines, log=True):
    folder.mkdir(exist_ok=True)
    (folder / "function.dat").write_text("\n".join(lines) + "\n")
    if log:
        shutil.copy(CASES / "function_line.log", folder / "run.log")
    return folder / "function.dat"


def set_output(lines, read, volts):
    fields = lines[read].split()
    fields[3] = f"{volts:.9e}"
    lines[read] = " ".join(fields)


def output(lines, read):
    return float(lines[read].split()[3])


# known answers
def test_stored_case(tmp_path):
    print("stored case with known offsets")
    result = run_script(write_case(tmp_path / "line", read_lines()))
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["swing_mv"] == pytest.approx(SWING_MV, abs=1e-3)
    assert values["slope_mv_dec"] == pytest.approx(SLOPE_MV_DEC, abs=1e-3)
    assert values["settled_error_dec"] == pytest.approx(0, abs=1e-6)
    assert values["first_read_error_dec"] == pytest.approx(0, abs=1e-6)
    assert values["r1_difference_pct"] == pytest.approx(100 * 1.2 / SWING_MV, rel=1e-4)
    assert values["slot_error_dec"] == pytest.approx(1.2 / SLOPE_MV_DEC, rel=1e-4)
    assert values["guard_read_error_dec"] == pytest.approx(4.9 / SLOPE_MV_DEC, rel=1e-4)
    assert values["guard_error_mv"] == pytest.approx(-2.1, abs=1e-4)
    assert values["decode_error_dec"] == pytest.approx(4.9 / SLOPE_MV_DEC, rel=1e-4)
    assert values["reads"] == 26
    assert values["cpu_s"] == pytest.approx(155.005)


def test_signoff_folder(tmp_path):
    print("file found through SIGNOFF_DIR")
    write_case(tmp_path, read_lines())
    result = run_script(folder=tmp_path)
    assert result.returncode == 0
    assert figures(result.stdout)["decode_error_dec"] == pytest.approx(0.07, rel=1e-4)


def test_bright_guard_read_decodes_bright(tmp_path):
    print("a guard read 10 mV high decodes 1/7 decade dark")
    lines = read_lines()
    set_output(lines, 23, output(lines, 23) + 0.010)
    values = figures(run_script(write_case(tmp_path / "high", lines)).stdout)
    assert values["decode_error_dec"] == pytest.approx(10 / SLOPE_MV_DEC, rel=1e-4)


def test_dark_guard_read_above_settled_is_positive(tmp_path):
    print("a dark guard read 3 mV above its settled read")
    lines = read_lines()
    set_output(lines, 26, output(lines, 1) + 0.003)
    values = figures(run_script(write_case(tmp_path / "above", lines)).stdout)
    assert values["guard_error_mv"] == pytest.approx(3.0, abs=1e-4)


# the worst is picked in either order
@pytest.mark.parametrize("first, last", [(0.0030, 0.0010), (0.0010, 0.0030)])
def test_worst_slot_difference_either_order(tmp_path, first, last):
    print(f"slot differences {first} and {last} V")
    lines = read_lines()
    set_output(lines, 20, output(lines, 17) + first)
    set_output(lines, 21, output(lines, 18))
    set_output(lines, 22, output(lines, 19) - last)
    values = figures(run_script(write_case(tmp_path / "order", lines)).stdout)
    assert values["r1_difference_pct"] == pytest.approx(100 * 3.0 / SWING_MV, rel=1e-4)


@pytest.mark.parametrize("first, last", [(0.0140, 0.0070), (0.0070, 0.0140)])
def test_worst_decode_either_order(tmp_path, first, last):
    print(f"guard reads off by {first} and {last} V")
    lines = read_lines()
    set_output(lines, 23, output(lines, 23) - first)
    set_output(lines, 24, output(lines, 24) + 0.0049)
    set_output(lines, 25, output(lines, 25) - last)
    values = figures(run_script(write_case(tmp_path / "order", lines)).stdout)
    assert values["decode_error_dec"] == pytest.approx(0.2, rel=1e-4)


# missing or garbled input must fail
def test_missing_file_fails(tmp_path):
    print("no data file")
    assert run_script(tmp_path / "function.dat").returncode != 0


def test_missing_log_fails(tmp_path):
    print("no simulator log")
    assert run_script(write_case(tmp_path / "nolog", read_lines(), log=False)).returncode != 0


def test_log_without_time_fails(tmp_path):
    print("simulator log without the analysis time")
    path = write_case(tmp_path / "notime", read_lines())
    (tmp_path / "notime" / "run.log").write_text("Transient timepoints = 104512\n")
    assert run_script(path).returncode != 0


def test_garbled_number_fails(tmp_path):
    print("garbled output value")
    lines = read_lines()
    lines[5] = lines[5].replace("e-01", "e-0l", 1).replace("e+00", "e+0O", 1)
    assert run_script(write_case(tmp_path / "garbled", lines)).returncode != 0


def test_missing_read_fails(tmp_path):
    print("one read short")
    assert run_script(write_case(tmp_path / "short", read_lines()[:-1])).returncode != 0


def test_read_of_wrong_row_fails(tmp_path):
    print("read during the slot of another row than with cal_en low")
    lines = read_lines()
    fields = lines[21].split()
    fields[1] = "3"
    lines[21] = " ".join(fields)
    assert run_script(write_case(tmp_path / "row", lines)).returncode != 0


def test_rising_output_fails(tmp_path):
    print("output rising with light")
    lines = read_lines()
    for read in range(1, len(lines)):
        set_output(lines, read, 2.0 - output(lines, read))
    assert run_script(write_case(tmp_path / "rising", lines)).returncode != 0


def test_swapped_first_read_fails(tmp_path):
    print("first read not of the darkest row")
    lines = read_lines()
    first, second = lines[1].split(), lines[2].split()
    first[1], second[1] = second[1], first[1]
    first[3:], second[3:] = second[3:], first[3:]
    lines[1], lines[2] = " ".join(first), " ".join(second)
    assert run_script(write_case(tmp_path / "swapped", lines)).returncode != 0
