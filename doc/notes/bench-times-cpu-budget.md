# Bench CPU time against the CI budget

The whole `.ci/run` must take at most 240 CPU-minutes (user and system time of every process), aiming at 200, and
no bench may take more than 20 at one corner. The table gives each bench's CPU-minutes at each corner as measured
under `/usr/bin/time` around `signoff sim signoff/clockgen.toml BENCH --corner CORNER`, on the 8-core machine while
other simulations ran (load 4 to 25), from the notes named in the last column. Loaded runs read up to a quarter
high. Figures are for the extracted ring and the schematic blocks.

| Bench | tt | ss_hot | ff_cold | Three corners | Source |
|---|---|---|---|---|---|
| tuning (ring sweep, reach, pushing, divider rate) | 15.9 | 11.9 | 14.7 | 42.5 | note "Tuning bench: one ring sweep", old divider decks |
| cycles (ten cycles, filter rows, model on the step) | 15.1 | 15.2 | 17.6 | 47.9 | note on the ten-cycle bench's CPU, old divider and switch box |
| switch | 10.0 | 11.1 | 16.1 | 37.2 | note "Switch bench and switch box reset bench with the lean switch box" |
| model | 9.5 | 11.3 | 10.0 | 30.8 | note "Model bench times"; ff_cold from commit 17a26f0 |
| loop | 6.3 | 4.3 | 8.2 | 18.8 | note on the loop bench's own decks; tt from commit 8255cba |
| swreset | 4.1 | 3.4 | 6.1 | 13.6 | as switch |
| quad, ten samples | 3.7 | 4.6 | 5.0 | 13.3 | note "Quadrature bench on load cells" |
| sweepcount | 3.6 | 3.0 | 4.4 | 11.0 | note "Lean divider" |
| pulses | 1.6 | 1.8 | 2.3 | 5.7 | commit 8255cba |
| pfdlate | 1.2 | 1.3 | 1.4 | 3.9 | commit 8255cba |
| pump | 0.2 | 0.3 | 0.3 | 0.7 | commit 8255cba |
| bias, preset | 0.2 | 0.3 | 0.2 | 0.7 | commit 8255cba |
| spacing | 1.4 | | | 1.4 | note "Quadrature bench on load cells" |
| logic (no corner) | 4.4 | | | 4.4 | note "Logic bench: the relock step of 90 ps" |
| reset (no corner) | 0.0 | | | 0.0 | |

- The benches add up to about 231 CPU-minutes. The faults rerun the pump bench (0.7), the model bench (30.8) and
  the logic bench (4.4), and the ring's own configuration runs bench osc at three corners with its checks.
- The tuning and ten-cycle figures were measured before the lean divider and switch box were merged. The divider
  decks of the tuning bench took 2.7 to 3.8 CPU-minutes a corner with the lean divider (note "Lean divider")
  against about 15 before.
- No bench takes more than 20 CPU-minutes at one corner.
- The clean-clone run of `.ci/run` on commit a44894e took 330.7 CPU-minutes (321.8 user, 8.9 system) and 54 minutes
  on 8 cores. The ring's own configuration ran bench osc on the unmerged extraction for 9.2, 8.7 and 10.8 minutes of
  analysis at tt, ss_hot and ff_cold, and the faults took 15 minutes of wall time, the model bench's three corners
  for the pump-code fault among them.
