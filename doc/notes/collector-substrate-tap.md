# Log-node devices cut off from the substrate tap

## Failure

Magic's full DRC of the first core with the VDD collector gave 96 errors of LU.2 (N-diff distance to P-tap must be < 15.0um) at SP, MC and MCN in every tile. The tile's p-tap along the VSS rail is only 12 to 16 um from them, and KLayout's deck passed.

## Cause

Magic grows the reach of a p-tap in steps of 0.84 um and stops it at every n-well, so a tap counts only within the p-substrate region that holds it. The collector runs as one well from the column source to the upper dummy and joins the upper VDD well of every tile, so SP, MC and MCN lie in a region of substrate closed by the collector, the upper VDD wells and the core's edge. The only tap was on the far side of the collector.

## Fix

A p-tap of 0.41 by 0.6 um sits right of MCN in the switch row, joined on li to MCN's source, which reaches VSS through the follower's drain column. The substrate under the log-node devices is now tied within 4 um of each of them.
