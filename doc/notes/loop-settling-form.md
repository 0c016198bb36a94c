# Settling run: which form, and how long each bench takes

We timed the whole transistor loop first (design review R8). The ten-cycle bench runs every block on transistors
for 230 ns (ring start, 30 ns to the first ref edge, then ten reference cycles at N = 16), with KLU and trap.

| Run | Corner | Whole-loop part | Per 100 ns | 2 us projected |
|---|---|---|---|---|
| cycles, first version | tt | about 12.7 min | about 5.5 min | about 110 min |
| cycles | ff_cold | about 17.5 min | about 7.6 min | about 150 min |

Both runs shared the machine's eight cores with other simulations, so the times are on the high side, but a 2 us
run is far past 20 minutes a corner either way. The settling run therefore uses the split form: the oscillator and
divider are behavioural, fitted to the loaded ring measured at the same corner in the same bench (five control
voltages of the band that calibration would choose), around the transistor bias, PFD, pump and filter. Each figure
of the loop bench says which form made it. The ten-cycle bench stays on transistors alone.

We closed the loop in steps at tt, swapping one block at a time from a behavioural deck (XSPICE PFD, behavioural
pump, behavioural oscillator and divider, transistor filter). None of the swaps broke lock.

| Form | Transistor blocks | Start error | Lock error | Static error | CPU |
|---|---|---|---|---|---|
| behavioural | lf | 3082 ps | 0.2 ps | 0.02 ps | 113 s |
| pfd | pfd, lf | 3099 ps | 44 ps | 43 ps | 188 s |
| pump | bias, cp, lf | 3142 ps | 24 ps | 22 ps | 379 s |
| split | bias, pfd, cp, lf | see the loop bench | | | about 8 min |
| full | every block | ten-cycle bench only | | | 16 to 20 min |

The runs were `benches/loop.py --form NAME` at tt with band 6 and pump code 2, each with its own ring sweep.

## Bench times

Wall time of each bench at each corner in the run of `.ci/run` on a clean clone of commit 51b5ceb, with eight cores
(`signoff run`, the benches in parallel). The ring sweeps for band choice and fit take about 2 minutes of each loop,
cycles, filter and spacing run.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| tuning | 2.7 min | 2.3 min | 2.7 min |
| loop | 6.6 min | 6.8 min | 9.4 min |
| cycles | 17.8 min | 16.5 min | 19.1 min |
| filter | 2.0 min | 1.6 min | 2.1 min |
| bias | under 0.1 min | under 0.1 min | under 0.1 min |
| pfdlate | 0.5 min | 0.6 min | 0.7 min |
| preset | under 0.1 min | under 0.1 min | under 0.1 min |
| spacing | 8.0 min | not run | not run |
| swreset | 4.5 min | 4.2 min | 6.5 min |
| sweepcount | 8.0 min | 7.4 min | 8.5 min |

The spec check took 21 minutes in all, and the planted fault then reruns the loop bench at tt.

## Bench times with the band chosen at vpre

The loop bench now runs a second settling run for the worst-placed band (unless that band is the one for N = 16),
and the ten-cycle bench replaced its three ring sweeps (all bands at 0.85 V, a five-point fit, the refine) with a
sweep of bands 3 to 7 at vpre and 0.2 V away, then the refine. Its sweeps took 2.8 minutes before and 2.2 to 2.4
minutes after, so the ten-cycle deck itself (16 to 19 minutes) sets the bench's time.

The times below are wall times of `signoff sim signoff/clockgen.toml BENCH --corner CORNER`, one bench at a time
beside five to ten simulations of other work on the eight cores (load average near 11), on commits 764d49d
(before) and c2554c0 to e2a4367 (after). The loop bench ran twice at tt.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop, before | 8.0 min | not run | not run |
| loop | 13.5 and 12.7 min | 8.3 min | 16.9 min |
| cycles, before | 18.3 min | not run | not run |
| cycles | 18.7 min | 17.7 min | 21.1 min |
| filter | 1.9 min | 1.7 min | 2.1 min |

The loop bench is given 40 minutes and the cycles bench 45 minutes (`minutes` in signoff/clockgen.toml), at least
twice the longest time above. The filter bench stays under 10 minutes and keeps the default limit.
