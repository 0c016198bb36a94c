# Logic bench: timeout case lost lock during its own slowdown

- On the extracted ring's parameters the case timeout_to_cal_fail chose N = 10 on band 3 at tt, slowed the ring by
  16% over 4 us and then asked for N = 8. Lock was lost at 15.73 us, during the slowdown, with vtune at 1.07 V and
  rising (logic bench, tt fit of commit 70402cf), so the relock it is meant to test never started from lock.
- Cause: the loop tracks a ring that moves 20 MHz/us with a phase error that grows as the gain falls towards the
  window top (215 MHz/V above 1.05 V for band 3 at tt, against 309 at the lock voltage), and it crossed the late
  threshold. The case's move had been smaller on the schematic ring.
- Fix: the slowdown lasts at least 4 us and at least as long as 2% a microsecond allows, and the N step follows
  0.5 us after it. Temperature moves the ring far more slowly than that.
