# Ring: top band short of N = 16 at vpre on the extracted ring at ss_hot

- With the V-to-I of the last re-size drawn and extracted, band 7 counted 84 at vpre (0.750 V) at ss_hot, against the 86.4 that N = 16 needs with the acceptance at 10% below 6N (model bench block sweeps, 712.3 MHz in the reach bench). No band served N = 16 there, so every bench that locks at 800 MHz stopped at ss_hot, and the reach bench stopped before its pushing figure.
- Cause: the re-size was placed on the schematic with 50 fF on each node standing in for the wiring, and the drawn ring came out slower at the top at ss_hot. At ff_cold band 0 counted 46.4 at vpre against the 52.8 allowed for N = 8, so the bank had room to move up.
- Tried on the extracted ring at ss_hot (band 7, vtune 0.75 V, 150 ns decks from the osc bench): 12% more fixed current moved band 7 by 1.4%, because the fixed part is a small share of the rail current there; a tuning diode of 64 um instead of 72 um (mirror ratio 15 instead of 13.3) moved it by 3.5%.
- Fix: the tuning diode went to 56 um (ratio 17), which scales every tuning current and so moves all bands up together. Its figures on the extracted ring are in the clean-clone run of `.ci/run`.
