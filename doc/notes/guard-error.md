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

## Proposed fix

The cells and the sequencer were not changed. The fix below was tried on copies of the guard deck outside the configuration, with only the second slot's CALSB edge moved.

Raise CALSB 200 cycles after CALS and CALD fall (cycle 685 instead of 485). With D back at VDD and SR open, ML charges MS up towards a dark pixel's level before the join, so the join shares little charge. Then lengthen the guard to 3200 cycles.

| Corner | Error after 2048 cycles, join at 485 (mV) | Error after 2048 cycles, join at 685 (mV) | Cycles to within 2 mV, join at 685 |
|---|---|---|---|
| tt, 10 pA | -10.67 | -1.89 | 1754 |
| tt, 30 pA | -4.91 | -2.09 | 2104 |
| ss_cold, 10 pA | -10.28 | -2.49 | 3154 |
| ss_cold, 30 pA | -4.65 | -2.06 | 2104 |
| ff_hot, 10 pA | -11.87 | -2.65 | 3154 |
| ff_hot, 30 pA | -5.41 | -2.53 | 2404 |

At ff_hot a wait of 25, 50, 100 and 400 cycles leaves -6.2, -4.8, -3.6 and -2.2 mV at 10 pA. The slot grows from 512 to 712 cycles, and the float is 20 us longer, which a bright pixel recovers from in a few microseconds. Without the later join, the guard must be about 10000 cycles (1 ms) to reach 2 mV at 10 pA.

A dummy switch on the log node gated by CALS does not help. CALS falls one cycle before CALSB rises, so the dummy gives its charge back before the join.
