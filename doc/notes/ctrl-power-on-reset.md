# Controller: outputs unknown in the first cycles after power-up

- Seen in the reset test with its three-cycle wait removed: the first samples after time zero held x on ring_en,
  sel and div (five bits). The late reset that stops the ring after en has closed was two flops without a reset of
  their own, so these outputs were unknown until the second ref edge.
- Cause: a late stop on the functional reset is needed while the ring runs (a stop at once can cut a tile-clock
  phase), but at power-up the ring has never run and nothing needs to wait.
- Fix: a power-on reset input, por_b (asynchronous, active low). It clears every flop like rst_b, and it also sets
  the late-reset flops and clears ring_en, sel and div at once. rst_b keeps the late stop. The reset test now
  asserts both resets at time zero and samples 1 ps later, then samples again 1 ps after rst_b falls with the ring
  running.
- Runs: `benches/reset.py` gave unknown_bits 0 and checked_bits 2730 with por_b in place. The same test on a copy
  whose ring_en, sel and div flops had the por_b clear removed gave unknown_bits 5, all in the first sample.
