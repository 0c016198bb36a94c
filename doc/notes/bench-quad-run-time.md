# Quadrature and spacing benches: search on a light load, measure once with the real loads

- The quadrature bench took 1 to 11 minutes a sample in the clean-clone run, and one ss_hot sample stopped because
  it read band 7 at 707.5 MHz at vpre and so found no band for N = 16. Every run of its search was a transient of
  the ring with the divider, switch box and tile buffer as loads. That deck costs about 4 s of CPU per simulated ns
  and 17 s for each operating point (tt), against 0.5 s per ns and 1 s with the standard input stage on each phase.
- The ring's frequency does not depend on what loads the buffer outputs (729.45 against 729.39 MHz at tt, seed 3,
  band 6 at 0.86 V). Both decks place the ring, the phase buffer and the bias first and in the same order, so one
  seed draws the same mismatch for them in both. The band readings and the vtune search now run on the light deck,
  and one run of the real deck, started at the search's vtune, gives the spacings.
- After the operating-point start the period shrank by 2.2% over the first four cycles (1260.7 to 1233.8 ps, tt,
  mismatch off, new phase buffer), and that drift moved single cycles' spacings by up to 4 ps. Every window now
  opens after the drift: band readings from 3 to 11 ns, search runs from 5 to 9 ns, the measurement from 6 to
  12.5 ns, where the periods agree within 0.2%.
- A band reading from the operating-point start still runs a few percent slow (band 7 at ss_hot, mismatch off: 707.5
  MHz against 734.5 MHz in the reach bench, which reads 50 ns after a held start). The bench takes the band nearest by
  count to 6N, which is calibration's choice whenever any band serves, and says so when its count lies outside
  calibration's 12% in this reading. It no longer stops there. Where two bands lie near the same ratio either side of
  800 MHz, the reading's offset can make it pick the other band than calibration would. The figure is still taken at
  800 MHz.
- A secant step uses only two runs of the same deck and window at least 10 mV apart, because a reading at vpre with
  a longer window once gave a slope of the wrong sign (tt, sample 5).
- The spacing bench now runs the same search with mismatch off. It used to sweep all eight bands, fit five points of
  one band and run 81 ns of the real deck from a held start.

| Bench, corner | Before | After |
|---|---|---|
| quad, tt, each sample | 3 to 4 min (clean-clone run) | 1.2 min (1.1 min of CPU) |
| quad, ss_hot, each sample | 1 to 3 min (clean-clone run) | 1.3 min (1.3 min of CPU) |
| quad, ff_cold, each sample | 5 to 11 min (clean-clone run) | 2.1 min (1.8 min of CPU) |
| spacing, tt | 7.0 min (same buffer, same load) | 1.3 min |

The times after are wall times of `signoff sim signoff/clockgen.toml quad --corner C --samples 10 -j 1` and
`signoff sim signoff/clockgen.toml spacing --corner tt`, with two of our runs side by side and a load of 8 to 10 on
the 8-core machine. Both benches run one deck at a time, so CLOCKGEN_DECKS does not bear on them. The spacing
figure at tt moved from 4.345 ps (old method, new phase buffer) to 3.774 ps, because the old run read its cycles
from a held start at a lock voltage from a fit and the new one from the search's own run at 802.7 MHz.
