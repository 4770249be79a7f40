# Column model against the column

## Failures

The first runs of the model bench (`signoff sim signoff/ditcal.toml model --corner tt`, 2026-12-23) missed in three ways.

1. The model's output started at 0 V and settled with one time constant, fitted from the output's error 0.5 us and 1 us after a select. That fit caught the slow tail of the settling (494 ns), not the fast part (about 20 ns), so the first read of a run was 52 mV low and the read after it 1.8 mV low.
2. The dip of the log node at the join was fitted from the first calibration pass. After reset every log node sits at VREF, so the first pass dips a 10 pA node by 148 mV, while a later slot dips it by 4 mV. With one table for both, every read soon after a slot in the sequencer's bench would have been tens of millivolts low.
3. With the log law fitted on the extracted core, the model followed every change of the pixel, so a gate store entered at a tenth of its width in the pixel schematic moved the model's slope from 67.9 to 75.4 mV/decade and its droop five times, and the model still agreed with the column within 1.1 mV. The row could not catch a schematic that no longer matched the layout.

## Fixes

1. The read path block measures the output 100 ns before and 100 ns after a select, and the model takes its time constant from that step (19 to 21 ns). With no row selected the model settles towards the output's idle level, which the read path block measures before its first select.
2. The pixel block calibrates one row of each decade a second time after the reads. The model keeps two dip tables and uses the first-pass table only at a row's first join after reset.
3. The log law, dip, kick, droop and recovery are fitted on sixteen schematic pixels with the schematic column source and the bias block. The follower and buffer come from the extracted core with the buffer, and the column itself is extracted. The model error is then mostly what the layout adds to the log node: the extracted log node sits 2.0 to 2.6 mV above the schematic's at tt and 2.6 to 3.4 mV above it at ff_hot. The planted slip (tests/faults/gate_store_width.patch) gives 65 mV at tt.

| Corner | Pixel block on the extracted core (mV) | Pixel block on the schematic (mV) |
|---|---|---|
| tt | 0.78 | 2.83 |
| ss_cold | 1.26 | 1.79 |
| ff_hot | 1.13 | 4.48 |

Without wire loads on the pixel block (right-hand column) the model row had 0.52 mV of margin at ff_hot. The offset between the two comes from the calibration: at tt the extracted core holds its stored gates 2.5 to 3.1 mV higher than the schematic pixels (rows 15 and 0, read with the model bench's own pixel and column decks), and already during the diode phase the reference line sits 5 mV higher. VREF is the same within 0.2 mV in both runs. Part of the offset was the missing wire load on the schematic lines, below.

## Wire loads on the pixel block

The pixel block's schematic pixels first ran without wire loads, which gave the errors in the right-hand column above. The estimate of the first cut, 0.15 fF/um, was then added as 77 fF on COL, IREF, VREF, VBK and VBC (450 um along the pixels and 60 um to the bias block) and 15 fF on each row line. The error fell to 2.22 mV at tt and 3.64 mV at ff_hot but rose to 5.30 mV at ss_cold (`signoff sim signoff/ditcal.toml model`, 2026-12-23). Only row 0 was off, 8 mV below the extracted column's row 0.

Row 0 is calibrated first, 5 us after reset. With 77 fF to ground the IREF line had charged from the bias block's 1 nA alone to 0.16 V by then, where without the load it had reached 1.69 V. When CALD rose, the line pulled the precharged gate down to 0.76 V, below its level of 0.88 V, and the 1 nA could not bring it back within the diode phase. In the extraction much of the line's 85 fF couples to nets that rise with the supply, and at ss_cold the extracted column's row 0 settles at 588.2 mV, where the pixel block without loads put it (588.3 mV). The function bench, whose first slot also comes right after reset, reads every row of the extracted column within 0.08 decade.

The model bench's decks now start the first slot 200 us after power-up, and the pixel block keeps the wire loads. The errors are 2.21, 1.78 and 3.66 mV at tt, ss_cold and ff_hot.
