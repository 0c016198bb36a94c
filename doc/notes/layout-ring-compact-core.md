# Ring layout: compact core and wires sized for their current

The ring was drawn again by layout/ring.py around today's schematic (spice/ring.spice of commit 6658399). It passes both DRC decks, matches in netgen and extracts with capacitance only. Its area is 44,345 um2 (signoff's ring.area_um2), against 93,464 um2 before, and its wiring sums to 3,212 fF (ring.wiring_fF), against 3,359 fF.

## Floorplan

- Each stage has its tail switches outside the inverters they feed: ps and psl above the inner pfets, ns and nsl below the inner nfets, each switch's drain bus facing the sources it serves. So ph, phl, nl and nll are short met1 sheets, and the channel between the inner rows holds only xa, ya, hold_a, hold_b, yb and xb.
- The inner rows line up their drain buses along the channel, and the left device of each input and latch pair is turned end for end, so the pair's gate pads meet in the middle of the group.
- Each node's bank is two rows of units facing each other across the met4 bar of their top plates. Each MIM is contacted by two via3 at its edge next to the bar and joined to it by a short stub. Magic counts met4 over a capm as wiring to the bottom plate, 2 to 3 fF a unit, so no met4 lies over a capm.
- The four tiles keep their quarter turns about the centre, inside loops of rail (met4, 4 um), vss (met3, 4 um), vdd and the seven switch lines. The mirror, the V-to-I, the rail capacitor and the decoder lie south of the loops, the start control and its RC north.

## Node wiring

Measured from build/extracted/ring.spice after `make netlist` (all Cw elements with the node as a terminal), commit 1ee32af:

| node | o0 | o45 | o90 | o135 | o180 | o225 | o270 | o315 |
|---|---|---|---|---|---|---|---|---|
| wiring, fF | 28.54 | 28.54 | 28.55 | 28.51 | 29.15 | 29.15 | 29.15 | 29.27 |

The nodes lie within 2.7% of each other. The 20 fF aimed at is not met with today's stage sizes. Magic runs on copies of the GDS with parts removed split o0's 28.5 fF as follows:

| part | fF |
|---|---|
| metal inside the node's own transistor cells (drain strips and buses of pm, nm, lp, ln, hp, hn) | 9.0 |
| metal of the next stage's input pair (gate bars and pads under its strips) | 2.7 |
| links, input risers and input track | 4.2 |
| channel track, drops and via stacks in the stage | 6.3 |
| bank bar and its riser | 3.6 |
| bank units (capm edge to bottom plate, stubs) | 2.8 |

The wiring outside the transistor cells is 16.8 fF. The transistor cells' share scales with the devices' width (about 0.2 fF per um of drain width), so the smaller stages planned for the compact core cut it roughly in proportion.

## Supply, rail and tuning wires

The currents come from the osc deck of commit 6658399 at ss_hot (band 7, vtune 1.25 V, extracted ring) run once with 0 V sources in the ring's supplies and in the drains of the tuning mirror and the fixed-current pfet, averaged over 200 to 220 ns. The run gave f_high 833.5 MHz, as the unprobed deck.

| branch | mA |
|---|---|
| tuning mirror | 2.466 |
| fixed current | 0.316 |
| rail, their sum | 2.78 |
| ring vdd | 3.048 |
| ring vss | 3.038 |

Every supply, rail and tuning wire is drawn through `supply` or `cuts` in the script, which raise an error if the drop reaches 10 mV or the current passes half of the kit's limit. The figures stand beside each wire, and `layout/ring.py --wires` prints them all. Sheet resistance is the kit's res_high corner raised by its tc1 to 105 C (met1 and met2 0.172, met3 and met4 0.067 ohm/sq; via1 12.8, via2 and via3 7.8 ohm a cut). The limits are DCCURRENTDENSITY AVERAGE of the kit's technology LEF (sky130_fd_sc_hd, LAYER met1 to met4 and the via layers: 2.8 mA/um on met1 and met2, 6.8 mA/um on met3 and met4, 0.29 mA a via1 cut, 0.48 mA a via2 or via3 cut, at Tj = 90 C), and a wire carries at most half of it to allow for 105 C. A tie or strap that collects its current evenly along its length is reckoned at half the drop of its full current at the far end.

| wire | mA | drop, mV | limit, mA |
|---|---|---|---|
| stage rail and vss ties, met1 0.94 um over 30 um | 0.69 | 1.91 | 1.32 |
| stage via arrays, 8 via1 and 6 via2 | 0.69 | 1.11 | 1.16 |
| stage vss riser, met3 1.4 um | 0.69 | 0.92 | 4.76 |
| tile rail spoke, met4 1.4 um | 0.69 | 1.31 | 4.76 |
| tile vss spoke, met3 1.4 um | 0.69 | 1.46 | 4.76 |
| vss loop side, met3 4 um over 146 um | 1.52 | 3.71 | 13.6 |
| rail loop side, met4 4 um over 137 um | 1.39 | 3.18 | 13.6 |
| mirror tie, fixed-current row, met1 1.24 um over 62 um | 0.32 | 1.38 | 1.74 |
| mirror drain strap, each tuning row, met3 2.4 um | 0.31 | 0.25 | 8.16 |
| mirror rail column, met3 1.8 um | 2.78 | 2.73 | 6.12 |
| mirror vdd column, met3 2.4 um | 3.05 | 2.07 | 8.16 |
| rail feed, 12 via3 and met4 2.4 um | 2.78 | 1.81 | 2.88 |
| td track, met1 0.3 um over 53 um | 0.27 | 4.11 | 0.42 |
| V-to-I vss spoke, met2 0.6 um | 0.27 | 4.24 | 0.84 |
| vdd loop (bounded by all current outside the rail) | 0.27 | 6.86 | 2.72 |

The tuning mirror is drawn as eight rows of 60 fingers. Every gate bar of six fingers or more is contacted over each inner source column and strapped in met2, so the mirror's gate bar, 28 kohm of poly per half before, is now poly segments of about 230 ohm between contacts on a 27 ohm strap a row.

## Benches at ss_hot on the new extraction

The osc bench (`signoff sim signoff/ring.toml osc --corner ss_hot`) and the clock generator's tuning bench (`signoff sim signoff/clockgen.toml tuning --corner ss_hot`) ran once each on commit 1ee32af, the same geometry as the commits after it, against commit 6658399 before (the clean-clone run of commit a44894e for the tuning rows). Both use the extracted ring, capacitance only.

| figure | before | after |
|---|---|---|
| osc f_high_mhz (ring_range_high, at least 800) | 833.5 | 950.0 |
| tuning f_low_mhz (range_low, at most 400) | 225.9 | 238.7 |
| tuning f_high_mhz (range_high, at least 800) | 834.6 | 951.8 |
| tuning overlap_pct (band_overlap, at least 5) | 12.87 | 7.50 |
| tuning unserved_targets (at most 0) | 0 | 0 |
| tuning reach_margin_pct (at least 0, pending) | -2.3 | -2.17 |
| tuning pushing_0v85_pct (at most 2, pending) | 4.3 | 4.34 |
| tuning count_errors (at most 0) | 0 | 0 |

The lighter nodes make the ring about 14% faster and widen each band step, so the overlap shrinks. The bank is to be placed again from this extraction.

CPU time of the runs (user and system, children included): osc 6.4 CPU-minutes (4.9 before; the current probes' run of the same deck 4.8), tuning 8.2 CPU-minutes (11.9 in note "Bench CPU time against the CI budget", with the old divider decks).

## Extraction with resistance

A scratch copy of signoff/ring.toml with `parasitics = "rc"` on the ring (not committed) ran the osc bench at ss_hot once, outside CI, on commit 1ee32af. Magic's resistance extraction served: it extracted 115 of the 118 nets and wrote 58,376 resistors and 3,201 capacitors, against none and 3,201 in the capacitance-only netlist, most of them on vdd (37,657), vss (7,612), rail (6,886) and td (3,209). The simulation did not: signoff stopped it at its 30-minute time-out before the 220 ns of the deck were done, where the capacitance-only deck takes 6.4 CPU-minutes.

A shortened copy of the deck (112 ns, the ten periods taken from 100 ns) was then run by ngspice alone on both netlists. On the capacitance-only netlist it gave f_high 953.9 MHz in 2.9 CPU-minutes, against 950.0 MHz from the full deck. On the resistance netlist it had not finished after 44 CPU-minutes and was stopped, so no figure with resistance is recorded. A figure needs a netlist with resistance only on the supply, rail and tuning nets, or series resistors merged, before the deck is run; the hand figures in the wire table stand meanwhile.

## Changing a size or adding a device

Sizes live in the tables at the top of the script (STAGE, TUNE, MIRROR, START, DECODER_*, RESISTORS, CAPS, BANK), and every row, channel, bank and periphery block is placed from the sizes of its cells, so a new width, length or finger count needs only its table entry. A device is added by its table entry and its wiring: a stage device in STAGE_GROUPS, STAGE_WIRING and STAGE_KIND, a V-to-I or bias device in the n_row or p_row of `tuning` with its nets, a mirror row in MIRROR, a bank unit in BANK and BANK_ROWS. A resistor or capacitor gets a RESISTORS or CAPS entry and a placement in `build` beside the others, joined to its column on met3. A new supply current goes into CURRENT, and `supply` then refuses any wire too narrow for it.
