# Switch bench: the long reset's hold left in the reset deck

The reset deck of the switch bench holds sw_rst_b low for the delayed clear and CLEAR_MARGIN, so that the clear
acts once before the release. The hold lasts the delayed clear of the switch box alone plus 5 ns, about 50 ns at
ff_cold, 66 ns at tt and 86 ns at ss_hot, and the ring runs through it with the output closed. Running it in a deck
of its own at a coarser step, and planning the later switches from the ring's edges at its end, was weighed
against one run of the unchanged bench and not made.

## The hold at tt

Switch bench at tt, commit 9eea2cb (the bench as at 708ebca), extracted ring, schematic switch box,
CLOCKGEN_DECKS=2:

| | Value |
|---|---|
| whole bench, CPU | 10.9 min (650.3 s user, 4.2 s system) |
| reset deck, CPU | 251.8 s, 6,818 time points over 238.4 ns |
| divide deck, CPU | 303.2 s, 8,390 time points |
| long reset held | 77.75 to 144.84 ns |
| time points in the hold | 1,790 (26% of the reset deck) |
| time points after the output has closed (8 ring cycles on) | 1,530 (22%) |
| median step in the hold, elsewhere | 39.1 ps, 36.1 ps |
| tclk in the hold after the close, highest | 14 uV |

- The hold is about 66 s of CPU at tt, 10% of the bench. The step in it already sits at the 40 ps limit, since the
  ring's edges set it, so a coarser deck saves in proportion to its limit and no more.
- Not all of the hold is unmeasured. The close at 77.75 ns is a reset switch whose tile-clock edges are judged up
  to the release, and the delayed clear falls at 139.1 ns, inside the hold, where reset_clear_ns is read.
- At twice the step limit (about 14 steps a ring cycle) the hold deck would save about half of the 1,530 quiet points, some
  30 s a corner at tt and less at ff_cold, where the hold is shortest. The bench costs 12.0, 10.8 and 18.6
  CPU-minutes at tt, ss_hot and ff_cold, and the load on the machine moves a deck's CPU by about 10%, so the cut
  would lie within the spread and leave ff_cold far from 8 minutes.
- The ring's state at the end of a coarse hold would be handed to a deck at 40 ps, and the note "Switch and switch
  box reset benches: CPU time at ff_cold" records that device bypass with a 20 ps limit moved the ring's period in
  the case decks by about 4 ps. The later reset, ratio and band switches, whose landing positions must fill eight eighths of the ring
  period, would rest on that state.

The bench was left as it was. Its rows at tt in this run: glitch_free 46.64% (at least 45), with
sel_div1 47.68, sel_div2 46.64, sel_div4 47.33, ratio 47.06, enable 48.41, reset 48.15, band 47.09 and jump 47.45,
ring_mhz 881.2 (band 7), reset_clear_ns 61.32, and the switch counts 8, 2, 2, 11, 8, 8, 2 and 2 with every retimed
case at eight positions. These are the figures recorded for befcecb.
