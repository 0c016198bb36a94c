# Ring layout: the filter start-up

layout/ring.py now draws the ring's circuit of commit 42e8500: xbib as an nfet on run_b, xbnb as an lvt nfet of 1.68 um, and the twelve devices of the filter start-up with their five nets (nb_sense, nb_kick_b, ib_sense, ib_weak, ib_kick). The drawing of commit b1041ef passes both DRC decks, matches in netgen (252 devices and 16 ports), extracts with capacitance only, and the planted bank fault is still caught by LVS. Its area is unchanged at 43,476 um2.

## What changed in the drawing

| Part | Drawn as |
|---|---|
| xbib | one finger in the references' nfet row, between xbnb and xnsink, so run no longer reaches that block |
| xbnb | one lvt finger of 1.68 um in place of the 0.42 um nfet |
| xisense, xnsense | two fingers of 6.3/3.2 um and one of 6.3/3.2 um, as xbias and xndio, in a block of their own (10 x 21 um) |
| kicks, sense inverters, loads | one block of two rows (53 x 13 um), the loads of l = 20 um side by side in the pfet row |

- The start-up lies under the band decoder, in the height that the nbf filter capacitors already take, so the bounding box does not grow. The main block stands west of the decoder's met4 lanes and the sense block east of them, and four met2 jumpers join their ibf, nbf, nb_sense and ib_sense tracks.
- ibf, nbf and run come down their met2 columns past the decoder's west end. The supplies come down the decoder's vdd and vss lanes, which now run on to both blocks' ties.
- The sense devices keep the fingers of the diodes they copy. In the main block every row would then be as tall as they are, which would have added about 9 um to the ring's height.
- run's column now lies between sp2 and ib_ring, and no longer beside ibf's.
- The new nets are not labelled in the layout, and neither are ibf, nbf, td or any other inner net. signoff names them from the LVS match, and build/netlist/ring.spice holds all five new nets and ibf, nbf, nb, run and run_b by name. Under a layout fault, when nothing matches, only labelled nets keep their names.

## Wires

The start-up carries at most about 0.1 mA while the ring is stopped (the kicks) and nothing while it runs, so every start-up wire is checked at 0.1 mA. From `layout/ring.py --wires` on commit b1041ef:

| wire | length, um | drop, mV | limit, mA |
|---|---|---|---|
| vdd lane, met4 0.3 um | 92 | 2.06 | 1.02 |
| vss lane, met4 0.3 um | 107 | 2.39 | 1.02 |
| vdd tie of the main block, met1 0.29 um | 54 | 3.17 | 0.41 |
| ibf kick, met1 track | 68 | 3.92 | 0.42 |
| ibf kick, met2 column to the ibf capacitors | 37 | 3.21 | 0.28 |
| nbf kick, met1 track | 73 | 4.20 | 0.42 |
| nbf kick, met2 column to the nbf capacitors | 8 | 0.68 | 0.28 |

## Design failures

### run beside nbf

- In the first drawing the main block's channel ran nbf beside run (7.1 fF) and run's column ran beside ibf's all the way down to the start-up. When the ring starts, run rises and lifts nbf by about 3 mV (7.1 fF against nbf's 4.8 pF), and the sinks on nbf add tuning current. `signoff run signoff/ring.toml` on that drawing (never committed) passed, but osc read 1092.5, 868.5 and 1286.2 MHz at tt, ss_hot and ff_cold, against 1085.7, 867.2 and 1273.2 MHz before.
- The circuit change itself does not explain the rise. The osc deck at ff_cold on the schematic gives 1702.1 MHz on commit 42e8500 against 1704.5 MHz on its parent.
- Fix: run and ib_weak, the two nets that move when the ring starts, lie at the bottom of the channel away from ibf and nbf, and run's column moved between sp2 and ib_ring. run then coupled 2.7 fF onto ibf and 0.8 fF onto nbf, and osc on commit 13d12c6 read 1084.9, 867.0 and 1270.3 MHz.

### Sense nodes beside their own gates

- On commit 13d12c6 ibf ran beside ib_sense and nbf beside nb_sense (8.3 and 7.7 fF). While a gate is kicked, it pulls its own sense node against the sense device, so the kick stops late. In the start-up deck below, at ff_cold ibf overshot its level by 30.0 mV and nbf by 7.3 mV, and every kick stopped 16 to 35 ns later than on the schematic.
- Fix: each filtered gate lies apart from its own sense node, in both blocks and among the jumpers. The couplings are now 1.6 and 1.1 fF. Where a gate lies beside the other side's sense node or kick gate, the coupling moves that node the safe way, towards an early trip. The sense nodes carry 19.4 fF (ib_sense) and 18.2 fF (nb_sense) of wiring in all.

## Figures

`signoff run signoff/ring.toml` on commit b1041ef passed. The earlier figures come from note "Ring layout: the compact core on the ring's new circuit" (commit f8220a8, the last drawing before this one).

| figure | before | commit b1041ef |
|---|---|---|
| ring.area_um2 | 43,476 | 43,476 |
| ring.wiring_fF | 2,944 | 3,082 |
| node wiring, fF (`make netlist`) | 25.85 to 26.22, 1.4% apart | 25.85 to 26.22, 1.4% apart |
| osc at tt, MHz | 1085.7 | 1084.9 |
| osc at ss_hot, MHz | 867.2 | 867.1 |
| osc at ff_cold, MHz | 1273.2 | 1271.1 |

The wiring on every ring node is unchanged to 0.01 fF. The osc figures moved by -0.07, -0.02 and -0.16%, close to the -0.14% that the circuit change alone gives on the schematic at ff_cold.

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
