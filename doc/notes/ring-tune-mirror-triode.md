# Ring: tuning mirror in triode at the top of ss_hot

- The first ring reached only 995 MHz at ss_hot in band 7 at vtune 1.25 V, and tuned by 1.28 over the window there against 1.80 at ff_cold (tuning bench, schematic).
- An operating-point run of band 7 at ss_hot and 1.25 V (development deck, ring, phase buffer and bias, schematic) put the rail at 1.47 V and td at 0.59 V. The tuning mirror then had 1.12 V of Vsg and only 0.24 V of Vds, so it sat deep in triode and the top of the window bought almost no current.
- Doubling the diode and the mirror at the same ratio gained 2.5% at the window top and under 1% at the bottom (ss_hot, band 7, 1029 against 1003 MHz, development deck), because the rail voltage that the stages need stays the same.
- Fix: the stages grew by a third against the fixed loads on each node (wire, phase buffer, bank switches), the fixed and tuning mirrors grew with them, and the tuning diode and mirror kept their doubled width for a lower overdrive. Band 7 at ss_hot then ran 879 to 1121 MHz over the window (tuning bench, schematic, bank stepped by 1.194).
