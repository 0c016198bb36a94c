# Ten-cycle bench: one run for the spur and the correction

The locked run (loop core, 184 ns) ran beside the ten cycles (whole clock generator, 212 ns) only so that the spur
window held no correction. One run of the whole clock generator now serves both:

- It starts in lock from the start deck's state, with ref on the first fb edge.
- The spur, locked_error_ps and locked_drift_mv come from the six reference cycles after the first one.
- Ref edges 8 to 10 come 400 ps earlier, so fb is 400 ps late from edge 8 on. Edge 7 is left idle so that the
  step's first pump pulse falls outside the spur window.
- The correction is the largest rise of the sampled control voltage from its sample before edge 8, and
  start_phase_error_ps is the phase error at edge 8. control_end_mv now covers the two cycles after the step only,
  so it equals the correction.
- The count covers all ten cycles. Power and the tile clock are taken from the second ref edge to the last, as before.

The switch box and tile buffer were not in the start deck's snapshot, so the deck's operating point needed gmin
stepping with 500 nodes held (86 s of CPU at tt for the expansion, the operating point and 0.2 ns, against 30 s with
every node held). A small deck now holds the four phases by .ic where the start deck left them and finds the operating
point of the switch box and tile buffer alone (about 10 s). The ten-cycle deck holds those 394 nodes too. At tt,
on the states of the clean-clone run of 337adfa, this operating point matched the one that the whole deck had found
within 25 nV. The hand-over check now covers those nodes as well.

Other cuts:

- The ten-cycle deck stops 1 ns after the last ref edge instead of half a period after it (205 ns against 212 ns).
- The start deck places its ref edge 1 ns after the predicted fb edge instead of 3 ns, and stops 0.5 ns after it
  (23.1 ns against 25.6 ns).
- bands and refine are unchanged, so they still run once for the filter bench and this one.

## Spur window

On the locked runs of the clean-clone run of 337adfa, the spur over six cycles reads within 0.6 dB of the figure
over eight:

| Corner | 8 cycles, dBc | 6 cycles, dBc | 5 cycles, dBc |
|---|---|---|---|
| tt | -49.2 | -48.9 | -49.0 |
| ss_hot | -58.7 | -59.0 | -59.3 |
| ff_cold | -56.6 | -56.2 | -55.9 |

In the new run, windows of 5 to 7 cycles starting at the first, second or third ref edge read -47.3 to -49.4 dBc at
tt and -57.2 to -58.2 dBc at ff_cold. A unit test reads a 4 mrad tone over six cycles on a 40 ps phase walk within
0.5 dB.

## Figures

`signoff sim signoff/clockgen.toml cycles` at commit a6f5cc2 (extracted ring, other blocks schematic),
CLOCKGEN_DECKS=2, against the clean-clone run of 337adfa:

| Figure | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| count_error | 0 | 0 | 0 | 0 |
| correction_mv | 7.68 | 8.07 | 4.45 | 4.54 |
| start_phase_error_ps | 399.6 | 367.6 | 401.3 | 399.4 |
| ref_spur_dbc | -49.19 | -48.21 | -56.57 | -57.46 |
| ripple_spur_dbc | -48.91 | -48.57 | -56.32 | -57.01 |
| locked_error_ps | 43.0 | 41.5 | 9.0 | 8.7 |
| power_mw | 8.596 | 8.592 | 9.348 | 9.339 |
| tclk_mhz | 801.5 | 801.2 | 801.6 | 801.0 |

- The lock point, settled_mhz and start_mhz did not move. The ref drive delay moved by 0.9 ps at ff_cold because
  the start deck's ref edge came 2 ns earlier.
- The step starts from the walk of the locked phase error (-35 ps at edge 7 at tt), so the error at edge 8 is
  368 ps against 400 ps.
- The spur rose by 1.0 dB at tt and fell by 0.9 dB at ff_cold. On the same locked waveform the shorter window
  raises it by 0.3 dB at tt and 0.4 dB at ff_cold. The rest comes from running the spur on the whole clock
  generator, where the switch box loads the phases, instead of on the loop core with input stages as loads.

## Run time

CPU time (user and system) and wall time of the whole bench under /usr/bin/time, CLOCKGEN_DECKS=2, on the 8-core
machine at a load of 6 to 8. Before is estimated at the same load from this run's decks up to the start deck, plus
the clean-clone run's locked and ten-cycle decks rerun here alone (tt: 431 s and 1028 s of CPU, ff_cold: 536 s and
1212 s).

| Corner | Before, CPU min | After, CPU min | After, wall min |
|---|---|---|---|
| tt | 30.9 | 21.6 | 22.0 |
| ff_cold | 37.9 | 27.4 | 28.5 |

Wall time of each deck after the cut, in minutes:

| Corner | bands | refine | settled | start | tile path | ten cycles |
|---|---|---|---|---|---|---|
| tt | 2.0 | 1.8 | 1.3 | 1.3 | 0.2 | 15.3 |
| ff_cold | 2.7 | 1.9 | 1.9 | 2.1 | 0.2 | 19.5 |

- CPU fell by 30% at tt and 28% at ff_cold, and by 34% and 32% if bands and refine are counted under the filter
  bench, which runs the same decks. The locked run was most of it. The cut falls short of the 40% aimed at.
- Wall time hardly moved, because the locked run had run beside the ten cycles. The decks now run one after the
  other, and the ten cycles are 70% of the bench.
- At ff_cold the bench took 28.5 minutes, over the 25 minutes aimed at. Its ten-cycle deck still runs gmin stepping
  in its operating point (the clean-clone run's locked and ten-cycle decks did too), and the start deck needs true
  gmin stepping there.
