# Ten-cycle bench: spur taken from a locked run

The reference spur is a figure of the locked loop, and the correction row needs a starting phase error large enough
to move the control voltage by 1 mV. A phase error of e at the PFD puts Icp e on the filter each cycle, and each such
charge moves the ring's phase by about 2 pi Kvco R1 Icp e within a few R1 C2. For -35 dBc this allows no more than
about 35 ps at code 4 and 416 MHz/V, while 1 mV on C1 needs 12 fC, which is 350 ps at code 2 for one cycle. The two
figures can't come from the same ten cycles, so the bench now runs two decks from the same start:

- The locked run: the loop core (bias, PFD, pump, filter, ring, phase buffer, divider, with the tile phases loaded by
  the standard input stage) with ref placed on the first fb edge. One cycle settles and the spur is the 50 MHz tone
  of the pdiv edge phase over the next eight, as before. The tile-clock path is left out because it runs from the
  phase buffer's outputs at the ring's own rate and can't put a 50 MHz tone on the ring. The run prints the largest
  phase error in the window (locked_error_ps) and the spread of the sampled control voltage (locked_drift_mv).
- The ten cycles: the whole clock generator, tile clock into 100 fF, with ref placed 400 ps before the first fb
  edge (fb late). Count, correction and power come from these cycles.

Both start from the state of the start deck 2.5 ns before its first fb edge, with the divider counting and the ring
settled at the lock voltage (see the note on the ring's start drift). fb came within 3 ps of the predicted time.

The pump code is now the controller's: the band by the counts at vpre and the table's acceptance, the speed class
from its speed band, and the code from the generated table for N = 16 and that band. With the committed table
(every corner in class 1) that is code 2 for band 6 at tt and code 3 for band 7 at ss_hot, where the gain misread
during the ring's drift had chosen codes 4 and 7.

Results on the extracted ring (benches/cycles.py through the signoff environment, CLOCKGEN_DECKS=1):

| Corner | Band, code | Kvco, MHz/V | Locked error, ps | Phase tone, mrad | ref_spur_dbc | ripple_spur_dbc |
|---|---|---|---|---|---|---|
| tt | 6, 2 | 416 | 8.0 | 1.86 | -60.6 | -60.7 |
| ss_hot | 7, 3 | 259 | 17.8 | 1.43 | -62.9 | -62.9 |
| ff_cold | 5, 1 | 545 | 21.6 | 2.96 | -56.6 | -57.4 |

In lock the two spur figures agree within 0.8 dB, and every corner lies at or below the -54 dBc that the plan
budgeted for 5% pump mismatch and the PFD's reset pulse. We did not vary the mismatch or the reset pulse apart, but
at 21 dB or more inside the limit neither the pump nor the PFD needs to change for this row.

The phase error still walks by 2 to 3 ps a cycle in the window while the loop takes up the last 0.02 to 0.04% of
frequency error that the settled ring run left (800.14, 800.29 and 800.26 MHz at tt, ss_hot and ff_cold). That
residual correction is inside the tone window and is counted in the figure.
