# Switch box: resolution time constant of the synchronisers

The controls sel0, sel1, div0, div1 and en reach the oscillator domain through two flops each on the fall of the
selected clock (xs0a and xs0b, and so on). The first flop has one period of the selected clock, 1.25 ns at 800 MHz,
to resolve before the second samples it. We measured the first flop's resolution time constant on the schematic
switch box of commit c993da3 (note "Switch box: one clock pair per domain"), at tt and ss_hot.

## Method

The deck holds the fall domain as in the switch box: the selected clock c from a pulse source with a 40 ps edge
through 100 ohm and a bench_drive stage, then cn, fall_ckb and fall_ck with the switch box's sizes and wire
estimates, loaded by fifteen swbox_dff flops. One of them is the flop under test, whose q drives the second flop's
data input as in the switch box, and the thirteen others hold their data low. The data input rises through a
bench_drive stage from a pulse source whose delay is the swept variable. The deck includes the corner's model
header as signoff writes it and runs with signoff's ngspice start-up file, trap, a 1 ps step limit and reltol 1e-7
(abstol 1e-14, vntol 1e-9), because at reltol 1e-5 the delay stopped growing below offsets of about 1e-15 s.

- A bisection on the source delay, one deck per step, finds the metastable point to 7e-18 s: data edges earlier
  than it are captured, later ones are not.
- Every captured step gives a clock-to-output delay (fall_ck to q, 50% crossings) at its offset from the final
  point, so the bisection itself lays the offsets out about a factor of two apart from 6e-11 s down to 4e-18 s.
- tau is the least-squares slope of the delay against -ln(offset) over the range where the points lie on a straight
  line (clockgen.switching.resolution_time_constant). Below about 4e-16 s the delay stops growing at both
  corners, which is the limit of the simulator's tolerances, and those points are left out.
- A data edge fails when the first flop's output is still unresolved when the second samples, one period later
  less the second flop's setup (the data-to-clock offset of the metastable point, 86 ps at tt and 114 ps at ss_hot).
  Both sides of the metastable point are taken as equally wide (clockgen.switching.failure_interval).

## Results

| Corner | tau (ps) | Fit range (s) | Points, largest residual | Failure chance per data edge at 800 MHz | MTBF, one edge every 160 ns |
|---|---|---|---|---|---|
| tt | 30.8 | 5e-15 to 2e-12 | 9, 2.1 ps | 2.3e-17 | 217 years |
| ss_hot | 44.5 | 2e-13 to 4e-12 | 5, 0.4 ps | 6.4e-12 | 6.9 hours |
| ss_hot, deep part | 35.2 | 4e-15 to 6e-14 | 4, 2.0 ps | 8.6e-14 | 21 days |

At tt the delay grows by 22 ps for each halving of the offset over three decades, a clean exponential. At ss_hot
the slope is 44.5 ps near the clock edge and falls to about 35 ps below 1e-13 s, where the latch resolves after the
clock has finished its edge. The 44.5 ps fit, extrapolated, overstates the delay at small offsets, so its figure is
the bound we quote.

The controller changes at most one control bit every 8 ref cycles (160 ns, the MTBF column), and only during a
relock or a change of ratio or phase, about eight edges in all. A relock then fails with a chance of about 5e-11 at
ss_hot and 2e-16 at tt. A stream of control edges at the controller's highest rate kept up for hours at ss_hot would
be expected to fail once, so if the controller ever toggles controls continuously (it does not today), a third flop
on each control would add a full period of resolution, a factor of about 1e12 at ss_hot.

## Runs

The deck was run outside the sign-off, 26 decks of about 300 devices a corner, one after another.
