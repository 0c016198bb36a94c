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

## The model's vtune load

The clean-clone run of commit 7520e0b, with the 0.25 pF C2, met filter_margin at every corner (47.31 deg at ss_hot)
but moved model_step_agreement at tt from 18.4 to 20.3%, over its 20%. The loop model's transient deck stood the
V-to-I on vtune as the plan's 30 fF, while its open-loop filter is fitted with the stopped ring as the load. The loop
bench's load check reads the compact core's vtune admittance as 53.4, 54.8 and 52.2 fF at 1 MHz at tt, ss_hot and
ff_cold, so the model's deck now holds 55 fF. With the smaller C2 the missing 25 fF weighed more on the third pole.

| Ten-cycle bench at tt, C2 0.25 pF | model_step_agreement (%) | transistors: error at edges 8, 9, 10 (ps) | model (ps) |
|---|---|---|---|
| model with 30 fF (clean-clone run of commit 7520e0b) | 20.3 | 412.3, 306.5, 179.7 | |
| model with 55 fF (commit 7520e0b with the change) | 18.66 | 412.3, 306.5, 179.7 | 410.8, 261.8, 134.8 |

The model still moves about 45 ps further than the transistors in the first cycle after the step, as it did on the
first drawn ring (13.0% at tt, note "Ten-cycle bench: the loop model on the same step"), so the row keeps little
room at tt. The loop bench's model_agreement at tt read 7.56%, and the model bench at ss_hot and the logic bench were
unchanged by the 55 fF.
