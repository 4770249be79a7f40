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


def write_bench(folder, change_mv):
    output = BASE + np.concatenate([pattern(1), pattern(3), pattern(2)])
    path = write_table(folder / "spread.dat", ["current_a", "row", "out_v"],
                       [(level, row, value) for level, row, value in zip(LEVELS, ROWS, output)])
    first, second = gate_reads(change_mv)
    write_table(folder / "gates.dat", GATE_HEADER, list(zip(LEVELS, ROWS, first, second)), log=None)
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


def test_file_round_trip(tmp_path):
    print("spread: script on written tables")
    path = write_bench(tmp_path, np.full(48, 0.2))
    code, figures = run_script("spread", path)
    assert code == 0
    assert figures["cpu_s"] == pytest.approx(42.75)
    assert figures["spread_pct"] == pytest.approx(1.0, rel=1e-4)
    assert figures["first_pass_mv"] == pytest.approx(0.2, rel=1e-4)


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
