# Narrow long devices fail the kit's parameter check at ss

## Failure

Every column bench stopped at ss_cold with a failed transient operating point and NaN on every node. A plain operating point of the same deck showed the cause: `Fatal: Pclm = -0.00102272 is not positive` for the bias block's IREF output device, pfet_01v8 W 0.42 L 20.

## Cause

The kit's model bin for W 0.42 um and L 20 um gives a negative Pclm in the ss corner, for both nfet_01v8 and pfet_01v8. W 0.5, W 1 and W 0.42 with L 15 or less pass.

## Fix

MNI and PO of the 1 nA cascade are now W 0.5 L 20, and the mirror diode PI was resized from W 28 to W 25 to bring IREF back near 1 nA (schematic, `signoff sim signoff/ditcal.toml bias_dc`, 0.94, 1.24 and 0.98 nA at tt, ss_cold and ff_hot).
