"""Design review checks"""
import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import review_checks  # noqa: E402


def log_lines(guard_tt=1.5, drop=None):
    lines = []
    for corner in review_checks.CORNERS:
        values = {"buffer_dc": "range_error_mv=0.2", "bias_dc": "vref_rout_ohm=700",
                  "source_match": "match_error_pct=0.1", "pixel_cal": "sv_leak_pa=0.07",
                  "guard": f"guard_error_mv={guard_tt if corner == 'tt' else 1.0}"}
        for bench, text in values.items():
            if (bench, corner) != drop:
                lines.append(f"{bench} {corner}: other=1, {text}")
    return lines


def test_all_within_bounds():
    print("review_checks: every figure inside its bound")
    report, failures = review_checks.judge(review_checks.read_figures(log_lines()))
    assert failures == 0 and len(report) == 15


def test_one_figure_over_its_bound():
    print("review_checks: guard error twice its bound at tt")
    report, failures = review_checks.judge(review_checks.read_figures(log_lines(guard_tt=4.0)))
    assert failures == 1
    assert any(line.startswith("FAIL guard.guard_error_mv tt") for line in report)


def test_missing_figure_fails():
    print("review_checks: a corner with no figure")
    _, failures = review_checks.judge(review_checks.read_figures(log_lines(drop=("pixel_cal", "ff_hot"))))
    assert failures == 1


def test_garbled_value_fails():
    print("review_checks: a garbled value")
    lines = [line.replace("sv_leak_pa=0.07", "sv_leak_pa=nanx") for line in log_lines()]
    _, failures = review_checks.judge(review_checks.read_figures(lines))
    assert failures == 3
