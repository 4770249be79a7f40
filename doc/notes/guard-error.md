# Log node error after the calibration guard

## Failure

The sequencer blocks reads of a row for 2048 cycles after its join at cycle 485, and the plan budgets the log node's remaining error under 2 mV at 10 pA to 30 pA. The guard bench reads five times that at every corner.

| Corner | guard_error at 10 pA (mV) | guard_error at 30 pA (mV) |
|---|---|---|
| tt | -10.66 | -4.90 |
| ss_cold | -10.27 | -4.65 |
| ff_hot | -11.87 | -5.41 |

The error is the log node at the end of the guard against its settled value. The settled value comes from a line fitted to the log node 3 to 6 ms later and extrapolated back, because G's droop keeps moving a settled node by about 0.3 mV/ms at 70 C.

## Cause

A dark log node is pulled down three times in each slot, and it recovers with its own time constant of 300 to 500 us, so about half of the dip is left after 204.8 us.

| Step at 10 pA (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| CALSB falls at cycle 0 (SP's channel charge) | -4.7 | -3.3 | -6.9 |
| Float from cycle 0 to 484 (photocurrent) | -2.9 | -2.6 | -3.4 |
| Join at cycle 485 | -10.1 | -10.0 | -10.4 |

The join is the largest part. SR leaves MS at VREF, 0.17 V below a 10 pA log node, and MS carries about 10 fF or more of ML's source, SR and SP. When SP closes, that charge is shared with the log node. The 3 mV dip of the float alone would have left under 2 mV.

## Fix

CALSB now rises at cycle 685, 200 cycles after CALS and CALD fall. With D back at VDD and SR open, ML charges MS up towards a dark pixel's level before the join, so the join shares little charge. SP was narrowed from W 1 to W 0.42, which shrinks its channel charge at the slot start, and the guard was lengthened to 5120 cycles. The tables above were measured before these changes.

The guard bench with the fix (`signoff sim signoff/ditcal.toml guard --corner CORNER`, schematic) reads the 10 pA log node 1.55, 1.16 and 1.80 mV below its settled value at tt, ss_cold and ff_hot at the end of the guard, inside the 2 mV budget. The steps at 10 pA and ff_hot are now -2.75 mV at the slot start, -4.89 mV over the longer float and +2.76 mV at the join.

A dummy switch on the log node gated by CALS does not help. CALS falls before CALSB rises, so the dummy gives its charge back before the join.
