"""Frame statistics from the column model"""
import sys

import numpy as np
import pytest

from conftest import ROOT
from measure import MeasureError

sys.path.insert(0, str(ROOT / "tools"))
import frame  # noqa: E402


def reads_of(sequence, columns, values):
    """Reads of a run: each entry of sequence is a row, read at every column."""
    time, row, column, out = [], [], [], []
    for index, r in enumerate(sequence):
        for c in range(columns):
            time.append(1.6 * index)
            row.append(r)
            column.append(c)
            out.append(values(index, r, c))
    return {"time_us": np.array(time), "row": np.array(row, dtype=float),
            "column": np.array(column, dtype=float), "out_v": np.array(out)}


def test_frames_hold_every_row_once_in_read_order():
    print("frame: skipped row read late")
    sequence = list(range(16)) + [0, 1, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 2]
    reads = reads_of(sequence, 2, lambda index, r, c: 100 * index + 10 * c + r)
    frames = frame.frames_of(reads, 2)
    assert frames.shape == (2, 16, 2)
    assert frames[1, 2, 0] == pytest.approx(100 * 31 + 2)
    assert frames[1, 3, 1] == pytest.approx(100 * 18 + 10 + 3)


def test_frames_need_a_whole_frame():
    print("frame: partial frame")
    with pytest.raises(MeasureError):
        frame.frames_of(reads_of(range(15), 1, lambda index, r, c: 0.0), 1)


def test_frame_sigma_is_the_mean_and_worst_of_each_frame():
    print("frame: two frames of known sigma")
    quiet = np.tile([1.0, -1.0], 8).reshape(16, 1)
    loud = 3 * quiet
    mean, worst = frame.frame_sigma(np.array([quiet, loud]))
    assert mean == pytest.approx(2.0)
    assert worst == pytest.approx(3.0)
    assert frame.frame_sigma(np.array([loud, quiet])) == pytest.approx((2.0, 3.0))


def test_offsets_split_into_pixels_and_columns():
    print("frame: column means and pixel offsets")
    columns = np.zeros((2, 3, 16))
    columns[0] += 1e-3
    columns[1] -= 1e-3
    columns[0, :, 5] += 16e-3
    pixel, column = frame.split_offsets(columns)
    assert pixel[0, 0, 5] == pytest.approx(15e-3)
    assert pixel[0, 0, 4] == pytest.approx(-1e-3)
    assert column[0, 0] == pytest.approx(1.5e-3)
    assert column[1, 0] == pytest.approx(-1.5e-3)


def test_spread_table_must_hold_every_pixel_at_every_level(tmp_path):
    print("frame: garbled spread tables")
    lines = ["current_a row out_v"]
    for level in frame.LEVELS:
        lines += [f"{level:g} {row} {0.9 + row * 1e-4}" for row in range(16)]
    (tmp_path / "spread.dat").write_text("\n".join(lines) + "\n")
    outputs = frame.spread_outputs(tmp_path)
    assert outputs.shape == (3, 16)
    assert outputs[2, 15] == pytest.approx(0.9015)
    (tmp_path / "spread.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        frame.spread_outputs(tmp_path)
    (tmp_path / "spread.dat").write_text("\n".join(lines + ["5e-10 3 0.9"]) + "\n")
    with pytest.raises(MeasureError):
        frame.spread_outputs(tmp_path)


def test_buffer_offset_needs_one_line(tmp_path):
    print("frame: buffer offsets")
    (tmp_path / "run.log").write_text("offset_mv           =  -2.538355e-01\n")
    assert frame.buffer_offset(tmp_path) == pytest.approx(-0.2538355e-3)
    (tmp_path / "run.log").write_text("no measure here\n")
    with pytest.raises(MeasureError):
        frame.buffer_offset(tmp_path)
