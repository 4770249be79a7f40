# VDD drop along the pixel column

## Failure

Each idle pixel's keep-alive unit draws 2 uA from VDD, and the core is fed at its lower edge. With VDD on a single met1 rail, 1 um wide, pixel 15 sat 0.75 mV below pixel 0 with the kit's typical sheet resistance and 0.87 mV with the high one, against a design target of 0.2 mV. A read turns off the read pixel's keep-alive unit, and the column source at the lower edge takes over its current, so the drop seen by the pixels above moves from read to read.

## Cause

The rail has 3.125 Ohm per 25 um tile (0.125 Ohm/sq), and the segment under pixel k carries the current of every pixel above it, so the drop from pixel 0 to pixel 15 is 2 uA times 120 segments of rail.

## Fix

A met4 strap, 3 um wide, runs over the VDD rail through every cell of the core, and two stacks of via1, via2 and via3 (four cuts each) join it to the rail in each tile, at the keep-alive supply line and at the clamp's supply line. The strap has 0.39 Ohm per tile.

tools/vdd_drop.py (`make vdd-drop`) reads the rail, the strap and the stacks from build/core.gds and the sheet and cut resistances from the kit's Magic tech file, and solves the ladder from the VDD pin at the lower edge. The extraction of the core is capacitance only, so this figure does not come from it. The table is from `make vdd-drop` on the layout of 2026-12-23.

| Case | Typical (mV) | High resistance (mV) |
|---|---|---|
| Keep-alive units, rail alone | 0.75 | 0.87 |
| Keep-alive units, rail and strap | 0.087 | 0.115 |
| Keep-alive units and all sixteen clamps at 10 uA, rail and strap | 0.51 | 0.67 |

The last case arises only from reset to the first slots, in light of 10 uA.
