# Controller: register writes lost in the first two cycles after reset

- Seen in the Icarus self-test. A cold start that wrote CTRL_CLK and CTRL_N right after rst_b rose locked at N = 16 but never moved div and sel to the requested ratio and phase.
- Cause: the register block was reset by the synchronised reset, which is released two ref edges after rst_b. The write of CTRL_CLK fell inside that window and was dropped, while the write of CTRL_N a cycle later was kept.
- Fix: the registers written through the bus are reset by rst_b itself. wr is low while rst_b rises, so the asynchronous release needs no synchroniser there, and a write on the first ref edge after the release is kept. The sequencer keeps the synchronised reset.
- Run: tests/rtl self-test, cold_start scenario.
