# Switch box: rst_b let a clock edge through after it fell

- Seen in the reset bench at tt, 800 MHz. With rst_b reaching the output gate through the buffered clear net, tck fell 0.40 ns after rst_b, and in the second reset a tile-clock rise already in flight came out 0.2 ns after rst_b fell and lasted 0.22 ns. In the stopped-ring bench tck took 0.53 ns to fall.
- Cause: the clear net drives the 21 flops, about 80 fF on each polarity, from a small inverter, and the output gate waited for it.
- Fix: rst_b goes straight into the output NAND, two gates from tck, and the clear buffers are twice as wide.
- Run: reset and stopped_hi benches at tt.
