# Switch bench: landing count depended on where p0 rose

- Seen in the switch bench at tt. Every phase passed (47.2% at worst), but the bench failed because the en edges had landed in only 5 of the eighths of the ring period and the sw_rst_b edges in 7.
- Cause: the edges are placed 3/8 of a planned ring period apart, from the frequency of the short band sweep. In the decks the ring ran about 0.1% faster than in the sweep (it is still settling 100 to 200 ns after ring_en), so the landings drifted by up to 0.07 of a period over a case. The first en edge fell just past a boundary of the fixed eighths, and the drift pushed later edges into eighths already used.
- Fix: the count takes the eighths from wherever they fill best, since the p0 edge that the fractions are measured from is only a reference. Eight landings then count as eight only if they spread around the whole period. With the tt run's own tables, the count became 8 for en and sw_rst_b and every other figure stayed the same.
- That was not enough at ss_hot (910 MHz), where en and sw_rst_b still filled only 7 eighths. There the ring in the decks ran about 0.18% faster than the sweep had measured it, a drift of about 0.012 of a period per switch, and with steps of 3/8 of a period a drift of that size reorders landings that lie an eighth apart.
- Second fix: a case's k-th switch now lands k/8 of a period after its first, so the landings keep their order around the period and still fill eight eighths for any drift under 0.017 of a period per switch. The band sweep also measures later (from 130 ns), nearer the middle of the decks' switching.
