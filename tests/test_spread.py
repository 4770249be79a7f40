"""Spread script"""
import shutil

import numpy as np
import pytest

from conftest import CASES, run_script, write_table
import spread
from measure import MeasureError

LEVELS = np.repeat([10e-12, 1e-9, 100e-9], 16)
BASE = np.repeat([1.10, 0.96, 0.80], 16)


def pattern(sigma_mv):
    """Sixteen offsets with an exact sample sigma."""
    offsets = np.linspace(-1, 1, 16)
    return offsets / offsets.std(ddof=1) * sigma_mv / 1000


def test_known_sigma_over_swing():
    print("spread: 3 mV sigma at 1 nA over a 300 mV swing")
    output = BASE + np.concatenate([pattern(1), pattern(3), pattern(2)])
    figures = spread.spread(LEVELS, output)
    assert figures["swing_mv"] == pytest.approx(300, rel=1e-9)
    assert figures["spread_pct"] == pytest.approx(1.0, rel=1e-9)
    assert figures["sigma_1n_mv"] == pytest.approx(3, rel=1e-9)


@pytest.mark.parametrize("order", [(4, 1), (1, 4)])
def test_worst_level_in_both_orders(order):
    print(f"spread: worst at either end {order}")
    dark, bright = order
    output = BASE + np.concatenate([pattern(dark), pattern(0.5), pattern(bright)])
    assert spread.spread(LEVELS, output)["spread_pct"] == pytest.approx(100 * 4 / 300, rel=1e-9)


def test_reversed_rows_give_the_same_figure():
    print("spread: rows in reverse order")
    output = BASE + np.concatenate([pattern(1), pattern(3), pattern(2)])
    assert spread.spread(LEVELS[::-1], output[::-1])["spread_pct"] == pytest.approx(1.0, rel=1e-9)


def test_missing_pixel_fails():
    print("spread: fifteen reads at one level")
    with pytest.raises(MeasureError):
        spread.spread(LEVELS[1:], BASE[1:])


def test_swapped_levels_fail():
    print("spread: dark and bright swapped")
    with pytest.raises(MeasureError):
        spread.spread(LEVELS, BASE[::-1])


ROWS = np.tile(np.arange(16), 3)
GATE_HEADER = ["current_a", "row", "first_v", "second_v"]


def gate_reads(change_mv):
    """Stored gates of both passes, the second moved by change_mv row by row."""
    first = np.repeat([0.86, 0.84, 0.82], 16) + np.linspace(-0.01, 0.01, 48)
    return first, first + np.asarray(change_mv) / 1000


HOLD_HEADER = ["row", "second_v", "third_v", "select_v"]
SELECTED = np.array([1.8] * 7 + [0.0] * 9)


def holds(shift_mv, select_v=SELECTED):
    """Stored gates of the quiet pass and of the pass under reads."""
    second = 0.82 + np.linspace(-0.01, 0.01, 16)
    return np.arange(16), second, second + np.asarray(shift_mv) / 1000, select_v


def write_bench(folder, change_mv, shift_mv=np.zeros(16), background_mv=2):
    output = BASE + np.concatenate([pattern(1), pattern(3), pattern(2)])
    path = write_table(folder / "spread.dat", ["current_a", "row", "out_v"],
                       [(level, row, value) for level, row, value in zip(LEVELS, ROWS, output)])
    first, second = gate_reads(change_mv)
    write_table(folder / "gates.dat", GATE_HEADER, list(zip(LEVELS, ROWS, first, second)), log=None)
    write_table(folder / "background.dat", ["row", "out_v"],
                list(zip(range(16), 0.80 + pattern(background_mv))), log=None)
    write_table(folder / "holds.dat", HOLD_HEADER, list(zip(*holds(shift_mv))), log=None)
    return path


def test_first_pass_known_change():
    print("spread: one gate 0.3 mV lower in the second pass, the rest within 0.1 mV")
    change = np.linspace(-0.1, 0.1, 48)
    change[20] = -0.3
    first, second = gate_reads(change)
    figures = spread.first_pass(LEVELS, ROWS, first, second)
    assert figures["first_pass_mv"] == pytest.approx(0.3, rel=1e-6)


def test_first_pass_missing_row_fails():
    print("spread: a stored gate read left out")
    first, second = gate_reads(np.zeros(48))
    with pytest.raises(MeasureError):
        spread.first_pass(LEVELS[1:], ROWS[1:], first[1:], second[1:])


def test_first_pass_repeated_row_fails():
    print("spread: one row read twice at a level, another not at all")
    rows = ROWS.copy()
    rows[1] = 0
    first, second = gate_reads(np.zeros(48))
    with pytest.raises(MeasureError):
        spread.first_pass(LEVELS, rows, first, second)


def test_background_known_sigma():
    print("spread: 6 mV sigma after the pass under reads, over a 300 mV swing")
    figures = spread.background(np.arange(16), 0.8 + pattern(6), 300)
    assert figures["background_spread_pct"] == pytest.approx(2.0, rel=1e-9)
    assert figures["background_sigma_mv"] == pytest.approx(6, rel=1e-9)


def test_background_repeated_row_fails():
    print("spread: a background read of row 0 twice and none of row 1")
    rows = np.arange(16)
    rows[1] = 0
    with pytest.raises(MeasureError):
        spread.background(rows, 0.8 + pattern(1), 300)


def test_hold_shift_by_group():
    print("spread: holds during reads 8 mV low, idle holds 6 mV high")
    figures = spread.hold_shift(*holds([-8.0] * 7 + [6.0] * 9))
    assert figures["gate_shift_read_mv"] == pytest.approx(8, rel=1e-6)
    assert figures["gate_shift_read_mean_mv"] == pytest.approx(-8, rel=1e-6)
    assert figures["gate_shift_idle_mv"] == pytest.approx(6, rel=1e-6)
    assert figures["gate_shift_idle_mean_mv"] == pytest.approx(6, rel=1e-6)
    assert figures["gate_shift_mv"] == pytest.approx(8, rel=1e-6)


@pytest.mark.parametrize("order", [(0.3, -0.5), (-0.5, 0.3)])
def test_hold_shift_worst_in_both_orders(order):
    print(f"spread: two idle holds moved by {order} mV")
    shift = np.zeros(16)
    shift[8], shift[12] = order
    figures = spread.hold_shift(*holds(shift))
    assert figures["gate_shift_idle_mv"] == pytest.approx(0.5, rel=1e-6)
    assert figures["gate_shift_read_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["gate_shift_mv"] == pytest.approx(0.5, rel=1e-6)


def test_hold_on_a_select_edge_fails():
    print("spread: select lines half way up at a hold")
    select_v = SELECTED.copy()
    select_v[3] = 0.9
    with pytest.raises(MeasureError):
        spread.hold_shift(*holds(np.zeros(16), select_v))


def test_hold_group_missing_fails():
    print("spread: no hold while a row is selected")
    with pytest.raises(MeasureError):
        spread.hold_shift(*holds(np.zeros(16), np.zeros(16)))


def test_file_round_trip(tmp_path):
    print("spread: script on written tables")
    path = write_bench(tmp_path, np.full(48, 0.2), np.array([-0.4] * 7 + [0.3] * 9), 3)
    code, figures = run_script("spread", path)
    assert code == 0
    assert figures["cpu_s"] == pytest.approx(42.75)
    assert figures["spread_pct"] == pytest.approx(1.0, rel=1e-4)
    assert figures["first_pass_mv"] == pytest.approx(0.2, rel=1e-4)
    assert figures["background_spread_pct"] == pytest.approx(1.0, rel=1e-4)
    assert figures["gate_shift_read_mv"] == pytest.approx(0.4, rel=1e-4)
    assert figures["gate_shift_idle_mv"] == pytest.approx(0.3, rel=1e-4)


@pytest.mark.parametrize("file_name", ["background.dat", "holds.dat"])
@pytest.mark.parametrize("case", ["missing", "spread_gates_garbled.dat"])
def test_bad_background_file_fails(tmp_path, file_name, case):
    print(f"spread: {file_name} {case}")
    path = write_bench(tmp_path, np.zeros(48))
    (tmp_path / file_name).unlink()
    if case != "missing":
        shutil.copy(CASES / case, tmp_path / file_name)
    code, figures = run_script("spread", path)
    assert code != 0
    assert "background_spread_pct" not in figures


@pytest.mark.parametrize("name", ["missing", "spread_gates_garbled.dat"])
def test_bad_gate_file_fails(tmp_path, name):
    print(f"spread: bad stored gate file {name}")
    path = write_bench(tmp_path, np.zeros(48))
    (tmp_path / "gates.dat").unlink()
    if name != "missing":
        shutil.copy(CASES / name, tmp_path / "gates.dat")
    code, figures = run_script("spread", path)
    assert code != 0
    assert "first_pass_mv" not in figures


@pytest.mark.parametrize("name", ["missing.dat", "spread_garbled.dat"])
def test_bad_input_fails(name):
    print(f"spread: bad input {name}")
    code, figures = run_script("spread", CASES / name)
    assert code != 0
    assert "spread_pct" not in figures
