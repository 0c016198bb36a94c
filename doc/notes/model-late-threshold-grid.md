# Loop model: late threshold read below the PFD bench's grid

- The model bench at ff_cold on the extracted ring read a late threshold of 300 ps for both signs, where the pfdlate
  bench reads 650 ps. The model then set late for any error above about 300 ps, so a loop that had settled to 1 ns
  could still be far from a declared lock.
- Cause: the model's own PFD deck swept lags and leads from 0.6 to 1.6 ns in 0.1 ns steps after three comparisons
  in lock. At ff_cold a 0.6 ns error already sets late, and the threshold was taken as the midpoint between the
  largest clear error (0, in lock) and the smallest set one (0.6 ns). Nothing in the schematic runs had shown it,
  because 0.6 ns stayed clear there (650 ps).
- A rerun of the same PFD at ff_cold on the pfdlate bench's comparisons gave 575 ps for lags and 575 ps for leads at a
  20 ps step, and 575 and 625 ps at the pfdlate bench's 50 ps step (the midpoints of the last clear and first set
  errors). The pfdlate bench reports the first set error of the worse sign, 650 ps, so the two agree within its grid.
  The 50 ps step also lengthened the minimum pulse from 267 to 285 ps.
- Fix: the model's PFD deck runs the pfdlate bench's comparisons (imported from it, with two more in lock first for
  the edge delays) at its own 20 ps step, and the threshold fit fails when the last clear and first set errors lie
  more than one sweep step apart, so a threshold below the sweep can't be read as a midpoint again.
