"""Guard script"""
import numpy as np
import pytest

from conftest import CASES, run_script, write_table
import guard
from measure import MeasureError

SLOT = 6e-3
CYCLE = 100e-9
GUARD_END = SLOT + (485 + 2048) * CYCLE
LATE = GUARD_END + 3e-3 + np.arange(31) * 100e-6
DRIFT = -0.3


def rows(light, error, settled=0.627, fall=-0.007, dip=-0.003, join=-0.010):
    """One light level's samples with a known guard error and steps."""
    def line(time):
        return settled + DRIFT * (time - GUARD_END)

    before = line(SLOT - 1e-6)
    after_fall = before + fall
    before_join = after_fall + dip
    after_join = before_join + join
    samples = [(0, SLOT - 1e-6, before), (1, SLOT + 1e-6, after_fall),
               (2, SLOT + 484.5 * CYCLE, before_join), (3, SLOT + 490 * CYCLE, after_join),
               (4, GUARD_END, line(GUARD_END) + error)]
    samples += [(5, time, line(time)) for time in LATE]
    return [(light, point, time, value) for point, time, value in samples]


def columns(table):
    data = np.array(table, dtype=float)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def test_known_error_and_steps():
    print("guard: 12 mV low at 10 pA")
    figures = guard.guard(*columns(rows(10e-12, -0.012)))
    assert figures["guard_error_mv"] == pytest.approx(12, rel=1e-6)
    assert figures["guard_error_10p_mv"] == pytest.approx(-12, rel=1e-6)
    assert figures["fall_step_10p_mv"] == pytest.approx(-7, rel=1e-6)
    assert figures["float_10p_mv"] == pytest.approx(-3, rel=1e-6)
    assert figures["join_step_10p_mv"] == pytest.approx(-10, rel=1e-6)


def test_high_error_keeps_its_sign():
    print("guard: 4 mV high at 10 pA")
    figures = guard.guard(*columns(rows(10e-12, 0.004)))
    assert figures["guard_error_mv"] == pytest.approx(4, rel=1e-6)
    assert figures["guard_error_10p_mv"] == pytest.approx(4, rel=1e-6)


@pytest.mark.parametrize("dark, light", [(-0.012, -0.005), (-0.005, -0.012), (0.003, -0.002), (-0.002, 0.003)])
def test_worst_level_in_both_orders(dark, light):
    print(f"guard: {dark * 1e3:g} mV at 10 pA and {light * 1e3:g} mV at 30 pA")
    table = rows(10e-12, dark) + rows(30e-12, light)
    figures = guard.guard(*columns(table))
    assert figures["guard_error_mv"] == pytest.approx(1000 * max(abs(dark), abs(light)), rel=1e-6)
    assert figures["guard_error_30p_mv"] == pytest.approx(1000 * light, rel=1e-6)
    assert guard.guard(*columns(table[::-1])) == pytest.approx(figures)


def test_missing_point_fails():
    print("guard: no sample at the guard end")
    table = [row for row in rows(10e-12, -0.012) if row[1] != 4]
    with pytest.raises(MeasureError):
        guard.guard(*columns(table))


def test_swapped_samples_fail():
    print("guard: join samples swapped in time")
    table = rows(10e-12, -0.012)
    table[2], table[3] = (table[2][0], 2, table[3][2], table[2][3]), (table[3][0], 3, table[2][2], table[3][3])
    with pytest.raises(MeasureError):
        guard.guard(*columns(table))


def test_settled_samples_too_soon_fail():
    print("guard: settled samples right after the guard")
    table = [(light, point, time - 2.9e-3 if point == 5 else time, value)
             for light, point, time, value in rows(10e-12, -0.012)]
    with pytest.raises(MeasureError):
        guard.guard(*columns(table))


def test_file_round_trip(tmp_path):
    print("guard: script on a written table")
    path = write_table(tmp_path / "guard.dat", ["light_a", "point", "time_s", "pd_v"],
                       rows(10e-12, -0.012) + rows(30e-12, -0.005))
    code, figures = run_script("guard", path)
    assert code == 0
    assert figures["guard_error_mv"] == pytest.approx(12, rel=1e-4)


@pytest.mark.parametrize("name", ["missing.dat", "guard_garbled.dat"])
def test_bad_input_fails(name):
    print(f"guard: bad input {name}")
    code, figures = run_script("guard", CASES / name)
    assert code != 0
    assert "guard_error_mv" not in figures
