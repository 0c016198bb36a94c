# Tuning bench: first window inside the bias start-up

- The first tuning run at tt stopped with "fewer than three edges" in the window of band 0 at 0.45 V. The ring fell from 307 to 230 MHz over its first 25 ns.
- Cause: the window opened 20 ns after the ring was enabled, while the bias was still settling from power-up (about 75 ns at tt, 166 ns at ss_hot after the supply ramp in the bias bench), and band 0 at 0.45 V gives only two or three edges in 12 ns.
- Fix: the ring is enabled at 80 ns, once the bias is up (the stopped ring costs little simulation time), the first window opens at 95 ns, and each window is 14 ns long so that the slowest band still gives three edges.
