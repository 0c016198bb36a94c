# Ten-cycle run: reference spur from the ring's edge phase

- The ten-cycle bench printed ref_spur_dbc from the 50 MHz tone of vtune through the narrow-band FM formula (beta = Kvco x ripple / fref). That figure depends on the measured Kvco and assumes that vtune is the only path to the ring, so it is not a measurement of the spur.
- The bench now takes the spur from the rising edges of pdiv over the last eight reference cycles. Their times, against a fitted straight line, give the ring's phase deviation, and the 50 MHz component of amplitude beta gives each sideband as 20 log10(beta/2). The ripple figure stays beside it as ripple_spur_dbc.
- A straight line alone is not enough. The loop's own correction of the starting error moves the ring's phase by up to about 1.5 rad within the window, and on a synthetic edge train with such a correction and no tone, the line alone read -42 dBc. The fit therefore keeps a cubic drift and four harmonics of 50 MHz with the line. The same train then reads below -60 dBc, and a 10 mrad tone on top of the correction is read within 1 dB (unit tests).
- On the waveform of the ten-cycle run at tt from commit 764d49d, the edge phase gave -44.9 dBc where the ripple formula had given -44.0 dBc.

The ten-cycle bench after the change (`signoff sim`, schematic, every block on transistors, commits c2554c0 at tt and 390f068 at ss_hot and ff_cold):

| Corner | Band, pump code | Phase tone | ref_spur_dbc | ripple_spur_dbc | Ripple figure before |
|---|---|---|---|---|---|
| tt | 6, 2 | 11.9 mrad | -44.5 | -43.6 | -44.0 |
| ss_hot | 7, 3 | 14.3 mrad | -42.9 | -42.6 | -60.4 |
| ff_cold | 5, 1 | 15.6 mrad | -42.2 | -42.0 | -42.5 |

The two figures now agree within 1 dB at every corner. The ss_hot figure before (clean-clone run of 51b5ceb) came from a run at pump code 5 with the band chosen at 0.85 V. The band now locks at 0.54 V, near the bottom of the window, with 2.2 mV of ripple on vtune, and the spur is 17 dB worse than before but still 7.9 dB inside the limit. We have not yet separated how much of that comes from the pump code and how much from the lower operating point.
