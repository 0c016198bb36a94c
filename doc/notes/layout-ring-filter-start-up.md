# Ring layout: the filter start-up

layout/ring.py draws the ring's circuit of commit 260b9e5: the filter start-up of commit 42e8500, xbib as a 0.42 um nfet on run_b, and across xrnb the 1.68 um lvt nfet xbnb on run_b beside the 12 um pfet xbnbp on run. The drawing of commit 3f7e4d3 passes both DRC decks, matches uniquely in netgen, extracts with capacitance only, and the planted bank fault is still caught by LVS. Its area is unchanged at 43,476 um2. Its wiring keeps run and run_b away from the filtered gates, so a start from a settled bias moves the tuning current by at most 0.17% (row ring_start_current), and the operating points of the large decks at ff_cold converge by dynamic gmin stepping.

## What changed in the drawing

| Part | Drawn as |
|---|---|
| xbnb | one lvt finger of 1.68 um |
| xbnbp | four fingers of 3 um at the east end of the references' pfet row, in that row's vdd well |
| xbib | one 0.42 um finger between xbnb and xnsink |
| xisense, xnsense | two fingers of 6.3/3.2 um and one of 6.3/3.2 um, as xbias and xndio, in a block of their own (10 x 21 um) |
| kicks, sense inverters, loads | one block of two rows (53 x 13 um), the loads of l = 20 um side by side in the pfet row |

- The start-up lies under the band decoder, in the height that the nbf filter capacitors already take, so the bounding box does not grow. The main block stands west of the decoder's met4 lanes and the sense block east of them, and four met2 jumpers join their ibf, nbf, nb_sense and ib_sense tracks.
- ibf, nbf and run come down their met2 columns past the decoder's west end. The supplies come down the decoder's vdd and vss lanes, which now run on to both blocks' ties.
- The sense devices keep the fingers of the diodes they copy. In the main block every row would then be as tall as they are, which would have added about 9 um to the ring's height.
- The references' nfets are raised to the channel, so the drops of the two short switches no longer rise 8 um side by side from the row's bottom.
- xbnbp takes the place of the lvt dummy xbnbd (source and drain on nbf, gate on run), which commit 260b9e5 removed from the circuit. Its gate drops 4.5 um from the row to run, the channel's top track, 2.6 um east of pt2's sp2 drop and 7 um from the nearest ibf drop. Its nb and nbf drops cross the channel to the two bottom tracks.
- Without the dummy the references' block is 2.3 um narrower. The sinks' block is again the widest of the south blocks, and the south group moves 1.05 um back east.
- The columns run, west to east: vtune, nb, nbf, vsn, vtl, ib_ring, ibf, sp1, sp2, run, run_b. Below the V-to-I only ibf, nbf and run go on south, and a vss line from the start-up's tie takes sp2's place there, between ibf and run.
- The filter capacitors' vss line continues the rail capacitor's own line, and their vdd line rises at the vdd loop's corner.
- The new nets are not labelled in the layout, and neither are ibf, nbf, td or any other inner net. signoff names them from the LVS match, and build/netlist/ring.spice holds all five start-up nets and ibf, nbf, nb, run and run_b by name. Under a layout fault, when nothing matches, only labelled nets keep their names.

## Wires

The start-up carries at most about 0.1 mA while the ring is stopped (the kicks) and nothing while it runs, so every start-up wire is checked at 0.1 mA. From `layout/ring.py --wires` on commit 3f7e4d3:

| wire | length, um | drop, mV | limit, mA |
|---|---|---|---|
| vdd lane, met4 0.3 um | 92.8 | 2.07 | 1.02 |
| vss lane, met4 0.3 um | 107.6 | 2.40 | 1.02 |
| vdd tie of the main block, met1 0.29 um | 53.5 | 3.17 | 0.41 |
| ibf kick, met1 track | 70.5 | 4.04 | 0.42 |
| ibf kick, met2 column to the ibf capacitors | 38.3 | 3.29 | 0.28 |
| nbf kick, met1 track | 73.3 | 4.20 | 0.42 |
| nbf kick, met2 column to the nbf capacitors | 5.9 | 0.51 | 0.28 |

The kick tracks are 1 um shorter than on commit b5e92b3, because the south group moved east.

The vss line between the ibf and run columns carries no current.

## Design failures

### run beside nbf

- In the first drawing the main block's channel ran nbf beside run (7.1 fF) and run's column ran beside ibf's all the way down to the start-up. When the ring starts, run rises and lifts nbf by about 3 mV (7.1 fF against nbf's 4.8 pF), and the sinks on nbf add tuning current. `signoff run signoff/ring.toml` on that drawing (never committed) passed, but osc read 1092.5, 868.5 and 1286.2 MHz at tt, ss_hot and ff_cold, against 1085.7, 867.2 and 1273.2 MHz before.
- The circuit change itself does not explain the rise. The osc deck at ff_cold on the schematic gives 1702.1 MHz on commit 42e8500 against 1704.5 MHz on its parent.
- Fix: run and ib_weak, the two nets that move when the ring starts, lie at the bottom of the channel away from ibf and nbf, and run's column moved between sp2 and ib_ring. run then coupled 2.7 fF onto ibf and 0.8 fF onto nbf, and osc on commit 13d12c6 read 1084.9, 867.0 and 1270.3 MHz.

### Sense nodes beside their own gates

- On commit 13d12c6 ibf ran beside ib_sense and nbf beside nb_sense (8.3 and 7.7 fF). While a gate is kicked, it pulls its own sense node against the sense device, so the kick stops late. In the start-up deck below, at ff_cold ibf overshot its level by 30.0 mV and nbf by 7.3 mV, and every kick stopped 16 to 35 ns later than on the schematic.
- Fix: each filtered gate lies apart from its own sense node, in both blocks and among the jumpers. On commit b1041ef the couplings were 1.6 and 1.1 fF. Where a gate lies beside the other side's sense node or kick gate, the coupling moves that node the safe way, towards an early trip. The sense nodes carried 19.4 fF (ib_sense) and 18.2 fF (nb_sense) of wiring in all.

### Filter capacitors' vss line on the vdd loop

- The first drawing of xbnbd (never committed) failed LVS in `make netlist`: port vdd had one cap_mim_m3_1 bottom plate too many and vss one too few. The dummy widens the references' block by 2.1 um, and that block became the widest of the south blocks, so the centred south group moved 1.05 um west. The capacitors' vss line, placed 0.6 um west of the rail capacitor's bottom plate, then fell outside the vss loop, and its via2 pad landed on the vdd loop.
- Fix: the vss line continues the rail capacitor's own line, which must land on the vss loop anyway, and the vdd line rises at the vdd loop's corner. Neither depends on the width of the south blocks any more.

### The dummy's two drops on one track

- The next run of `signoff run signoff/ring.toml` failed DRC in both decks (m1.2 and m2.2 in KLayout, met1.2 and met2.2 in Magic) at the nbf track. The dummy's source and drain both drop to that track, 0.44 um apart, and their pads stood 0.12 um apart.
- Fix: two drops of one net that land side by side on a track are joined there on met1 and met2, as in the ring stage. Commit 79475fb then passed. On commit 3f7e4d3 the same join takes xbib's drain and xnref's gate on the ibf track.

### Start kick through run and run_b

- On commit 79475fb run_b's track lay between nbf's and td's in the references' channel, run's column ran 2.1 um from ibf's below the V-to-I with nothing between, and in the start-up's channel run lay three tracks from ibf. The extraction coupled 5.2 fF from run_b onto nbf and 3.3 fF from run onto ibf. In bench coldstart's reference run at tt, nbf stepped by -1.30 mV and ibf by +2.17 mV within 30 ns of en, and start_kick_pct read 0.96, 0.81 and 1.11% at tt, ss_hot and ff_cold.
- First fix (never committed): run and run_b took the top two tracks of the references' channel, above sp1 and sp2, their columns moved to the east end, and in the start-up's channel ib_weak and run moved to the two edges, each two static tracks from ibf and nbf. start_kick_pct read 0.200, 0.232 and 0.141%. Two pieces still coupled run onto the gates. We cut run's net into pieces in a copy of the GDS and extracted it with signoff's Magic commands, which gives each piece its own couplings. The dummy's gate drop ran 8 um up from the row's bottom beside its own nbf drops (1.3 fF onto nbf with the top track), and below the V-to-I the run column still saw ibf's 2.1 um away (0.7 fF), well inside Magic's 8 um sideways halo.
- Fix (commit b5e92b3): the references' nfets are raised to the channel, and a vss line takes sp2's place between the ibf and run columns below the V-to-I. run then couples 0.94 fF onto ibf and 1.49 fF onto nbf, of which 0.6 fF comes from the start-up's channel.

### xbnbp's terminal order and the operating point at ff_cold

- The first drawing of xbnbp (commit 9b34675) had two fingers of 6 um at the west end of the pfet row. It passed `signoff run signoff/ring.toml`, bench coldstart at the three corners and the sweep count bench. The switch box reset bench passed too, but in its reset deck with the flops started high (high_reset.log) the operating point at ff_cold failed dynamic gmin stepping and converged by true gmin stepping.
- The drawing of commit 9b34675, the same line with its terminals swapped and the ring with no xbnbp all reach the same operating point (nbf and nb at 0.748 V, ibf at 0.527 V), whichever stepping gets there. While the ring is stopped xbnbp carries no current and sits at Vds = 0 beside xbnb. Magic listed the two-finger device with nb as drain, and the schematic has nbf. We ran the ff_cold operating points alone (the decks cut to 20 ps, with signoff's spiceinit) on copies of the extraction.

| xbnbp in the extraction | high reset deck's operating point |
|---|---|
| none | dynamic gmin |
| two fingers at the west end, drain nb (commit 9b34675) | true gmin |
| the same line with drain and source swapped, drain nbf | dynamic gmin |
| two fingers at the west end with nbf on the outer strips, drain nbf | true gmin |
| the schematic's line (one device, drain nbf, ad = as = 3.48) | source stepping failed too, transient op |
| two fingers at the east end, drain nb | true gmin |
| four fingers at the east end, drain nbf (commit 3f7e4d3) | dynamic gmin |
| the same line with drain and source swapped, drain nb | true gmin |

- The low reset deck and the sweep count deck converged by dynamic gmin in the six variants where we ran them, every one but the swapped line of commit 9b34675 and the schematic's line. A change of 0.01 um2 in a junction area kept the results of commits 9b34675 and 3f7e4d3.
- Fix: four fingers at the east end of the row, which Magic lists with nbf as drain, as in the schematic and as xbnb. A comment in layout/ring.py asks for the order to be checked whenever the device moves. The operating point remains marginal, and a change elsewhere in these decks can bring the true gmin stepping back.

## Start kick

When en rises, run rises and run_b falls. Their wiring steps the filtered gates ibf (about 2.5 pF) and nbf (about 4.8 pF), and the tuning current then recovers with the filters' 1 to 3 us time constants, through the band sweep's first count windows. Row ring_start_current judges it by coldstart.start_kick_pct, at most 0.5%. xbnbp also reacts to run on purpose, since its gate overlap lifts nbf by about the charge that xbnb leaves on it when it opens (commit 260b9e5). A step of both gates the same way moves the current in opposite directions, nbf's through the sinks and ibf's through the tails and, more slowly, through xnref and the nb filter. The bench is therefore the judge, and the couplings only show where to look.

Couplings of the nets that move at ring start onto the quiet ones, in fF, from the extraction of `make netlist`:

| from | onto | commit 79475fb | commit b5e92b3 | commit 9b34675 | commit 3f7e4d3 |
|---|---|---|---|---|---|
| run | ibf | 3.31 | 0.94 | 0.82 | 0.84 |
| run | nbf | 2.31 | 1.49 | 1.28 | 1.33 |
| run | nb | 0.32 | 0.45 | 0.82 | 1.00 |
| run | ib_ring | 2.08 | 0.49 | 0.42 | 0.44 |
| run | td | 0.20 | 0.20 | 0.15 | 0.15 |
| run_b | ibf | 0.52 | 0.56 | 0.48 | 0.52 |
| run_b | nbf | 5.19 | 0.68 | 0.70 | 0.70 |
| run_b | nb | 0.96 | 0.44 | 0.60 | 0.48 |
| run_b | ib_ring | 0.96 | 0.67 | 0.69 | 0.67 |
| run_b | td | 4.49 | 0.10 | 0.10 | 0.10 |
| ib_weak | ibf | 0.13 | 0.13 | 0.13 | 0.13 |
| ib_weak | nbf | 0.07 | 0.06 | 0.06 | 0.06 |

en_rc couples nothing onto these nets in any of these drawings. Because run and run_b swing the opposite way, the net push on nbf went from 2.9 fF down to 0.8 fF up on commit b5e92b3, and on ibf from 2.8 fF up to 0.4 fF up. On commit 3f7e4d3 it is 0.6 fF up on nbf, 0.3 fF up on ibf and 0.5 fF up on nb.

xbnbp's nb drop runs beside its own gate drop and crosses the run and run_b tracks, so run couples more onto nb than before (1.00 fF, against 0.45 fF on commit b5e92b3). Onto nbf it couples 0.16 fF less.

`signoff sim signoff/clockgen.toml coldstart --corner C` after `make netlist`, one run at a time (35 to 55 CPU-s each). The steps of ibf and nbf are read from the reference run 30 ns after en against 10 ns before it.

| corner | commit | start_kick_pct | window_current_error_pct | enable_current_pct | current_90pct_us | ibf step, mV | nbf step, mV |
|---|---|---|---|---|---|---|---|
| tt | 79475fb | 0.9602 | 0.0005299 | 100 | 0.2199 | +2.17 | -1.30 |
| ss_hot | 79475fb | 0.8109 | 0.06632 | 99.9 | 0.3776 | +1.81 | -1.16 |
| ff_cold | 79475fb | 1.113 | 1.213e-05 | 100 | 0.07938 | +2.55 | -1.44 |
| tt | b5e92b3 | 0.1387 | 0.0003969 | 100 | 0.1829 | +0.43 | +0.28 |
| ss_hot | b5e92b3 | 0.1612 | 0.05563 | 99.92 | 0.3554 | +0.28 | +0.28 |
| ff_cold | b5e92b3 | 0.0963 | 1.608e-05 | 100 | 0.07737 | +0.61 | +0.26 |
| tt | 9b34675 | 0.09842 | 0.0003993 | 100 | 0.1836 | +0.41 | +0.21 |
| ss_hot | 9b34675 | 0.1401 | 0.05343 | 99.92 | 0.3549 | +0.25 | +0.25 |
| ff_cold | 9b34675 | 0.04659 | 1.616e-05 | 100 | 0.07712 | +0.58 | +0.14 |
| tt | 3f7e4d3 | 0.1237 | 0.0003984 | 100 | 0.1836 | +0.39 | +0.25 |
| ss_hot | 3f7e4d3 | 0.1673 | 0.05289 | 99.92 | 0.3546 | +0.24 | +0.29 |
| ff_cold | 3f7e4d3 | 0.05363 | 1.614e-05 | 100 | 0.07712 | +0.56 | +0.18 |

On every drawing band 0's window is the worst (+0.12, +0.17 and +0.05% on commit 3f7e4d3), and band 1's is within 0.04%. Row cold_start_windows stays met at every corner.

- Without the dummy the kick is smaller at tt and ff_cold than on commit b5e92b3, and at ss_hot it is 0.006% larger on commit 3f7e4d3.
- Commit 3f7e4d3 kicks about 0.025% more than commit 9b34675 at tt and ss_hot, through a larger nbf step. xbnbp's line alone does not explain it. The extraction of commit 9b34675 with that line replaced by the one of commit 3f7e4d3 read 0.1437% at ss_hot, and either drawing with its xbnbp terminals swapped read exactly its own figures at tt and ss_hot. The rest comes from the wiring. run's 0.05 fF more onto nbf accounts for about half of the larger step, and the likely remainder is run's 0.19 fF more onto nb, which reaches nbf before xbnb and xbnbp have turned off.

The start-up's channel now reads, bottom first: ib_weak, nb_sense, nb_kick_b, ibf, nbf, ib_kick, ib_sense, run. ibf couples 1.30 fF onto ib_sense and nbf 1.04 fF onto nb_sense (1.57 and 1.13 fF on commit 79475fb), and the sense nodes carry 19.4 and 18.5 fF of wiring in all. ibf and nbf now lie side by side (13.8 fF, against 6.2 fF before). While both are kicked they move apart, so each slows the other by under 1% of its kick.

## Large decks at ff_cold

Commit 260b9e5 replaced the dummy because it made the operating points of the sweep count deck and of the switch box reset bench fail at ff_cold. On commit 3f7e4d3 we ran `signoff sim signoff/clockgen.toml sweepcount --corner ff_cold`, then `signoff sim signoff/clockgen.toml swreset --corner ff_cold` (133 and 423 CPU-s).

| bench | printed figures | operating points |
|---|---|---|
| sweepcount | fb_edges 6, count_error 0, vtune_v 0.928, vtune_ripple_mv 0.1398, ring_mhz 608.5 | count.log: dynamic gmin |
| swreset | flop_start_high_v 1.89, clear_delay_high_ns 44.88, tclk_stopped_ring_high_mv 2.766e-05, tclk_peak_before_en_high_mv 2.837e-05, flop_start_low_v 0, clear_delay_low_ns 44.88, tclk_stopped_ring_low_mv 2.766e-05, tclk_peak_before_en_low_mv 2.838e-05, runs_with_output_before_en 0, tclk_edges_after_en 34 | high_reset.log and low_reset.log: dynamic gmin |

Rows sweep_counts, sweep_count_exact, reset_quiet and reset_release are met, and none of the three logs holds "gmin stepping failed" or "Transient op started". Commit 9b34675 printed the same figures except vtune_ripple_mv 0.1389, ring_mhz 608.4 and tclk_peak_before_en 2.829e-05 and 2.823e-05 mV, but its high_reset.log needed true gmin stepping.

## Figures

`signoff run signoff/ring.toml` passed on commits b1041ef, 79475fb, b5e92b3, 9b34675 and 3f7e4d3. The earliest figures come from note "Ring layout: the compact core on the ring's new circuit" (commit f8220a8, the last drawing before the start-up).

| figure | commit f8220a8 | commit b1041ef | commit 79475fb | commit b5e92b3 | commit 9b34675 | commit 3f7e4d3 |
|---|---|---|---|---|---|---|
| ring.area_um2 | 43,476 | 43,476 | 43,476 | 43,476 | 43,476 | 43,476 |
| ring.wiring_fF | 2,944 | 3,082 | 3,097 | 3,095 | 3,091 | 3,092 |
| node wiring, fF (`make netlist`) | 25.85 to 26.22, 1.4% apart | 25.85 to 26.22, 1.4% apart | 25.85 to 26.22, 1.4% apart | 25.85 to 26.22, 1.4% apart | 25.85 to 26.22, 1.4% apart | 25.85 to 26.22, 1.4% apart |
| osc at tt, MHz | 1085.7 | 1084.9 | 1087.5 | 1091.9 | 1091.7 | 1091.8 |
| osc at ss_hot, MHz | 867.2 | 867.1 | 867.5 | 868.4 | 868.5 | 868.5 |
| osc at ff_cold, MHz | 1273.2 | 1271.1 | 1276.2 | 1284.9 | 1284.8 | 1285.0 |

The wiring on every ring node is unchanged to 0.01 fF. The osc deck counts ten periods from 50 ns after en, inside the start kick, so its figures follow the kick. From commit 79475fb to b5e92b3 the current in band 0's window rose by 1.1% at tt and 1.2% at ff_cold, and osc rose by 0.41% and 0.68%, of the order of the 0.6 power of that current.

## Start-up on the extraction

The start-up has no bench of its own in this project, so we ran a deck outside it. It holds the ring alone (the schematic, or the extraction with its fingers merged) under signoff's corner header for the osc bench, with signoff's spiceinit. The supply ramps from 0 V to vdd in 20 ns with every node at 0 V, the band inputs follow the supply, en stays low, vtune is 0.836 V and 10 uA is drawn from ib_ring. ngspice runs 4 us with gear. A kick ends when ib_kick falls, or nb_kick_b rises, through 0.9 V.

| corner | netlist | ibf kick ends, ns | nbf kick ends, ns | ibf below its level, mV | nbf above its level, mV |
|---|---|---|---|---|---|
| tt | schematic | 94.4 | 79.2 | 0 | 0 |
| tt | commit 13d12c6 | 118.3 | 101.9 | 0 | 0 |
| tt | commit b1041ef | 94.2 | 86.2 | 0 | 0 |
| ss_hot | schematic | 118.2 | 102.2 | 0 | 0 |
| ss_hot | commit 13d12c6 | 143.6 | 137.2 | 0 | 0 |
| ss_hot | commit b1041ef | 122.6 | 111.1 | 0 | 0 |
| ff_cold | schematic | 74.8 | 60.9 | 0 | 0 |
| ff_cold | commit 13d12c6 | 91.1 | 76.6 | 30.0 | 7.3 |
| ff_cold | commit b1041ef | 68.4 | 64.8 | 1.2 | 0 |

At 0.72 us ibf and nbf stand within 1 uV of their values at 4 us on commit b1041ef at tt and ff_cold. At ss_hot ibf is within 2.5 uV and nbf 45 uV short, against 29 uV on the schematic.

These runs are of commit b1041ef. The deck was not run again on the later drawings, whose start-up is judged by the cold run of bench coldstart above.
