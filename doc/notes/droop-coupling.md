# Droop above its target

## Failure

The droop bench reads 1.2 to 1.9 mV over 1 ms at 70 C, inside the specification's 3 mV limit but above the 1 mV target.

| Corner at 70 C | droop_mv | G slope in the second half (mV/ms) | Leakage on G (fA) | Capacitance of G (fF) |
|---|---|---|---|---|
| tt | 1.574 | -0.414 | 72 | 173.8 |
| ss_cold | 1.884 | -0.416 | 72 | 173.2 |
| ff_hot | 1.234 | -0.413 | 72 | 174.2 |

## Cause

Most of the figure is not charge lost from G. During the 48.5 us float a 1 nA log node drops about 300 mV, and after the join at cycle 485 it takes about 50 us to come back. G follows MS through ML's gate capacitance with a ratio of about 8%, so G rises by about 1.6 mV in the first 50 us of the window. After that G falls at 0.41 mV/ms, which is the kit's junction leakage of 72 fA on 174 fF and is the same at every process corner.

At 10 pA the log node's dip is smaller and slower, so the same window reads 0.19, 0.27 and 0.39 mV at ss_cold, tt and ff_hot (70 C). These runs were made on a copy of the deck with a second slot after the log node had settled. The bench therefore uses 1 nA, the worse light for G.

## Fix

The droop window now opens 50 us after the join at cycle 685, when the log node is back from its float, so the figure holds the charge lost from G and not the coupling. With it the droop bench reads 0.41 mV over 1 ms at 70 C at every corner (`signoff sim signoff/ditcal.toml droop --corner CORNER`, schematic), which is the kit's junction leakage of 72 fA on 174 fF. The coupling itself is a shift of G that stays while the log node sits at its level, and it is the same in every pixel at a given light.
