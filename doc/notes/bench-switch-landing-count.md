# Switch bench: landing count depended on where p0 rose

- Seen in the switch bench at tt. Every phase passed (47.2% at worst), but the bench failed because the en edges had landed in only 5 of the eighths of the ring period and the sw_rst_b edges in 7.
- Cause: the edges are placed 3/8 of a planned ring period apart, from the frequency of the short band sweep. In the decks the ring ran about 0.1% faster than in the sweep (it is still settling 100 to 200 ns after ring_en), so the landings drifted by up to 0.07 of a period over a case. The first en edge fell just past a boundary of the fixed eighths, and the drift pushed later edges into eighths already used.
- Fix: the count takes the eighths from wherever they fill best, since the p0 edge that the fractions are measured from is only a reference. Eight landings then count as eight only if they spread around the whole period. With the tt run's own tables, the count became 8 for en and sw_rst_b and every other figure stayed the same.
