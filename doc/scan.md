# Windowed scan rates

With win_en high the sequencer reads a window of rows back to back, one read every 17 cycles (1.7 us: 16 cycles selected and one idle cycle), and skips a row while it is in its calibration slot or guard. Slots run in stride-7 order, so the slots of neighbouring rows are 7168 or 9216 cycles apart at the default spacing of 1024 cycles, more than the 5805 cycles that a row is busy. A window of two or more rows therefore always has a free row, and its reads never pause for longer than one read. A one-row window stops for its own slot and guard, 35% of each round, and its row calibrates once a round like every other row.

The table gives the continuous scan over one full calibration round (16 slots) with cal_en high, after the first pass, at SLOT_SPACING 1024. The row rate is that of the least-read row of the window, so every row of the window is read at least that often. The longest gap of one row is the time between two reads of the same row, which always spans its own slot and guard. The window pause is the longest time without any read of the window.

| Window rows | Rows | Row rate (kHz) | Window rate (kHz) | Longest gap of one row (us) | Window pause (us) |
|---|---|---|---|---|---|
| 1 | 5 | 380.0 | 380.0 | 582.1 | 582.1 |
| 2 | 9 to 10 | 294.0 | 588.6 | 584.8 | 1.7 |
| 3 | 14 to 0 | 173.7 | 588.2 | 583.1 | 1.7 |
| 4 | 2 to 5 | 144.7 | 588.4 | 588.2 | 1.7 |
| 5 | 11 to 15 | 110.4 | 588.8 | 588.2 | 1.7 |
| 6 | 13 to 2 | 95.2 | 588.1 | 589.9 | 1.7 |
| 16 | 0 to 15 | 36.0 | 588.4 | 612.0 | 1.7 |

The figures come from the logic bench (`make logic`, which runs `python3 benches/logic.py`) on 2026-12-23: the sequencer's RTL with the column model at its default (tt) parameters in Icarus, at no process corner. The same bench runs under `signoff sim signoff/ditcal.toml logic --corner tt`, and it found no failure in that run.

Slots taken in row order would have kept six neighbouring rows busy together, so a window of k neighbouring rows (k up to 6) had no readable row for 5805 - 1024 (k - 1) cycles a round, 580 us for one row and 273 us for four. With stride-7 order the pause of every window of two rows or more is one read and its idle cycle. At spacings under 830 cycles, 7 slots are shorter than a row's busy time, and a two-row window stops for a short time each round (44 us at 768 cycles, as the calibration schedule shows).
