# Keep-alive charge on VBK

VBK is set in the bias block by a diode stack of the column source's unit, fed from VBN by MNK. The stack holds a switch replica (PSK), the main unit (PMK) and the cascode unit (PCK). The sixteen keep-alive units MK, the column source's PM and the bias block's copies PMA, PMB, PMF and PMV take their gate from VBK.

## Failure

With the keep-alive unit at one finger of W 4 L 7 (Settling with keep-alive mismatch, Fix), settling with mismatch on the extracted core read 0.073% to 0.112% of swing over the four samples and the three corners. That meets the specification's 0.2%, but the design target of 0.1% was missed in samples 1 and 2 at tt and ss_cold and in sample 1 at ff_hot.

## Cause

When a row is selected, its MKS opens and its MK drains its own source node for microseconds. Part of that charge leaves through MK's gate capacitance into VBK, which only the diode stack holds. VBK moves, and every unit on it, PM included, changes its current until the diode has cleared the charge. The follower's current step at select is then larger than the mismatch step alone, and MF's gate capacitance carries it onto the log node, which recovers at 1 nA over several microseconds.

To first order, the error follows the area of the VBK excursion, which is the injected charge over the diode's gm. VBK's capacitance sets only the shape of the excursion, so a capacitor on VBK would not help. With one unit at 2 uA, the diode had the gm of a single unit against the gates of 23 units on the node.

## Fix

The VBK diode is now four of the unit at 8 uA. PMK and PSK have mult 4, PCK has mult 8, and MNK is four of the 2 uA sink (mult 4, like MNC). Each unit keeps its current density, so VBK keeps its level and every copy its current, while the diode's gm is four times larger. Nothing in the core changed, and VBC and its diode are as before.

The copies are made with the kit's mult, which also scales the mismatch, so no instance is added. Every sample therefore draws the same mismatch for the core as before, and the samples below compare like with like.

The table gives the current of each branch from an operating point of the bias_dc bench's circuit, run by hand on the schematic bias block with the kit's process corners (tt at 27 C and 1.8 V, ss at 0 C and 1.7 V, ff at 70 C and 1.9 V). The cascodes carry their main device's current.

| Branch | Before, tt / ss_cold / ff_hot (uA) | After, tt / ss_cold / ff_hot (uA) |
|---|---|---|
| VBK diode (MNK, PMK, PCK) | 1.949 / 1.846 / 2.053 | 7.797 / 7.385 / 8.213 |
| PMA and PCA, PMB and PCB (each) | 1.948 / 1.845 / 2.053 | 1.948 / 1.845 / 2.053 |
| PMF and PCF | 1.949 / 1.845 / 2.053 | 1.949 / 1.845 / 2.053 |
| PMV and PCV (clamp feed) | 4.075 / 3.904 / 4.254 | 4.075 / 3.904 / 4.254 |
| VBC diode (MNC, PT, PD) | 1.935 / 1.826 / 2.041 | 1.935 / 1.826 / 2.041 |
| Column source PM | 1.948 / 1.845 / 2.053 | 1.948 / 1.845 / 2.053 |

VBK (0.448, 0.315 and 0.598 V) and VBC (0.376, 0.246 and 0.522 V) are unchanged to 0.1 mV.

## Results

Each settling figure is from `signoff sim signoff/ditcal.toml settling --corner tt,ss_cold,ff_hot --samples 4 -j 2` on the extracted core, with the schematic buffer and bias block, on 2026-12-23. The samples are the four that signoff draws with its default seed.

| Corner | Before, nominal (% of swing) | Before, samples 1 to 4 | After, nominal | After, samples 1 to 4 |
|---|---|---|---|---|
| tt | 0.066 | 0.112, 0.103, 0.093, 0.090 | 0.036 | 0.082, 0.072, 0.066, 0.061 |
| ss_cold | 0.066 | 0.112, 0.107, 0.094, 0.090 | 0.037 | 0.083, 0.074, 0.061, 0.057 |
| ff_hot | 0.054 | 0.105, 0.094, 0.073, 0.083 | 0.028 | 0.078, 0.069, 0.053, 0.059 |

The worst figure falls from 0.112% to 0.083% (ss_cold, sample 1), and the nominal figure by almost half at every corner. The rest comes from the mismatch between MK and PM in the core and from the charge that MK drains into SF through its channel, which the bias block does not reach. Samples of other seeds were not run with the new diode.

The blocks that share the bias were run before and after the change by `signoff sim signoff/ditcal.toml source_match bias_dc vref_loop vref_step buffer_dc conformity --corner tt,ss_cold,ff_hot -j 2` (extracted core, schematic bias block and buffer, 2026-12-23).

| Row | Limit | Before, tt / ss_cold / ff_hot | After, tt / ss_cold / ff_hot |
|---|---|---|---|
| source_match, worst of 4 samples (%) | 2 | 0.752 / 0.799 / 0.698 | 0.755 / 0.803 / 0.701 |
| vref_rout (Ohm) | 3000 | 697.5 / 616.6 / 849.7 | 697.5 / 616.6 / 849.7 |
| vref_pm (deg) | 60 | 69.87 / 71.89 / 68.03 | 69.87 / 71.89 / 68.02 |
| vref_settle (us) | 1 | 0.045 / 0.046 / 0.193 | 0.041 / 0.038 / 0.161 |
| buffer_range (mV) | 0.5 | 0.136 / 0.327 / 0.125 | 0.136 / 0.327 / 0.125 |
| conformity (% of swing) | 3 | 0.788 / 0.750 / 1.654 | 0.795 / 0.757 / 1.663 |
| conformity at 1.9 V (% of swing) | 3 | 0.696 / 1.293 / 1.654 | 0.703 / 1.298 / 1.663 |
| conformity at 70 C (% of swing) | 3 | 1.576 / 2.073 / 1.654 | 1.593 / 2.089 / 1.663 |

Every row moves by less than 2% of its value except vref_settle, which is shorter at every corner. The bias block draws 5.6 to 6.2 uA more (bias_dc, 21.97 to 27.82 uA at tt, 20.83 to 26.37 uA at ss_cold and 23.26 to 29.42 uA at ff_hot). The function bench on the extracted core (`signoff sim signoff/ditcal.toml function --corner tt`, 2026-12-23) reads 111.7 uA of supply current against 105.9 uA before and the specification's 200 uA.
