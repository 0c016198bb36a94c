# Model bench at ff_cold: N = 8 on band 0 at the acceptance edge

- The model bench at ff_cold (commit d351c19, schematic blocks, extracted ring) missed cold_start (28.16 us) and
  relock (2.2 us). The cold start at N = 8 ended its band sweep in cal_fail at 10.01 us. Lock came only after the
  first N step's write at 18 us had started a second sweep, for N = 16, so the first four steps never settled.
  The other 68 steps settled within 0.60 us.
- Cause: band 0 is the only band near N = 8 at ff_cold, and it lies at the edge of the acceptance. The controller
  accepts a count of at most 51.84 (8% above 48). The table now gives 51.77 counts at vpre (0.928 V), and the ring
  itself 51.90 in the same deck. The gate counts whole fb edges, 51 or 52 depending on where the ring's phase lies
  when it opens, so the controller rejects band 0 whenever it catches 52. No other band can serve N = 8, so the
  sweep fails. We infer this from the timing, since the model's event log does not hold the counts.
- Cold starts at N = 8 of 12 us outside signoff, on the model of the same commit: with this run's parameters at a
  31 ps step the sweep also ended in cal_fail (9.99 us), and with the old parameters of tests/cases at the bench's
  90 ps step it locked at 11.11 us. The miss follows the table, not the relock runs' longer step.
- The old table read band 0 at 51.68 counts there, because its 0.85 and 1.05 V points were read in the tuning
  path's undershoot (note "Model bench: oscillator table read while the ring still settled"). The runs of commit
  fa1d6a2 caught 51 at that count and met both rows. With the table read after the ring settled, and the ring's own
  count above the limit, those passes rested on the phase of the gate.
- Not fixed here. The acceptance of 8% above 6N is the widest that leaves the 3% drift allowance on band 7 at
  ss_hot (model/pump_table.py), so it can't be widened without eating that allowance. The fix is the one planned
  in the architecture for review D14: accept a band by its reach from vpre on the side of its target instead of a
  fixed count window, or place band 0 lower at ff_cold. Until then cold_start and relock at ff_cold depend on the
  gate's phase, and on this commit they are missed.
