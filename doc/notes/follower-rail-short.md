# SF joined to VDD at the rail stack

## Failure

With the follower placed against the VDD rail, 0.29 um further right than before, LVS failed: the SF net of every pixel had joined VDD (234 nets in the layout against 250 in the schematic). Met2 spacing failed at the same places.

## Cause

The upper rail stack sits on the keep-alive supply line, 0.65 um below the SF line on met2, and its met2 pad reaches 0.42 um either side of the rail's centre. The SF line ends at the follower's SF riser, which moved right with the follower, onto the stack's pad.

## Fix

The follower's place is set from the rail's centre, with its SF riser 0.87 um from it, which leaves 0.29 um of met2 between the end of the SF line and the stack. With today's sizes this is where the follower was before, and a wider tile moves the follower and its riser with the rail.
