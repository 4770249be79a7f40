# Overload and power-up records

This page is written by tools/overload_record.py (`make overload-record`), outside CI, from `signoff sim signoff/ditcal.toml overload` runs of 2026-12-23 on the extracted column with nominal devices. Each run is the overload bench's deck with its second column lit as the case says, from power-up through reset, one calibration pass and a read of every row, beside a column at the conformity light.

| Case | Corner | Lowest log node (mV) | Its row | Largest shift of a row lit as in the plain column (mV) | Reads of the second column (V) | Spread of its reads (mV) | 100 nA read of the plain column (V) |
|---|---|---|---|---|---|---|---|
| row 8 at 100 uA | tt | -653.2 | 8 | 683.48 | 0.2197 to 0.7749 | 555.18 | 0.7906 |
| row 8 at 100 uA | ss_cold | -695.9 | 8 | 764.77 | 0.2702 to 0.8872 | 617.05 | 0.9352 |
| row 8 at 100 uA | ff_hot | -584.2 | 8 | 306.70 | 0.1504 to 0.9219 | 771.53 | 0.6216 |
| every row at 1 uA | tt | 188.2 | 1 |  | 0.7119 to 0.7120 | 0.07 | 0.7906 |
| every row at 1 uA | ss_cold | 175.2 | 1 |  | 0.8616 to 0.8619 | 0.25 | 0.9352 |
| every row at 1 uA | ff_hot | 202.4 | 1 |  | 0.5338 to 0.5340 | 0.13 | 0.6216 |
| every row at 100 nA | tt | 281.9 | 13 | 0.00 | 0.7906 to 0.7906 | 0.05 | 0.7906 |
| every row at 100 nA | ss_cold | 263.7 | 5 | 0.00 | 0.9352 to 0.9354 | 0.23 | 0.9352 |
| every row at 100 nA | ff_hot | 282.1 | 0 | 0.00 | 0.6215 to 0.6216 | 0.13 | 0.6216 |

With every row at one level the spread shows how closely sixteen pixels calibrated through power-up agree, and at 1 uA every read lies beyond the plain column's 100 nA read. The clamp carries about 16 uA at 0 V, so a row at 100 uA takes its log node below VSS, where SR and SP conduct from their PD side and pull VREF down, and every other row then reads far off. The column holds light up to 10 uA, which the overload bench checks in CI at every corner.
