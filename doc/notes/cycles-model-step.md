# Ten-cycle bench: the loop model on the same step

The ten-cycle run is the only run with every block on transistors, so the ten-cycle bench also runs the loop model
on its step and prints how far the two part (row model_step_agreement). The model is fitted at the corner from the
bench's own decks and runs with fixed codes, the band and pump code that the transistor run uses.

| Model parameter | Taken from |
|---|---|
| Oscillator row of the band in use | the refine deck, at the model table's points that bracket the lock voltage (0.85 and 1.05 V at tt) |
| Pump up and down currents | the pump's DC deck at the code in use, 0 V to vdd in 50 mV steps |
| PFD edge delay and minimum pulse | the up and dn pulses of the ten-cycle run's locked cycles 1 to 7 |
| Divider delay | fb against the pdiv edge before it, same cycles |
| Filter | the lf netlist with 30 fF on vtune, as the model's deck holds it |
| Preset | the model's own lock voltage on its row, so it starts in lock |

- A fixed-code run reads only the band and code in use, so every row and code of the model's tables holds those.
  The row carries the measured segment's line beyond its two points, and the bench fails if the model's vtune
  leaves them. late feeds no controller in a fixed-code run, so its threshold stays at 1 ns.
- The model starts at the step: fb lands the transistor run's error at edge 8 after its first ref edge. Three short
  runs place its ring's start to within 2 ps of that error before the run that is compared.
- The comparison covers the two comparisons after the step edge. The phase part is the largest difference in
  movement from the step edge, against the transistor run's largest movement (about 260 ps at tt), and the
  correction part is the difference in correction against the transistor run's correction. The row takes the
  larger. The specification's 20% is judged against the response rather than the 400 ps step, which is stricter.

## Step of the model

With the model's own 31 ps largest step, its fb edges came on the analog step after each ring edge. The placement
did not converge (first errors of 536.8, 381.8 and 350.8 ps for a wanted 367.6 ps), and on the ten-cycle waveform of
the run of commit 5241676 the phase part read 19.7%. Held at 2 ps (`loopmodel.run_at_step`), the placement came
within 0.2 ps and the phase part read 9.5% on the same waveform. The four model runs take about 15 s of CPU.

## Figures

`signoff sim signoff/clockgen.toml cycles`, extracted ring, other blocks schematic, model fitted in the same run:

| Corner, commit | Transistors: error at edges 8, 9, 10 (ps) | Model (ps) | Correction, transistors / model (mV) | Phase part | Correction part |
|---|---|---|---|---|---|
| tt, afd6c94 | 390.3, 265.9, 131.4 | 390.8, 232.8, 101.8 | 7.90 / 7.40 | 13.0% | 6.3% |
| ss_hot, afd6c94 | 369.7, 287.4, 176.7 | 370.3, 258.3, 142.3 | 16.71 / 13.93 | 18.1% | 16.6% |
| ff_cold, afd6c94 | 399.0, 277.4, 159.5 | 400.1, 257.1, 140.1 | 4.57 / 4.04 | 9.0% | 11.6% |

The row reads 13.0%, 18.1% and 11.6%. The model's Kvco is the slope of the measured segment, 400, 199 and 501 MHz/V
against 406, 188 and 538 MHz/V from the refine points at the lock voltage. At ff_cold the lock estimate lay within
50 mV of 0.85 V, so the row holds three points (0.65, 0.85 and 1.05 V).

At every corner the model moves further than the transistors (34 and 30 ps more at tt) while its correction is 6 to
17% smaller. A lag between vtune and the ring's frequency, which the model's oscillator does not have, would give
that sign, and a pump that delivers more charge in a short pulse than its DC currents would give the smaller
correction. Neither was measured here. ss_hot has the least margin, 1.9 points under the limit.
