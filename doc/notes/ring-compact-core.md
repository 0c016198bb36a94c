# Ring sized for a compact core

The drawn ring carried 46 to 66 fF of wiring on each node, and its stages and V-to-I had grown 1.8 times to drive
it. The compact core allows at most 20 fF a node, so the stages, the V-to-I and the tuning mirror were sized down
on the schematic with estimated wiring: 20 fF from each ring node to vss, and a compact core's guess for the other
nets (0.4 pF on the rail, 150 fF on td, 100 fF on each bank select line, 10 to 40 fF elsewhere, scaled down from
the drawn ring's extraction). The estimate lives outside the project and is never committed. Every figure in this
note comes from the schematic with that estimate, not from a drawn ring.

## Sizes

| Part | Drawn ring | Compact core | Reason |
|---|---|---|---|
| Inverter nfet, pfet (lvt) | 9, 18 um | 6.75, 13.5 um | 1.35 times the first ring's, for 800 MHz at ss_hot with room for extraction |
| Latch, stage switches | half, six times | half, six times | ratios kept |
| Fixed rail current | 430 uA from ib_ring | 70 uA into td, through the tuning mirror | no mirror gate on a filtered node may have its drain on the rail |
| Tuning mirror | 17 x 56 um, l=0.5 | 12.3 x 56 um, l=0.35 | td pole, see below |
| Pair tails, degeneration | 37.5 uA, 8 kohm | 51.5 uA, 5.9 kohm | steeper below vpre for the ratio of 12.3 |
| High side limit, degeneration | 110 uA, 5.6 kohm | 117 uA, 5.3 kohm | |
| Bank | 1.15 around 195 fF | 1.17 around 155 fF | see below |

## Failures on the way

- td pole. With a mirror ratio of 17 at l=0.5 and 44.5 uA in the tuning diode at the window bottom, td settled
  with a time constant of about 4 ns. The tuning bench's sweep reads each setting 6 ns after its step, and it read
  band 7 at 0.45 V as 685 MHz at ss_hot where a settled deck gave 641 MHz, which hid a short reach below vpre.
  The mirror went to l=0.35 at the same W/L and to a ratio of 12 with the V-to-I currents 1.43 times larger. The
  first window after a step from 1.25 to 0.45 V then reads within 0.3% of the settled frequency (ss_hot, band 7).
- Bank step. The bank was first placed around 120 fF with a step of 1.15. Band 7 against band 6 stepped by only
  1.116 at ss_hot (1.25 V), so the node load at band 7 is about 155 fF, and the bank went to 155 fF. With a step
  of 1.15 band 0 then counted 455.6 MHz at vpre at ff_cold, more than 10% above 400 MHz, so no band served N = 8.
  A step of 1.17 fixed that, but the larger units' switches slowed band 7 by 1.9% at ss_hot (738.8 MHz at vpre,
  1.6% above the 727 MHz that N = 16 needs). The tuning mirror then went from 12 to 12.3 times its diode, which
  moves every band up together.
- Stage size. At the same rail currents, stages of 1.2 times the first ring's reached 815 MHz in band 7 at 1.25 V
  at ss_hot and stages of 1.35 times 829 MHz (development decks, before the V-to-I took its final form). We kept
  1.35 times, because the range row must still hold after extraction.

## Results

Tuning bench on the schematic of commit 91bc655 with the estimated wiring, one run at each corner. CPU is user and
system time of the whole bench.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| range_low (MHz) | at most 400 | 220.5 | 192.6 | 243.0 |
| range_high (MHz) | at least 800 | 1078 | 857.8 | 1285 |
| band_overlap (%) | at least 5 | 41.69 | 17.60 | 70.76 |
| reach_targets | 0 | 0 | 0 | 0 |
| reach_margin (%) | at least 0 | **-1.94** | 1.69 | **-5.42** |
| supply_pushing (%) | at most 2 | **2.91** | **3.14** | **3.65** |
| divider_rate | 0 | 0 | 0 | 0 |
| Band 0 at vpre (MHz) | | 303.9 | 233.9 | 407.9 |
| Band 7 at vpre (MHz) | | 890.2 | 744.3 | 1090.8 |
| CPU (min) | | 9.5 | 6.5 | 7.3 |

The crossings on the same schematic took 8.3 CPU-minutes (ff at 105 C and 1.71 V) and 3.4 (ss at -40 C and 1.71 V,
which stopped after its sweep).

- Band 7 counts 2.4% above the 727 MHz that N = 16 needs at ss_hot, and band 0 7.3% below the 440 MHz that N = 8
  allows at ff_cold. The drawn core will differ from the estimate, so the bank is placed again from its extraction.
- The osc bench's deck on the same schematic and estimate gave 1071.7, 855.6 and 1274.0 MHz at tt, ss_hot and
  ff_cold.
- The reach and pushing misses are the subject of the note "Ring: tuning curves against temperature and supply".

## Power

The ring's own supply (stages, V-to-I and references) drew 2.27 mA at 800 MHz at tt, band 6 at 0.90 V, which is
4.1 mW, against 5.25 mW for the drawn ring's extraction in the same deck (band 6 near 0.91 V). With the other
blocks as measured in the last clean-clone run, the clock generator would draw about 7.3 mW at tt against 8.44, not
the 5 mW aimed at. Most of each node's 150 to 180 fF is the stages' own gate and junction load and the phase buffer,
not wiring, so the stages set the power, and a smaller stage gives up the range row at ss_hot first.
