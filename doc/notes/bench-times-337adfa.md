# Bench times in the clean-clone run of commit 337adfa

We ran `.ci/run` once on a clean clone of commit 337adfa on the 8-core machine, with nothing else running, after the
changes of this round: the quadrature samples search on a light deck, the switch decks start from a settled ring,
the ten-cycle bench takes its spur from a locked run that starts from a settled ring, the loop, model and divider
benches run their decks side by side, and every ring sweep opens its first window 150 ns after en. Each time is the
wall time of one run under the run's load (10 to 16 for most of it), from the bench's command file to its last line.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| cycles | 47.5 min | 43.9 min | 47.6 min |
| loop | 23.6 min | 22.8 min | 31.1 min |
| model | 21.0 min | 21.5 min | 24.4 min |
| switch | 17.3 min | 17.6 min | 20.5 min |
| divider | 9.6 min | 9.8 min | 9.9 min |
| reach | 17.1 min | 13.2 min | 15.4 min |
| filter | 8.4 min | 8.2 min | 8.7 min |
| tuning | 5.7 min | 5.5 min | 6.8 min |
| swreset | 6.5 min | 6.1 min | 6.7 min |
| sweepcount | 6.3 min | 5.6 min | 10.7 min |
| quad, each of ten samples | 1.4 to 1.5 min | 1.3 to 1.6 min | 2.5 to 3.1 min |
| pump | 2.5 min | 2.5 min | 3.3 min |
| pfdlate | 2.1 min | 1.7 min | 2.3 min |
| spacing | 2.1 min | | |
| logic (no corner) | 8.8 min | | |

- The quadrature samples fell from 1 to 11 minutes to under 3.1, and the switch bench by a few minutes a corner.
- The ten-cycle bench grew: its locked run and the settled-ring decks come on top of the ten cycles of the whole
  clock generator, and under the run's load it took 44 to 48 minutes, past the 30 minutes a run should stay under.
  The loop bench at ff_cold (31.1 minutes) passes it too. Both time-outs (60 and 64 minutes) still cover them.
- The clock generator's spec check took 78 minutes (4684 s), and the ring's own configuration beside it 9 minutes in
  its spec check, with the osc deck cut to 220 ns.
