# Ring layout: node wiring far above the estimate

- The schematic carried 5 fF of wire on each ring node. The first extraction of the drawn ring (capacitance only, Magic through `signoff extract`) gave about 46 fF of wiring on each of o0 to o315, before junctions. Most of it is the node's met1 track, which runs the length of the stage and on to the bank, the met4 bar that joins the top plates of the bank's seven units, and the via stacks down to the track.
- In the first placement of the stage's channel the two complementary outputs (ya, yb) and the inputs (xa, xb) lay on adjacent tracks, so 7.2 fF of each node's wiring was to its complement, which counts about twice in a differential ring.
- Fix: the channel tracks are ordered so that each node track lies between two static tracks (run, hold or a supply) and the complement is four tracks away. The coupling to the complement fell to 3.7 fF and the node totals are within 3% of each other (46.0 to 47.4 fF).
- The rest is the cost of a bank beside every node, so the bank is placed again from the extracted ring, not from the schematic.
