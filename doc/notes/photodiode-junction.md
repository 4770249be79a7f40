# Bench photodiode junction

## Sidewall term stops the time step

The bench photodiode was first drawn as sky130_fd_pr__diode_pw2nd_05v5 with its area and perimeter. While a bright row calibrates, its log node floats and its photocurrent pulls it below VSS. When the node passed about 0.1 V below VSS, ngspice stopped with "timestep too small" in the diode's sidewall term.

The junction is now drawn with area alone (154 um2, about 150 fF), which keeps the capacitance that the specification asks for and runs through the negative excursion.

## Dark current returned with the wrong sign

The kit junction leaks about 22 pA at 70 C, more than the darkest photocurrent, while the specification's photodiode is a current source with junction capacitance only. A copy junction held at 0.45 V measures that dark current, and an F source returns it to the log node. The first version had the F source's nodes swapped, so it doubled the leakage instead of cancelling it. A one-node check at 70 C (the photodiode subcircuit at 0 A light, node held at 0.45 V) read -39 pA before the fix and -6e-28 A after it.
