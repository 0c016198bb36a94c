# Ring: bank centred between band 0 at ff_cold and band 7 at ss_hot

- In the clean-clone run of commit 63cf4ba (extracted ring, tuning diode 56 um) band 0 ran 439.4 MHz at vpre at
  ff_cold, 9.9% above the 400 MHz of N = 8 and just inside the 10% that calibration accepts, while band 7 ran
  784.3 MHz at vpre at ss_hot, 7.9% above the 727 MHz floor for N = 16. The cold start at N = 8 at ff_cold locked
  late, and a quadrature sample with mismatch at ss_hot read band 7 low enough to find no band for N = 16.
- The tuning diode sets every tuning current at once, so it moves all bands together. Between the two sizes drawn
  before (56 and 72 um) both ends move by about 0.8% a micron in opposite directions, and 60 um splits the room.
- Reach bench on the extracted ring with the 60 um diode (commit b776758, one run at each corner):

| Corner | Band 0 at vpre | Band 7 at vpre | Worst reach margin | Pushing at 0.85 V |
|---|---|---|---|---|
| ss_hot | 261.6 MHz | 765.3 MHz | -0.80% (band 7 up) | 3.99% |
| ff_cold | 424.3 MHz | 1060.6 MHz | -4.07% (band 4 up) | 4.05% |

- Band 0 at ff_cold now counts 6.1% above N = 8 and band 7 at ss_hot 5.3% above the floor for N = 16. The reach
  margins improved from -2.33 and -6.42% but stay short, because the drift after calibration is set by the V-to-I's
  temperature behaviour at the window ends, which the diode doesn't change.
- The phase buffer's wider first inverters then loaded every ring node more, and the two ends moved apart again.
  The reach bench on the extracted ring with the new buffer gave, for two diode sizes (one run at each corner):

| Tuning diode | Band 0 at vpre, ff_cold | Band 7 at vpre, ss_hot | Worst reach margin, ff_cold / ss_hot |
|---|---|---|---|
| 52 um | 447.5 MHz (11.9% above N = 8, outside the acceptance) | 771.9 MHz | -8.79 / -3.81% |
| 56 um | 431.2 MHz (7.8% above) | 753.0 MHz (3.6% above 727) | -6.23 / -2.20% |

- The diode went back to 56 um, which leaves 2.0% to the acceptance at ff_cold and 3.6% at ss_hot, and every target
  is served at both corners.
