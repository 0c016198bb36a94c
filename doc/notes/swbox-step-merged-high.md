# Switch box: a phase step merged two pulses into one long high

- Seen in the select bench at tt, 800 MHz, on the first cut of the switch box. The step from p180 to p270 gave a tile-clock high of 0.92 ns, three quarters of a period, where the rules want the low phase to grow. The other steps grew the low phase as intended.
- Nothing was shortened, but the new phase's enable set before the old one cleared, so for a quarter period both gated phases were high at once.
- Cause: the phase state was clocked on the rise of the selected clock and settled about 0.6 ns later, through the OR of the gated phases (0.3 ns) and the state flop (0.26 ns). At 800 MHz that is just after the old phase's enable flop samples at its fall, 0.625 ns after the rise. The old enable held for one more period while the new one set on time.
- Fix: an interlock, so an enable can set only while the other three are clear, and the phase state moved to the fall of the selected clock. The state now settles a quarter period before the old enable samples again at 800 MHz and at 1.2 GHz alike.
- Run: select and step23 benches at tt, 800 MHz (the step23 bench holds the p180 to p270 step alone).
