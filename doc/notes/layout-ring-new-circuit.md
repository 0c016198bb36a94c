# Ring layout: the compact core on the ring's new circuit

layout/ring.py now draws the ring's circuit of note "Ring sized for a compact core" (spice/ring.spice of the ring-circuit merge, commit e2b0494): stages at 0.75 of the drawn ring's, the fixed rail current carried by the tuning mirror, the long bias references with their RC filters and shorting switches, and the bank around 155 fF. The drawing passes both DRC decks and matches in netgen, and it extracts with capacitance only. Its area is 44,518 um2 (bounding box), against 44,345 um2 for the previous drawing and 93,464 um2 for the first.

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

Measured from build/extracted/ring.spice after `make netlist` (all Cw elements with the node as a terminal), commit 2bb91f9:

| node | o0 | o45 | o90 | o135 | o180 | o225 | o270 | o315 |
|---|---|---|---|---|---|---|---|---|
| wiring, fF | 26.07 | 26.07 | 26.07 | 25.99 | 26.29 | 26.29 | 26.29 | 26.72 |

The nodes lie within 2.8% of each other, inside the 3% aimed at. The straight link from the last tile to the first runs 2 um less met2 on its ya node than a crossed link, and the ya nodes carry about 0.35 fF less than the yb nodes, so a met2 stub above each ya output (1.5 um in a crossed link, 4.8 um in the straight one) evens them. Without the stubs the spread was 4.2%.

The 20 fF aimed at is not met. Magic runs on copies of the GDS with cells cleared (commit ffa201f, o0 at 26.3 fF) split o0 as follows:

| part | fF |
|---|---|
| inverter cells pm and nm (o0's drains and the next stage's input gates) | 5.7 |
| latch cells lp and ln | 3.1 |
| hold cells | 0.5 |
| bank units and their rows (capm edges, stubs, switch drains) | 2.8 |
| stage wiring (drops, channel track, switch-to-inverter sheets) | 4.5 |
| tile wiring (node track out to the bank stack and the tile edge, via stacks, met4 riser and bar, input risers) | 8.1 |
| links across the gap | 1.6 |

The smaller stages took about 2 fF out of the device cells, and narrower node tracks (0.14 um) and bank bars and risers (0.3 um) 0.4 fF more. The rest lies in the routing of the tile: each output runs about 14 um of met2 down the gap to the next tile's south edge and another 12 to 16 um up to its input track, and the bank bar is reached by a 12 um met4 riser and an 8 um bar extension over the stage's west end. Reaching 20 fF needs the tile drawn again: the outputs carried straight across the gap on met3 to the next stage's input tracks (about 10 um less a node), and each bank's bar brought beside its node track.

## Supply, rail and tuning wires

The currents come from the osc deck at ss_hot (band 7, vtune 1.25 V) on the extraction of commit ffa201f, run once by ngspice alone with 0 V sources in the ring's vdd and vss, in the drains of all 344 tuning-mirror fingers and in the source of the tuning diode, averaged over the deck's ten periods (50 to 66 ns). The run gave f_high 862.4 MHz, as the unprobed deck. It took 1.4 CPU-minutes.

| branch | mA |
|---|---|
| tuning mirror (the whole rail) | 2.065 |
| tuning diode | 0.232 |
| ring vdd | 2.392 |
| ring vss | 2.382 |
| vdd outside the rail | 0.327 |

`layout/ring.py --wires` prints every wire. The largest drops and the wires nearest their limit:

| wire | mA | drop, mV | limit, mA |
|---|---|---|---|
| vdd loop (bounded by all current outside the rail) | 0.33 | 7.93 | 2.72 |
| V-to-I vss spoke, met2 0.6 um over 76 um | 0.33 | 7.15 | 0.84 |
| td track, met1 0.3 um over 49 um | 0.23 | 3.22 | 0.42 |
| vss loop side, met3 4 um | 1.19 | 2.74 | 13.6 |
| rail loop side, met4 4 um | 1.03 | 2.21 | 13.6 |
| mirror rail column, met3 1.8 um | 2.06 | 1.78 | 6.12 |
| rail feed, 12 via3 | 2.06 | 1.34 | 2.88 |
| stage rail and vss ties, met1 0.94 um over 27 um | 0.52 | 1.25 | 1.32 |
| stage via1 arrays, 8 cuts | 0.52 | 0.82 | 1.16 |
| vdd link, met2 0.4 um | 0.33 | 1.70 | 0.56 |

Every wire stays under 10 mV and under half of the LEF limit.

## Benches on the new extraction

Tuning bench (`signoff sim signoff/clockgen.toml tuning --corner C`), one run at each corner on the extraction of commit 2bb91f9 (the geometry of commit ac59aef), capacitance only. CPU is user and system time of the whole bench.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| range_low (MHz) | at most 400 | 215.1 | 187.8 | 239.0 |
| range_high (MHz) | at least 800 | 1094 | 870.1 | 1288 |
| band_overlap (%) | at least 5 | 36.52 | 12.72 | 63.76 |
| reach_targets | 0 | 0 | 0 | 0 |
| reach_margin (%), pending | at least 0 | **-2.39** | 0.56 | **-5.23** |
| supply_pushing (%), pending | at most 2 | **3.04** | **3.40** | **3.80** |
| divider_rate | 0 | 0 | 0 | 0 |
| Band 0 at vpre (MHz) | | 293.7 | 226.7 | 390.2 |
| Band 7 at vpre (MHz) | | 905.8 | 763.5 | 1093.3 |
| CPU (min) | | 7.3 | 6.0 | 8.1 |

- Band 7 counts 763.5 MHz at vpre at ss_hot, 4.6% below 800 MHz against the 8% that the pump table accepts, so it serves N = 16 with 3.6% of room. Band 0 counts 390.2 MHz at vpre at ff_cold, 2.5% below 400 MHz, so it serves N = 8 (at most 8% below or 9% above).
- The bank of note "Ring sized for a compact core" (0.17 x 1.17^(7-k) of 155 fF) therefore stays as it is, and so does the tuning mirror. Both counts lie inside their acceptance with room on both sides, and a node wiring cut to 20 fF would move every band up by about 3%, which both ends can take.

## Extraction with resistance

Magic extracted the GDS of commit 2bb91f9 once with resistance, outside CI and outside signoff (`extract do resistance`, `extresist tolerance 10`, `ext2spice extresist on`), in 6.5 CPU-seconds. The tolerance of 10 leaves out the small resistors, so the netlist holds 30,085 resistors and 12,265 capacitors, against 58,376 resistors at the default in note "Ring layout: compact core and wires sized for their current". Most lie on vss (12,503), vdd (7,378) and the rail (6,498); each ring node has 59.

The osc deck at ss_hot was then shortened to a count: 22 ns, with three periods of p0 from 15 ns, and run by ngspice alone on both netlists of the same geometry.

| netlist | f_high, MHz | CPU, min |
|---|---|---|
| capacitance only (build/extracted/ring.spice) | 862.8 | 0.5 |
| with resistance, tolerance 10 | 722.1 | 3.9 |

The full capacitance-only deck gives 862.4 MHz, so the short window reads within 0.1% of it. With resistance the ring runs 16.3% slower, and 722 MHz lies below the 800 MHz of ring_range_high, which the capacitance-only figure meets with 7.8% to spare. The sign-off simulates capacitance only, so this loss is not in any row.

Two more runs of the short deck on copies of the resistance netlist, each with one group of resistors set to 1 mohm, split the loss (3.6 and 3.7 CPU-minutes):

| resistors kept | f_high, MHz |
|---|---|
| all | 722.1 |
| all but vdd, vss, the rail and td | 737.2 |
| all but the eight ring nodes | 776.9 |
| none (capacitance only) | 862.8 |

The supply and tuning nets cost about 2%. The ring nodes cost about 7%. Their resistance includes the poly gate bars of the next stage's input pair, which are contacted at one end only, and was not split further. The rest lies in the other nets, among them the stages' switch-to-inverter sheets and latch sources. Contacting the input gate bars at both ends is the next thing to try, with this deck as the check.

Three more runs of the short deck on the same resistance netlist (commit 2bb91f9), each with one more group set to 1 mohm, split the rest (3.0, 3.9 and 2.7 CPU-minutes):

| resistors shorted | f_high, MHz |
|---|---|
| the 56 capacitor-to-switch nets of the banks | 722.0 |
| the 16 switch-to-inverter sheets (ph, phl, nl, nll of every stage) | 753.2 |
| every other unnamed net | 722.0 |

- The bank paths cost nothing measurable, so the bank units need no change for speed.
- The sheets cost 4.3%. The four ph and nl sheets each hold 49 resistors summing 4.9 kohm, with single elements up to 585 ohm, far more than met1 0.9 um long can give, so part of each sheet's current still runs in li or diffusion between the switch fingers and the inverters' sources. The phl and nll sheets of the latch hold 0.3 to 1.0 kohm.
- On the ring nodes the largest elements are the gates of the next stage: 607 and 672 ohm on the nm fingers (3.375/0.15), 282 to 325 ohm on the pm fingers, 337 and 401 ohm on the ln fingers, each reached from one end.

Strapping the ph and nl sheets on met1 over the whole width of the switch and the inverter sources, and contacting the input and latch gates at both ends, are therefore the drawing changes to make, with this deck as the check. They are not drawn yet, and node wiring stays at 26.0 to 26.7 fF.

## The ring's own sign-off

`signoff run signoff/ring.toml` on commit da4cd17 passed (DRC, LVS with 240 devices and 16 ports, extraction with 2,955 fF of wiring, the planted bank fault caught by LVS). The osc bench on the unmerged extraction gave ring_range_high 1081.9, 864.0 and 1268.0 MHz at tt, ss_hot and ff_cold, against 862.4 MHz at ss_hot on commit ffa201f. The whole run took 4.3 CPU-minutes.

## CPU time

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| tuning bench (clockgen.toml), CPU-minutes | 7.3 | 6.0 | 8.1 |
| osc bench alone (ring.toml, commit ffa201f), CPU-minutes | | 1.1 | |
| probed osc deck (ngspice alone), CPU-minutes | | 1.4 | |
