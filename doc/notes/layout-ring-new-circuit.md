# Ring layout: the compact core on the ring's new circuit

layout/ring.py now draws the ring's circuit of note "Ring sized for a compact core" (spice/ring.spice of the ring-circuit merge, commit e2b0494): stages at 0.75 of the drawn ring's, the fixed rail current carried by the tuning mirror, the long bias references with their RC filters and shorting switches, and the bank around 155 fF. The drawing passes both DRC decks and matches in netgen, and it extracts with capacitance only. Its area is 43,476 um2 (bounding box, commits b80d8d2 and f8220a8), against 44,518 um2 before the links were drawn across the gap, 44,345 um2 for the previous drawing and 93,464 um2 for the first.

## What changed in the drawing

| Part | Drawn as |
|---|---|
| Stage switches ps, psl, ns, nsl | 18, 9, 12 and 6 fingers of 4.5, 4.5, 3.375 and 3.375 um |
| Inverters pm, nm, latch lp, ln | 4, 2, 2 and 2 fingers |
| Tuning mirror xtune, diode xtdio | 8 rows of 43 fingers of 2 um, one row of 28, all l = 0.35 |
| References xbias, xnref | 2 fingers of 6.3/3.2 um each, beside the shorting switch xbib |
| xndio, xnsink | 1 and 8 fingers at l = 3.2, beside the shorting switch xbnb |
| xnmin, xlim, xvin | a row of their own below the references; xlim as 8 fingers of 4.44 um (35.52 um, 0.06% over the schematic's 35.5, since 35.5/8 is off the 5 nm grid) |
| xrib, xrnb | nine straight res_high_po bodies of 0.35 x 27.78 um in series, joined head to head on li, east of the V-to-I |
| xcib1/2, xcnb1/2 | a 2 x 2 block of 20 um plates south-west of the mirror, ibf's pair above nbf's, each pair on one bottom plate |

- The filter plates lie 74 um from the nearest tile and nothing of a ring node runs beside them. Their top plates reach the V-to-I's ibf and nbf columns on met4 bars, and their bottom plates reach the vss and vdd loops on met2 lines west of the rail capacitor.
- run and run_b, which the start control makes north of the loops, also drive the two shorting switches south of them. They run along the north channel on met1, down the east side outside the loops on met2, and back along the south channel on met1 to their columns (about 550 um each).

## Node wiring

Each output now leaves its tile on met4 (met3 in commit b80d8d2) and runs straight across the gap into the next tile, where it lands on the input track that its height meets. The input risers of the first compact drawing (met2 from the tile's south edge up to xa and xb) are gone, and the tile is 1.2 um narrower. Both lines of a link run on to the far input track, so every node carries the same met4 whichever track it lands on. The landings are moved clear of the drops that cross the input tracks (a jog of 0.05 to 0.15 um in the gap). The xb track carries about 0.45 fF more than xa, so xa runs 2.5 um further west, which evens the eight nodes.

Measured from build/extracted/ring.spice after `make netlist` (all Cw elements with the node as a terminal):

| node | o0 | o45 | o90 | o135 | o180 | o225 | o270 | o315 | spread |
|---|---|---|---|---|---|---|---|---|---|
| commit 2bb91f9, fF | 26.07 | 26.07 | 26.07 | 25.99 | 26.29 | 26.29 | 26.29 | 26.72 | 2.8% |
| commit b80d8d2 (links on met3), fF | 26.39 | 26.37 | 26.37 | 26.21 | 26.36 | 26.36 | 26.36 | 26.47 | 1.0% |
| commit f8220a8 (links on met4), fF | 26.03 | 26.01 | 26.01 | 25.85 | 26.11 | 26.11 | 26.11 | 26.22 | 1.4% |

The links lower the wiring by 0.3 fF at most. The line crosses about 12 um of the next tile's switch and inverter rows: on met3 it costs what the met2 link and riser did, and on met4, farther from the rows, 0.3 fF less. Without the xa reach the nodes on met4 lie 2.9% apart (25.45 to 26.18 fF). The 20 fF aimed at is still not met. Magic runs on copies of the GDS with cells cleared (commit ffa201f, o0 at 26.3 fF) split o0 as follows:

| part | fF |
|---|---|
| inverter cells pm and nm (o0's drains and the next stage's input gates) | 5.7 |
| latch cells lp and ln | 3.1 |
| hold cells | 0.5 |
| bank units and their rows (capm edges, stubs, switch drains) | 2.8 |
| stage wiring (drops, channel track, switch-to-inverter sheets) | 4.5 |
| tile wiring (node track out to the bank stack and the tile edge, via stacks, met4 riser and bar, input risers) | 8.1 |
| links across the gap | 1.6 |

The smaller stages took about 2 fF out of the device cells, and narrower node tracks (0.14 um) and bank bars and risers (0.3 um) 0.4 fF more. On commit b80d8d2 a copy of the GDS without the bank stacks, met4 risers and bar extensions (so with the banks cut off) carries 19.7 to 20.1 fF a node. The banks and their connection therefore cost 6.4 fF, of which the units and their rows account for 2.8 fF and the bar, riser, bar extension and via stack for the rest. Two smaller changes measured on copies made it worse:

| change (copy of commit b80d8d2) | wiring, fF |
|---|---|
| as drawn | 26.21 to 26.47 |
| bank stacks west of the stage, node tracks on to them in met1, no bar extension | 26.34 to 26.77 |
| the bank's smaller units (5, 6, 7) in the row next to the node track | 26.43 to 26.74 |

Bringing each bank's bar beside its node track needs a bank whose bar lies at its edge, either every unit in one row (about 49 um long, so a wider tile and a larger core) or the bank turned so that its bar runs away from the node track with the switch lines leaving by the tile's north and south edges. Neither is drawn.

## Supply, rail and tuning wires

The currents come from the osc deck at ss_hot (band 7, vtune 1.25 V) on the extraction of commit ffa201f, run once by ngspice alone with 0 V sources in the ring's vdd and vss, in the drains of all 344 tuning-mirror fingers and in the source of the tuning diode, averaged over the deck's ten periods (50 to 66 ns). The run gave f_high 862.4 MHz, as the unprobed deck. It took 1.4 CPU-minutes.

| branch | mA |
|---|---|
| tuning mirror (the whole rail) | 2.065 |
| tuning diode | 0.232 |
| ring vdd | 2.392 |
| ring vss | 2.382 |
| vdd outside the rail | 0.327 |

`layout/ring.py --wires` prints every wire. The largest drops and the wires nearest their limit, on commit b80d8d2 (unchanged on commit f8220a8; the loops are 3 um shorter than before):

| wire | mA | drop, mV | limit, mA |
|---|---|---|---|
| vdd loop (bounded by all current outside the rail) | 0.33 | 7.80 | 2.72 |
| V-to-I vss spoke, met2 0.6 um over 76 um | 0.33 | 7.15 | 0.84 |
| td track, met1 0.3 um over 49 um | 0.23 | 3.22 | 0.42 |
| vss loop side, met3 4 um | 1.19 | 2.69 | 13.6 |
| rail loop side, met4 4 um | 1.03 | 2.17 | 13.6 |
| mirror rail column, met3 1.8 um | 2.06 | 1.78 | 6.12 |
| rail feed, 12 via3 | 2.06 | 1.34 | 2.88 |
| stage rail and vss ties, met1 0.94 um over 27 um | 0.52 | 1.25 | 1.32 |
| stage via1 arrays, 8 cuts | 0.52 | 0.82 | 1.16 |
| vdd link, met2 0.4 um | 0.33 | 1.70 | 0.56 |

Every wire stays under 10 mV and under half of the LEF limit.

## Benches on the new extraction

Tuning bench (`signoff sim signoff/clockgen.toml tuning --corner C`), one run at each corner, capacitance only: first on the extraction of commit 2bb91f9 (the geometry of commit ac59aef), then on that of commit f8220a8 (links on met4). CPU is user and system time of the whole bench.

| Row | Limit | tt | ss_hot | ff_cold | tt, f8220a8 | ss_hot, f8220a8 | ff_cold, f8220a8 |
|---|---|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 215.1 | 187.8 | 239.0 | 215.3 | 188.0 | 239.4 |
| range_high (MHz) | at least 800 | 1094 | 870.1 | 1288 | 1100 | 873.3 | 1296 |
| band_overlap (%) | at least 5 | 36.52 | 12.72 | 63.76 | 37.55 | 13.89 | 62.74 |
| reach_targets | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| reach_margin (%), pending | at least 0 | **-2.39** | 0.56 | **-5.23** | **-2.74** | 2.54 | **-4.47** |
| supply_pushing (%), pending | at most 2 | **3.04** | **3.40** | **3.80** | **3.11** | **3.49** | **3.77** |
| divider_rate | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Band 0 at vpre (MHz) | | 293.7 | 226.7 | 390.2 | 293.9 | 226.9 | 390.3 |
| Band 7 at vpre (MHz) | | 905.8 | 763.5 | 1093.3 | 914.1 | 768.8 | 1103.5 |
| CPU (min) | | 7.3 | 6.0 | 8.1 | 2.8 | 2.3 | 2.8 |

- On commit f8220a8 band 7 counts 768.8 MHz at vpre at ss_hot, 3.9% below 800 MHz against the 8% that the pump table accepts, so it serves N = 16 with 4.1% of room. Band 0 counts 390.3 MHz at vpre at ff_cold, 2.4% below 400 MHz, so it serves N = 8 (at most 8% below or 9% above).
- The bank of note "Ring sized for a compact core" (0.17 x 1.17^(7-k) of 155 fF) therefore stays as it is, and so does the tuning mirror. The links moved band 7 up by 0.7 to 0.9% and band 0 by less than 0.1%, and both counts lie inside their acceptance with room on both sides. The same bench on commit b80d8d2 (links on met3) read within 0.1% of these figures.
- reach_margin at tt moved from -2.39 to -2.74% (band 3, up) and at ff_cold from -5.23 to -4.47%. supply_pushing moved by 0.1% at most.

## Extraction with resistance

The check runs outside CI and outside signoff, from a copy of the GDS flattened in KLayout. Magic reads it with the kit's magicrc, makes every label a port, extracts with `extract do resistance`, runs `extresist tolerance 10` and writes the netlist with `ext2spice extresist on`. The osc deck at ss_hot, as signoff writes it for signoff/ring.toml, is then shortened to a count (22 ns, three periods of p0 from 15 ns) and run by ngspice alone with one thread, once on that netlist and once on signoff's capacitance-only extraction of the same geometry. On commit 2bb91f9 the extraction takes 7 CPU-seconds and holds 30,162 resistors and 12,344 capacitors. The full capacitance-only deck gives 862.4 MHz, so the short window reads within 0.1% of it.

| geometry | capacitance only, MHz | with resistance, MHz | loss |
|---|---|---|---|
| commit 2bb91f9 (before) | 862.8 | 722.1 | 16.3% |
| commit b80d8d2 (links on met3) | 865.1 | 725.6 | 16.1% |
| commit f8220a8 (links on met4) | 866.1 | 724.3 | 16.4% |

Each run with resistance takes 2.1 to 2.4 CPU-minutes, each capacitance-only run 0.2 to 0.3. None reaches the 800 MHz of ring_range_high with resistance. The sign-off simulates capacitance only, so this loss is not in any row.

### Where the loss lies

Magic's resistance comes mostly from the device cells, not from the wiring. The kit's Magic rules give each licon 585 ohm on p diffusion, 185 ohm on n diffusion and 152 ohm on poly, with diffusion at 120 and 197 ohm per square and poly at 48 ohm per square. Two more extractions of commit b80d8d2 with copies of the rules split the loss by kind:

| rules changed | with resistance, MHz |
|---|---|
| none | 725.6 |
| diffusion licons at 1 mohm | 766.6 |
| poly at 0.01 ohm per square and poly licons at 1 mohm | 763.3 |

- The diffusion licons cost 5.7% and the poly 5.2%. Together they are most of the loss, and both lie inside the transistors.
- The ph and nl sheets are already met1 over the whole width of the switch and the inverter sources. Their 585-ohm elements are the licons of the switch drains and inverter sources, and their 244-ohm elements the p diffusion between them (commit 2bb91f9). A met1 strap cannot remove either.
- On a ring node the largest elements are the gates of the next stage. On commit 2bb91f9 each nm finger (3.375/0.15) is reached through one poly licon (166 ohm with its li) and about 600 ohm of finger, and each pm finger through the same licon and 280 to 330 ohm of bar and finger.

Earlier runs on commit 2bb91f9, each with one group of resistors of the netlist set to 1 mohm, give the same picture: without the eight ring nodes' resistors 776.9 MHz, without the switch-to-inverter sheets 753.2 MHz, without vdd, vss, the rail and td 737.2 MHz, and without the bank paths or the other nets no change.

### Gate bars tried

Four drawings of the ring's input gates (pm, nm, lp, ln) were extracted both ways on the geometry of commit 2bb91f9. Each lowered the capacitance-only figure more than it cut the loss, so none is kept.

| gates | wiring o0, fF | capacitance only, MHz | with resistance, MHz |
|---|---|---|---|
| as drawn | 26.07 | 862.8 | 722.1 |
| gate bars strapped on met2; pm and nm in 6 fingers, lp in 3, ln in 4 | 30.62 | 795.1 | 671.0 |
| bars 0.7 um wide with two licons at both ends; nm in 6 fingers | 30.38 | 799.0 | 678.8 |
| bars 0.7 um wide with two licons at both ends | 29.91 | 833.4 | |
| bars contacted at both ends | 28.80 | 841.7 | 711.1 |

- The met2 strap lies over the drain strips and couples each input to its own stage's output and to the complement (o0 to o225 and o180 rose by 0.7 to 0.9 fF each), so it costs more than the poly it removes.
- nm in six fingers of 1.125 um alone cost about 4% of capacitance-only speed (799.0 against 833.4 MHz) for only 0.5 fF more wiring, so most of that lies in the devices themselves (the model at that finger width and the longer drain perimeter).
- With the bars contacted at both ends, the poly still costs 3.3% (734.9 MHz with poly at 0.01 ohm per square), against 5.2% as drawn, while the second pad and its drop add 2.7 fF to each node.

The loss can therefore not be cut to the 800 MHz of ring_range_high by strapping. The remaining levers are the node capacitance, which speeds both figures alike, and the stage's own sizes, which are a circuit change.

## The ring's own sign-off

`signoff run signoff/ring.toml` on commit f8220a8 passed (DRC in both decks, LVS with 240 devices and 16 ports, extraction with 2,944 fF of wiring, the planted bank fault caught by LVS), with ring.area_um2 43,476. The osc bench on the unmerged extraction gave ring_range_high 1085.7, 867.2 and 1273.2 MHz at tt, ss_hot and ff_cold, against 1085.1, 866.4 and 1272.2 MHz on commit b80d8d2 and 1081.9, 864.0 and 1268.0 MHz on commit da4cd17. The whole run took 2.8 CPU-minutes.

## CPU time

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| tuning bench (clockgen.toml, commit 2bb91f9), CPU-minutes | 7.3 | 6.0 | 8.1 |
| tuning bench (clockgen.toml, commit f8220a8), CPU-minutes | 2.8 | 2.3 | 2.8 |
| osc bench alone (ring.toml, commit ffa201f), CPU-minutes | | 1.1 | |
| probed osc deck (ngspice alone), CPU-minutes | | 1.4 | |
| short osc deck with resistance (ngspice alone), CPU-minutes | | 2.1 to 2.4 | |
