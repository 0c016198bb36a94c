# Switch and switch box reset benches: what was cut

The switch bench's three decks carry the ring, phase buffer, switch box and tile buffer at a 20 ps step, about
40 ms of CPU a step on this machine, against about 8 ms for the loaded ring alone. Their length is set by the 42
switches, each followed by eight ring cycles to the applying wrap and one tile period. In the ss_hot decks the
low phase that a sel step lengthens ended up to 8.6 ring cycles after the edge at /1 and 10 cycles after it at /4,
so that wait stays. What was cut is the time in which nothing is switched.

## Cuts

- Switch bench, start of each deck: the decks no longer start the ring (note "Switch bench: landings spread by the
  ring's start"). They start from a settled ring, release the switch box at 1 ns and make the first switch at 14 ns
  instead of 40 ns. The ring's settling now runs once, in the band sweep and a 30 ns ring deck (about 13 s of CPU).
- Switch bench, long reset: sw_rst_b was held 90 ns at every corner, past the 81 ns delayed clear of ss_hot. It is
  now held 5 ns past the corner's own delay, measured on the switch box alone with its phases held low in a deck of
  161 ns at a 500 ps step (about 13 s of CPU, run beside the band sweep). The delay node is fully recharged there
  first, which gives the longest delay. The reset deck still fails unless the clear acts exactly once.
- Switch box reset bench: en came 60 ns after the ring started. A flop left set would reach the output within the
  enable path's 6.5 cycles of the selected clock, so en now comes 30 ns after the ring starts, about 20 ring cycles
  at band 5. The 50 ns after en that the reset_release row counts are unchanged, and the run decks shrink from 111 to
  81 ns.
- Sweep count bench: nothing was cut. Its deck holds the row's 80 ns window after a 30 ns lead for the ring start and
  the divider release, already at a 30 ps step. A shorter lead would count a ring that still runs fast, which the
  band sweep never sees.

## Results

CPU time (user and system) of `signoff sim signoff/clockgen.toml BENCH --corner CORNER` under /usr/bin/time on the
8-core machine shared with other simulations (load 8 to 11), extracted ring, with CLOCKGEN_DECKS=2 for the switch
bench and CLOCKGEN_DECKS=1 for the switch box reset bench before the cut. Before is commit b776758. The switch
bench's before figures are estimates: its old decks' simulated time at the same ring period, at the CPU a ns that
the new decks took in the same run, plus the old band sweep.

| Bench | Corner | Before, min | After, min | Wall after, min | Decks simulated, ns |
|---|---|---|---|---|---|
| switch | tt | 24.3, estimate | 21.3 | 14.3 | 690 to 590 |
| switch | ss_hot | 24.8, estimate | 22.7 | 15.2 | 754 to 672 |
| switch | ff_cold | 28.3, estimate | 24.2 | 17.5 | 696 to 580 |
| swreset | tt | 10.5 | 7.6 | 4.0 | two runs of 129 + 111 to 129 + 81 |
| sweepcount | tt | 5.0 | 5.0, not changed | 8.0 | 111 |

- Switch box reset bench at tt: every figure stayed the same except tclk_edges_after_en, which went from 30 to 29.
  The output now opens 8.4 ns after en instead of 6.2 ns, because en meets the count at another point of its cycle,
  so one edge fewer falls in the 50 ns. The row asks for 10.
- Sweep count bench at tt (unchanged, for the record): fb_edges 5, count_error 0, vtune 0.836 V, ring_mhz 515,
  5.0 min of CPU and 8.0 min of wall time at a load near 11.
- Switch bench: the figures of each corner are in the note "Switch bench: landings spread by the ring's start". The
  old bench gave no value at tt and ff_cold, so its figures can't be set beside them.
