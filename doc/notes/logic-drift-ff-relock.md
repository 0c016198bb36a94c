# Logic bench: drift case on ff relocks to N = 12 in 2.28 us

- With the model parameters generated again from the extracted ring with the wider phase buffer and the 56 um
  tuning diode (commit d8e7abc, sweeps opening 150 ns after en), the logic bench passed every scenario but one
  check of drift_ff: calibrated at -40 C and 1.89 V, the relock to N = 12 at 105 C and 1.71 V took 2.28 us against
  2 us. The relocks to N = 8 and 16 in the same case, and every relock of drift_tt and drift_ss, stayed under 2 us.
  On the parameters of the 60 um diode and the first buffer the same case relocked in 1.38, 1.34 and 1.78 us.
- Cause: the bands of the ff ring lose the most reach between the two ends (reach bench at ff_cold, worst margin
  -6.2%), so after the warm-up the cold-chosen band's lock voltage for N = 12 lies far from the preset level, and
  the loop spends the extra time slewing vtune.
- This relock alone is a listed miss, counted apart as drift_misses and kept on the pending list until the V-to-I
  holds the bands' reach over temperature (row reach_margin). Every other check of the drift cases counts in
  failures (note "Logic bench: every drift check counts").
