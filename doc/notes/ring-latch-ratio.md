# Ring: latch too weak lets the ring sit in a latched state

- The main inverters of the four stages form one loop of eight inversions. That loop has a static solution in which both outputs of every stage are equal, and only the cross-coupled latches make it unstable.
- With latch devices at about a quarter of the inverter width, the tuning deck (which starts from the DC operating point with en high) settled into that static state at every band, drawing 1.05 mA with no oscillation (runs/ring tune_r1 and tune_r2, tt).
- At 40% of the inverter width the ring oscillated in bands 5 to 7 but fell into a slow mode of 150 to 320 MHz, falling with vtune, in bands 0 to 4 (tune_r3, tt).
- Fix: latch devices at about half the inverter width (nfet 2 um, pfet 4 um against 3.75 and 7.5 um). From then on every tuning and start-up run oscillated in the intended mode at all three corners. The cost is some speed at the top band.
