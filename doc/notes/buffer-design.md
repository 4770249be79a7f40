# Column buffer

The column buffer (cell `buffer`, schematic cells/buffer.sch) is a two-stage Miller-compensated amplifier with an NMOS input pair. In the column it runs in unity gain, with INN tied to OUT, and drives the 2 pF sampling load from the column line COL. Every current is built from the bias unit, an nfet_01v8 of W=5 L=2 that carries 5 uA at the gate voltage VBN. The tail holds two units (10 uA) and the second stage eight (40 uA), so the buffer draws about 50 uA.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.7 to 1.9 V |
| VSS | supply | ground |
| INP | input | non-inverting input, from COL |
| INN | input | inverting input, tied to OUT in the column |
| OUT | output | into the 2 pF sampling load |
| VBN | input | gate voltage of a 5 uA diode-connected bias unit |

## Devices

| Device | Type | Size (um) | Role |
|---|---|---|---|
| M1, M2 | nfet_01v8_lvt | W=60 L=1 | input pair, in weak inversion |
| M3, M4 | pfet_01v8_lvt | W=4 L=1 | first-stage mirror load |
| M5 | pfet_01v8_lvt | W=32 L=1 | second stage, eight times M3 in W/L |
| MT1, MT2 | nfet_01v8 | W=5 L=2 | tail, 10 uA |
| MS1 to MS8 | nfet_01v8 | W=5 L=2 | second-stage sink, 40 uA |
| RZ | res_high_po_0p35 | L=6 | nulling resistor, 6.9 kOhm at tt |
| CC | cap_mim_m3_1 | W=27 L=27 | Miller capacitor, 1.47 pF |

The input pair is lvt and wide because its gate-source voltage sets the lowest input at which the tail stays saturated. Both PMOS devices are lvt because the mirror's source-gate voltage sets the pair's drain voltage and with it the highest input. M5 runs at the same current density as M3, which keeps the systematic offset near 0.25 mV.

## Benches

Every bench makes VBN with a 5 uA bench current into a diode-connected copy of the bias unit, and loads OUT with a cap_mim_m3_1 of W=L=31.47 um, which simulates as 2.00 pF at tt.

| Bench | Content | Figures |
|---|---|---|
| buffer_ac | loop broken at INN by a 1 GH inductor from OUT and a 1 GF capacitor from the AC source, input through 20 kOhm and 100 fF at 0.9 V | pm_deg, ugf_mhz, dc_loop_gain_db |
| buffer_dc | unity-gain sweep of INP from 0.5 to 1.4 V | offset_mv at 0.9 V, range_error_mv (worst change of OUT minus INP from its 0.9 V value, 0.54 to 1.30 V), idd_ua |
| buffer_step | 260 mV steps between 0.77 and 1.03 V, then a 0.6 V step, from 20 kOhm and 100 fF with 10 ns edges | settle_rise_ns, settle_fall_ns (to 0.1 mV of the final OUT), slew_rise_vus, slew_fall_vus |

The deck buffer_ac.sp writes the loop gain to buffer_loop.txt, and benches/buffer_ac.py reads it from $SIGNOFF_DIR or from the path given as its argument. The script takes the worst phase margin over all unity crossings and exits non-zero on a missing or garbled file, on a loop gain that is not positive or not above unity at the lowest frequency, and on one that does not end below unity.

Run the benches from the project root after `make build/buffer.spice`, for example `signoff sim signoff/ditcal.toml buffer_ac --corner ss_cold`.

## Results

Schematic, from `signoff sim` at each corner (buffer_step from a copy of the project in which the bench was registered).

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Phase margin (deg) | 55 or more | 71.8 | 78.7 | 64.4 |
| Loop crossing (MHz) | 3 or more | 11.7 | 11.7 | 11.4 |
| DC loop gain (dB) | | 68.4 | 68.2 | 67.5 |
| Range error, 0.54 to 1.30 V (mV) | under 0.5 | 0.14 | 0.33 | 0.13 |
| Offset at 0.9 V (mV) | | -0.23 | -0.24 | -0.25 |
| Supply current (uA) | about 50 | 50.4 | 50.3 | 50.6 |
| Settling to 0.1 mV, rise and fall (ns) | 1000 | 107, 110 | 119, 112 | 125, 135 |
| Slew, rise and fall (V/us) | 5 or more | 9.3, 6.0 | 10.2, 5.5 | 8.2, 6.7 |

The falling slew is set by the tail current into CC and is the tightest figure, with 10% to spare at ss_cold. Swapping the supply extremes (ff_hot at 1.7 V, ss_cold at 1.9 V) gives phase margins of 64.3 and 78.9 degrees and range errors of 0.19 and 0.30 mV. The offset is the systematic part alone, because these runs have no mismatch.
