# Ring: tuning curves against temperature and supply

The review found the tuning curves turning with temperature and moving with the supply, and traced the turn to the
pair's reference nb. We measured each term on the ring with its phase buffer, the bias block and 20 fF of
estimated wiring on each ring node (schematic with estimated wiring, development decks at ss, band 7, ring as
sized before this work).

| Term | -40 C | 27 C | 105 C |
|---|---|---|---|
| ib_ring at tt (bias bench), uA | 7.91 | 9.92 | 12.06 |
| nb at tt, V | 0.785 | | 0.788 |
| nb at ss, V | 0.790 | | 0.783 |
| nb at ff, V | 0.785 | | 0.804 |
| Band 7 at 0.45 / 0.85 / 1.25 V with the bias block, MHz | 556 / 816 / 981 | | 736 / 877 / 942 |
| The same with an ideal 9.9 uA bias, MHz | 751 / 976 / 1099 | | 735 / 877 / 941 |

- nb is flat within 20 mV. It is the gate voltage of a diode that carries the bias current, and that current rises
  by half from -40 to 105 C, which cancels the fall of the threshold. A flatter reference for the pair can't remove
  the turn, because the pair's reference isn't what moves.
- Every current of the V-to-I except the high side's (vtune - vgs)/R is a copy of ib_ring, so the rail current at
  the window bottom rises with ib_ring, and the ring ran 32% faster at 105 C than at -40 C there. With the ideal
  bias the bottom moved by 2% and the top by 17% the other way. At a fixed rail current the ring itself runs about
  14% faster at -40 C (2.56 mA and 976 MHz against 2.64 mA and 877 MHz).
- A flat ring therefore needs a rail current that rises by about 15% from -40 to 105 C, against the 53% of the bias.

## Attempts

- Floor through a follower. The td floor came from nb across a 3.9 kohm resistor through an lvt nfet follower, so
  it was set by a voltage rather than by a copy of ib_ring. The follower's vgs takes most of nb, so its source sat
  at 0.13 V at 105 C and 0.093 V at -40 C (ss_hot, band 7, 0.85 V), a 40% change of the floor, and as much spread
  with the threshold over the process. It was dropped.
- Fixed part through the tuning mirror. The fixed rail current now comes from td through the mirror (xnmin), which
  was needed for the bias filters (notes, Ring: quiet bias references and their filters). It leaves the
  temperature terms as they were.

## Supply

ib_ring itself rises by 2.8% from 1.71 to 1.89 V (bias bench at tt, 9.77 against 10.04 uA), and every ring
current but the high side's follows it, so no reference inside the ring brings pushing under 2%. Two quick tries
on the bias core (operating points at tt) moved it little: its pfet mirror at 32/8 um gave 3.2%, and with the
ring's sink also at 16/8 um 2.7%. The slope is not the mirrors' output conductance, and bias.spice is unchanged. A small regulator in front of the ring, or a ring
current with its own supply rejection, is the next step.

## Where the compact core stands

Tuning bench on the schematic of commit 91bc655 with 20 fF of estimated wiring on each ring node, one run at each
point. The reach figure is the worst over the serving bands and both drift ends.

| Point | reach_margin (%) | supply_pushing (%) | Worst side |
|---|---|---|---|
| tt | **-1.94** | **2.91** | band 6 up: the top at 105 C and 1.71 V runs 8.6% below its own |
| ss_hot | 1.69 | **3.14** | none short |
| ff_cold | **-5.42** | **3.65** | band 4 up: the top at 105 C and 1.71 V runs 9.6% below its own |
| ff, 105 C, 1.71 V | 0.12 | **3.65** | none short |
| ss, -40 C, 1.71 V | no figure | no figure | no band serves 800 MHz at vpre (0.861 V) |

- The drawn ring gave -4.6, -2.3 and -6.4% reach and 3.4, 4.3 and 3.9% pushing at tt, ss_hot and ff_cold
  (extracted ring, last clean-clone run). The larger tuning gain below vpre and the faster td pole recovered most of
  the reach at ss_hot and tt, but the top of each band still falls by 8 to 10% from the cold, high-supply end to the
  hot, low-supply end, of which about 5 points are the supply (pushing at 1.25 V is 4.9 to 8.3%, the tuning mirror
  near triode at 1.71 V) and the rest the temperature.
- At ss, -40 C and 1.71 V band 7 runs 710.8 MHz at 0.85 V and about 715 MHz at vpre, against the 727 MHz that
  N = 16 needs, so the bench stops before its reach and pushing decks. The drawn ring gave about 701 MHz there
  (review finding D14). The bands at that point reach from 108.9 MHz (band 0, 0.45 V) to 879.3 MHz (band 7,
  1.25 V), so the cold curves are steep and low at vpre, as the bias current's slope predicts.
- With the tuning mirror at 12.7 times its diode (709 um, 3% more rail current, not committed) the same point
  served N = 16 with band 7 at 731.0 MHz at vpre, 0.5% above 727 MHz, and gave a reach margin of -0.77% (band 4
  down, after drift to 105 C) and pushing of 1.83% (tuning bench, 3.4 CPU-minutes). The bank's placement after
  extraction must leave band 7 more room at this point than at ss_hot, where it counts 744.3 MHz.
- Neither row can be met by the pair's reference. A regulated ring supply, or a ring current whose temperature and
  supply slopes are set in the ring, is the next attempt.
