# Re-sized ring: band 7 short of 800 MHz at ss_hot after extraction

- The ring re-sized with its bank stepped by 1.215 (placed for 0.8 of the schematic at the top) was drawn again, clean in both DRC decks and matched in LVS. Its node wiring came out at 48.7 to 50.0 fF.
- The osc bench (band 7, vtune 1.25 V, extracted ring with the phase buffer and its loads) gave 843.9 MHz at tt, 714.6 MHz at ss_hot and 969.6 MHz at ff_cold, so ring_range_high fails at ss_hot.
- Cause: the schematic's 1101 MHz at ss_hot times the measured ratio at band 7 (0.58 to 0.60 for the first drawn ring, see the extraction ratio note) is about 650 to 660 MHz, not 880. The faster stages raised the ratio a little, to 0.65 at ss_hot.
- The bank must be placed again with the band 7 ratio near 0.65, or the node wiring cut, before the range row can hold at ss_hot.
