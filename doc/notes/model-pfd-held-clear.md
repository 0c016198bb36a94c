# Loop model: PFD flops set under a held clear

The loop model's PFD is a pair of XSPICE flops with D tied high, cleared by hold or by the and of both outputs,
and its late level samples on each falling ref edge whether the PFD pulse of that cycle passed the late threshold.
Twice the model locked falsely with both flops set: in the relock of the resets scenario at a 90 ps step (note
"Logic bench: the relock step of 90 ps") and in the timeout case of the old search (note "Logic bench: timeout case
declared lock on a jammed model PFD").

## Cause

- Each flop took its clock at the ref or fb edge and posted its output the whole edge delay (326 ps at tt) later.
  A clear that rose inside that window had to overtake the output still in flight. In the timeout case hold rose
  210 ps after the edge pair. The flops' outputs still rose at 326 ps and stayed set, while the flops themselves
  had taken the clear, so they ignored every later change. Clear then stayed high through the and gate, and
  nothing reset them.
- The same edges in a deck of the PFD alone, without the analog loop, were cleared as they should be. So the loss
  depends on the analog solver's backups around the event, which only the loop deck at 90 ps gave.
- seen, the latch of the late level, was a flop clocked by the threshold crossing. A pulse that stayed high
  crossed only once, so late was read for one cycle and then never again. The block's latch is set by the level
  of its threshold detector and sets again after each clear pulse while that level is high.

## Fix

- The flops take the clock and the reset with the same delay (50 ps, the model's reset delay), and the rest of
  the edge delay is a buffer on up and dn, as the block's output drivers are. No output can then be overtaken.
  The and gate and the late ramp read the flops, as in the block. A flop is still blocked by a clear at its clock
  edge, and the edge delay, the minimum pulse and the late threshold from the block benches are unchanged.
- seen is clocked by the crossing gated with the inverse of its clear, so a pulse still past the threshold after
  the clear pulse sets it again. late is then judged every reference cycle from that cycle's pulse.
- Unit tests drive the PFD and late level alone with synthetic edges: fb 2.3 ps ahead of ref with hold 200 ps
  later, a pair that sets both flops at a hold release, edges in lock, a steady 0.2% frequency error of either sign
  on the tt, ss_hot and ff_cold parameters, a pulse that never ends, and an error that goes away. The last but one
  fails on the old late level. The PFD tests pass on the old PFD too, because the loss needs the loop deck.

## Runs

Every figure is from the loop model.

- The old timeout case (benches/logic.py of commit 51d31b1, model parameters unchanged since) at 90 ps, run alone
  with the PFD nodes saved: on commit 6e2e19b both flops set at 30.2303 us and stayed set to the end, band 5
  declared lock and cal_fail never came (three checks failed). On commit 8a6e707 both serving bands 5 and 6 were
  released, the relock timed out and cal_fail was reached, every check passed.
- The resets scenario runs at the relock step of 90 ps again (RELOCK_STEP). calibration_fails stays at 31 ps, for
  its own reason in the note on the relock step.
- The listed miss of drift_ff is gone, so its relock to N = 12 counts in failures like every other check.
- Logic bench, no corner, commit 8a6e707: failures 0, drift_misses 0, cases 12, 4.0 CPU-minutes (user and
  system). resets passed at 90 ps, with the tile clock at 499.94 MHz after the reset in the relock. Relock times:

| Case | N = 8 | N = 16 | N = 12 |
|---|---|---|---|
| drift_tt (us) | 0.94 | 1.48 | 1.46 |
| drift_ss (us) | 1.32 | 1.34 | 1.36 |
| drift_ff (us) | 1.44 | 1.34 | 1.30 |
- Model bench at tt, commit 8a6e707: relock 0.64 us, cold start 11.1 us, phase margin 49.94 to 55.39 deg, loop
  bandwidth 2.695 to 3.995 MHz, table count error 1, every row met (4.5 CPU-minutes).
- Loop bench at tt, commit 8a6e707: model_agreement 8.449% (at most 20), static phase error 3.586 ps, worst band
  lock error 23.1 ps, every row met (2.8 CPU-minutes).
