# First slot before the IREF line has charged

## Failure

The sequencer started its first slot three cycles after reset release, about 15 us after power-up in the benches. With 200 fF on each of IREF and VREF, the most that the datasheet allows, the first slot stored row 0's gate 181 mV below the value that a late slot stores at ss_cold, 76 mV below at tt and 2.8 mV below at ff_hot, with the slot 20 us after power-up. The bench startup ran on the core's schematic with every row at 100 nA and row 15 at 1 uA (`signoff sim` of the bench startup at each corner, 2026-12-23). The note "Column model against the column" describes the same effect with the model bench's 77 fF wire loads.

## Cause

The IREF line is charged by the bias block's 1 nA source alone. At 20 us it had reached 0.07 V at ss_cold. When CALD rises, the line pulls the precharged D and G down, and the 1 nA cannot charge both the line and the gate back to the diode level within the 480 cycles of the diode phase. The gate stays low until the row's next slot, a round later. VREF is pulled down in reset by the rows tied to it, but at every start time in the bench it is within 0.05 mV of its final level, so it does not set the wait.

## Fix

The sequencer waits STARTUP_CYCLES (4000) after the reset synchronizer releases before its first slot, which puts the slot at 415.3 us after power-up in the benches. Stored gate of row 0 against a slot 2 ms after power-up, in mV (startup bench, 200 fF on IREF and VREF, core schematic):

| First slot (us after power-up) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 20 | -75.7 | -181.5 | -2.78 |
| 100 | -4.03 | -16.9 | -0.10 |
| 200 | -0.18 | -0.65 | -0.03 |
| 300 | -0.09 | -0.01 | -0.02 |
| 350 | 0.00 | 0.00 | -0.01 |
| 415.3 (STARTUP_CYCLES 4000) | -0.03 | 0.00 | 0.00 |

Every column bench and the model bench now start their first slot at 415.3 us, where the sequencer does, and the function bench's read program moved by the same 4000 cycles.

The schematic column has only 9 fF of wiring on IREF, so its spread bench shows little of the effect: first_pass_mv was 0.08 to 0.09 mV even with no wait (`--at startup=0`, ss_cold, seed 5). With a local copy of cells/column.spice that puts 94 fF on IREF, about one column's line, first_pass_mv was 37 to 48 mV with no wait and 0.20 to 0.28 mV with the wait (same seed). The remainder comes from rows 0 and 1 and is not a start-up effect: row 0's first slot finds the line at the supply, while every later slot finds it near the previous row's gate, because the bench packs slots 512 cycles apart and leaves the line 3 us to recharge. Row 0 then stores its gate 0.2 to 0.3 mV higher in the first pass than in the second.

