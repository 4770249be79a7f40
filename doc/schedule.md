# Calibration schedule

Each row of the column is busy for its calibration slot and guard, 685 + 5120 cycles of every round of 16 slots. The slot spacing sets the round, and with it the share of time that a row can be read and the age of the stored gate at the end of a round. The table below comes from the sequencer's RTL with the column model in Icarus (tests/logic_tb.sv with `+schedule`), run at each spacing with cal_en high after the first pass, while the full window scans for one round.

The share is that of the least available row. The frame rate is the read rate of the least-read row while the full window scans, so every row is read at least that often. The longest gap is the longest time between two reads of one row, which is its own slot and guard. The two-row window's pause is the longest time without any read of a window of two neighbouring rows (rows 9 and 10), which is one read (1.6 us) where their slots are far enough apart. Neighbouring rows calibrate 7 slots apart, so both are busy at once where 7 slots are shorter than a slot and guard (5805 cycles), that is at spacings under 830 cycles. The sequencer refuses a spacing at or under the join cycle (685), so the sweep starts at 768.

The droop column is the model's drift of a log node over one round at 70 C, from the model bench's fit at ff_hot (1.9 V, 70 C), where the stored gate leaks most. A row is read at most one round after its slot, so this is the largest droop error of a read.

| Slot spacing (cycles) | Round (ms) | Row readable (%) | Full-window frame rate (kHz) | Longest gap of one row (us) | Two-row window pause (us) | Droop at the end of a round, 70 C (mV) | Bench failures |
|---|---|---|---|---|---|---|---|
| 768 | 1.229 | 52.8 | 39.1 | 593.6 | 44.3 | 0.24 | 0 |
| 1024 | 1.638 | 64.6 | 38.5 | 609.6 | 1.6 | 0.32 | 0 |
| 1536 | 2.458 | 76.4 | 38.7 | 604.8 | 1.6 | 0.48 | 0 |
| 2048 | 3.278 | 82.3 | 38.7 | 609.6 | 1.6 | 0.64 | 0 |
| 3072 | 4.915 | 88.2 | 38.9 | 609.6 | 1.6 | 0.96 | 0 |
| 4096 | 6.554 | 91.1 | 38.9 | 624.0 | 1.6 | 1.28 | 0 |

Written by tools/schedule.py from `make schedule` on 2026-12-23, with the model's default (tt) parameters for the scan and the ff_hot fit for the droop.

## Default spacing

The default SLOT_SPACING is 1024 cycles. It is the shortest power of two above 830 cycles, so neighbouring rows are never busy together and every window of two or more rows reads without a pause, while each row is recalibrated every 1.64 ms. A longer spacing raises the share of time a row can be read, but only a window of one row gains from that, because the full window's frame rate hardly moves. It also lets the stored gate drift for longer, by droop and by any change of temperature since the slot. A shorter spacing than 830 cycles makes neighbouring rows' slots overlap and stops two-row windows for tens of microseconds a round.
