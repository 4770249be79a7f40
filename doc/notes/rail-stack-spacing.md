# VDD rail stack against the row band

## Failure

The first core with the met4 VDD strap failed met2 spacing at the right edge of every tile: 16 errors of m2.2 in KLayout and 80 of met2.2 in Magic, 0.05 um apart.

## Cause

The stacks that join the rail to the strap had met2 and met3 pads of 1 um. The lower stack sat 0.55 um below the row band, so its pad reached within 0.05 um of the CALG line.

## Fix

The pads are 0.84 um around vias of 0.72 um, which Magic still fills with 2 by 2 cuts of via1, via2 and via3, and the lower VDD line runs 0.6 um below the band. The pad now clears CALG by 0.18 um.
