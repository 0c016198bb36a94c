# Sweep count bench: CPU left as it was

The sweep count bench runs the whole clock generator for 111 ns with hold set, the divider released at N = 8 and
the tile clock held, and counts fb edges over the 80 ns window that the row names. The deck takes about 3,800
steps at its 30 ps limit, and each step costs 49 to 86 ms of CPU, since the switch box, the divider and the ring
are all in it. No cut of it was kept.

## What sets its length

- The window is the row's 80 ns, 72% of the run.
- The 30 ns before it are the ring's start and the divider's reset and first period. At tt the ring's first pdiv
  edge came 4.6 ns after ring_en, the release 10 ns after ring_en leaves four clock rises in reset there (six at
  ff_cold), and the first fb edge came 14.3 ns after the release (11.5 ns at ff_cold, 17.5 ns at ss_hot). The window
  opens 20 ns after the release, 2.5 ns after the first fb edge at ss_hot, so the count never holds the first
  period's latency. A release and a window moved earlier would save about 3 ns.

## The step

The 30 ps step gives 50 steps a cycle up to 667 MHz, and band 3 runs at 420, 518 and 646 MHz at vpre at ss_hot, tt
and ff_cold. The deck at tt with a 40 ps step read the ring 0.08% slower than at 30 ps, moved the fb edges by 20 to
90 ps, left every count as it was and took 23% fewer steps. At ff_cold a 37.5 ps step (41 steps a cycle) took 17%
fewer steps but took 4.7 CPU-minutes, against 4.8 and 4.0 for two runs at 30 ps under other loads, so its gain
was lost in the spread of the load. The counts, the fb edges (at most 80 ps later) and ring_mhz (645.3 against
645.7 MHz) hardly moved. The step went back to 30 ps, because the cut was not clear where the bench is dearest and
would have loosened the guard that fails a ring too fast for its step from 50 to 40 steps a cycle.

## Runs

CPU is user plus system time of `signoff sim signoff/clockgen.toml sweepcount --corner C` under /usr/bin/time, with
CLOCKGEN_DECKS=2 on the shared 8-core machine, schematic blocks and the extracted ring.

| Run | Commit | Step | Steps | CPU, min | Load |
|---|---|---|---|---|---|
| tt | 6658399 | 30 ps | 3,798 | 3.3 | 2 to 5 |
| tt | 5b9cbb0 | 30 ps | 3,798 | 3.5 | 10 to 12 |
| tt, deck alone | 6658399, step set by hand | 40 ps | 2,913 | 2.6 | 10 to 14 |
| ss_hot | 5b9cbb0 | 30 ps | 3,785 | 3.2 | 8 to 10 |
| ss_hot | b305c33 | 37.5 ps | 3,053 | 2.7 | 7 to 9 |
| ff_cold | 6658399 | 30 ps | 3,861 | 4.8 | 7 to 9 |
| ff_cold | b305c33 | 37.5 ps | 3,206 | 4.7 | 7 to 9 |
| ff_cold | 5b9cbb0 | 30 ps | 3,861 | 4.0 | 5 to 9 |

The bench at 5b9cbb0 is that of 6658399, and its figures did not move: fb_edges 5, 4 and 7, count_error 0, ring_mhz
518.2, 419.6 and 645.7 at tt, ss_hot and ff_cold. The rows sweep_counts and sweep_count_exact are met at all three.
The note on the lean divider gave 3.6, 3.0 and 4.4 CPU-minutes.

The bench stays above 3 CPU-minutes at ff_cold and near it at tt and ss_hot. A cut would need a cheaper deck, for
example the switch box as its input stages, checked once against the whole block, which changes what the bench
checks and was not done here.

That cut was made later, with the loop core of the ten-cycle bench, in the note "Sweep count bench on the loop core".
