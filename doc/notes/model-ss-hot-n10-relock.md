# Loop model: relock to N = 10 at ss_hot lost after lock

- Model bench at ss_hot (schematic, commit 656c173): every step into N = 10 (band 4, code 3) settled to 0.1 ns and declared lock within 0.94 us, then lost lock 0.16 us later. The ratio restore to /1 was the only change. vcp rose from 0.80 to 1.57 V in about 50 ns while fb, as the divider made it, came earlier each cycle, so the PFD was pumping up against an early fb and was not seeing fb edges. The new sweep after the loss of lock spoils the next two steps, so 15 of 72 steps fail and relock_us reads 3.5.
- Keeping the tile clock out of the d_cosim outputs did not change it (same 57 settled steps). The divider's delay there (951 ps, 851 ps inside Icarus) puts fb about 50 ps before the next ring edge at 500 MHz, which is the one timing that N = 10 at ss_hot has and the other corners lack.
- Found: a short run of the step with the divider's delay 300 ps shorter settled in 0.30 us, so the fault follows the fb edge's timing against the ring edge inside Icarus. The divider's delay now comes from an XSPICE buffer after the digital side, and Icarus gives fb at the ring edge itself. The same step then settled in 0.30 us and locked in 0.94 us, and the step back to N = 16 in 0.74 us. The model bench at ss_hot (commit 15a51ff) then settled all 72 steps, worst 0.80 us.
