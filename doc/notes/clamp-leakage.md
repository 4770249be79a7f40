# Clamp leakage bench against calibration time

## Failure

The first clamp leakage bench put two pixels on one bias block, one with its clamp and one without, calibrated 20 us and 80 us after power-up. It read a shift of 1.49 mV at ss, 1.7 V, 70 C, where the clamp's junction and off-state channel at that bias give about 0.13 pA, or 0.44 mV.

## Cause

Most of the difference was the calibration, not the clamp. The first slot came 5 us after reset, before the reference lines had settled, so the two pixels stored different gates. With both slots moved to 400 and 460 us the shift fell to 0.94 mV, and two pixels without a clamp on the same schedule still differed by 0.19 mV.

## Fix

Each pixel now has its own bias block, column source and buffer, and both calibrate in the same slot 400 us after power-up, so the only difference between them is the clamp. The bench reads 0.39 mV at ss, 1.7 V, 70 C and at ff, 1.9 V, 70 C (schematic pixel).
