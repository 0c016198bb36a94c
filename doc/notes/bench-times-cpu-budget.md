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

## Clean-clone run of commit 8e26999

The whole `.ci/run` on a clean clone of commit 8e26999 (compact core with its links on met4, every bench as it stands)
took 101.5 CPU-minutes (94.8 user, 6.7 system) and 16 minutes on 8 cores, while one crossing run at a time shared
the machine. `scripts/bench_cpu.py` sums the CPU line that ends each ngspice deck's log, so the Python drivers,
Icarus and the quadrature bench's measurement sessions are not in it. The ring's own configuration is not in the table.

| Run | Bench | tt | ss_hot | ff_cold | Sum |
|---|---|---|---|---|---|
| clockgen | bias | 0.0 | 0.0 | 0.0 | 0.0 |
| clockgen | cycles | 3.6 | 3.7 | 5.7 | 13.0 |
| clockgen | logic | 3.1 |  |  | 3.1 |
| clockgen | loop | 2.8 | 2.4 | 3.2 | 8.4 |
| clockgen | model | 4.5 | 4.4 | 4.9 | 13.8 |
| clockgen | pfdlate | 0.6 | 0.6 | 0.6 | 1.7 |
| clockgen | preset | 0.0 | 0.0 | 0.0 | 0.0 |
| clockgen | pulses | 1.0 | 1.0 | 1.4 | 3.5 |
| clockgen | pump | 0.1 | 0.1 | 0.1 | 0.2 |
| clockgen | quad | 0.1 | 0.1 | 0.1 | 0.3 |
| clockgen | spacing | 0.0 |  |  | 0.0 |
| clockgen | sweepcount | 0.9 | 0.8 | 1.1 | 2.9 |
| clockgen | switch | 4.0 | 3.6 | 6.7 | 14.3 |
| clockgen | swreset | 2.6 | 2.3 | 5.4 | 10.3 |
| clockgen | tuning | 4.0 | 3.8 | 3.6 | 11.4 |
| clockgen/faults/pump_code_bits_reversed/run | pump | 0.1 | 0.1 | 0.1 | 0.3 |
| clockgen/faults/pump_sink_steering_swapped/run | pump | 0.1 | 0.1 | 0.1 | 0.3 |
| clockgen/faults/safe_ratio_from_present_only/run | logic | 3.3 |  |  | 3.3 |
| all | | | | | 86.8 |

- The dearest bench at one corner is the switch bench at ff_cold (6.7 CPU-minutes of decks), against 20.8 in the
  clean-clone run of commit bb65574. The compact core simulates faster than the first drawing, and the switch bench
  places its requests before a known wrap (note "Switch bench: requests placed before a known wrap"). The
  quadrature bench's measurement runs now take a 10 ps step limit, which costs a little more (note "Quadrature and
  spacing benches: 10 ps step limit for the measurement runs").
- The quadrature bench's ten samples took 2.1 CPU-minutes at tt when run alone.

## Clean-clone run of commit 7dfb32a

The whole `.ci/run` on a clean clone of commit 7dfb32a (the ring's final drawing with its filter start-up, the
coldstart bench added) took 103.4 CPU-minutes (97.8 user, 5.6 system) and 15 minutes on 8 cores, with nothing else
running. The table is from `scripts/bench_cpu.py` as above; the ring's own configuration is not in it.

| Run | Bench | tt | ss_hot | ff_cold | Sum |
|---|---|---|---|---|---|
| clockgen | bias | 0.0 | 0.0 | 0.0 | 0.0 |
| clockgen | coldstart | 0.3 | 0.3 | 0.3 | 0.9 |
| clockgen | cycles | 4.4 | 4.1 | 5.8 | 14.4 |
| clockgen | logic | 2.5 |  |  | 2.5 |
| clockgen | loop | 2.9 | 2.8 | 3.4 | 9.1 |
| clockgen | model | 4.1 | 4.1 | 4.6 | 12.8 |
| clockgen | pfdlate | 0.5 | 0.5 | 0.5 | 1.4 |
| clockgen | preset | 0.0 | 0.0 | 0.0 | 0.0 |
| clockgen | pulses | 1.1 | 1.0 | 1.5 | 3.6 |
| clockgen | pump | 0.1 | 0.1 | 0.1 | 0.2 |
| clockgen | quad | 0.1 | 0.1 | 0.1 | 0.3 |
| clockgen | spacing | 0.0 |  |  | 0.0 |
| clockgen | sweepcount | 1.0 | 0.8 | 1.2 | 3.1 |
| clockgen | switch | 5.5 | 5.1 | 8.1 | 18.7 |
| clockgen | swreset | 2.8 | 2.4 | 5.6 | 10.7 |
| clockgen | tuning | 3.2 | 2.8 | 3.1 | 9.0 |
| clockgen/faults/pump_code_bits_reversed/run | pump | 0.1 | 0.1 | 0.1 | 0.2 |
| clockgen/faults/pump_sink_steering_swapped/run | pump | 0.1 | 0.1 | 0.1 | 0.2 |
| clockgen/faults/safe_ratio_from_present_only/run | logic | 3.1 |  |  | 3.1 |
| all | | | | | 90.5 |

- The dearest bench at one corner is the switch bench at ff_cold (8.1 CPU-minutes of decks), against 6.7 in the run
  of commit 8e26999. The coldstart bench adds 0.9 CPU-minutes over its three corners.
- An earlier clean-clone run (commit d607bfd, the ring with its filter start-up and the dummy on nbf) took 228.8
  CPU-minutes (220.3 user, 8.5 system) on another machine, where the unchanged pfdlate bench took 1.0 CPU-minutes
  at tt against 0.5 here. The CPU figure of a run moves with the machine by about that factor, so the run above
  would take about 210 to 230 CPU-minutes on a machine twice as slow: inside the 240 allowed, over the 200 aimed at.
