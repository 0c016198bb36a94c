# Bench times in the clean-clone run on the extracted ring

We ran `.ci/run` once on a clean clone of commit 63cf4ba on the 8-core machine, with nothing else running. It drew
and extracted the ring, then ran the ring's configuration beside the clock generator's. Every ring simulation used
the extraction with its fingers merged. The spec check of the clock generator took 78.6 minutes (4716 s), and the
load stood at 10 to 16 for most of it. Each time below is the wall time of one run under that load, from the bench's
command file to its last line, rounded down to the minute.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop (two settling runs and the model) | 32 min | 32 min | 41 min |
| cycles | 31 min | 28 min | 31 min |
| switch | 19 min | 18 min | 22 min |
| model | 11 min | 13 min | 17 min |
| divider | 11 min | 11 min | 11 min |
| reach | 9 min | 7 min | 8 min |
| spacing | 9 min | not run | not run |
| tuning | 7 min | 7 min | 8 min |
| sweepcount | 7 min | 7 min | 7 min |
| swreset | 6 min | 6 min | 7 min |
| quad, each of ten samples | 3 to 4 min | 1 to 3 min | 5 to 11 min |
| filter | 4 min | 3 min | 3 min |
| pump | 2 min | 2 min | 2 min |
| pfdlate | 1 min | 1 min | 1 min |
| logic (no corner) | 5 min | | |

- The loop bench at ff_cold (41 minutes) and the ten-cycle bench (28 to 31 minutes) still pass the 30 minutes that
  a run may take under CI's load, although their time-outs (60 and 80 minutes) are twice their recorded times.
- The quadrature bench adds 30 runs of 1 to 11 minutes, and the reach bench three of 7 to 9 minutes. The cuts of the
  switch, swreset and sweepcount benches (note "Bench run time: where it goes and what was cut") and the merged
  extraction kept the other benches near their earlier times on the schematic ring.
