# Ten-cycle bench: one lock point for the filter rows and the model

The filter bench ran the same lock point as the ten-cycle bench (vpre, the band sweep and refine) and took those
decks from the deck cache. With the cache gone it would run them again, so its rows now come from the ten-cycle
bench, which runs the lock point once and adds the filter's AC deck, the pump's DC deck at the code in use and the
loop model on its own step. The filter's figures did not move (margin_deg 47.11 at tt against 47.1 in the
clean-clone run of fa1d6a2).

## CPU time

User and system time of the whole bench under `/usr/bin/time -v`, CLOCKGEN_DECKS=2, on the 8-core machine shared
with other runs. CPU time rises with the load, so each figure gives the load average during the run.

| Corner | Before, CPU min | After, CPU min | After, wall min |
|---|---|---|---|
| tt | 16.6 (commit 5241676, load 0 rising to 30) | 15.1 (commit afd6c94, load 15 to 20) | 18.5 |
| ss_hot | not measured | 15.2 (commit afd6c94, load 13 to 15) | 15.5 |
| ff_cold | 27.4 (commit a6f5cc2, load 6 to 8) | 17.6 (commit afd6c94, load 4 to 7) | 17.5 |

The run at tt was made before the last edit of commit afd6c94, which only dropped a snapshot that the band sweep
wrote and nothing read. Its decks are otherwise the commit's.

Wall time of each deck at ff_cold in that run, near its CPU time at that load, in seconds: vpre 1, band sweep 99,
refine 85, settled ring 11, start 51, tile-clock path 6, ten cycles 780, filter and pump curves 2 each.

- Before counts the ten-cycle bench alone. The filter bench's own lock point would add about 3 CPU minutes a corner
  without the cache (estimated from the ring decks' 0.36 s of CPU a simulated ns at tt).
- The settled ring is 36 ns instead of 166 ns (note "Ten-cycle bench: settled ring run on from the refine deck"),
  about 45 s less at tt. The refine deck gains two windows for the model's oscillator row, about 12 s.
- The model's fit and runs add about 40 s: the pump's DC deck and the filter's AC deck run beside the settled, start
  and ten-cycle decks, and the four model runs take about 15 s.
- The ten-cycle deck itself took 641 s of CPU at tt (rerun by hand at a load of about 20), two thirds of the bench.
  Its step and tolerances stay as they were (note "Ten-cycle deck: step and tolerances").

The bench stays above the 12 CPU minutes aimed at. The ten-cycle deck holds 1820 transistors: 774 in the switch box,
600 in the divider, 171 in the ring, 118 in the PFD, 78 in the pump, 54 in the phase buffer and 25 in the bias, tile
buffer and ref driver. Most of its time goes into loading the devices, so a divider of about 220 transistors should
take about a fifth off the ten-cycle deck and a third off the start deck (1046 transistors), about 2.5 CPU minutes
at tt, which would bring the bench near 12.5 minutes. A leaner switch box would take off about 0.6 minutes for each
hundred transistors it drops. These are estimates from the device counts, not runs.

## Figures

The rows of the ten-cycle bench before (clean-clone run of fa1d6a2, the filter row from the filter bench; tt also
rerun at commit 5241676) and after (commit afd6c94), extracted ring,
other blocks schematic:

| Row | Limit | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|---|
| cycle_count | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cycle_correction (mV) | at least 1 | 8.07 | 7.90 | 16.7 | 16.71 | 4.5 | 4.57 |
| ref_spur (dBc) | at most -35 | -48.21 | -57.45 | -59.2 | -57.13 | -57.5 | -57.17 |
| power (mW) | at most 14 | 8.592 | 8.598 | 7.82 | 7.819 | 9.34 | 9.338 |
| filter_margin (deg) | at least 45 | 47.1 | 47.11 | 48.0 | 48.04 | 50.1 | 50.11 |
| model_step_agreement (%) | at most 20 | | 12.96 | | 18.14 | | 11.6 |

- At tt the settled ring now starts the loop 0.04% fast instead of 0.12%, so the locked error stays within 12.0 ps
  instead of 41.5 ps and the vtune ripple that holds the loop there falls from 918 to 346 uV. The spur follows it,
  from -48.2 to -57.5 dBc. The spur figure therefore rests on how closely the loop starts in lock.
- The step edge's error is 390.3 ps at tt against 367.6 ps, because the locked error before the step is smaller.

## Operating point of the ten-cycle deck

The same ten-cycle decks rerun by hand with a 10 ps transient give the cost of the start: at tt 37.6 s of CPU (24 s
of subcircuit expansion, an operating point of 45 Newton iterations in 13 s), and at ff_cold 161 s (20 s of
expansion, dynamic gmin stepping over 174 iterations in 140 s). An operating point at ff_cold that converges
without gmin stepping would take about 2 CPU minutes off the bench there. That was not tried.
