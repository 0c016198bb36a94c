# Model bench: CPU time and the table against the ring at vpre

The model bench measures the blocks at its corner, fits the loop model and runs it through a cold start, the 72
ordered N steps and the open loop at every N and serving band. The pump-code fault reruns it at every corner, so
its CPU time counts four times in CI. We kept every row, every step of N and every settle criterion, and cut what
the figures did not need.

## Cuts

- Oscillator table: one deck by vtune level with every band at each level, each window of whole periods of the
  four phases (note "Model bench: oscillator table read while the ring still settled"). The deck simulates about
  1.1 us of the loaded ring where the three old decks simulated 1.66 us, and it reads each band at vpre for the
  table check too. The 20 ps step stays, since 40 ps moved the frequencies by 2 to 6%.
- Relock runs: the oscillator's quadrature pair turns once in four ring periods, and the exclusive or of the signs of
  x, x + y, y and y - x gives the ring clock, so a step of 90 ps resolves the pair as 31 ps resolved the old
  ring-rate pair (trap error about 0.2% at 1 GHz). The ring clock then lags each sign change by up to 90 ps, under
  a tenth of the 1 ns bound, and the error passes that bound at 60 to 100 ps a reference cycle, so a settle time
  moves by about a cycle. The d_cosim delay went from 100 to 200 ps, twice the longest step. A 12 us cold start at
  tt took 22.5 s of CPU with the old oscillator at 31 ps and 12.6 s with the new one at 90 ps, and both new runs
  (31 and 90 ps) declared lock at 11.064 us.
- Relock runs: the steps are 2.2 us apart instead of 2.5 us. A step that never settles still counts 2.2 us, past
  the 2 us of the row with five reference cycles to spare for the settle test. All 72 steps run after one cold
  start instead of three, which saves two cold starts of 18 us.
- Filter: one stopped ring as the vtune load instead of eight. The eight responses agreed within 0.006% at every
  corner and drift end (tests/cases).
- Divider: six clock cycles of reset instead of sixteen, and the deck stops after the first fb edge. The first and
  second edges had come 716.996 ps after their clock edges at tt.
- The PFD, pump and preset decks are unchanged.

## Table against the ring (row table_count)

The table deck runs every band at the corner's vpre as well, and the bench prints the largest difference between
each band's calibration count from the table (interpolated at vpre, as loopmodel.sweep_counts takes it) and from
the ring's own frequency there. The limit is one count, because the counts are truncated and two frequencies a
fraction of a count apart can fall on either side of an integer. Adjacent bands differ by at least five counts at
vpre, so a band's row swapped or shifted shows at once.

## Times

CPU time is user plus system of `signoff sim signoff/clockgen.toml model --corner CORNER` under /usr/bin/time, on
the 8-core machine shared with other simulations (load 12 to 25), with CLOCKGEN_DECKS=2. The split is the CPU time
of each ngspice process, read from /proc every 3 s during the run. Before is the note "Loop and model benches:
settling count, shared ring sweeps and shorter block decks" (CLOCKGEN_DECKS=1, commit 04a7e2f).

| Run | CPU | Table | PFD | Divider | Filter, pump, preset | Relock runs |
|---|---|---|---|---|---|---|
| tt, before | 31.1 min | 17.9 min for all block decks | | | | 7.4, 5.5 and 8.7 min |
| ff_cold, before | 28.6 min | 13.2 min (5.8, 4.5, 2.9) | 2.3 min | 1.2 min | 2.6 min | 2.9, 3.8 and 2.6 min |
| tt, after (commit d351c19) | 9.5 min | 5.3 min | 1.2 min | 0.5 min | 0.2 min | 2.1 min |
| ss_hot, after (commit d351c19) | 9.9 min | 5.6 min | 1.5 min | 0.4 min | 0.1 min | 2.1 min |
| ff_cold, after (commit d351c19) | 13.6 min | 8.5 min | 1.9 min | 0.7 min | 0.4 min | 1.9 min |
| ss_hot, after (commit e2188b0) | 11.3 min | 6.1 min | 2.1 min | 0.5 min | 0.1 min | 2.2 min |
| tt with the pump-code fault (commit d351c19) | 10.1 min | 5.7 min | 1.5 min | 0.5 min | 0.1 min | 2.1 min |

The same table deck took 5.3 to 8.5 minutes of CPU as the machine's load changed (ff_cold ran beside two other
model benches), so the time points are the fairer measure: at tt the table deck took 55,400 against 83,300 for
the three old decks, the divider deck 1,900 against 3,800, and the PFD deck 27,800 as before. The bench's own
Python, OpenVAF and Icarus take about 0.2 minutes of each run. The table deck is now more than half
of the bench, and it can't get much shorter without a longer step, which moved the frequencies, or windows sized
from the ring's real frequency instead of its floor, which a deck whose settings are fixed before it runs can't
know. So the bench stays above the 6 minutes a corner that was aimed at.

## Figures

Model figures on the schematic blocks and the extracted ring. Before is the clean-clone run of commit fa1d6a2
(README).

| Figure | tt, before | tt, after | ss_hot, before | ss_hot, after | ff_cold, before | ff_cold, after |
|---|---|---|---|---|---|---|
| table_count_error (at most 1) | | 1 | | 1 | | 1 |
| relock_us (at most 2) | 0.60 | 0.58 | 0.72 | 0.72 | 0.54 | **2.2** |
| coldstart_us (at most 20) | 11.06 | 11.08 | 11.20 | 11.22 | 11.08 | **28.16** |
| phase_margin_deg, smallest (at least 45) | 51.9 | 51.7 | 50.2 | 46.5 | 51.0 | 51.1 |
| bandwidth_mhz (2 to 5) | 2.84 to 3.58 | 2.87 to 3.61 | 2.96 to 3.55 | 3.06 to 4.10 | 2.93 to 3.80 | 2.95 to 3.86 |
| longest time to declared lock | | 1.36 us | | 1.46 us | | 2.2 us |

With the pump-code fault applied (commit d351c19, tt), loop_bandwidth read 5.96 MHz and phase_margin 38.3 deg
on three of the ten pairs, so the fault is caught, and the other rows stayed met. At ff_cold the misses come from
calibration at N = 8 (note "Model bench at ff_cold: N = 8 on band 0 at the acceptance edge"); the 68 steps that
started from lock settled within 0.60 us.

- The margins and bandwidths move because the table's low points moved. The old 0.3 and 0.45 V points were read
  after the drop from vdd with a band change and were up to 2.4% (tt) and 3.3% (ss_hot) fast, so the gain between
  0.45 and 0.65 V read low. At ss_hot the gain of band 4 there is now 229 MHz/V, and N = 9 on band 4 with code 3
  gives 4.09 MHz and 46.5 deg, where the old table gave 183 MHz/V, 3.35 MHz and 51.5 deg. Every row still holds.
- At ss_hot band 7 now counts 88.6 at vpre in the table (89.x on the ring), against 88.32 for N = 16 at 8% below
  96, so the model's truncated count of 88 serves no band for N = 16 there, while the controller in the relock runs
  counts 89 and stores band 7. The bench names such an N and judges the open loop of every pair the controller
  stored, N = 16 on band 7 with code 5 among them.
- The parameter files in tests/cases and rtl/pump_table.svh were made from the old table. Every row holds with
  them, so they were not made again here. `make model-cases pump-table` from this bench would move every table
  point by the amounts above. Code 2 for N = 9 on band 4 at ss_hot would then give 3.17 MHz and 52.5 deg, nearer
  the table's 3.2 MHz aim than the code 3 it holds now.
