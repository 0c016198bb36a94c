# Loop gain: Kvco spreads wider than planned

- The plan assumed Kvco near 0.375 fvco per volt at every corner (300 MHz/V at 800 MHz). The loaded ring measured at the band that serves N = 16 gives 416 MHz/V at tt, 236 MHz/V at ss_hot and 584 MHz/V at ff_cold (filter bench, first whole run).
- With the plan's nominal pump code 3 at ff_cold, fc would be 4.5 MHz and code 4 already 5.5 MHz with 45 deg of margin.
- Fix: the loop, ten-cycle and filter benches take the pump code from the measured Kvco, as the code table will: the code whose bandwidth by the plan's loop equation lies nearest 3.2 MHz. That gave codes 2, 5 and 1 in the loop bench at tt, ss_hot and ff_cold. The filter bench judges the margin over every code whose bandwidth lies in 2 to 5 MHz.
