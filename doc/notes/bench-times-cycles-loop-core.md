# Ten-cycle bench: CPU time with the loop core and the 25 ps limit

Two cuts made the ten-cycle bench cheaper without touching its checks or the ten-cycle run's definition: the ten
cycles on the loop core with the tile-clock path in a deck of its own (note "Ten-cycle bench: ten cycles on the loop
core, tile-clock path in a deck of its own") and a 25 ps step limit from the refine deck on (note "Ten-cycle bench:
25 ps step limit from the refine deck on"). A third, the chosen band's slope from a short deck, moved a row at ss_hot
and was dropped (note "Ten-cycle bench: slope of the chosen band alone, tried and dropped").

## CPU-minutes

User and system time of `signoff sim signoff/clockgen.toml cycles --corner C` under `/usr/bin/time -v`, with
CLOCKGEN_DECKS=2 and the deck slots shared with other checkouts, on the 8-core machine shared with other simulations.
CPU time rises with the load, so each figure gives the load average during the run.

| Corner | Before, CPU min | After, first run, CPU min (wall) | After, second run, CPU min (wall) |
|---|---|---|---|
| tt | 11.9 (6658399, load 5 to 7) | 7.9 (7.1), load 9 to 11 | 8.3 (7.4), load 4 to 6 |
| ss_hot | 15.2 (afd6c94, before the lean divider and switch box) | 8.0 (7.0), load 6 to 8 | 7.8 (6.9), load 4 to 6 |
| ff_cold | 17.6 (afd6c94, before the lean divider and switch box) | 11.8 (11.1), load 10 to 12 | 8.9 (7.9), load 5 to 6 |

Both runs are of the code of 534d5f7, tt, ss_hot and ff_cold one after another, the second set in the order
ff_cold, tt, ss_hot. Their figures agree to the last digit. The loop core alone, still at 20 ps (916587e), took 8.7
CPU-minutes at tt (load 9 to 14) and 11.0 at ff_cold (load 10 to 12). The target of 10 CPU-minutes a corner is met
at tt and ss_hot in both runs, and at ff_cold only in the second, on a quieter machine.

## Decks

CPU seconds of each deck from its log's last line, first runs:

| Deck | tt before | tt after | ss_hot after | ff_cold after |
|---|---|---|---|---|
| vpre | 0.6 | 1.1 | 1.0 | 1.1 |
| band sweep (20 ps) | 86.6 | 105.0 | 114.4 | 160.8 |
| refine | 71.5 | 49.3 | 66.8 | 112.1 |
| settled ring | 14.1 | 10.0 | 11.1 | 15.5 |
| start | 30.1 | 24.8 | 27.6 | 43.6 |
| tile-clock path, operating point | 6.2 | 6.1 | 9.1 | 9.4 |
| tile-clock path, power | | 42.1 | 46.7 | 55.3 |
| ten cycles | 476.8 | 211.6 | 177.9 | 276.2 |
| filter and pump curves | 3.5 | 4.8 | 3.2 | 6.3 |

The rest of each run, about 20 s, is the loop model's four runs and Python.

- The band sweep ran unchanged and still took 86.6 to 133.9 s at tt and 100.4 to 160.8 s at ff_cold from one run
  to the next, which is the spread that the machine's load alone gives. In the second runs the ten cycles took
  182.2 s at tt and 216.2 s at ff_cold.
- ff_cold costs about 1.3 times tt in every deck with the same time points. Its operating points need dynamic gmin
  stepping, 451 iterations and about 20 s in the start deck and 137 iterations and about 8 s in the ten cycles
  (rusage of both decks with the transient cut to 50 ps), against 8 iterations in the ten cycles at tt. More
  Newton iterations (itl1 = 400 or 1000) did not avoid the gmin stepping.
- What is left at ff_cold: the ten cycles (40%), the band sweep (23%) and the refine deck (16%). The slope deck would
  take about 35 s off the band sweep there but moves the lock point. Running the switch box and tile buffer inside
  the settled ring deck would save about 15 s, at the cost of a different load on the ring that the start deck
  takes over.

## Figures

Every row of the bench before and after, extracted ring, other blocks schematic. Before is the run of 6658399 at tt
and the clean-clone run of a44894e at ss_hot and ff_cold (every block in the ten-cycle deck, 20 ps limit). After is
534d5f7.

| Row | Limit | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|---|
| cycle_count | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cycle_correction (mV) | at least 1 | 7.83 | 7.76 | 16.7 | 16.74 | 4.5 | 4.40 |
| ref_spur (dBc) | at most -35 | -57.94 | -58.21 | -57.4 | -55.58 | -53.7 | -56.62 |
| power (mW), tt only | at most 14 | 8.438 | 8.446 | 7.67 | 7.682 | 9.16 | 9.17 |
| filter_margin (deg) | at least 45 | 47.11 | 47.54 | 48.0 | 48.46 | 50.1 | 50.01 |
| model_step_agreement (%) | at most 20 | 12.41 | 11.55 | 18.1 | 18.17 | 11.0 | 13.17 |

- Power after is the core's power plus the tile-clock path's: 7.199 + 1.247 mW at tt, 6.543 + 1.139 at ss_hot and
  7.807 + 1.363 at ff_cold.
- The spur moved by -0.3, +1.8 and -2.9 dB. It follows how closely the ten cycles start in lock (settled ring at
  800.27, 800.47 and 800.21 MHz), and keeps 20 dB or more to the limit at every corner.
- model_step_agreement at ss_hot is the part of the correction (18.17%), 1.8 points under the limit (1.9 before).
  At ff_cold it rose by 2.2 points to 13.17%, also the part of the correction (the model's 3.82 mV against
  4.40 mV), from a start error of 378.8 ps against about 400 ps.
