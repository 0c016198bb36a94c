# Tuning bench: one ring sweep for the tuning, reach and divider rows

The tuning, reach and divider benches each asked for the same ring sweep and got it through the shared-deck
cache. Without the cache the sweep is one deck of the tuning bench, and the tuning bench prints every row that
follows from it. benches/reach.py and benches/divider.py are modules whose decks and figures the tuning bench uses.

| Row | Figure |
|---|---|
| range_low, range_high, band_overlap | tuning.f_low_mhz, tuning.f_high_mhz, tuning.overlap_pct |
| reach_targets | tuning.unserved_targets |
| reach_margin | tuning.reach_margin_pct |
| supply_pushing | tuning.pushing_0v85_pct |
| divider_rate | tuning.count_errors |

The bench runs the operating-point deck for vpre and the ring sweep, then the drift decks, the pushing decks and the
divider decks side by side, the dearest first, since all of them follow from the sweep. Its time-out is 60 minutes,
because one run under a load of about 20 had not finished after 30 minutes.

## Cuts

- Every ring deck of the bench starts with the ring running from the operating point (ring_en high, the ring's
  nodes held at one instant of a cycle, as in the quadrature bench), and its first window opens 30 ns in. From a
  held start the first window opened 150 ns after en. That saves 121 ns of each sweep, drift and pushing deck.
- Runs of 200 ns at tt, band 0 at 0.45 V, showed why 30 ns is enough. From the held start the ring ran 22% fast 9 ns
  after en, 2.4% at 60 ns and 0.3% at 100 ns. From the operating point it ran 1.6% slow at 5 ns, 0.6% at 30 ns
  and 0.1% at 60 ns (band 7 at 1.25 V: 0.7% at 30 ns), which is about as close as each later reading, taken 6 ns
  after its step.
- The first reading of the sweep (band 0 at 0.45 V, range_low) comes out 0.1 to 0.5% lower than after the held
  start. The row's limit is 400 MHz, against 226 to 287 MHz.
- Every ring deck's table has 50 points per ns, so the step sits at the 20 ps limit and the CPU follows the simulated
  time. The divider decks (69 to 141 ns) are as they were.
- Windows on the extracted ring's floors (160 MHz for band 0 and 1.15 a band, three periods) would have cut the
  sweep to 622 ns and a drift deck to 201 ns at tt. The runs showed the worst overlap 0.4, 0.8 and 2.6 points
  higher at ss_hot, tt and ff_cold than with the old floors, because each reading then ends earlier in the ring's
  recovery from the step before it, so the windows stayed on the old floors.

| Deck, tt | Simulated before, ns | Simulated after, ns |
|---|---|---|
| ring sweep | 916 | 795 |
| drift end at -40 C and 1.89 V, at 105 C and 1.71 V | 365 each | 244 each |
| pushing at 1.71 V and 1.89 V | 199 each | 78 each |
| divider at N = 9, 13 and 15 | 69, 98, 112 | 69, 98, 112 |

## Figures and CPU

CPU is user plus system time of `signoff sim signoff/clockgen.toml tuning --corner C` under /usr/bin/time, children
included, with CLOCKGEN_DECKS=2 and the deck slots shared with other checkouts, commit e2bbc47, extracted ring, other blocks
schematic, on the 8-core machine shared with other simulations. The times before are the sum of the tuning, reach
and divider benches in the note on the shared ring sweeps, at a load of 5 to 8. The runs after at a load of 4 to 9
compare with them, and those at a load of 10 to 20 show how much the CPU time grows under load. The simulated time of
the ring decks at tt fell from 2044 to 1439 ns (30%).

| Corner | CPU before, min | CPU after, load 4 to 9, min | Wall time, min | CPU after, load 10 to 20, min |
|---|---|---|---|---|
| tt | 32.4 | 15.9 | 9.9 | 19.4 |
| ss_hot | | 11.9 | 7.6 | 15.1 |
| ff_cold | 30.9 | 14.7 | 9.4 | 18.6 |

The target of 10 CPU-minutes a corner is not reached. The divider decks, which hold the whole divider, are left to
the lean divider. The further levers for the ring decks are a longer settle after each band change with the
shorter windows, and a larger step for the slow bands in a deck of their own started from the sweep's state.

| Figure | tt before | tt | ss_hot before | ss_hot | ff_cold before | ff_cold |
|---|---|---|---|---|---|---|
| f_low_mhz | 259.5 | 258.8 | 227.0 | 225.9 | 287.2 | 286.9 |
| f_high_mhz | 1038 | 1039 | 834.6 | 834.6 | 1211 | 1211 |
| overlap_pct | 34.0 | 34.05 | 12.9 | 12.87 | 53.2 | 52.88 |
| unserved_targets | 0 | 0 | 0 | 0 | 0 | 0 |
| reach_margin_pct, worst | -4.6 | -4.57 | -2.3 | -2.32 | -6.5 | -6.41 |
| pushing_0v85_pct | 3.4 | 3.39 | 4.3 | 4.34 | 3.9 | 3.92 |
| fastest_mhz | 1059 | 1059 | | 840.8 | 1244 | 1244 |
| count_errors | 0 | 0 | 0 | 0 | 0 | 0 |

The figures before are those of the clean-clone run of fa1d6a2, fastest_mhz from the note on the shared ring
sweeps. reach_margin and supply_pushing stay on the pending list with these figures.
