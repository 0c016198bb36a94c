# Switch and switch box reset benches: CPU time at ff_cold

The switch bench at ff_cold cost about 1.5 times its cost at tt with the same decks and the same simulated time.
We read each deck's CPU time from its log, then ran the first 20 ns of the divide deck (and the start of other
decks) again outside the bench, through the bench's own deck slots, with ngspice's iteration counts printed.

## Where the time goes

Switch bench, commit 6658399, extracted ring, schematic switch box, 40 ps step limit, CLOCKGEN_DECKS=2:

| Deck | Simulated (ns) | tt, CPU (s) | tt, time points | ff_cold, CPU (s) | ff_cold, time points |
|---|---|---|---|---|---|
| bands (ring and loads alone) | 137 | 32.6 | 3530 | 39.8 | 3750 |
| settle (ring and loads alone) | 30 | 6.4 | 792 | 9.0 | 869 |
| delayed clear (switch box alone) | 161 | 15.1 | 364 | 12.5 | 379 |
| opening | 10 | 24.4 | 289 | 45.6 | 318 |
| divide | 283 to 285 | 334.5 | 8397 | 531.7 | 9836 |
| reset | 238 to 223 | 274.5 | 6874 | 408.3 | 7352 |
| whole bench (signoff sim) | | 696 (11.6 min) | | 1054 (17.6 min) | |

Over the first 20 ns of the divide deck:

| | tt | ff_cold |
|---|---|---|
| time points tried, accepted and rejected | 762, 624, 138 | 1038, 773, 265 |
| Newton iterations | 3905 | 7929 |
| iterations per time point tried | 5.1 | 7.6 |

- ff_cold needs about 1.2 times the accepted time points a ns, because its edges are faster, and each point takes
  about 1.5 times the Newton iterations. A quarter of its 40 ps steps fail and are cut, against under a fifth at
  tt. The two together double the iterations, and a longer part of them falls in the decks that hold
  the switch box (706 of the deck's 952 transistors), so the bench costs about 1.5 times as much.
- The cost of an iteration is mostly the evaluation of the kit's BSIM4 devices, about 5 ms for these decks. The
  factor and solve of the matrix took under a fifth of the analysis time.
- The opening deck found the switch box's operating point by dynamic gmin stepping: 827 iterations and about
  36 of its 46 s at ff_cold. The switch box reset bench's two reset decks do the same (1029 iterations, about
  32 of their 40 s each at ff_cold). The case decks, which start from a full snapshot, need 6.

## Cut

- The opening deck starts the switch box and tile buffer from every node of the delayed-clear deck at its
  start. That deck holds the switch box alone with the same controls at time 0 (sw_rst_b low, en high, sel and
  div low), so its nodes are the cleared state. The switch box's nodes that follow the phases are held at the
  clear deck's phase levels and settle within picoseconds of the start, while the switch box is still cleared
  and tck is forced low until the release at 1 ns. The operating point then takes 45 iterations, and the deck
  21.8 s of CPU at ff_cold instead of 45.6 s. The ring's hand-over check is unchanged.
- At the end of the opening deck (10 ns) the ring's nodes differ from the old start by up to 58 mV (p0), a shift
  of a few picoseconds, so every switch lands at a slightly different point of the ring period and each case
  figure moves by up to 0.7 points. The switch box's internal nodes differ by up to 0.31 V at the inner node of
  two enable flops' masters, which no logic state depends on.

## Tried and dropped

- Device bypass (`.option bypass=1`) cut the CPU of an iteration by about 13% over the 20 ns. With the bypass in the
  case decks and a 20 ps limit in every deck at ff_cold, the ring in the case decks drifted from the planned
  1139.2 ps to 1134.9 ps by the end of the reset deck (1140.8 to 1141.1 ps before), a case's landings stepped up to
  0.16 of a period apart instead of 0.125, and the bench stopped with too few landing positions in the reset case. The bypass skips devices whose
  terminals move little, which is what the ring's slow nodes do.
- Step limit. At ff_cold a 20 ps limit cut the failed steps of the 20 ns run from 265 to 22 and the iterations
  from 7929 to 5797, but over the whole divide deck it took 14,576 time points instead of 9836, so it saved only
  18% of that deck's CPU even with the bypass. At tt a 30 ps limit took the same iterations as 40 ps (3904) and 20 ps took
  5111. Gear at 30 ps took 7198 iterations at tt (510 failed steps). The 40 ps limit stays.
- vntol=1e-4, abstol=1e-10, and itl4 of 5 or 20 left the iterations of the ff_cold 20 ns run within 3% (7666,
  7860 and 7935 against 7929), and a 30 ps limit on the whole run deck of the switch box reset bench at ff_cold took
  23,806 iterations against 24,446 at 40 ps, the same CPU.
- Nodesets instead of initial conditions for the opening deck's switch box: the operating point still fell back
  to gmin stepping (830 iterations).
- The switch box reset bench's reset decks with itl1=400 still needed gmin stepping, and source stepping failed.
  No earlier deck of that bench holds the switch box, so its operating points stay.

## Why the targets were not reached

The targets were 8 CPU-minutes a corner for the switch bench and 3 for the reset bench. With every case kept, the
switch bench simulates about 505 ns of the ring and switch box a corner, at 1.1 to 1.9 s of CPU a ns, and no
solver setting that keeps the planned ring period cut more than the opening deck's operating point. The waits
between switches are already the measured latency to the applying wrap and one tile period, and the 8 landing
positions of the retimed cases are what the design review asked for (P5). Reaching 8 minutes at ff_cold needs about
half the simulated time. Two routes are left, both larger than this piece of work:

- Choose each switch's whole ring cycle so that its request is synchronised just before the count wraps. In the
  divide decks of commit 6658399 the long low phase of the eight sel steps at /1 ended 4.4 to 8.9 ring cycles after
  the switch at tt and 4.3 to 7.8 at ff_cold, a spread of exactly one count of four, against a wait of 9.1 cycles.
  Placed at the best count phase, each wait could fall by about 3 cycles, a third of the case decks. The plan must
  then follow the count through every phase step, ratio change and reset, and the bench must show that each
  switch was applied inside its own window. It also fixes where each request meets the count, which the present
  plan varies.
- Run the long reset's hold (45 to 81 ns of running ring with the output closed) in a deck of its own at a looser
  tolerance and re-plan the later switches from the ring edges at its end.

## Results

CPU (user and system) of `signoff sim signoff/clockgen.toml BENCH --corner CORNER` under /usr/bin/time,
CLOCKGEN_SLOTS=/work/slots, CLOCKGEN_DECKS=2, on the 8-core machine shared with other simulations (load 6 to 11).
Before is commit 6658399 run in the same session, or the figure recorded for commit 0c61926 where that corner was
not run again. After is commit befcecb (bf276f4 differs by a comment). The switch box reset bench was not changed.

| Bench | Corner | Before, min | After, min | Opening deck before, after (s) |
|---|---|---|---|---|
| switch | tt | 11.6 | 12.0 | 24.4, 17.2 |
| switch | ss_hot | 11.1 (0c61926) | 10.8 | not run, 22.6 |
| switch | ff_cold | 17.6 | 18.6 | 45.6, 21.8 |
| swreset | tt | 4.1 (0c61926) | 4.4 | |
| swreset | ss_hot | 3.4 (0c61926) | 3.9 | |
| swreset | ff_cold | 6.5 | 6.5 (the same run) | |

The CPU of one time point moves by about 10% with the load: the divide deck took 8397 and 8390 time points in
334.5 and 356.4 s at tt, and 9836 and 9828 in 531.7 and 582.2 s at ff_cold. The saving of the opening deck, 7 to
24 s a corner, lies inside that spread, so the whole-bench figures after are no lower.

Every row stayed met. The switch bench's figures (extracted ring, schematic switch box):

| Figure | tt before, after | ss_hot before (0c61926), after | ff_cold before, after |
|---|---|---|---|
| ring_mhz (band) | 881.2 (7), 881.2 (7) | 771.7 (7), 771.7 (7) | 877.2 (6), 877.2 (6) |
| reset_clear_ns | 61.32, 61.32 | 80.83, 80.83 | 45.05, 45.05 |
| sel_div1_min_phase_pct | 47.68, 47.68 | not recorded, 48.17 | 47.03, 47.22 |
| sel_div2_min_phase_pct | 47.32, 46.64 | 47.20, 47.20 | 47.36, 47.32 |
| sel_div4_min_phase_pct | 47.44, 47.33 | not recorded, 47.57 | 47.56, 47.80 |
| ratio_min_phase_pct | 46.77, 47.06 | not recorded, 47.31 | 46.66, 47.37 |
| enable_min_phase_pct | 48.33, 48.41 | not recorded, 49.25 | 47.19, 47.28 |
| reset_min_phase_pct | 48.24, 48.15 | not recorded, 49.22 | 47.26, 47.84 |
| band_min_phase_pct | 46.74, 47.09 | not recorded, 47.84 | 47.09, 47.46 |
| jump_min_phase_pct | 47.45, 47.45 | not recorded, 47.68 | 47.67, 47.98 |
| min_phase_pct (glitch_free, at least 45) | 46.74, 46.64 | 47.20, 47.20 | 46.66, 47.22 |

Every retimed case (sel_div1, ratio, enable, reset) filled eight eighths of the ring period at every corner, with
the same switch counts as before (8, 11, 8 and 8, and 2 for each other case).

The switch box reset bench, unchanged, gave the same rows as recorded for 0c61926:

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| reset_quiet (runs with output before en, at most 0) | 0 | 0 | 0 |
| reset_release (tile-clock edges after en, at least 10) | 29 | 27 | 35 |
