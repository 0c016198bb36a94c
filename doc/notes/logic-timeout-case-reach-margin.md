# Logic bench: timeout case declared lock on a jammed model PFD

- With the model cases and pump table from the compact-core extraction, the case timeout_to_cal_fail chose N = 8
  on band 2, moved the ring by 1.34 over 17 us (printed as "slowed by -34%", a speedup) and then asked for N = 13.
  Its serving bands 5 and 6 missed 650 MHz by 0.1% and more at the table's lower end. The controller declared lock
  on band 5 and never timed out, so three checks failed (logic bench, no corner, commit 51d31b1, model).
- The trace does not show a lock on a 0.2% frequency error. After the N step band 5 ran at 875 MHz (fb every
  14.85 ns against 20 ns), and vtune only crept from 0.836 to 0.808 V in 10 us. A rerun of that deck with the PFD
  nodes printed shows the reason. Hold rose 200 ps after a ref edge, and an fb edge came 2.3 ps before that ref
  edge. Both PFD flops set 0.33 ns later, after clear had risen, and stayed set while clear stayed high. With up and
  dn high together the pump currents cancel and vtune drifts only where they differ. The late level rises only on a
  new crossing of its threshold, so a PFD stuck high reports no late, and the lock detector counted 32 clean
  cycles and declared lock 0.72 us after the step.
- In the step to N = 8 of n_steps_and_loss_of_lock the fb edge came 3.7 ps after ref, and neither flop set.
- The lock detector follows the architecture (32 cycles without late), and needs no frequency test. With a
  working PFD a 0.2% error moves the phase 38 ps a cycle, past the 1.06 ns late threshold within 28 cycles, and
  keeps it past that threshold for most cycles between slips. So the controller RTL is left as it is.
- The jam belongs to the loop model's PFD (model/loopmodel.py, a clock edge taken just before a held clear),
  which lies outside this fix. It is reported for a separate change.
- The case itself was marginal on both sides. A band 0.1% short at a table end depends on where the fit ends, and
  the locked band of the nearest slowdown case (0.78, N = 9 on band 3) sat on its window top with 0.01% to spare.
  Runs of that case and of 0.79 (2.9% miss) lost lock during the ramp, the latter at 21.4 us with vtune at 1.08 V,
  where band 3 has its lowest gain.

## Fix

- The search now requires 3% on both sides, which is more than the sweep count's 2% resolution. Every serving
  band of the second N misses it by at least 3% over its whole table, and the locked band still reaches its N
  with the ring moved 3% further either way.
- A slowdown is preferred, then two serving bands, then the smallest move. On the compact-core tt fit no slowdown
  within 35% keeps both margins (the best, 0.81, misses by 0.4%), so the case is a speedup.
- The case printed is "locked at N = 16, ring sped up by 33% over 17 us, then N = 9 whose bands [3] miss it by
  3.1% or more". No check or limit changed, and the ramp still moves at most 2% a microsecond.

## Runs

Logic bench, no corner, commit e23a7ea, model: failures 0, drift_misses 0, cases 12. Relock times:

| Case | N = 8 | N = 16 | N = 12 |
|---|---|---|---|
| drift_tt (us) | 0.94 | 1.48 | 1.46 |
| drift_ss (us) | 1.30 | 1.34 | 1.36 |
| drift_ff (us) | 1.44 | 1.34 | 1.28 |

The listed miss of drift_ff (relock to N = 12) is met on these parameters at 1.28 us against 2 us, and it was
2.26 us on the old ring. The bench took 3.4 CPU-minutes (user and system).
