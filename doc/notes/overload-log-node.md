# Log node below VSS under overload and in the slot

## Failure

With one row at 10 uA, a hundred times the top of the range, every row calibrated before it read 601 to 677 mV off at tt. The overloaded log node sat at -0.49 V in the reset tie, -0.56 V until its first slot and -0.29 V after it. In range, any log node above about 1 nA fell below VSS while it floated in its slot (-0.32 V at 100 nA at ff_hot).

## Cause

Nothing held PD while ML was away from it: in the slot's float, and from reset to the row's first slot, when the stored gate is still 0 V. Below VSS, SR and SP turn on from their PD-side source, and VREF was held at -0.47 to -0.19 V from reset until the overloaded row's own slot, so every other row calibrated against a collapsed reference. On silicon the forward-biased photodiode would also inject into the substrate beside the stored gates.

## Fix

Each pixel has a clamp MC (nfet W 1, L 0.5) from VDD to PD. Its gate is driven to VCL while CLAMPB is low and to VSS otherwise, by a small inverter (MCP, MCN) on VCL. The sequencer holds CLAMPB low in reset, from reset to each row's first join, and in every slot until one cycle after the join. VCL comes from a diode MCR (W 1, L 2) fed with 5 uA in the bias block. The longer diode gives the clamp about 2.7 times its feed at PD = 0 V, 13.5 to 14.3 uA over the corners, and the ratio holds within a few percent because both devices see the same process and temperature.

A clamp whose gate stays at a fixed level was tried first and dropped. To carry 10 uA at 0 V and leak only 0.15 pA at the 10 pA level (0.62 V), its source-driven current must fall by 7.8 decades over 0.62 V, and the kit's devices give 76 to 83 mV a decade there at 70 C. With a replica-biased lvt device the channel alone leaked 0.1 to 0.5 pA at 0.62 V at 70 C, and a wide clamp's source junction added as much again. Switched off in hold, the clamp's channel does not leak, and only its small junction remains.

The supply switch SV also had to carry an overloaded pixel's current in hold. At W 0.42, L 1 it gave about 7 uA at ss_cold, so the overloaded node again fell to -0.53 V and the other rows read 617 mV off (overload bench, core schematic). W 2, L 1 carried it but did not fit the tile's switch row, so SV is now W 0.55, L 0.5, which passes about 15 uA at ss_cold with 0.8 V across it and leaks 0.08 pA into the 1 nA reference at ff_hot (pixel_cal, schematic), where the limit is 20 pA.

The clamp's feed was first 5 uA into a diode of L 2. When the keep-alive unit became one finger of L 7, the feed became two of those units (4 uA), and the diode was lengthened to L 3, which keeps the clamp's current at 0 V between 15.9 and 17.4 uA over the corners and crossings (operating points of the diode and the clamp alone).
