# Ring: corner spread measured before the bank was placed

- The plan placed the bank for a spread of about 35% either way over the corners. We measured it first, on one band at a fixed control voltage, before choosing the unit capacitors (dev tuning decks at tt, ss_hot and ff_cold).
- With an ideal rail current the ring moved about 10% either way. With the first V-to-I it moved -17% and +9% (band 5 at 0.85 V). In the final ring band 4 at 0.85 V moves -15% and +14%, and about 20% either way at the window ends, because the tuning gain itself changes with the corner.
- The spread is far below the plan's estimate, so we kept the plan's spacing of 1.2 between bands, which now leaves room for extraction. The binding limits come from the V-to-I instead: at ss_hot a band tunes only about 11% up and 16% down from its centre, and the worst overlap there is 6.5% (tuning bench, first whole run).
