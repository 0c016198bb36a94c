# Ring: references for the V-to-I against supply and temperature

The figures of attempts one to four come from the schematic at commit 5f03660 with a compact core's estimated wiring (20 fF on each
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
5. A drain-matched tuning mirror (its devices are listed at the end of this note; they go into spice/ring.spice
   with the drawing, so the netlist keeps matching the layout until then). A common-gate sense amplifier holds the
   tuning diode's drain at the rail through an lvt cascode, so xtdio and xtune see the same source-drain voltage.
   Pushing falls under 1.6% at the three corners. The reach misses at ff_cold by -2.1%, against -1.7% for the
   unchanged schematic, so supply_pushing is met and reach_margin is not. The section below has the figures.

- res_xhigh_po would give the high side a falling resistance with temperature, but its body is a voltage-dependent
  expression and ngspice applies no tc to it: 5.29, 5.30 and 5.28 kohm at -40, 27 and 105 C for w=1 l=2.49,
  against 5.27, 5.41 and 5.66 kohm for res_high_po w=1 l=15.5 (operating points, tt). A design that leans on its
  temperature slope can't be simulated here.
- Open: reach_margin. Attempt five removes the mirror's supply slope and keeps the tuning current down to 0.07 V
  across the mirror, but the miss at ff_cold is the down reach of the band that serves 800 MHz after drifting to
  105 C and 1.71 V, which is the temperature part (the hot floor runs fast) and needs a preset or reference that
  follows the ring's curve with temperature. These reach figures judge the bands by the pump table of the first
  drawn ring. With the table generated again from the compact core's extraction (commit 52fc7fe), the drawn
  ring without attempt five meets reach_margin at every corner (4.00, 2.28 and 1.16% at tt, ss_hot and ff_cold,
  tuning bench on commit 51d31b1), and the table will be generated again from the drawing of attempt five.

## Attempt five: drain-matched tuning mirror

The diode xtdio no longer has its drain on td. Its drain is a node tdm, and an lvt pfet cascode xcas passes the
diode's current on to td, which still drives the gates of xtdio and xtune. A common-gate pair (xsb on tdm, xsa on
the rail, both lvt, 10 uA each from nfets on nbf) compares tdm with the rail, and its output va drives the
cascode's gate, so tdm follows the rail and the diode's source-drain voltage is the mirror's own. The ratio then
holds against vdd, and at the window top it holds into triode, where the plain diode's headroom capped the reach.
While the ring is stopped a switch on run_b pulls va low, the cascode is fully on and xtdio is a plain diode, so
the ring starts from the same state as before.

| Part | Before | Attempt five | Reason |
|---|---|---|---|
| xtdio | diode on td | drain on tdm | its drain follows the rail |
| xcas | | lvt pfet 20/0.35, well on tdm | va stays above the sink's headroom with the rail at 0.9 V |
| xsb, xsa | | lvt pfet 8/1 each, wells on their sources | no body effect, so vgs keeps its headroom at ss and -40 C |
| xsbn, xsan | | nfet 6.3/3.2 each, 10 uA | the geometry of xndio |
| xcva | | 0.2 pF to vss on va | dominant pole |
| xvas | | nfet 0.84/0.15 on run_b | plain diode while stopped |
| xnmin | 70 uA | 60 uA | xsb's 10 uA runs through the diode and makes up the floor |
| xtune | 12.3 times the diode | 11.6 times | the matched ratio no longer loses the 6% that the plain mirror's output conductance cost at 0.85 V |

The figures come from the schematic with 26 fF from each ring node to vss and no other wiring. A script outside
the repository writes build/netlist/ring.spice from spice/ring.spice with those capacitors, and the tuning bench
runs from a copy of signoff/clockgen.toml whose ring cell names that file as its schematic, so signoff reports the
runs as schematic. Under the layout key signoff refuses such a file as an extraction, because it holds under half
of the wiring Magic finds. Tuning bench, one corner at a time, at commit 9c5386d (the circuit that ran differs only in a
comment), against the unchanged schematic at commit 3965884:

| Row | Limit | tt before | tt | ss_hot before | ss_hot | ff_cold before | ff_cold |
|---|---|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 217.5 | 215.6 | 190.3 | 190.5 | 239.4 | 234.0 |
| range_high (MHz) | at least 800 | 1169 | 1220 | 928.6 | 986.3 | 1395 | 1437 |
| band_overlap (%) | at least 5 | 37.81 | 45.21 | 14.89 | 22.86 | 65.02 | 73.85 |
| reach_margin (%) | at least 0 | 1.01 | 2.88 | 0.24 | 3.57 | **-1.70** | **-2.09** |
| supply_pushing (%) | at most 2 | **2.91** | 0.95 | **3.12** | 0.81 | **3.64** | 1.53 |
| Band 0 at vpre (MHz) | | 299.8 | 305.5 | 231.1 | 236.5 | 401.6 | 408.6 |
| Band 7 at vpre (MHz) | | 968.1 | 986.2 | 808.4 | 827.0 | 1187.7 | 1207.5 |
| CPU (min) | | 2.3 | 2.3 | 2.1 | 2.1 | 2.4 | 2.2 |

- On the drawn ring the same rows were 3.0, 3.4 and 3.8% of pushing and -2.4, +0.6 and -5.2% of reach. The
  schematic with 26 fF runs about 7% faster than the extraction and reads 0.1 to 0.3 points less pushing.
- The miss at ff_cold is band 6 serving 800 MHz from 1037 MHz at vpre. It needs 22.9% down, and the drift to
  105 C and 1.71 V takes 34.6% of its reach (31.0% before). The matched mirror removes a mismatch that gave the
  cold, high-supply point a little more current, so the hot floor moves up further relative to the cold one.
- The mirror ratio moves the bands together and trades the corners. At 12.0 times the diode tt kept 0.77% of reach,
  ff_cold fell to -4.1%, and at ss_hot band 4 at 0.45 V at ss and -40 C read 0.59 times its ss_hot value after the
  step down from 1.25 V, under the 0.6 the bench's drift windows allow, so the bench stopped with no whole period in
  a window. The unchanged schematic reads 0.60 there, so that window has almost no room at ss_hot. With the
  window widened in a local copy of the bench, never committed, that version gave 1.37% of reach and 0.94% of
  pushing at ss_hot.
- A first version with the pair's bulks on vdd lost its sink headroom at ss and -40 C (vgs at 0.06 V with the rail
  at 1.05 V) and settled 28 mV off after a step down. Wells on the sources fixed it.
- The amplifier's current was first 20 uA. With 20 uA drawn from the rail the window bottom at ss and -40 C fell 7%
  below the unchanged schematic's, so it went to 10 uA.

Loop gain of the amplifier, by Middlebrook's double injection at the cascode gate in an .ac deck outside the
repository, with the running ring replaced by its rail load line (2 to 5 mS measured from the rail held by a source
at two voltages in transient decks, 3.8 to 5.3 mS at band 7 and 2 mS taken at 0.45 V, with 2.2 pF). At the three corners and vtune 0.45, 0.85 and 1.25 V the loop has 17
to 32 dB at DC, 9 to 63 MHz of unity-gain frequency and 82 to 121 deg of phase margin. With the load's
conductance halved or doubled and its capacitance from 0.5 to 5 pF the worst margin is 80 deg.

Other checks, development decks (schematic, 26 fF):

- Start and stop with en pulsed (band 7, 1.25 V, ss_hot and ff_cold): first edge 3.39 and 1.69 ns after en, against
  3.37 and 1.69 ns before, and the ring stops within three or four edges, as before.
- Power at tt, band 7, 0.85 V: 2.94 mA from vdd with the phase buffer, against 2.85 mA (993.6 against 975.0 MHz).
  The amplifier draws 10 uA from the rail, and xsb's 10 uA replaces part of xnmin's floor.
- The V-to-I's own pole moves down where the mirror runs in triode. From vtune to the rail (rail as its load
  line) it lies at 6.7 MHz at ss_hot and 1.25 V (30 deg at 5 MHz) against 142 MHz before, at 53 MHz at ss_hot and
  0.85 V against 106 MHz, and above 100 MHz at tt and ff_cold. At the ss_hot top td sits about 0.2 V lower and the high
  side's xvin runs with under 0.1 V across it. A step from 0.85 to 1.25 V at ss_hot then reads 0.84% low after the
  bench's 30 ns of settling, against 0.03% before, so the bench understates that top. The loop bench has not been
  run on this circuit, and its margin at the ss_hot top must be checked before the circuit is drawn.

Drawing it would add three lvt pfets, two nfets of the references' geometry, a switch and a 10 um plate, about
400 um2 with wells and spacing, under 1% of the tile's 44,518 um2:

- xcas and xsb in one n-well on tdm, and xsa in a well on the rail, beside the row of the tuning diode at the end
  of the mirror, with xsa's source taken from the mirror's rail column, so that the rail's wiring drop lies
  outside the comparison.
- xsbn and xsan in the nfet reference row beside xndio, on nbf.
- xcva on va near the cascode, and xvas on the run_b line that already reaches the shorting switches.
- xtune loses 20 fingers (324 of 2 um), xnmin goes to 6 fingers of 6.3 um, and xtdio's drain becomes tdm, a net
  of its own.

## CPU

The development decks took 33 CPU-minutes (72 transient decks, one thread each) and the DC model about 1 CPU-minute.
No signoff bench but the bias bench (0.1 CPU-minutes a corner) was run.

For attempt five the tuning bench ran 18 times (tt, ss_hot and ff_cold on the unchanged schematic and on each
version) for 43 CPU-minutes, and the development decks (transient points, load lines, start and step runs, .ac)
took about 15 CPU-minutes, one thread each.

## Devices of attempt five

These lines replace xnmin, xtdio and xtune in the ring's subcircuit (branch vtoi, commit 9c5386d).

```spice
xnmin td nbf vss vss sky130_fd_pr__nfet_01v8 w=37.8 l=3.2 nf=6 ad=11 as=11 pd=77.1 ps=77.1 ; 60 uA floor, which with the sense amplifier's 10 uA keeps the td pole fast and carries the fixed part of the rail current
* Drain-matched mirror. The sense amplifier holds the diode's drain tdm at the rail through the cascode xcas,
* so the diode and xtune see the same source-drain voltage and their ratio holds against vdd and into triode
* at the window top. While the ring is stopped xvas pulls va low, the cascode is fully on and xtdio is a plain diode.
xtdio tdm td vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.35 nf=28 ad=16.2 as=16.2 pd=113 ps=113 ; l=0.35 for a small gate load on td, wide for a low overdrive
xcas td va tdm tdm sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=41 ps=41 ; lvt in its own well, so va stays above the headroom of xsan with the rail at 0.9 V
* Sense amplifier. A common-gate pair takes tdm and rail at its sources, and the diode xsb sets the gate.
xsb vgs vgs tdm tdm sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 10 uA; lvt in the well of xcas, so vgs stays above the headroom of xsbn with the rail at 1.05 V at ss and -40 C
xsa va vgs rail rail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; matches xsb, in a well on the rail as the stages' pfets
xsbn vgs nbf vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=3.2 ad=1.83 as=1.83 pd=13.2 ps=13.2 ; 10 uA, the geometry of xndio
xsan va nbf vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=3.2 ad=1.83 as=1.83 pd=13.2 ps=13.2 ; 10 uA load, long for gain; it alone pulls va down, so it sets the slew after a step down in vtune
xcva va vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.2 pF, the dominant pole: 9 to 65 MHz of loop bandwidth and at least 80 deg of margin inside the window
xvas va run_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; holds va low while stopped
xtune rail td vdd vdd sky130_fd_pr__pfet_01v8 w=648 l=0.35 nf=324 ad=188 as=188 pd=1.3e+03 ps=1.3e+03 ; 11.6 times the tuning diode, near the plain mirror's rail current at 0.85 V, where its output conductance cost 6%
```
