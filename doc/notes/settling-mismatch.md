# Settling with keep-alive mismatch

## Failure

Settling met its limit on nominal devices, but not with mismatch. The settling bench with four mismatch samples read up to 0.27% of swing at tt and 0.33% at ff_hot against the specification's 0.2%, and the worst steps were those onto 1 nA rows. Each figure below is from `signoff sim signoff/ditcal.toml settling --schematic --corner CORNER --samples 4`, with the core's schematic, on 2026-12-23.

| Corner | Nominal (% of swing) | Samples 1 to 4 (% of swing) |
|---|---|---|
| tt | 0.018 | 0.159, 0.153, 0.268, 0.155 |
| ss_cold | 0.016 | 0.140, 0.143, 0.229, 0.136 |
| ff_hot | 0.021 | 0.201, 0.163, 0.328, 0.171 |

## Cause

The keep-alive source MK of a pixel and the column source's main device PM are the same unit, but each has its own threshold. The unit was four fingers of W 4 L 1, at a gm/Id of 16.6 /V at tt (Vdsat 76 mV), so the kit's threshold mismatch of 5.856 mV um gave 2.9% sigma between the two currents (source_match, 32 samples at tt). At row select the follower's current moves from MK's current to PM's. MF is in moderate inversion, not in weak inversion as its comment said, at 16.2 /V at tt and 15.0 /V at ff_hot, so each 1% of current step is a 0.6 mV step of its source-gate voltage. MF's gate capacitance to SF (its source and its well) carries that step onto PD, which recovers at 1 nA with a time constant of several microseconds. Each 1% of step costs about 0.04% of swing between the 1.5 us and 5 us samples.

## Fix

The unit is now one finger of W 4 L 7 in MK, PM and the bias block's copies (PMK, PMA, PMB, PMF). It runs at 6.0 /V and Vdsat 281 mV at tt, and the two currents differ by 0.90% sigma (source_match, 32 samples at tt). The VBC stack follows. PT is W 1.8 L 5.3, which puts the main device's drop 70 mV above its Vdsat at ss_cold, and the VBC diode PD is now the cascode unit's two fingers of W 4 (it was one finger of W 8, another model bin).

A larger unit matches better but disturbs more at row select. When MKS opens, the selected pixel's unit drains its source node for microseconds in weak inversion. The charge flows through its channel into SF and through its gate capacitance into VBK, where the diode turns it into a current change of every unit, PM included. With VBK held by an ideal source in a copy of the deck, the nominal figure of a W 4 L 6 unit at tt fell from 0.044% to 0.022%. Both paths grow with the unit's gate, so beyond L 7 the nominal error takes back what the matching gains. The table gives the candidates at tt, each with the VBC stack set for it.

| Unit | Current mismatch, sigma of 32 samples (%) | Nominal (% of swing) | Worst of samples 1 to 4 | Worst of 12 samples (seeds 1, 5, 6) |
|---|---|---|---|---|
| four of W 4 L 1 (before) | 2.92 | 0.018 | 0.268 | 0.454 |
| four of W 4 L 4 | 1.19 | 0.077 | 0.130 | |
| four of W 4 L 6 | 0.87 | 0.176 | 0.206 | |
| two of W 4 L 6 | 0.98 | 0.088 | 0.126 | |
| one of W 4 L 4 | 1.52 | 0.020 | 0.132 | |
| one of W 4 L 5 | 1.24 | 0.029 | 0.099 | 0.177 |
| one of W 4 L 6 | 1.04 | 0.044 | 0.085 | 0.135 |
| one of W 4 L 7 | 0.90 | 0.062 | 0.093 | 0.125 |
| one of W 4 L 8 | 0.79 | 0.080 | 0.104 | 0.132 |

With the W 4 L 7 unit the same runs give the figures below. The source_match figure is the worst difference between the two currents over the follower's range in each sample.

| Corner | Nominal (% of swing) | Samples 1 to 4 (% of swing) | source_match, samples 1 to 4 (%) |
|---|---|---|---|
| tt | 0.062 | 0.059, 0.093, 0.059, 0.088 | 0.74, 1.00, 0.10, 1.09 |
| ss_cold | 0.062 | 0.062, 0.094, 0.062, 0.091 | 0.78, 0.98, 0.05, 1.11 |
| ff_hot | 0.043 | 0.045, 0.085, 0.082, 0.074 | 0.69, 0.98, 0.12, 1.03 |

Note that the design target of 0.1%, half the limit, holds for these four samples but not for every draw. Samples 10001 to 10004 (`--seed 1`) read at most 0.087%, but samples 50001 to 50004 and 60001 to 60004 (`--seed 5` and `--seed 6`) read up to 0.125% at tt, 0.123% at ss_cold and 0.138% at ff_hot, all within the specification's limit.

The higher Vdsat needs more room under VDD. The column source now takes about 0.45 V under VDD to keep 50 mV on both devices, where it took 0.30 V. On the schematic column at ss_cold, COL tops at 1.178 V, 522 mV under VDD, and the smaller drop less Vdsat is 69 mV (main device), against 64 mV before. It is 82 mV at tt and 99 mV at ff_hot. VBK sits 0.34 V lower, so MNK's drain does too, and the units carry about 3% less (1.95 uA at tt). The supply current at tt falls from 103.2 uA to 102.0 uA, and VREF from 0.452 V to 0.446 V, because its 4 uA injection comes from the same units.

The drawn core must follow. MK in every tile and PM in the column source become one finger of W 4 L 7, and their cascodes stay two fingers of W 4 L 0.5.

On the extracted core the four samples read 0.073% to 0.112% of swing, above the design target in samples 1 and 2 at tt and ss_cold and in sample 1 at ff_hot. The charge that the selected pixel's unit drains into VBK at select moved every unit's current until the VBK diode, a single unit at 2 uA, had cleared it. The VBK diode is now four of the unit at 8 uA, with nothing changed in the core, and the worst of the four samples on the extracted core is 0.083% of swing (ss_cold, sample 1). Keep-alive charge on VBK gives the cause, the runs and the cost in supply current.
