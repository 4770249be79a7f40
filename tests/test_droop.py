"""Droop script"""
import numpy as np
import pytest

from conftest import CASES, run_script, write_table
import droop
from measure import MeasureError

TIME = 73.3e-6 + np.linspace(0, 1e-3, 51)
CAPACITANCE = 175e-15
TEST_CURRENT = 1e-12


def gate(slope, kick=0.0, start=0.76):
    """G with a steady slope and a kick that dies out in the first 50 us."""
    elapsed = TIME - TIME[0]
    return start + slope * elapsed + kick * (1 - np.exp(-elapsed / 15e-6))


def table(slope, kick=0.0):
    """Both runs as the deck writes them."""
    base = gate(slope, kick)
    test = gate(slope + TEST_CURRENT / CAPACITANCE, kick)
    current = np.concatenate([np.zeros_like(TIME), np.full_like(TIME, TEST_CURRENT)])
    return current, np.concatenate([TIME, TIME]), np.concatenate([base, test])


def test_known_leak_and_capacitance():
    print("droop: 0.4 mV/ms down on 175 fF")
    figures = droop.droop(*table(-0.4))
    assert figures["droop_mv"] == pytest.approx(0.4, rel=1e-6)
    assert figures["g_cap_ff"] == pytest.approx(175, rel=1e-6)
    assert figures["g_leak_fa"] == pytest.approx(70, rel=1e-6)
    assert figures["g_slope_mv_ms"] == pytest.approx(-0.4, rel=1e-6)


def test_rising_gate_keeps_its_sign():
    print("droop: G rising")
    figures = droop.droop(*table(0.4))
    assert figures["droop_mv"] == pytest.approx(0.4, rel=1e-6)
    assert figures["g_slope_mv_ms"] == pytest.approx(0.4, rel=1e-6)
    assert figures["g_leak_fa"] == pytest.approx(70, rel=1e-6)


def test_kick_counts_in_droop_but_not_in_leak():
    print("droop: early kick of 1.5 mV from the log node")
    figures = droop.droop(*table(-0.4, kick=1.5e-3))
    assert figures["droop_mv"] == pytest.approx(1.1, rel=1e-3)
    assert figures["g_leak_fa"] == pytest.approx(70, rel=1e-3)
    assert figures["g_cap_ff"] == pytest.approx(175, rel=1e-6)


def test_run_order_does_not_matter():
    print("droop: test run written first")
    current, time, value = table(-0.4)
    half = len(TIME)
    swapped = [np.concatenate([array[half:], array[:half]]) for array in (current, time, value)]
    assert droop.droop(*swapped) == pytest.approx(droop.droop(current, time, value))


def test_test_current_that_lowers_the_slope_fails():
    print("droop: test run slower than the base run")
    current, time, value = table(-0.4)
    half = len(TIME)
    value = np.concatenate([value[half:], value[:half]])
    with pytest.raises(MeasureError):
        droop.droop(current, time, value)


def test_short_window_fails():
    print("droop: record of 0.5 ms")
    current, time, value = table(-0.4)
    keep = time <= TIME[0] + 0.5e-3
    with pytest.raises(MeasureError):
        droop.droop(current[keep], time[keep], value[keep])


def test_one_run_fails():
    print("droop: no test-current run")
    current, time, value = table(-0.4)
    half = len(TIME)
    with pytest.raises(MeasureError):
        droop.droop(current[:half], time[:half], value[:half])


def test_file_round_trip(tmp_path):
    print("droop: script on a written table")
    current, time, value = table(-0.4)
    path = write_table(tmp_path / "droop.dat", ["itest_a", "time_s", "g_v"], zip(current, time, value))
    code, figures = run_script("droop", path)
    assert code == 0
    assert figures["droop_mv"] == pytest.approx(0.4, rel=1e-4)
    assert figures["g_leak_fa"] == pytest.approx(70, rel=1e-4)


@pytest.mark.parametrize("name", ["missing.dat", "droop_garbled.dat"])
def test_bad_input_fails(name):
    print(f"droop: bad input {name}")
    code, figures = run_script("droop", CASES / name)
    assert code != 0
    assert "droop_mv" not in figures
