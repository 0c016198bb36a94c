# Model bench: CPU time and the table against the ring at vpre

The model bench measures the blocks at its corner, fits the loop model and runs it through a cold start, the 72
ordered N steps and the open loop at every N and serving band. The pump-code fault reruns it at every corner, so
its CPU time counts four times in CI. We kept every row, every step of N and every settle criterion, and cut what
the figures did not need.

## Cuts

- Oscillator table: one deck by vtune level with every band at each level, each window of whole periods of the
  four phases (note "Model bench: oscillator table read while the ring still settled"). The deck simulates about
  1.0 us of the loaded ring where the three old decks simulated 1.66 us, and it reads each band at vpre for the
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
