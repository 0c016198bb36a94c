# Ring: slow pole at the tuning diode

- In the first full tuning runs with both V-to-I halves, the frequency at vtune = 0.45 V depended on the code before it. Band 4 gave 466 MHz after a step down from 1.25 V and 434 MHz after a long stay at 0.45 V (tune_pn11f against the quick run pn11, ss_hot).
- Cause: near the window bottom the tuning diode carried only a few uA, and it drives the gates of the tuning mirror, about 3.7 pF at l = 1 um. The time constant was about 25 ns, a pole near 6 MHz, which would also have cost phase margin at the loop's 2 to 5 MHz bandwidth.
- Fix: the tuning diode and mirror went to l = 0.5 um with 2 um fingers, and a 20 uA floor sink keeps the diode on at every vtune. The fixed mirror was reduced by the same 0.2 mA of rail current.
- After the fix a vtune step from 1.25 V to 0.45 V settles in about 6 ns, with a time constant near 1.3 ns that includes the 10 kohm source (tune_final_tt, band 5). We tried a wider tuning mirror and a wider pfet half, which gained ss_hot overlap (7.8% against 6.0%) but left a tail of about 4 ns (tune_e6f, all corners), so we kept the faster version.
