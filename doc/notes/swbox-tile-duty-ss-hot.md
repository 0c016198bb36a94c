# Switch box: tile-clock low phase under 45% at ss_hot, /1

- Seen in the switch bench at ss_hot, band 7 at 910 MHz. Every switch at /1 was judged on a steady low phase of 493 ps against a 1098 ps period (45.0%, just under the limit), and after the phase steps the worst low was 477 ps (43.6%) with another phase selected. At /2 and /4 the worst phase was 48.5% and every band change or jump stayed above 48.7%, so the switches themselves did not cut a phase.
- At tt (858 MHz) the same path gave 608 ps high and 557 ps low at /1 (47.8% low), and the worst low after a step was 550 ps (47.2%).
- Cause: the /1 path lengthens the high phase. p0 itself was 563 ps high and 533 ps low at ss_hot (51.4%), and the tile clock 603 ps high and 494 ps low, so the switch box and the tile buffer add about 40 ps of high at ss_hot and about 24 ps at tt. The gated NOR and the four-input OR rise through stacked pfets and fall through parallel nfets, and the error grows at the slow corner. The four phases also differ by about 15 ps in duty (p90 and p270 come from the other buffer pair), which sets the worst case after a step.
- Not fixed yet. The output path needs its high and low delays balanced at ss_hot (for example a faster falling edge of the OR and the output NAND) and then checked at tt and ff_cold, with the quadrature loads left as they are. The figures above are from one run of the switch bench at each corner, schematic with wire estimates.
