# Bench times in the clean-clone run with the model, logic and switch benches

We ran `.ci/run` once on a clean clone of commit 1f818e5 on the 8-core machine, with nothing else running. signoff
runs the benches side by side, and the switch, model and logic benches run up to three ngspice processes of their
own, so the load stood at 14 to 18 for most of the run. Each time below is the wall time of one run under that load,
from the bench's command file to its last line. Earlier times taken on a quieter machine are in the notes on each
bench.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| tuning | 11.1 min | 10.8 min | 12.2 min |
| switch | 32.8 min | 29.9 min | 37.7 min |
| loop (two settling runs and the model) | 38.9 min | 23.0 min | 41.9 min |
| cycles | 40.4 min | 36.8 min | 42.8 min |
| model | 18.3 min | 16.7 min | 17.0 min |
| filter | 4.1 min | 3.2 min | 4.1 min |
| pfdlate | 2.0 min | 1.9 min | 2.9 min |
| pump | 3.1 min | 3.0 min | 3.1 min |
| divider | 15.7 min | 15.1 min | 13.1 min |
| swreset | 11.2 min | 10.5 min | 13.5 min |
| sweepcount | 15.2 min | 14.2 min | 15.9 min |
| spacing | 14.2 min | not run | not run |
| bias, preset | under 0.1 min | under 0.1 min | under 0.1 min |
| logic (no corner) | 7.1 min | | |
| reset (no corner) | under 0.1 min | | |

- The spec check took 81 minutes in all, against 21 minutes for the first loop, and the planted faults run after it.
  The run is past the 60 minutes aimed at, and the ten-cycle, loop and switch benches each pass 30 minutes under
  this load, although none of them does on a quiet machine (18 to 21, 8 to 17 and 13 to 20 minutes).
- The time-outs of the loop, ten-cycle and switch benches were raised to 60 minutes after this run, because the
  ten-cycle run at ff_cold took 42.8 minutes against a time-out of 45.
- The load, not the benches alone, sets these times. About 480 CPU minutes of simulation share 8 cores, so the
  whole run can't fall under 60 minutes until the largest benches (switch, ten-cycle, loop, divider) are cut.
