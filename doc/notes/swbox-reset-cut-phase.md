# Switch box: sw_rst_b cut a running tile-clock phase

- Case from the design review: rst_b forced tck low at once, through the output NAND. At /1 and 800 MHz an assertion 160 ps after a rising edge leaves a high phase near 0.3 ns, 25% of the period.
- Cause: the reset had one path only, the immediate force-low and clear, which is needed when the ring is stopped but ignores the phase when it runs.
- Fix: rst_b now also enters the enable synchroniser (en AND rst_b), so while the ring runs the output closes at a wrap of the count, on a low phase, as it does for en. The clear and the force-low come from a delayed copy of rst_b: a 0.5 pF MIM cap discharged through about 100 kohm of res_xhigh_po and sharpened by two inverters. A pull-up recharges the cap in about 2 ns, so the release stays fast.
- Closing through the synchroniser takes at most 6.5 cycles of the selected clock (two synchroniser cycles and up to four to the wrap). The delay measured on the switch box alone was 61 ns at tt, 81 ns at ss_hot, 45 ns at ff_cold, 58 ns for ss at -40 C with low R and C, and 42 ns for ff at 105 C and 1.71 V with low R and C. The shortest still covers 6.5 cycles of a 155 MHz ring, and at ss and -40 C the delay covers 6.5 cycles of band 0 at 140 MHz.
- A first sizing with 160 kohm gave 63 to 120 ns. It was cut because the switch bench must hold sw_rst_b past the clear while the ring runs, and every 10 ns of ring costs about half a CPU minute there.
- The reset bench now holds sw_rst_b for 120 ns and starts the delay node charged, so the delayed clear acts inside the pulse (clear_delay_high_ns and clear_delay_low_ns).
