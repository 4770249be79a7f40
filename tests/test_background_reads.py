"""Host reads of the spread bench's third pass"""
import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import background_reads  # noqa: E402

# Deck times in seconds: the spread bench's timing at 100 nA
TCYC = 100e-9
TREAD = 9.0e-3
TTHIRD = TREAD + 16 * 16 * TCYC + 1024 * TCYC
VALUES = {"tcyc": TCYC, "tedge": 0.2e-9, "tlen": 16 * TCYC, "tsample": 1.5e-6, "tramp": 10e-6,
          "vdd": 1.8, "tread": TREAD, "tthird": TTHIRD,
          "tread3": TTHIRD + 16 * 512 * TCYC + 2048 * TCYC + 300e-6}


def evaluate(text):
    """Value of a deck expression such as {tthird-340*tcyc}."""
    expression = text.strip("{}").replace("1n", "1e-9")
    return eval(expression, {}, dict(VALUES))


def pwl_points(name):
    """Times and levels of one source of the include."""
    text = background_reads.INCLUDE.read_text().replace("\n+ ", " ")
    match = re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", text, re.M)
    assert match, f"no source {name}"
    fields = match.group(1).split()
    return [(evaluate(fields[i]), evaluate(fields[i + 1])) for i in range(0, len(fields), 2)]


def high_intervals(points):
    """Start and end of every stretch where the line is high."""
    intervals, start = [], None
    for (time, level), (next_time, next_level) in zip(points, points[1:]):
        if level < 0.9 <= next_level:
            start = time
        elif level >= 0.9 > next_level:
            intervals.append((start, next_time))
    return intervals


def test_include_is_current():
    print("background_reads: committed include against the generator")
    assert background_reads.INCLUDE.read_text() == background_reads.render()


def test_reads_keep_their_period():
    print("background_reads: one read every 34 cycles, with no gap")
    starts = [start for start, _ in background_reads.schedule()]
    assert all(later - earlier == 34 for earlier, later in zip(starts, starts[1:]))
    assert starts[0] == -340
    assert starts[-1] >= 15 * 512 + 483 - 34


def test_no_read_of_a_busy_row():
    print("background_reads: no read overlaps its row's slot or guard")
    for start, row in background_reads.schedule():
        slot = row * 512
        guard_end = slot + 685 + 5120
        assert start + 17 <= slot or start >= guard_end, (start, row)


def test_known_rows():
    print("background_reads: row 0 is passed over once its slot begins")
    reads = dict(background_reads.schedule())
    assert reads[-340] == 0
    assert reads[170] == 15
    assert reads[204] == 1


def test_both_hold_groups():
    print("background_reads: holds fall both during reads and with no row selected")
    held = background_reads.hold_selected()
    assert held[0] and held[4] and not held[5] and not held[13] and held[14]
    assert 0 < sum(held) < 16


@pytest.mark.parametrize("row", [0, 7, 15])
def test_select_lines_follow_the_schedule(row):
    print(f"background_reads: SEL{row} and SELB{row} as simulated")
    sel = pwl_points(f"vsel{row}")
    selb = pwl_points(f"vselb{row}")
    assert all(later[0] >= earlier[0] for earlier, later in zip(sel, sel[1:]))
    assert all(later[0] >= earlier[0] for earlier, later in zip(selb, selb[1:]))

    reads = high_intervals(sel)
    host = [TTHIRD + start * TCYC for start, chosen in background_reads.schedule() if chosen == row]
    expected = [TREAD + row * 16 * TCYC] + host + [VALUES["tread3"] + row * 16 * TCYC]
    assert [start for start, _ in reads] == pytest.approx(expected, abs=1e-12)
    assert all(end - start == pytest.approx(16 * TCYC + 0.2e-9) for start, end in reads)

    assert selb[:2] == [(0, 0), (VALUES["tramp"], 1.8)]
    lows = high_intervals([(time, 1.8 - level) for time, level in selb[1:]])
    assert [start for start, _ in lows] == pytest.approx(expected, abs=1e-12)
