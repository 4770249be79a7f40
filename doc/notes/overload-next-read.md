# Read after an overloaded row

## Failure

With the clamp and the wider supply switch in place, the overload bench still found one row off: the 2.5 nA row read straight after the row at 10 uA was 1.0 mV (tt) and 1.56 mV (ff_hot) from its read without the overload on the extracted column, against a limit of 0.5 mV. Every other row held within 0.02 mV.

## Cause

The overloaded row leaves COL about 350 mV below the next row's level. Reads followed each other on the same clock edge, so the next row's follower met COL far below itself. Its source fell with the column line, the follower's gate and well pulled its log node down with it, and ML, which answers a lower source exponentially, pumped charge into the node until COL had recovered through the column source's 2 uA. The log node was left 2.9 mV high 100 ns after select and 1.6 mV high at the sample, because at 2.5 nA it recovers with a time constant of about 3 us. A follower that meets COL from above only loses the photocurrent for a few nanoseconds, which is bounded.

A run with the first slot moved after the reference lines had settled removed a separate 7.3 mV error of row 0 at ss_cold, which came from VREF still recovering from the reset tie when the first slot began. The start-up wait now covers that case.

## Fix

The sequencer leaves one cycle with no row selected after every read, so reads follow each other every 17 cycles. In that cycle the column source lifts COL, and the next follower pulls it down to its level. The overload bench then reads 0.05 to 0.13 mV (extracted column, every corner), and the scan rate of a full window falls from 38.5 to 36.0 kHz.
