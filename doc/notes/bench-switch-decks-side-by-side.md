# Switch, switch box reset and sweep count benches: CPU time of the decks

We timed the pieces of the switch decks before cutting them. Each deck that holds the switch box spends about 37 s of
CPU before its first time step at tt, 23 s of it expanding the switch box's 776 kit transistors (the switch box alone
took 24 s, the ring and phase buffer alone 4 s). A copy of the switch box with its gate and flop subcircuits
flattened into one level expanded in the same time (22.0 s against 22.7 s), so the cost lies in the kit's transistor
subcircuits and grows with every deck. The operating point from a snapshot that lacks the switch box's nodes took
6 Newton iterations and about 4 s more than one from a full snapshot. After that each ns costs about 2.3 s of CPU.

The time between toggles is set by the switch box. A request is synchronised on the selected clock and applied at
the next wrap of its 4-count, so its latency moves by up to four ring cycles with the toggle's place in the count.
From the last clean-clone run's tables, at every corner:

| Switch at /1 | Applied by, ring cycles | Next phase whole by |
|---|---|---|
| sel step | 8.3 | 9.5 |
| en or sw_rst_b closing | 6.4 | |
| en or sw_rst_b opening | 6.8 | 7.3 |
| ratio /2 to /1 | 2.6 | 6.3 |

## Cuts

- Switch bench: the release of the switch box and the opening of the tile clock (the first 10 ns, the same in every
  deck) run once in a deck of their own, which writes every node at its end. The switch box's operating point is
  found there only, and every case deck starts from that state 4 ns before its first switch. The cases are spread
  over six decks run side by side: select (eight sel steps at /1), divide (/2 and /4 with their sel steps and the
  ring jump), ratio (eight ratio steps), enable, reset (six short resets and the band change) and hold (the long
  reset and its release). A case split over decks goes on to its next eighth of the ring period.
- Switch bench: en and sw_rst_b switches wait 7 ring cycles and a tile period instead of 8. Sel and ratio steps keep
  their wait, which the table shows they need.
- Switch box reset bench: en came 20 ns after ring_en instead of 30, which left the ring fewer than the ten edges
  before en that the bench asks for at ss_hot, so it is back at 30 ns (note "Switch box reset bench: en too early
  for the ring at ss_hot"). The reset decks run at a 500 ps step by gear (note "Switch box reset bench: tclk rang in the
  reset deck at a coarse step").
- Sweep count bench: not cut. Its fb periods grow from 14.6 to 15.7 ns (tt) over the deck, so the ring is still
  slowing by 7% through the 80 ns window, and at ss_hot fb_edges sits at the row's limit of 4. An earlier window
  would count a faster ring and ease the row.

## Results

User and system CPU of `signoff sim signoff/clockgen.toml BENCH --corner CORNER` under /usr/bin/time, and its wall
time, with CLOCKGEN_DECKS=2, on the 8-core machine shared with other simulations (load 5 to 8). Before is commit
fffbda8. Its switch run at tt took the band sweep, ring deck and delayed-clear deck from build/decks, which cost
about 100 s of CPU in the run after the cut.

| Bench | Corner | CPU before, min | CPU after, min | Wall before, min | Wall after, min | Decks simulated, ns |
|---|---|---|---|---|---|---|
| switch | tt | 25.6, and about 1.6 for the shared decks | 25.9 | 17.3 | 14.4 | 593 to 10 + 559 |
| switch | ff_cold | not run | 28.0 | not run | 15.5 | 581 to 10 + 546 |
| swreset | tt | 8.0 | 6.9 | 4.1 | 3.7 | two runs of 129 + 81 to 129 + 71 |
| sweepcount | tt | not changed | 6.1 | not changed | 6.3 | 111 |

- Switch bench: the longest deck is now divide (113 ns at tt) instead of three of about 200 ns, so with every deck
  side by side (CLOCKGEN_DECKS unset) the bench needs the band sweep, the ring deck, the opening deck and one deck of
  113 ns. The CPU time falls by about 5% at tt only, because the ns cut are spent again in the six decks'
  expansion.
- In the tt run the hold deck was still named clear, and its files replaced the delayed-clear deck's after the bench
  had read them. The deck is now named hold, and the ff_cold run used that name.
- Switch bench figures: tt gave min_phase_pct 47.54 (47.54 before), ff_cold 47.77 (47.76 in the clean-clone run),
  with eight eighths in every retimed case. Each case figure moved by 0.05 or less at tt, and reset_clear_ns read
  61.31 against 61.32.
- Switch box reset bench at tt: runs_with_output_before_en 0 and tclk_edges_after_en 30 (29 before). With en 10 ns
  earlier the ring is nearer its start and faster, so one more tile-clock edge falls in the 50 ns after en. The delayed clear read 61.12 and 61.11 ns (61.13
  before) and tclk_stopped_ring_high_mv 0.0002 (0.039 before, trap's own ringing at 100 ps).
- Of the switch box reset bench's 6.9 minutes, about 2.5 are the four decks' expansion, so the reset decks' coarser
  step saved little.
- Sweep count bench at tt: fb_edges 5, count_error 0, vtune 0.836 V, ring_mhz 518.2, as before.
