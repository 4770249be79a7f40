"""Start-up script"""
import numpy as np
import pytest

from conftest import CASES, run_script, write_table
import startup
from measure import MeasureError

STARTS = np.array([20.0, 100.0, 200.0, 300.0, 415.3, 2000.0])


def test_known_settled_start():
    print("startup: gate within 0.05 mV from 300 us on")
    gate = 0.878 + np.array([-180.0, -16.0, -0.6, -0.01, 0.0, 0.0]) / 1000
    figures = startup.startup(STARTS, gate)
    assert figures["settled_start_us"] == pytest.approx(300)
    assert figures["shift_200us_mv"] == pytest.approx(-0.6, abs=1e-9)
    assert figures["shift_415us_mv"] == pytest.approx(0.0, abs=1e-9)


def test_late_start_off_fails():
    print("startup: gate still moving at the last start but one")
    gate = 0.878 + np.array([-180.0, -16.0, -0.6, -0.3, -0.2, 0.0]) / 1000
    with pytest.raises(MeasureError):
        startup.startup(STARTS, gate)


def test_starts_out_of_order_fail():
    print("startup: starts not rising")
    with pytest.raises(MeasureError):
        startup.startup(STARTS[::-1], np.full(len(STARTS), 0.878))


def test_file_round_trip(tmp_path):
    print("startup: script on a written table")
    gate = 0.878 + np.array([-180.0, -16.0, -0.6, -0.01, 0.0, 0.0]) / 1000
    path = write_table(tmp_path / "startup.dat", ["tfirst_us", "g_v", "iref_v", "vref_v"],
                       [(start, value, 1.7, 0.445) for start, value in zip(STARTS, gate)])
    code, figures = run_script("startup", path)
    assert code == 0
    assert figures["settled_start_us"] == pytest.approx(300)


def test_garbled_input_fails(tmp_path):
    print("startup: garbled table")
    path = tmp_path / "startup.dat"
    path.write_text("tfirst_us g_v iref_v vref_v\n20 0.69 0.07 0.445\n50 x 0.25 0.445\n")
    (tmp_path / "run.log").write_text((CASES / "two_runs.log").read_text())
    code, figures = run_script("startup", path)
    assert code != 0
    assert "settled_start_us" not in figures
