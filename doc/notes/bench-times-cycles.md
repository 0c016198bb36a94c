# Ten-cycle bench: run time after the locked start

The ten-cycle bench now spends its time as follows (wall time of each deck in one run at tt, CLOCKGEN_DECKS=1, on
the 8-core machine at a load of 8 to 10):

| Deck | Simulated | Wall, min |
|---|---|---|
| vpre and the band sweep (ring, 150 ns to settle, ten windows) | 100 ns and 310 ns | 1.6 |
| lock-voltage refine (ring, two settled points) | 202 ns | 1.2 |
| settled ring at the lock voltage, with its snapshot | 166 ns | 1.0 |
| start deck (loop core, to just past the first fb edge) | 25 ns | 1.1 |
| locked run (loop core, one cycle and eight for the spur) | 183 ns | 6.3 |
| ten cycles (whole clock generator) | 212 ns | 16.4 |

CPU time (user and system) of one whole run, before (commit b776758) and after, with CLOCKGEN_DECKS=1:

| Corner | Before, min | After, min |
|---|---|---|
| tt | 19.8 | 25.1 |
| ss_hot | 18.2 | 23.5 |
| ff_cold | not run | 30.1 |

- The ten cycles are now 212 ns of the whole clock generator against 270 ns, because the deck starts from the
  hand-over 2.5 ns before the first fb edge instead of enabling the ring 60 ns ahead.
- The bench as a whole costs about 5 minutes more CPU than before. The ring's windows open 150 ns after en and two
  ring decks were added (the settled ring and the start deck), about 3.5 minutes, and the locked run adds 6 minutes.
  These are what it takes to measure the spur with the loop in lock, so they were kept.
- The locked run and the ten cycles are independent and run side by side when two decks are allowed (CI leaves
  CLOCKGEN_DECKS unset), so the run's wall time is the ring decks and the ten cycles, about 21 minutes at this load
  against 22.7 minutes before. The bench's time-out is 60 minutes.
- Figures that the cut alone could move: power is now taken over the last nine of the ten cycles, because the switch
  box starts from its operating point at the hand-over and gives irregular tile-clock edges for about 15 ns. Over
  those nine cycles tt gave 8.044 mW (8.041 over all ten in the same run, 8.042 in the run before the change).
