# Ten-cycle bench: ring still settling through the lock point and the ten cycles

- The clean-clone run missed ref_spur at tt and ss_hot (-29.8 and -24.9 dBc). The same bench rerun on the extracted
  ring of commit b776758 gave -30.1 and -26.1 dBc. Over the ten cycles the phase error at the PFD went from -168 to
  +398 ps and back to +235 ps at tt, and from +418 to +664 to +383 ps at ss_hot, while the ring's period fell from
  1256.6 to 1247.3 ps (tt). The loop was still pulling in a frequency error for the whole window, and its correction
  pulses were the 50 MHz tone that the bench measured.
- Cause: the ring runs fast after en while ib_ring, the rail and td settle, with a time constant near 20 ns. A
  700 ns run of the loaded ring at tt (band 6, 0.893 V) gave 904 MHz over the first 10 ns, 800.6 MHz at 85 ns and
  798.1 MHz from 135 ns on. At ss_hot (band 7, 0.877 V) it gave 842, 801.2 and 796.8 MHz at 15, 85 and 165 ns.
  After that the ring creeps by about 0.07% in 500 ns at both corners.
- The lock point's windows opened 51 to 103 ns after en, so the refine step's two points, 26 ns apart, read part of
  the drift as gain. It gave 269 and 100 MHz/V at tt and ss_hot against 416 and 259 MHz/V on the settled ring, and
  put the lock voltage 20 and 70 mV low (0.878 and 0.818 V against 0.898 and 0.889 V). The pump code was then
  chosen from that gain (4 and 7).
- The ten-cycle deck enabled the ring 60 ns before the first ref edge, so the loop started about 0.5% slow in
  frequency with a ring that was still slowing.
- Holding a few slow nodes by .ic while the ring is off does not help: the rail rises within the nanosecond before
  the ring starts, and the run was still 1% off 20 ns after en.

Fix:

- Every window of the lock point opens 150 ns after en, where the ring lies within 0.01% of its settled frequency.
  The band sweep takes all bands at vpre first and then at 0.2 V away, so only the band changes between the windows
  that set the counts.
- A run of the loaded ring at the lock voltage settles it, and the loop decks start from every node of the ring,
  phase buffer and bias as that run left them, with the ring running from the first instant.
