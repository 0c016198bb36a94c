# Loop model: relock and cold start at ff_cold on the extracted ring

- The clean-clone run on the extracted ring with the 56 um tuning diode (commit 63cf4ba) missed relock (3.5 us) and
  cold start (29.66 us) at ff_cold. The steps from N = 8 to 16 and 16 to 15 timed out until no band was left, 15 to
  16 on band 5 settled in 2.7 us without a declared lock, and the cold start at N = 8 (band 0, counting 52 against
  48) locked only after the sweep that the first N step's write started again.
- Three things were wrong in that run. The model's late threshold read 300 ps instead of about 600 ps (note on the
  late threshold grid), so lock needed 32 cycles under 300 ps. The pump codes came from the schematic ring's fits.
  Band 0 sat 8% above its target at vpre, near the 10% acceptance limit, so that cold start began far from lock.
- Each of these turns a slow settling tail into a relock timeout, and a timeout drops the band, which for N = 16 at
  ff_cold was the only serving one. That run's folders were not kept, so we could not confirm the mechanism. On the
  present ring (60 um diode) neither the 300 ps threshold nor the old table brings the miss back. A cold start at
  N = 8 and three steps on the new ff_cold parameters locked within 1.24 to 1.38 us of each write with the threshold
  forced to 300 ps, and within 1.32 to 1.36 us with the old table and the 300 ps threshold together (model,
  runs of the bench's step sequence outside signoff).
- Fix: the PFD deck and the acceptance test of the threshold fit, new parameters and pump-code table from the
  extracted ring, and the re-centred bank (band 0 now counts 50 at ff_cold). The 72 steps at ff_cold then all
  settled and locked, worst relock 0.58 us, cold starts 10.68 to 11.02 us (model, parameters of the model bench at
  commit 70402cf).
