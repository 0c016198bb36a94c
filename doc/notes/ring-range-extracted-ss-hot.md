# Re-sized ring: band 7 short of 800 MHz at ss_hot after extraction

- The ring re-sized with its bank stepped by 1.215 (placed for 0.8 of the schematic at the top) was drawn again, clean in both DRC decks and matched in LVS. Its node wiring came out at 48.7 to 50.0 fF.
- The osc bench (band 7, vtune 1.25 V, extracted ring with the phase buffer and its loads) gave 843.9 MHz at tt, 714.6 MHz at ss_hot and 969.6 MHz at ff_cold, so ring_range_high fails at ss_hot.
- Cause: the schematic's 1101 MHz at ss_hot times the measured ratio at band 7 (0.58 to 0.60 for the first drawn ring, see the extraction ratio note) is about 650 to 660 MHz, not 880. The faster stages raised the ratio a little, to 0.65 at ss_hot.
- Fix: the ring was re-sized again for the drawn wiring (stages 1.8 times wider, bank placed around a node load of 195 fF with a step of 1.15) and drawn again. The larger stage and bank lengthened the node tracks, so the wiring rose to 64.0 to 65.8 fF on each node, above the 50 fF that the re-size assumed. The osc bench, with its periods taken from 400 ns, then gave 981.5 MHz at tt, 829.1 MHz at ss_hot and 1133.3 MHz at ff_cold, so the row holds with 3.6% to spare at ss_hot.

The tuning bench on the same extracted ring (signoff/clockgen.toml with the ring's layout key):

| Corner | f_low, MHz | f_high, MHz | Worst overlap | Wall time |
|---|---|---|---|---|
| tt | 252.6 | 973.5 | 20.4% | 24.8 min |
| ss_hot | 217.9 | 821.5 | 8.7% | 24.2 min |
| ff_cold | 287.2 | 1126 | 33.5% | 28.4 min |

The three runs went side by side on a loaded machine. The extracted ring makes the tuning bench about eight times slower than on the schematic, so its run limit must be raised above the default 30 minutes.
