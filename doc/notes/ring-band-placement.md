# Ring: bank placed for extraction and for the count at vpre

- The first bank spent band 0 wholly below 400 MHz at tt, while band 7 at ss_hot topped out at 995 MHz on the schematic, which an extracted ring at 0.8 of its schematic would bring under 800 MHz.
- Until the extracted ratio is measured, the bank is placed for the worst of both ends: 0.8 of the schematic at the top and the schematic itself at the bottom. At ss_hot the top band must reach 1000 MHz on the schematic, and at ff_cold the bottom band must count within 10% of 400 MHz at vpre.
- The first re-size kept the step of 1.2 (1.194) on the faster stages. It passed every range row (ff_cold f_low 346.5 MHz), but band 0 ran 467.5 MHz at 0.85 V at ff_cold and about 490 MHz at its vpre of 0.93 V, so no band would have served N = 8 there (tuning bench, schematic). The range rows judge the window ends, while calibration judges the count at vpre, and vpre moves from 0.75 V at ss_hot to 0.93 V at ff_cold.
- Fix: the step went to 1.215 (units of 44 to 14 fF on each node). Band 0 then counts 438 MHz at vpre at ff_cold and band 7 963 MHz at ss_hot, and the range and overlap figures are in the table (tuning bench, schematic).

| Corner | f_low, MHz | f_high, MHz | Worst overlap |
|---|---|---|---|
| tt | 273.1 | 1316 | 21.4% |
| ss_hot | 232.4 | 1101 | 8.5% |
| ff_cold | 311.5 | 1524 | 36.4% |
