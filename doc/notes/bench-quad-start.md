# Quadrature bench: ring start for a short search

- The first version of the quadrature bench enabled the ring at 0.5 ns from the held state and stepped band and vtune inside one transient. The rail starts near 1.7 V in the held state and drains to about 1.32 V with a time constant of about 8 ns, so the ring ran at 892 MHz for its first cycles and was still 2.5% fast at 20 ns (band 5, 0.85 V, tt, seed 1). The reading at 20 ns put band 5 at 793 MHz against a settled 758 MHz, and the secant after it saw the ring slow down as vtune rose, so the search stopped.
- Every step of vtune moves the rail again with the same time constant. Reading through it would have taken about 40 ns after the start and 10 ns after each step, or four to five minutes a sample.
- Fix: each setting is a new transient from an operating point with the ring enabled. The rail then starts at its running voltage. In a 30 ns run started this way the frequency moved by 0.3% after the first cycle, the spacings of p0 to p270 in its last five cycles agreed to 0.01 ps, and they lay within 1 ps of those after 40 ns from the held start (band 5 at 0.85 V, tt, seed 1).
- With the ring enabled and nothing else held, the operating point sits near the ring's balanced state. At seed 2 the ring took 2.5 ns to start from it, and in one run under signoff the first reading of band 5 came out at 798 MHz against 739 MHz in the next run at 5 mV more, so the search stopped again (tt, sample 2).
- We then held o0 at 0 V and o180 at 0.7 vdd in the operating point. The ring started at once, but at ff_cold with seed 2 the operating point failed gmin and source stepping in the bench's ngspice session and fell back to a transient operating point, which ran for over 10 minutes in two samples before we stopped them.
- We then held all eight ring nodes at one instant of a cycle (o135 high and about to fall, o0 low and about to rise, and their complements), with the high nodes at 0.7 vdd. That converged at tt and ss_hot, but at ff_cold the operating point again fell back to a transient operating point in samples 1 and 3, which ran for over 8 minutes before we stopped them. At ff_cold the ring's rail lies below 0.7 vdd (1.32 V), so the held nodes stood above the rail of the stages that drive them.
- Fix: the high nodes are held at 0.5 vdd. The operating points of ff_cold samples 1 and 3 then converged by gmin stepping, and each run's first p0 edge came within 1 ns. The bench fails if it comes later.
- The frequency depends on how the run starts, because the bias and the rail begin from the values of a ring that is not running. At band 5 and tt with seed 1, the held start settled at 758 MHz at 0.85 V after 150 ns. From the operating point the ring gave 754 MHz at 0.85 V with no node held, 760 MHz at 0.834 V with two nodes held and 752 MHz at 0.834 V with all eight held. The last lies nearest the held start, scaled by the measured gain of about 360 MHz/V. Within a run the frequency then moved by less than 0.2%. The spacing error scales with the period, so an error of 1% in frequency moves the figure by about 1%.
- Later the ring was still seen to speed up by about 2% over the first 5 ns after the operating point, so every
  window now opens 3 to 6 ns after it (note "Quadrature and spacing benches: search on a light load, measure once
  with the real loads").
