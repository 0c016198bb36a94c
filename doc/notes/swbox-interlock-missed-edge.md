# Switch box: the first interlock cost a whole extra period per phase step

- Seen in the step23 bench at tt, 800 MHz. With the interlock reading the other enables' flop outputs, the p180 to p270 step gave a low phase of 2.2 ns (seven quarters) instead of 0.94 ns.
- Cause: the new phase samples a quarter period (312 ps) after the old one. The old enable's clear had to pass its flop (about 0.3 ns from the phase edge) and two gates before that, and it arrived late, so the new enable waited a full period.
- Fix: for the phase a quarter earlier the interlock reads the flop's master instead of its output. At the moment the new enable samples, the earlier phase is low, its master is closed and already holds the value its output is about to take. The two other phases sampled a half and three quarters of a period earlier and are read at their outputs.
- With the fix every single step gives a low of 0.91 to 0.96 ns at 800 MHz, which is a quarter period longer than the normal low.
- Run: step23 and select benches at tt, 800 MHz.
