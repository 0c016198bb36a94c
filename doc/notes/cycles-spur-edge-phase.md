# Ten-cycle run: reference spur from the ring's edge phase

- The ten-cycle bench printed ref_spur_dbc from the 50 MHz tone of vtune through the narrow-band FM formula (beta = Kvco x ripple / fref). That figure depends on the measured Kvco and assumes that vtune is the only path to the ring, so it is not a measurement of the spur.
- The bench now takes the spur from the rising edges of pdiv over the last eight reference cycles. Their times, against a fitted straight line, give the ring's phase deviation, and the 50 MHz component of amplitude beta gives each sideband as 20 log10(beta/2). The ripple figure stays beside it as ripple_spur_dbc.
- A straight line alone is not enough. The loop's own correction of the starting error moves the ring's phase by up to about 1.5 rad within the window, and on a synthetic edge train with such a correction and no tone, the line alone read -42 dBc. The fit therefore keeps a cubic drift and four harmonics of 50 MHz with the line. The same train then reads below -60 dBc, and a 10 mrad tone on top of the correction is read within 1 dB (unit tests).
- On the waveform of the ten-cycle run at tt from commit 764d49d, the edge phase gave -44.9 dBc where the ripple formula had given -44.0 dBc.
