# Log node pumped up at power-up

## Failure

The first conformity run (`signoff sim signoff/ditcal.toml conformity --corner tt`, schematic) read the three darkest rows 120 to 380 mV high (10 pA read as 1.47 V, where the log law gives 1.09 V). The log node of the 10 pA pixel sat at 1.12 V after its calibration and fell by only 65 mV/ms.

## Cause

At power-up G is at 0 V, so ML is off and the log node floats. The keep-alive source lifts SF, and the follower's gate, whose n-well and channel are tied to SF, couples most of that rise into PD. PD follows SF up to about 1.2 V, which is above its level at any light. ML can only pull a log node up, so only the photocurrent brings it back down, which takes about 8 ms at 10 pA.

## Fix

While the sequencer is in reset, every row holds CALS and CALSB high, so SR and SP tie each log node to VREF as the supply ramps. Outside reset SR and SP are never on together. After reset a dark log node starts from VREF and ML pulls it up with a time constant of about C kT/q n / I (roughly 0.4 ms at 10 pA), so reads wait 2 ms after the first calibration pass. The row-line drivers of the benches (rowlines.inc) reproduce the reset state until 15 us, and the light comes on with the supply ramp.
