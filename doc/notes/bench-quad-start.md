# Quadrature bench: ring start for a short search

- The first version of the quadrature bench enabled the ring at 0.5 ns from the held state and stepped band and vtune inside one transient. The rail starts near 1.7 V in the held state and drains to about 1.32 V with a time constant of about 8 ns, so the ring ran at 892 MHz for its first cycles and was still 2.5% fast at 20 ns (band 5, 0.85 V, tt, seed 1). The reading at 20 ns put band 5 at 793 MHz against a settled 758 MHz, and the secant after it saw the ring slow down as vtune rose, so the search stopped.
- Every step of vtune moves the rail again with the same time constant. Reading through it would have taken about 40 ns after the start and 10 ns after each step, or four to five minutes a sample.
- Fix: each setting is a new transient from an operating point with the ring enabled. The rail then starts at its running voltage. In a 30 ns run started this way the frequency moved by 0.3% after the first cycle, the spacings of p0 to p270 in its last five cycles agreed to 0.01 ps, and they lay within 1 ps of those after 40 ns from the held start (band 5 at 0.85 V, tt, seed 1).
- With the ring enabled and nothing else held, the operating point sits near the ring's balanced state. At seed 2 the ring took 2.5 ns to start from it, and in one run under signoff the first reading of band 5 came out at 798 MHz against 737 MHz in the next run at the same vtune, so the search stopped again (tt, sample 2).
- Fix: the operating point holds o0 at 0 V and o180 at 0.7 vdd, which are released at the start of the transient. The first p0 edge now comes at 0.2 to 0.3 ns, and the bench fails if it comes after 1 ns.
- The frequency still depends on how the run starts, because the bias and the rail begin from the values of a still ring. At band 5 and 0.85 V the held start settled at 758 MHz after 150 ns and the free operating point gave 754 MHz, and at 0.973 V the free and the held-apart operating points gave 800 and 811 MHz (tt, seed 1). The bench searches to within 1% of 800 MHz on its own reading, so the ring may sit up to about 1.5% from 800 MHz in a long run. The spacing error scales with the period, so this moves the figure by about as much.
