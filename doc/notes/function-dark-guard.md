# Dark row read at its guard end

## Failure

The first function bench run at tt, with CALSB rising at slot cycle 485 and a guard of 2048 cycles, decoded the 10 pA row 0.251 decade too bright when it was read at the first cycle after its guard (limit 0.13 decade). That read was 10.7 mV below the same row's settled read. Every other read decoded within 0.106 decade.

## Cause

Two things add up at the dark end. A dark log node leaves its slot several millivolts low and recovers with a time constant of about 450 us, which the note "Log node error after the calibration guard" traces to the join and the float. In addition, the settled 10 pA read already sits 7.6 mV below the straight line fitted to the 16 settled reads at tt (0.103 decade), because the column's transfer bows by 2.6% of swing. The line is steepest at tt (73.6 mV/decade), so there the read at the guard end may fall at most about 1.9 mV below its settled value.

## Fix

The sequencer now raises CALSB at slot cycle 685, 200 cycles after CALS and CALD fall, and blocks reads of a row for 5120 cycles after that. SP was narrowed to W 0.42 in the same step (see the note Log node error after the calibration guard).

Function bench, dark row read at its guard end (decode_error_dec, then guard_error_mv):

| Join, guard (cycles) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 485, 2048 | 0.251, -10.68 | not run | not run |
| 685, 2048 | 0.141, -2.80 | not run | not run |
| 685, 4096 | 0.128, -1.82 | 0.065, -1.31 | 0.108, -2.20 |
| 685, 5120 | 0.1225, -1.44 | 0.0625, -0.97 | 0.1006, -1.63 |

One pixel at 10 pA with the join at 685, against its settled level (mV). These figures come from a deck outside the configuration, built on the guard bench's pixel setup and sampled after the join:

| Cycles after the join | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2048 | -2.54 | -2.14 | -3.67 |
| 4096 | -1.63 | -1.39 | -2.16 |
| 5120 | -1.30 | -1.12 | -1.66 |
| 6144 | -1.04 | -0.89 | -1.27 |

A guard of 4096 cycles meets the function limit with 0.002 decade to spare at tt and leaves 2.2 mV at ff_hot. 5120 cycles keeps every corner under 2 mV at 10 pA. A row is then unavailable for 5805 of every 16384 cycles, against 2533 before, and a random read can wait up to 5805 cycles. Note that most of the function row's budget is taken by the bow of the transfer, so a change of the cells that increases the conformity error at 10 pA will need the bench rerun.
