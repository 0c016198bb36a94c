# Ring layout: rail and vdd joined by square wire ends

- The first LVS of the redrawn ring found rail and vdd as one net. The mirror's met3 drain straps were drawn as wires with square ends, which reach half their width (1.25 um) past the end point, into the met3 vdd column beside the rail column.
- In the same run the V-to-I's pfets sat in a well of their own: their vdd spoke rose at x = 112.7 um, east of the vdd loop's corner, and its via2 landed on no loop.
- Fix: supply wires are drawn flush at both ends and squared only at their corners, and the south blocks are centred under the loops from their computed widths.
