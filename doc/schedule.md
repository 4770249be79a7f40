# Calibration schedule

Each row of the column is busy for its calibration slot and guard, 685 + 5120 cycles of every round of 16 slots. The slot spacing sets the round, and with it the share of time that a row can be read and the age of the stored gate at the end of a round. The table below comes from the sequencer's RTL with the column model in Icarus (tests/logic_tb.sv with `+schedule`), run at each spacing with cal_en high after the first pass, while the full window scans for one round.

The share is that of the least available row. The frame rate is the read rate of the least-read row while the full window scans, so every row is read at least that often. The longest gap is the longest time between two reads of one row, which is its own slot and guard. The two-row window's pause is the longest time without any read of a window of two neighbouring rows (rows 9 and 10), which is one read (1.6 us) where their slots are far enough apart. Neighbouring rows calibrate 7 slots apart, so both are busy at once where 7 slots are shorter than a slot and guard (5805 cycles), that is at spacings under 830 cycles. The sequencer refuses a spacing at or under the join cycle (685), so the sweep starts at 768.

| Slot spacing (cycles) | Round (ms) | Row readable (%) | Full-window frame rate (kHz) | Longest gap of one row (us) | Two-row window pause (us) | Bench failures |
|---|---|---|---|---|---|---|
| 768 | 1.229 | 52.8 | 39.1 | 593.6 | 44.3 | 0 |
| 1024 | 1.638 | 64.6 | 38.5 | 609.6 | 1.6 | 0 |
| 1536 | 2.458 | 76.4 | 38.7 | 604.8 | 1.6 | 0 |
| 2048 | 3.278 | 82.3 | 38.7 | 609.6 | 1.6 | 0 |
| 3072 | 4.915 | 88.2 | 38.9 | 609.6 | 1.6 | 0 |
| 4096 | 6.554 | 91.1 | 38.9 | 624.0 | 1.6 | 0 |

Written by tools/schedule.py from `make schedule` on 2026-12-23, with the model's default (tt) parameters.
