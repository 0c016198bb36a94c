# Bench run time: where it goes and what was cut

Every transistor deck here runs at its step limit for its whole length, whether the circuit moves or not. A 40 ns
stretch of the sweep-count deck with the ring stopped cost 136 s of CPU, 67 ms a step, against 68 ms a step over the
whole deck with the ring running. A deck's cost is therefore its simulated time over its step limit, times a cost a
step that follows the transistor count: about 6 ms for the loaded ring and phase buffer, 43 ms with the switch box
and tile buffer added, 61 ms with the divider too, and 68 to 86 ms for the whole clock generator. Time spent before
anything moves costs as much as time spent measuring, so such stretches were cut first.

## Cuts

- Ring sweeps (every bench that measures the ring's frequency, the tuning and filter benches included) enabled the
  ring at 50 ns and opened the first window at 100 ns. Nothing moves before en, because the operating point already
  holds every node, so the ring is now enabled at 1 ns and the first window opens at 51 ns. The waveform is the same
  one, 49 ns earlier. The switch bench's band sweep keeps its windows 80 ns after en.
- Sweep-count bench: the ring started at 80 ns under hold. Hold presets the filter in the operating point, so the ring
  now starts at 1 ns and the 80 ns window opens 30 ns later, as before. The step limit went from 20 ps to 30 ps, which
  is 50 steps a cycle up to 667 MHz. Band 3 ran at 499, 405 and 618 MHz at tt, ss_hot and ff_cold. The bench prints
  ring_mhz and fails when the ring runs too fast for its step.
- Switch bench: the divider takes part in no switch but cost 43% of each deck's time a step. pdiv now carries only the
  divider's input stage (bench_stage), as in the switch box reset bench. Over a 40 ns cut of the select deck at tt the
  p0 and tile-clock edges moved by 0.015 ps at most.
- Switch box reset bench: the ring is stopped for the first 130 ns, while the flops are cleared. That part now runs
  in a deck of its own up to 129 ns with a 100 ps step limit. The second deck starts from every node voltage at that
  time, held by .ic through its operating point, and runs the ring start, en and the 50 ns after en at 20 ps. The
  bench compares every node at the second deck's first point with the first deck's last one, and fails on a difference
  over 5 mV or on a node that did not carry over.
- CLOCKGEN_DECKS caps the decks that the switch, switch box reset, model and loop benches run at once, so that they
  can be timed on a shared machine. CI leaves it unset.

## Results

CPU time (user and system) of `signoff sim signoff/clockgen.toml BENCH --corner tt` under /usr/bin/time, with
CLOCKGEN_DECKS=1 where a bench runs decks side by side, on the 8-core machine shared with other simulations (load 4
to 8). Before is commit 4ea9cfc. An estimate is the measured run less or plus the stretch that was cut, at that deck's
measured cost a step.

| Bench | Before, min | After, min | Where the time goes after the cut |
|---|---|---|---|
| ten-cycle (cycles) | 21.7 | 21.2, estimate | 270 ns of the whole loop (19.7), band and lock-voltage sweeps (1.6) |
| switch | 32.1, estimate | 22.5 | three decks of 229 to 244 ns (6.8 to 7.6 each), band sweep (0.8) |
| loop | 19.9 | 19.3, estimate | two settling runs (6.5 and 5.8), PFD (1.9), fit (1.6), band sweep (1.3), divider (1.4), filter (0.5) |
| divider | 13.4, estimate | 13.2 | decks at N = 9, 13 and 15 (3.0, 4.4, 5.4), fastest-rate sweep (0.3) |
| swreset | 12.2 | 8.0 | two runs, each 0.8 of reset and 3.2 from the ring start |
| sweepcount | 11.0 | 4.7 | one deck of 111 ns |
| spacing (tt only) | 10.2, estimate | 6.8 | 81 ns with the switch box and divider as loads (4.8), band sweep (1.0), fit (1.0) |
| model | not run | not run | oscillator-table sweeps shortened by 3 x 49 ns |

The changed benches at the other corners (wall time equals CPU time here, with one deck at a time):

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| switch, CPU | 22.5 min | 19.5 min | 29.3 min |
| swreset, CPU | 8.0 min | 8.8 min | 12.9 min |
| sweepcount, CPU | 4.7 min | 4.5 min | 5.9 min |
| divider, CPU | 13.2 min | 13.0 min | 11.8 min |

The figures did not move beyond the last digit. At tt, ss_hot and ff_cold the switch bench gave min_phase_pct 47.66,
47.44 and 48.01 with eight landing positions in every retimed case (47.7, 47.4 and 48.0 before). swreset gave 30, 26
and 38 tile-clock edges after en and no output before en (the same before), with the clear 61.1, 80.6 and 44.9 ns
after sw_rst_b. sweepcount gave 5, 4 and 6 fb edges and no count error (the same before), and vtune 0.836 V at tt as
before. The divider gave 1232, 1011 and 1441 MHz as the fastest rate and no miscount (the same before), and spacing gave
1.39 ps at tt (1.4 before).

## Left as they were

- Ten-cycle bench: its deck is 270 ns of the whole clock generator at 20 ps, 13,800 steps at 86 ms, and the ten
  reference cycles take 200 ns of it. The 60 ns lead is the ring's start transient (up to 4% fast for 40 ns), which
  the correction figure can't tolerate. A 25 ps limit would still give 50 steps a cycle, but the spur figure is a phase
  modulation of the ring's edges, a jitter figure, which wants a finer step rather than a coarser one. At about 21 min
  of CPU the bench stays the longest single run, near 34 min under CI's load.
- Loop bench: the two settling runs of 150 reference cycles are the rows' definition, and the stopped ring that loads
  vtune is the method. Each runs 35,000 steps at its 100 ps limit.
- Model bench: the relock runs are the model's method, and only its oscillator-table sweeps got shorter.
- Divider bench: each deck holds the eight fb periods the row asks for at 50 steps a clock cycle, after six clock
  cycles of reset.
- ngspice's bypass option cut a switch deck's time by 30% but moved the ring's edges by 87 ps over 40 ns, so it is not
  used.
