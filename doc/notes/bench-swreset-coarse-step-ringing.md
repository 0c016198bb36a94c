# Switch box reset bench: tclk rang in the reset deck at a coarse step

- Seen in the switch box reset bench at tt with the reset decks at a 500 ps step limit instead of 100 ps. Every row held, but tclk_stopped_ring_high_mv read 15.15 mV against 0.039 mV.
- Cause: in the run started high, tclk falls from 1.8 V when the delayed clear acts at 61 ns. Trapezoidal integration at steps of 200 to 500 ps then rang on tclk, about 70 mV peak to peak, decaying over 3 ns, and the figure's window opens 2 ns after the clear.
- Fix: the reset decks integrate by gear, which does not ring, and keep the 500 ps limit. The run decks, which time the ring and tile clock, stay on trap.
