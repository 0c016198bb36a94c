# Ring: references for the V-to-I against supply and temperature

The figures below come from the schematic at commit 5f03660 with a compact core's estimated wiring (20 fF on each
ring node). They come from development decks: ring sweeps of band 7 with the phase buffer, and a DC model that runs
the V-to-I and tuning mirror into the ring's own measured load line. For that load line the rail was fed from a
current source and stepped from 0.4 to 4.5 mA. The DC model gives results within 0.5% of the sweeps (ss, 105 C,
1.71 V: 620.2 / 781.3 / 854.8 MHz at 0.45 / 0.85 / 1.25 V against 621.4 / 783.7 / 857.1 MHz).

## Where the pushing comes from

We fed parts of the deck from a fixed 1.8 V while the rest moved from 1.71 to 1.89 V. The reference was an ideal
9.9 uA. Band 7 at 0.85 V:

| Fixed at 1.8 V | ss, 105 C | ff, -40 C |
|---|---|---|
| nothing | +2.3% | +2.2% |
| phase buffer | +2.6% | +2.5% |
| ring | -0.2% | -0.2% |
| tuning diode and mirror (xtdio, xtune) | -0.6% | -0.9% |

- The tuning mirror's output conductance accounts for all of the ring's own pushing. Twice its width at the same
  length moved the figure by under 0.3 points. At l=0.7 (same W/L) tt and ff_cold fell by about 1 point, but ss_hot
  did not, and ss at -40 C went to -2.3%.
- At ss and -40 C the pair's tails are in triode at 1.71 V (sp1 at 1.60 V at 0.85 V), so the pair's share rises
  with the supply (26 to 39 uA) and pushing there is -1.2% with an ideal reference.
- The bias adds about one point. ib_ring rises by 2.3 to 3.5% from 1.71 to 1.89 V at the seven process and
  temperature points (op of the bias into the ring's 12.6/3.2 um diode). An ideal cascode on the K = 4 nfets (xn2)
  removed 1.2 points and one on the ring's sink (xo3) 1 point. One on the pfet mirror side removed nothing.

## Vpre and the window top

| Point | vpre (V) |
|---|---|
| tt, 27 C, 1.8 V | 0.836 |
| ss, 105 C, 1.71 V | 0.750 |
| ff, -40 C, 1.89 V | 0.928 |
| ss, -40 C, 1.71 V | 0.861 |
| ff, 105 C, 1.71 V | 0.729 |

- The preset moves by 0.2 V between the two fast points, so a band counted cold at the high supply sits high in its
  window, and its reach must come from the top at 105 C and 1.71 V.
- That top is bounded by the mirror's headroom. At a fixed rail current band 7 runs 4% faster at 105 C than at
  -40 C at 0.6 mA but 11.5% slower at 2 mA (ss), and the rail needs 1.55 V for 855 MHz at ss_hot. The top at 105 C
  and 1.71 V is 855, 973 and 1119 MHz for band 7 at ss, tt and ff, so f(vpre) may be at most those figures over
  1.133 at every temperature of the same process.

## Attempts

Reach and pushing below are band 7's, from the DC model, at the five points of the tuning bench (tt, ss_hot,
ff_cold, ss at -40 C and ff at 105 C and 1.71 V). The present bias gives: reach up -3.3, +1.4, -9.3, +5.2, -0.9%,
worst down +1.2%, pushing 3.2, 3.3, 3.9, 2.0, 3.8%.

1. Ideal reference with a chosen temperature slope X (share of the 27 C value over 145 C), process ratio ss/ff and
   supply slope Y. No slope meets the reach everywhere: X = 0.42 (the beta multiplier's) with the beta
   multiplier's process ratio gives a worst reach of -9.0%, X = 0.6 gives -2.4% up but -7.2% down at ss and -40 C
   (the hot floor runs fast), and a flat reference gives -14%. Pushing at Y = 0 is 0.9 to 2.8%. It falls under 2%
   at all five points only with ib_ring falling by about 4% from 1.71 to 1.89 V (worst 1.57%, ff at 105 C).
2. Realizations of that supply slope in the bias block. A cascode on the ring's sink, biased from a 1/8 um nfet
   diode on a copy of the core current, gave +1.7 to +2.8% (from +2.3 to +3.5%), which is worth about 0.3 points
   of pushing. A degenerated sink with a resistor from vdd into its source gave -0.2 to -7.5% over the points and
   turned ib_ring's temperature slope (4.3 uA at ss and -40 C against 9.6 uA at 105 C), so it was dropped.
3. A regulated supply for the ring at 1.62, 1.66 and 1.70 V. Pushing goes to zero, but the lost headroom costs the
   top: worst reach -12.0, -9.8 and -7.8%, with ss_hot's reach up at -2.3, -0.4 and +1.5%. A regulator helps only
   with a dropout under 10 mV at 3.5 mA, and not the temperature part.
4. Ring sizes. The tuning mirror at twice its width gained 1 to 1.6 points of reach and lost 0.2 of pushing; a
   limiter of 1.5 times its width and a high-side resistor of 4 kohm made the reach worse (-9.6 and -12.0%), because
   the cold vpre rises with the top.

- res_xhigh_po would give the high side a falling resistance with temperature, but its body is a voltage-dependent
  expression and ngspice applies no tc to it: 5.29, 5.30 and 5.28 kohm at -40, 27 and 105 C for w=1 l=2.49,
  against 5.27, 5.41 and 5.66 kohm for res_high_po w=1 l=15.5 (operating points, tt). A design that leans on its
  temperature slope can't be simulated here.
- Open: supply_pushing and reach_margin. Neither bias.spice nor the ring's sizes were changed. The reach needs a
  tuning source that keeps its current with less than 0.2 V across it at 1.71 V, or a preset that follows the
  ring's curve with temperature, and the pushing needs the mirror's supply slope cancelled or removed.

## CPU

The development decks took 33 CPU-minutes (72 transient decks, one thread each) and the DC model about 1 CPU-minute.
No signoff bench but the bias bench (0.1 CPU-minutes a corner) was run.
