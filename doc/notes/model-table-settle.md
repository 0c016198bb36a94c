# Model bench: oscillator table read while the ring still settled

The model's oscillator table is f(band, vtune) of the loaded ring at seven control voltages. Until commit 617e8ce
it came from three decks of whole bands. Each band ran 0.3 V to vdd in turn, each window opened 10 ns after its
vtune step, and the next band began with a step from vdd back to 0.3 V.

## What was found

- A run of the loaded ring at tt held each setting for 40 ns (band 3 from 0.3 V to vdd, a band change to band 4
  at vdd, then band 4 back down to 0.3 V), with 100 ps vtune edges as in the table decks and once with 3 ns ramps.
  The period was read cycle by cycle against its mean over the last 10 ns of each hold (schematic blocks, extracted
  ring, commit 5241676).
- After a vtune step of 0.15 to 0.2 V the period overshoots by 3 to 11%, then undershoots by up to 0.6% near
  10 ns, and comes within 0.2% only after 25 ns. At the 10 ns where the old windows opened, the error was still
  0.4 to 0.65%.
- The step from vdd back to 0.3 V with the band change was worse. In the old decks the periods 10 to 14 ns after
  it lay 1.5 to 4.9% from the last two periods of the window, which still moved (table decks of the same run, bands
  1, 2, 4, 5 and 7), so the 0.3 V point of every band but the first in a deck was read inside that swing.
- A band change alone at vdd (3 to 4) left the period within 0.12% from 2 ns on.
- The first run of the new deck, with 3 ns after each band change (model bench at tt, commit 31caeb6), showed that
  a change turning bit 0 off is slower. After 5 to 4 the ring kept band 5's frequency for about 3 ns and settled
  about 4.2 ns after the change, and 3 to 2 and 1 to 0 behaved alike, so band 4's points at 0.45 V, vpre, 1.05 V
  and vdd held one period still 6% fast. The other changes settled within 2 ns.
- The 3 ns ramp delayed the overshoot and left the ring 0.6% off at 10 ns, no better than the step.

## Fix

- One deck steps vtune through the table's voltages (and vpre) from the lowest, once each, and runs every band at
  each level in serpentine order. A level change waits 25 ns, a band change 5 ns, and the first level waits for
  the ring's start (150 ns). Every point is now read within 0.2% of its settled value, against 0.65% before and
  up to 5% at the old 0.3 V points.
- Each window holds whole periods of p0, p90, p180 and p270 from their first rising edge in it, at least 1.25
  periods of the band's floor and at least 5.6 ns, the old window of band 7.
- The table keeps all seven voltages. Leaving out any one of them and interpolating from its neighbours moved the
  table at that voltage by 1.2 to 7.2 counts in the seven parameter files of tests/cases, more than one count.

## The solver's step

The same bands 6 and 7 deck at a 40 ps step instead of 20 ps read every frequency 2.1 to 6.2% higher, so the
table decks keep the 20 ps step of every ring bench.
