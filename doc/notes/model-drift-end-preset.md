# Loop model: drift ends preset to their corner's vpre

- With the parameters regenerated from the extracted ring, the logic bench could not build drift_ss: no band served
  N = 16 on the ss cold fit (ss at -40 C and 1.89 V). Band 7 counted 79 against 96 at 0.75 V.
- Cause: a drift end's parameter file was its corner's file with only the oscillator table swapped, so it kept the
  corner's preset level. The cp's vpre moves with temperature and supply as much as the ring does. The model bench
  with `--at preset_only=1` (commit 094edb0) measured 0.939 V for tt at -40 C and 1.89 V against 0.836 V at tt,
  0.728 V for tt at 105 C and 1.71 V, 0.969 V for ss at -40 C and 1.89 V against 0.750 V at ss_hot, and 0.729 V for ff
  at 105 C and 1.71 V against 0.928 V at ff_cold. The sweep counts at the cold ends were therefore taken up to 0.22 V
  too low on the tuning curve.
- Fix: `make model-cases` runs the preset deck alone at each drift end (`--at preset_only=1`), and write_cases puts
  that vpre into the drift end's file and names the run. With it, band 7 counts 95 at the ss cold end and every N is
  served at every drift end. The hot and cold counts of each process now lie within a few counts of each other,
  because vpre moves the same way as the ring's curve turns.
