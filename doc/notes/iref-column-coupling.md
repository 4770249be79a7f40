# Column line coupling to IREF during background calibration

## Failure

A row whose stored gate is held while the host reads other rows kept a gate several millivolts off its quiet value, and the sign followed whether a row was selected at the hold. With the host reading a free row every 34 cycles through a round of slots, the spread of the sixteen rows at 100 nA missed the specification's 1.5% of swing. The spread bench had calibrated with no read running, and the function bench reads during a slot only long before its hold, so neither showed it.

The spread bench now runs a third pass at 100 nA under host reads every 34 cycles, and scans the column after it (rows spread_background and background_gate). The table gives the nominal column with the core drawn as it was, from `signoff sim signoff/ditcal.toml spread --corner CORNER --samples 0` on 2026-12-23, extracted core.

| Corner | Spread after the pass under reads (% of swing) | Holds during a read, mean change (mV) | Holds with no row selected, mean change (mV) |
|---|---|---|---|
| tt | 1.79 | -6.69 | +4.85 |
| ss_cold | 1.44 | -4.83 | +3.48 |
| ff_hot | 1.97 | -8.09 | +5.97 |

## Cause

The extraction had 5.2 fF between the COL and IREF straps. Both are met3 and run the whole height of the core, 6.6 um apart with nothing between them on met3, and Magic's side coupling reaches 8 um. During a slot IREF is joined to D and G through SI and SG, and only the 1 nA reference, through ML as a diode, holds that node, so it recovers with a time constant of a few hundred cycles. COL falls by several hundred millivolts at every select and rises again when the read ends, so IREF carries a deflection that follows the read pattern, and CG keeps whatever deflection is present when CALG falls. The coupling rows bounded only a line's direct capacitance to G and PD.

## Fix

A VSS strap on met3 now runs midway between the COL and IREF straps through every tile, tied to the G plate by two vias in each pixel. COL to IREF falls from 5.195 fF to 0.060 fF, the rest being the column source's COL wire on met2 under the IREF strap. COL grows from 107.6 to 109.3 fF and IREF from 85.8 to 86.1 fF. The core's configuration holds COL to IREF to 0.1 fF (row col_to_iref), which keeps a COL step of 0.9 V under 0.2 mV on the 450 fF of IREF, D and CG.

The same runs with the shield give the figures below.

| Corner | Spread after the pass under reads (% of swing) | Largest change of a stored gate (mV) |
|---|---|---|
| tt | 0.030 | 0.27 |
| ss_cold | 0.054 | 0.52 |
| ff_hot | 0.040 | 0.20 |

The largest changes that remain are those of the holds one cycle after a select or a deselect, and they fade within a few cycles. The holds further from an edge move by about 0.1 mV.
