# Tuning bench: first window inside the ring's start transient

- The first tuning run at tt stopped with "fewer than three edges" in the window of band 0 at 0.45 V. The ring fell from 307 to 230 MHz over its first 25 ns, and band 0 at 0.45 V gives only two or three edges in a 12 ns window.
- A run of the loaded ring alone at ff_cold (band 5, 0.83 V, en at 10 ns, 400 ns) showed the cause: the ring runs up to 4% fast for about 40 ns after en (834 MHz falling to 803 MHz), while ib_ring and the tuning diode settle. The bias itself was already at its operating point.
- Fix: the ring is enabled at 50 ns and the first window opens at 100 ns, and each window is 14 ns long so that the slowest band still gives three edges.
- The same transient spoilt the first ten-cycle run at ff_cold, whose first ref edge came 30 ns after en: the ring was still fast, the frequency error swamped the starting phase error, and the correction came out as 0.01 mV. The first ref edge now comes 60 ns after en.
