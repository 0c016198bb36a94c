# Switch box: tile-clock low phase under 45% at ss_hot, /1

- Seen in the switch bench at ss_hot, band 7 at 910 MHz. Every switch at /1 was judged on a steady low phase of 493 ps against a 1098 ps period (45.0%, just under the limit), and after the phase steps the worst low was 477 ps (43.6%) with another phase selected. At /2 and /4 the worst phase was 48.5% and every band change or jump stayed above 48.7%, so the switches themselves did not cut a phase.
- At tt (858 MHz) the same path gave 608 ps high and 557 ps low at /1 (47.8% low), and the worst low after a step was 550 ps (47.2%).
- Cause: the output path lengthened the high phase. p0 itself was 563 ps high and 533 ps low at ss_hot (51.4%), and the tile clock 603 ps high and 494 ps low. On the switch box alone, driven from pulse sources through the bench drivers, p0 was 553 ps high and 545 ps low at ss_hot, the selected clock c 565 and 533 ps, and tck 595 and 504 ps, so most of the error came after c. The tile clock falls through the NAND3 that merges the /1, /2 and /4 outputs, whose three stacked nfets (1.26 um) were the slowest pull-down in the path.
- Fix: that NAND3's nfets went to 2.52 um. On the switch box alone the tile clock (after the tile buffer) became 546 ps high and 552 ps low at ss_hot, 580 and 585 ps at tt and 610 and 619 ps at ff_cold, against 591 and 507, 611 and 555, and 632 and 598 ps before. The four phases still differ by about 15 ps in duty (p90 and p270 come from the other buffer pair), which sets the worst case after a phase step.
- Run: switch bench at ss_hot with the wider NAND3, band 7 at 910.5 MHz. The worst phase around any switch became 47.4% (ratio change), and 47.7% after a phase step at /1. The tt and ff_cold runs of the switch bench were made before this change.
