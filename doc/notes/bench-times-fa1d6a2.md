# Bench times in the clean-clone run of commit fa1d6a2

We ran `.ci/run` once on a clean clone of commit fa1d6a2 on the 8-core machine, with nothing else running. Since the
run of commit 337adfa, decks that benches of one corner repeat word for word run once (build/decks), every deck takes
a slot before ngspice starts (10 decks and 9 heavy decks at once), the ten-cycle bench takes spur, count and
correction from one run, the loop bench settles for 100 reference cycles with the controller's codes, tuning, reach
and the divider share one ring sweep, and the switch bench runs six case decks side by side. Each time is the wall
time of one run under the run's load (about 10), from the bench's command file to its last line, in minutes.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| cycles | 32.4 | 32.5 | 33.7 |
| loop | 20.4 | 17.6 | 33.6 |
| switch | 17.3 | 21.6 | 21.2 |
| model | 10.4 | 14.2 | 12.6 |
| tuning (runs the shared ring sweep) | 11.8 | 11.0 | 12.6 |
| reach | 9.9 | 8.6 | 10.6 |
| divider | 6.1 | 7.4 | 9.0 |
| sweepcount | 7.1 | 6.4 | 8.5 |
| swreset | 5.5 | 5.5 | 6.4 |
| quad, mean of ten samples | 2.2 | 2.7 | 3.6 |
| pump | 2.3 | 2.2 | 2.9 |
| filter (bands and refine from the ten-cycle bench's decks) | 2.2 | 1.3 | 0.9 |
| pfdlate | 1.2 | 1.2 | 1.4 |
| spacing | 2.0 | | |
| logic (no corner) | 8.4 | | |

- The spec check took 67 minutes (4002 s), against 78 in the run of commit 337adfa. The faults took 23 (1357 s), and the whole run 91: each
  fault's run gets two of the eight cores, so the model bench behind the pump-code fault ran tt and ss_hot (12 and
  13 minutes) and then ff_cold.
- The ten-cycle bench started 16 minutes in, behind the thirty quadrature samples and the ring sweeps, and set the
  end of the spec check with the loop bench at ff_cold; the project's own benches ran after them.
- The loop bench at ff_cold took 34 minutes here against 16 when the model bench of the same corner had run its block
  decks first; in this run the loop bench ran them.
- The ten-cycle and loop benches still pass 30 minutes under this load; both time-outs (60 and 64 minutes) cover them.
