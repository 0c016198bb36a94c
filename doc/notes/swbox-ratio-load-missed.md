# Switch box: the ratio never loaded at ss_hot

- Seen in the select bench at ss_hot, 800 MHz. The phase select worked, but tck never left low, although en had been synchronised.
- Cause: the count changes at the rise of the selected clock and the ratio flops load at its fall, half a period later. The wrap was decoded after the counter (flop, NOR, then the load multiplexer) and reached the ratio flops 0.77 ns after the rise, 10 ps before the fall's clock. At tt the same path had passed with little room.
- Fix: the wrap is registered in its own flop on the rise, from NAND(q0, q1) of the previous count, and the load multiplexer reads that flop's complement node directly. At ss_hot the load input now settles 0.24 ns before the fall's clock.
- Run: select and power benches at ss_hot, 800 MHz.
