# Pump steering fault: caught by the pump bench

- The fault with the sink's steering pair swapped was caught by lock_typical, so the faults phase of CI reran the
  whole loop bench at tt (about 25 minutes under load) for it.
- Run on a patched copy, the pump bench stopped with an error twice instead of printing its figures: the mismatch
  against the mean current has no meaning when up and down cancel, and the walk has no meaning when vcp leaves the
  window in every run of one direction.
- Both figures are now left out with a line saying why, and the bench exits normally, so the rows that need them
  are reported as not measured. The fault is aimed at pump_current_error. `signoff sim` of the pump bench at tt on a
  patched copy of commit fffbda8 printed current_error_pct = 101.8 (at most 8) in about 3 minutes.
