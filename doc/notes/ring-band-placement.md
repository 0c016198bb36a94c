# Ring: bank placed for the drawn wiring and for the count at vpre

- The first bank spent band 0 wholly below 400 MHz at tt, while band 7 at ss_hot topped out at 995 MHz on the schematic, and the drawn ring ran at 0.58 to 0.83 of that (notes, Extracted ring against its schematic), 593 MHz at ss_hot.
- The first re-size placed the bank for the worst of 0.8 of the schematic at the top and the schematic itself at the bottom, with a step of 1.194. It passed every range row (ff_cold f_low 346.5 MHz), but band 0 ran 467.5 MHz at 0.85 V at ff_cold and about 490 MHz at its vpre of 0.93 V, so no band would have counted within 10% of 400 MHz there (tuning bench, schematic with 5 fF estimates). The range rows judge the window ends, while calibration judges the count at vpre, which moves from 0.75 V at ss_hot to 0.93 V at ff_cold. A step of 1.215 fixed it (band 0 counted 438 MHz at vpre at ff_cold) and went into the first committed re-size.
- The extraction then measured about 46 fF of wiring on each node against the 5 fF estimate, and a node load that no step of the bank can shed. The old schematic with 46 fF on each node ran 3 to 4% faster than the extracted ring (tt, bands 0 and 7 at 0.45 and 1.25 V, development deck), so we place the bank on the schematic with 50 fF on each node standing in for the drawn wiring.
- With that load the stages, the fixed current and the tuning mirror grew by 1.8 over the first re-size, so the top band still reaches 800 MHz at ss_hot, and the bank was placed again around a node load of 195 fF with a step of 1.15. A growth of 1.6 reached only 857.6 MHz at ss_hot, too close to the row with the model's 3 to 4% of optimism.
- The ring then draws 4.5 mW at 806 MHz at tt (band 6 at 0.90 V, development deck with the 50 fF load, ring supply alone), above the 3 mW planned for the ring, because the rail current must charge the drawn wiring as well. The ring is current-fed, so its power follows vtune, not the band.

| Corner | f_low, MHz | f_high, MHz | Worst overlap | Band 0 to 7 at 0.85 V, MHz |
|---|---|---|---|---|
| tt | 253.7 | 1060 | 30.1% | 325, 375, 433, 501, 581, 673, 781, 906 |
| ss_hot | 219.7 | 887.3 | 15.4% | 266, 308, 359, 419, 490, 576, 677, 797 |
| ff_cold | 284.4 | 1242 | 49.2% | 398, 457, 524, 600, 688, 787, 900, 1027 |

The table is the tuning bench on the schematic with 50 fF on each node, with the V-to-I described in the notes (Ring: reach after drift). The drawn ring must be extracted again to confirm it, because the larger stages and bank lengthen the node tracks.
