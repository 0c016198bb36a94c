# Extracted ring against its schematic

The ring as drawn by layout/ring.py (commit b8c8f30, the same GDS through the later layout commits) was extracted by Magic with capacitance only and run in the tuning bench (benches/tuning.py), with its phase buffer, the bias and the standard input stages as loads. The schematic runs used spice/ring.spice as it stood before the layout, with its wire estimates (5 fF on each node). Both sides used the schematic of every other block.

Runs: `signoff sim build/ratio_extracted.toml tuning --corner C` and `signoff sim build/ratio_schematic.toml tuning --corner C` for C in tt, ss_hot and ff_cold, where the two configurations are signoff/clockgen.toml's library and tuning bench with a [[cell]] for the ring (`layout = "build/gds/ring.gds"`, `parasitics = "c"`; or the schematic with its estimates). The extracted runs took 11 to 12 minutes each and the schematic runs about 3 minutes.

## Ratio extracted/schematic

The window is the tuning bench's, 0.45 V at the bottom and 1.25 V at the top.

| corner | band 0 | band 1 | band 2 | band 3 | band 4 | band 5 | band 6 | band 7 |
|---|---|---|---|---|---|---|---|---|
| tt, 0.45 V | 0.819 | 0.796 | 0.768 | 0.736 | 0.700 | 0.662 | 0.620 | 0.579 |
| tt, 1.25 V | 0.820 | 0.794 | 0.766 | 0.735 | 0.701 | 0.664 | 0.627 | 0.589 |
| ss_hot, 0.45 V | 0.827 | 0.805 | 0.778 | 0.746 | 0.709 | 0.671 | 0.627 | 0.582 |
| ss_hot, 1.25 V | 0.830 | 0.805 | 0.778 | 0.747 | 0.711 | 0.673 | 0.634 | 0.596 |
| ff_cold, 0.45 V | 0.829 | 0.806 | 0.776 | 0.743 | 0.708 | 0.670 | 0.631 | 0.593 |
| ff_cold, 1.25 V | 0.811 | 0.784 | 0.755 | 0.724 | 0.690 | 0.656 | 0.621 | 0.587 |

The ratio falls with the band, from about 0.82 at band 0 to 0.58 to 0.60 at band 7, and hardly moves with the corner or with vtune. The drawn nodes carry about 46 fF of wiring each (o0 to o315 within 3% of each other) against the 5 fF estimate, so the fixed node load grows and the bank's share of it shrinks. The step from one band centre to the next falls from 1.16 at band 0 to 1.12 at band 7 on the extracted ring at tt, against 1.19 to 1.20 on the schematic. At band 7 and 1.25 V the extracted ring reaches 703 MHz at tt, 593 MHz at ss_hot and 808 MHz at ff_cold, so the bank must be placed again for the range row (800 MHz) to hold on the extracted ring.

## Frequencies by corner

### tt

| band | extracted 0.45 V, MHz | schematic 0.45 V, MHz | ratio | extracted 1.25 V, MHz | schematic 1.25 V, MHz | ratio |
|---|---|---|---|---|---|---|
| 0 | 185.6 | 226.6 | 0.819 | 285.7 | 348.4 | 0.820 |
| 1 | 216.5 | 272.0 | 0.796 | 330.6 | 416.2 | 0.794 |
| 2 | 250.4 | 326.0 | 0.768 | 381.0 | 497.4 | 0.766 |
| 3 | 288.0 | 391.2 | 0.736 | 437.3 | 594.9 | 0.735 |
| 4 | 329.5 | 470.7 | 0.700 | 499.2 | 712.4 | 0.701 |
| 5 | 373.8 | 564.7 | 0.662 | 563.9 | 849.1 | 0.664 |
| 6 | 418.7 | 675.4 | 0.620 | 631.5 | 1007.2 | 0.627 |
| 7 | 468.7 | 810.1 | 0.579 | 702.9 | 1192.7 | 0.589 |

### ss_hot

| band | extracted 0.45 V, MHz | schematic 0.45 V, MHz | ratio | extracted 1.25 V, MHz | schematic 1.25 V, MHz | ratio |
|---|---|---|---|---|---|---|
| 0 | 165.9 | 200.5 | 0.827 | 222.3 | 267.9 | 0.830 |
| 1 | 195.2 | 242.4 | 0.805 | 259.2 | 321.9 | 0.805 |
| 2 | 227.4 | 292.3 | 0.778 | 301.7 | 387.6 | 0.778 |
| 3 | 264.1 | 354.1 | 0.746 | 349.9 | 468.4 | 0.747 |
| 4 | 305.3 | 430.8 | 0.709 | 404.2 | 568.2 | 0.711 |
| 5 | 351.6 | 524.0 | 0.671 | 462.9 | 687.4 | 0.673 |
| 6 | 399.4 | 637.5 | 0.627 | 525.3 | 828.7 | 0.634 |
| 7 | 453.2 | 778.7 | 0.582 | 592.7 | 995.2 | 0.596 |

### ff_cold

| band | extracted 0.45 V, MHz | schematic 0.45 V, MHz | ratio | extracted 1.25 V, MHz | schematic 1.25 V, MHz | ratio |
|---|---|---|---|---|---|---|
| 0 | 193.2 | 233.0 | 0.829 | 357.2 | 440.2 | 0.811 |
| 1 | 224.4 | 278.4 | 0.806 | 410.0 | 522.7 | 0.784 |
| 2 | 257.0 | 331.4 | 0.776 | 468.1 | 619.6 | 0.755 |
| 3 | 292.7 | 394.2 | 0.743 | 531.1 | 733.6 | 0.724 |
| 4 | 331.6 | 468.3 | 0.708 | 598.6 | 867.1 | 0.690 |
| 5 | 370.3 | 553.1 | 0.670 | 667.3 | 1017.2 | 0.656 |
| 6 | 410.4 | 650.1 | 0.631 | 736.2 | 1185.1 | 0.621 |
| 7 | 453.3 | 764.1 | 0.593 | 807.5 | 1376.1 | 0.587 |

The extracted ring's worst overlap of adjacent bands was 32% at tt, 14% at ss_hot and 59% at ff_cold (schematic 24%, 6.4% and 55%).
