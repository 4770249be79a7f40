"""Flow report parser"""
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, parse_figures

sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402


def run_report(folder, route=None):
    route = route or folder / "route.json"
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"),
                             "--timing", str(folder), "--route", str(route)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    return result


# known answer from a routed run
def test_known_run():
    result = run_report(CASES / "flow_known")
    assert result.returncode == 0
    assert parse_figures(result.stdout) == {
        "setup_slack_ns": 19.972,
        "hold_slack_ns": 0.095,
        "route_violations": 0,
    }


def test_group_names_with_spaces():
    slacks = report.group_slacks((CASES / "flow_known" / "slow_setup.rpt").read_text())
    assert slacks == {"asynchronous": 93.379, "path delay": 20.020, "clk": 30.876}


# worst corner either way round
@pytest.mark.parametrize("case, setup, hold, violations", [
    ("flow_slow_worse", 12.5, 0.05, 0),
    ("flow_fast_worse", -0.4, -0.02, 3),
])
def test_worst_corner(case, setup, hold, violations):
    result = run_report(CASES / case)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["setup_slack_ns"] == pytest.approx(setup)
    assert figures["hold_slack_ns"] == pytest.approx(hold)
    assert figures["route_violations"] == violations


# missing or garbled inputs
@pytest.mark.parametrize("missing", ["slow_setup.rpt", "fast_hold.rpt", "route.json"])
def test_missing_file_fails(tmp_path, missing):
    shutil.copytree(CASES / "flow_known", tmp_path, dirs_exist_ok=True)
    (tmp_path / missing).unlink()
    result = run_report(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("bad", ["flow_garbled_slack.rpt", "flow_empty_slack.rpt"])
def test_garbled_slack_fails(tmp_path, bad):
    shutil.copytree(CASES / "flow_known", tmp_path, dirs_exist_ok=True)
    shutil.copy(CASES / bad, tmp_path / "fast_setup.rpt")
    result = run_report(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_unfinished_route_fails():
    result = run_report(CASES / "flow_known", CASES / "flow_route_unfinished.json")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("text", ["", "{", '{"detailedroute__route__drc_errors": "none"}',
                                  '{"detailedroute__route__drc_errors": 1.5}'])
def test_route_count_must_be_a_count(text):
    with pytest.raises(report.ReportError):
        report.route_violations(text)
