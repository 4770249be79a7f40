# Buffer phase margin with a short nulling resistor

With RZ as a res_high_po_0p35 of L=2 (2.95 kOhm) and CC of 1.47 pF, the loop gain crossed unity near 11 MHz with only 52 to 54 degrees of phase margin across the corners. The resistor was close to 1/gm of M5, so it only cancelled the right-half-plane zero, and the output pole together with the first-stage pole at the gate of M5 took the rest of the margin.

RZ was lengthened to L=6 (6.9 kOhm at tt), which moves the zero into the left half plane near the output pole. The phase margin is now 64 to 79 degrees. The low end is at ff_hot, where the kit's low resistor corner reduces RZ. Note that a shorter resistor makes matters worse. L=0.6 leaves 1.6 kOhm, mostly end resistance, and gives 42 to 48 degrees.
