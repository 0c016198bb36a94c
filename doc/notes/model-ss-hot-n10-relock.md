# Loop model: relock to N = 10 at ss_hot lost after lock

- Model bench at ss_hot (schematic, commit 656c173): every step into N = 10 (band 4, code 3) settled to 0.1 ns and declared lock within 0.94 us, then lost lock 0.16 us later. The ratio restore to /1 was the only change. vcp rose from 0.80 to 1.57 V in about 50 ns while fb, as the divider made it, came earlier each cycle, so the PFD was pumping up against an early fb and was not seeing fb edges. The new sweep after the loss of lock spoils the next two steps, so 15 of 72 steps fail and relock_us reads 3.5.
- Keeping the tile clock out of the d_cosim outputs did not change it (same 57 settled steps). The divider's delay there (951 ps, 851 ps inside Icarus) puts fb about 50 ps before the next ring edge at 500 MHz, which is the one timing that N = 10 at ss_hot has and the other corners lack.
- Not fixed yet. The next step is a short run of this step with up, dn and the PFD's fb saved, to see which edge the PFD loses.
