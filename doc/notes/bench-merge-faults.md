# Bench faults met when the pieces of the sign-off rework came together

- The first clean-clone run after the merges (commit 4973516) stopped the ten-cycle bench at every corner with
  "module 'model.blocks' has no attribute 'TABLE_PERIODS'". The ten-cycle bench measured the model's oscillator
  row over the table deck's old period count, which the model bench's new table deck no longer keeps. The bench
  now measures the row over two periods of the band's floor, as it was run when its figures were taken (commit
  a44894e), and the clean-clone run of that commit met every row of the bench.
- The ten-cycle bench held the model's step at 2 ps by swapping a module constant around run(). Once run() took
  the step as an argument whose default was bound when the module loaded, the swap no longer reached the deck and
  the comparison would have run at 31 ps, where its start can't be placed. The step is now passed to run().
- The unit test of the deck slots' order failed once under load: a deck that had counted the decks ahead of it
  before a dearer ticket arrived could still take the slot freed after it. A deck now counts the decks ahead and
  tries for a slot with the queue locked, and tickets arrive under the same lock.
