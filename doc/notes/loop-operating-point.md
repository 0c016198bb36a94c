# Loop benches: band and gain taken at 0.85 V instead of at vpre

- The loop, ten-cycle and filter benches chose the band at vtune = 0.85 V and took Kvco there. Calibration counts the bands at vpre and every lock starts from vpre, which sits at 0.84, 0.75 and 0.93 V at tt, ss_hot and ff_cold, and the loop settles at the lock voltage, where the slope can differ a good deal from the slope at 0.85 V.
- Fix: each bench first simulates vpre (bias, pump and filter with hold set for 100 ns) and chooses the band as calibration will, from each band's frequency at vpre. The count at N = 8 over 48 ref cycles must lie within 12% of 6N, and the nearest by ratio wins. Kvco is taken at the lock voltage, where the fitted f(vtune) meets the target, and the pump code comes from it as before.
- The loop bench also runs the band that calibration stores farthest from its target at this corner. Over N = 8 to 16 it takes the N whose stored band runs farthest from N x 50 MHz by ratio at vpre, and prints that run's figures with the prefix worst_. Row lock_worst_band holds its lock error under 1000 ps. When that band is the one for N = 16, the N = 16 run is reported again rather than repeated.

Settling runs of the loop bench (split form, schematic, `signoff sim` on commits c2554c0 and e2a4367 at tt and 390f068 at ss_hot and ff_cold):

| Corner | vpre | Band for N = 16 | Lock voltage | Kvco at lock voltage | Pump code | Lock error | Worst-placed band | Its lock error |
|---|---|---|---|---|---|---|---|---|
| tt | 0.836 V | 6 (851 MHz) | 0.721 V | 457 MHz/V | 2 | 23.0 ps | 3 for N = 9, +10.8% | 20.1 ps |
| ss_hot | 0.750 V | 7 (875 MHz) | 0.531 V | 394 MHz/V | 3 | 44.1 ps | 7 for N = 16, +9.3% | 44.1 ps |
| ff_cold | 0.928 V | 5 (861 MHz) | 0.832 V | 602 MHz/V | 1 | 8.5 ps | 1 for N = 8, +9.9% | 2.5 ps |

- Before the change, Kvco at 0.85 V was 429, 256 and 595 MHz/V (filter bench, clean-clone run of 51b5ceb), and the loop bench used pump codes 2, 5 and 1. At ss_hot the band chosen at vpre for N = 16 is band 7, which locks only 81 mV above the bottom of the window with a slope of 394 MHz/V, so the code dropped from 5 to 3. The band chosen at 0.85 V before is not in the recorded figures.
- The ten-cycle and filter benches refine the lock voltage with two longer-settled points 20 mV either side of it. They find 0.728, 0.543 and 0.829 V at tt, ss_hot and ff_cold, against 0.721, 0.531 and 0.832 V from the loop bench's quadratic fit, and a local slope of 493, 337 and 654 MHz/V. The quadratic's slope is 15% high at ss_hot, near the bottom of the window, but both give the same pump code at every corner.
- With the local slope the filter bench's worst margin over the codes that put the bandwidth in 2 to 5 MHz is 48.9, 46.5 and 47.9 deg at tt, ss_hot and ff_cold, against 47.0, 44.9 and 49.6 deg with the slope at 0.85 V. The higher gain at ss_hot moves the serving codes down, away from code 6, which had the 44.9 deg.
