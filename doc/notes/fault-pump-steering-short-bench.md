# Pump steering fault: caught by the pump bench

- The fault with the sink's steering pair swapped was caught by lock_typical, so the faults phase of CI reran the
  whole loop bench at tt (about 25 minutes under load) for it.
- Run on a patched copy, the pump bench stopped with an error twice instead of printing its figures: the mismatch
  against the mean current has no meaning when up and down cancel, and the walk has no meaning when vcp leaves the
  window in every run of one direction.
- Both figures are now left out with a line saying why, and the bench exits normally, so the rows that need them
  are reported as not measured. The fault is aimed at pump_current_error. `signoff sim` of the pump bench at tt on a
  patched copy of commit fffbda8 printed current_error_pct = 101.8 (at most 8) in about 3 minutes.

## The pump bench fails when it can't measure

- Leaving a figure out let a clean design whose measurement broke pass unnoticed, and signoff takes no figure from a
  bench that exits non-zero, so a bench that fails after printing can't serve a fault either.
- The static currents and the long pulses are two set-ups, so they are now two benches. Bench pump prints the
  current error, the mismatch and the compliance from the static sweep, and bench pulses prints the walk and the
  charge of the long pulses. Bench pulses fails when no run of one direction starts a comparison with vcp inside the
  window.
- The mismatch is taken against the smaller of the up and down currents' mean and the nominal current, and against
  the nominal where the mean is not positive. It never reads lower than against the mean, and it has a value for
  every pump.
- `signoff sim` at tt on this commit: pump current_error_pct 3.514, mismatch_pct 2.941 (0.3 CPU-minutes), pulses
  walk_mv 31.85 (1.9 CPU-minutes), schematic. On a copy with the steering fault the pump bench printed
  current_error_pct 101.8 and mismatch_pct 200.1 and exited normally.
