# Loop filter: C2 cut to 0.25 pF for the compact core's vtune load

The clean-clone run of commit 4d76348 (the compact core with its links on met4, and its own model cases and pump
table) failed one row that was met before: filter_margin at ss_hot gave 44.49 deg against 45. The row takes the
worst margin of every pump code whose bandwidth lies in 2 to 5 MHz at the Kvco measured at the lock voltage, so it
asks the filter with its real vtune load to hold 45 deg up to near 5 MHz.

- Cause: at ss_hot the ring's gain at the lock point for N = 16 is 349 MHz/V (band 7), which puts code 4 at
  4.415 MHz, where the filter kept only 44.49 deg. The same run's fit gave the zero at 0.73 MHz and the poles at
  19.4 and 96.8 MHz. The compact core's V-to-I loads vtune with its lvt input pair, about twice the 30 fF the plan
  allows for, and its admittance costs about 5 deg more at 4.4 MHz than the capacitors alone would. On the first
  drawn ring (190.8 MHz/V at ss_hot) the codes inside 2 to 5 MHz sat lower and the row read 48.0 deg, and on the
  compact core before the met4 links code 4 lay at 4.28 MHz and gave 45.33 deg.
- Fix: C2 goes from 0.35 to 0.25 pF (one plate of 11 um instead of 13.08 um), which moves the second pole up by
  about a third. The bandwidth changes by under 1% through C1/(C1 + C2), and the ripple on vtune grows with the
  smaller C2.

Ten-cycle bench at ss_hot (`signoff sim signoff/clockgen.toml cycles --corner ss_hot`), extracted ring of commit
f8220a8, schematic filter:

| C2 | filter_margin (deg) | ref_spur (dBc) | cycle_correction (mV) | model_step_agreement (%) |
|---|---|---|---|---|
| 0.35 pF (clean-clone run of commit 4d76348) | 44.49 | -63.17 | 8.34 | 11.02 |
| 0.25 pF (commit 3494271 with the change) | 47.31 | -61.46 | 7.65 | 10.01 |

The model cases hold the filter fitted by the model bench, so they and the pump table were generated again after
the change.
