# Co-simulated sequencer hangs at the first step

## Failure

The first function bench runs did not get past the start of the transient. Even the sequencer alone, with its bridges and no column, ran for minutes without reaching 1 us, with ngspice at full load inside the `step` function of the Icarus shim (ivlng.so).

## Cause

The wrapper gave d_cosim one 101-bit output vector. The Icarus shim keeps each port value in a single 32-bit word, and the loop that hands changed bits to XSPICE never clears a changed bit above bit 31, so it spins forever as soon as such a bit changes. In reset SELB and CALSB go high, and they sat above bit 31.

## Fix

The wrapper gives each group of row lines its own 16-bit port (SEL, SELB, CALG, CALD, CALS and CALSB), followed by the sample strobe and the sampled row. The d_cosim instance lists the ports in that order, most significant bit first. Keep every port of a co-simulated module at 32 bits or fewer.
